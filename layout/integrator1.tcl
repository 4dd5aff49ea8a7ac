# SIZES
# type, w, l in um; every device of circuits/integrator1.spice, and the dummies. The series
# stacks are one entry each, for their four units a to d.
array set size {
    mdp   {n 8    20}
    mdn   {n 8    20}
    mxp   {n 7.8  20}
    mxn   {n 7.8  20}
    mop1  {n 8    20}
    mop2  {n 8    20}
    mon1  {n 8    20}
    mon2  {n 8    20}
    mdr   {n 8    20}
    mpb   {p 10   20}
    msp1  {p 10   20}
    msp2  {p 10   20}
    msn1  {p 10   20}
    msn2  {p 10   20}
    mpr   {p 10   20}
    mlp   {n 1    2}
    mln   {n 1    2}
    mcp   {n 4    1}
    mcn   {n 4    1}
    mtb   {n 2    4}
    mta   {n 2    4}
    mtc   {n 2    4}
    msa1  {n 4    1}
    msa2  {n 4    1}
    msb1  {n 4    1}
    msb2  {n 4    1}
    msk   {n 0.5  4}
    mpt   {p 2    4}
    mlx   {p 2    2}
    mly   {p 2    2}
    mdo   {p 2    8}
    map   {p 8    8}
    man   {p 8    8}
}
set stacks {mdp mdn mxp mxn mop1 mop2 mon1 mon2 mdr}
foreach stack $stacks {
    foreach unit {a b c d} { set size($stack$unit) $size($stack) }
}
set cap_side 70                  ;# C1 unit, w = l
set size(dumn) $size(mop1)
set size(dump) $size(msp1)

# CONNECTIVITY
# drain gate source; the source of a device on its ring's net is strapped to the ring
array set pins {
    mdpa  {in_p in_p dp1}    mdpb  {dp1 in_p dp2}      mdpc  {dp2 in_p dp3}      mdpd  {dp3 in_p vss}
    mdna  {in_n in_n dn1}    mdnb  {dn1 in_n dn2}      mdnc  {dn2 in_n dn3}      mdnd  {dn3 in_n vss}
    mxpa  {in_p in_n xp1}    mxpb  {xp1 in_n xp2}      mxpc  {xp2 in_n xp3}      mxpd  {xp3 in_n vss}
    mxna  {in_n in_p xn1}    mxnb  {xn1 in_p xn2}      mxnc  {xn2 in_p xn3}      mxnd  {xn3 in_p vss}
    mop1a {csp in_p op1_1}   mop1b {op1_1 in_p op1_2}  mop1c {op1_2 in_p op1_3}  mop1d {op1_3 in_p vss}
    mop2a {csp in_p op2_1}   mop2b {op2_1 in_p op2_2}  mop2c {op2_2 in_p op2_3}  mop2d {op2_3 in_p vss}
    mon1a {csn in_n on1_1}   mon1b {on1_1 in_n on1_2}  mon1c {on1_2 in_n on1_3}  mon1d {on1_3 in_n vss}
    mon2a {csn in_n on2_1}   mon2b {on2_1 in_n on2_2}  mon2c {on2_2 in_n on2_3}  mon2d {on2_3 in_n vss}
    mdra  {vref vref dr1}    mdrb  {dr1 vref dr2}      mdrc  {dr2 vref dr3}      mdrd  {dr3 vref vss}
    mpb  {ibias ibias vdd}
    msp1 {in_p ibias vdd}  msp2 {in_p ibias vdd}
    msn1 {in_n ibias vdd}  msn2 {in_n ibias vdd}
    mpr  {vref ibias vdd}
    mlp  {in_n in_p in_p}  mln  {in_p in_n in_n}
    mcp  {out_p vcas csp}  mcn  {out_n vcas csn}
    mtb  {tb tb vss}       mta  {ta tb vss}       mtc  {tc tb vss}
    msa1 {cmx in_p ta}     msa2 {cmy vref ta}
    msb1 {cmx in_n tc}     msb2 {cmy vref tc}
    msk  {cmy tb vss}
    mpt  {tb ibias vdd}
    mlx  {cmx cmx vdd}     mly  {cmy cmx vdd}
    mdo  {cmy cmy vdd}
    map  {in_p cmy vdd}    man  {in_n cmy vdd}
}

# FLOORPLAN
# Rows from the bottom, each with its routing channel above it. The NMOS array is four rows of
# stack units, point-symmetric about its centre: every stack, and each output mirror side, maps
# onto itself under a half turn, so all pairs share one centroid. The p side sits on one
# diagonal and the n side on the other, mirror images across the column of xmdr.
set rows {
    {array {dumn mop1a mop1b mxpa mdpa mdra mdna mxna mon1b mon1a dumn}}
    {array {dumn mop1d mop1c mxpb mdpb mdrb mdnb mxnb mon1c mon1d dumn}}
    {array {dumn mon2d mon2c mxnc mdnc mdrc mdpc mxpc mop2c mop2d dumn}}
    {array {dumn mon2a mon2b mxnd mdnd mdrd mdpd mxpd mop2b mop2a dumn}}
    {small {map mlx mdo | mcp mlp msa1 msa2 mta mtb msk mtc msb2 msb1 mln mcn | mpt mly man}}
    {array {dump msp1 msn1 mpb mpr msn2 msp2 dump}}
}
set ports {vdd vss in_p in_n out_p out_n ibias vcas}
set pairs {
    diode  {mdp*}         {mdn*}
    cross  {mxp*}         {mxn*}
    mirror {mop1* mop2*}  {mon1* mon2*}
}
# Vertical spines on metal4, the n side's at the mirror image of the p side's on the right;
# in_p and in_n run on metal5 at the left and right edges to reach C1
set spine_m4 {vss vdd ibias vref vcas csp out_p}
set spine_mirror {csn csp out_n out_p}
set core_y0 84.0
set cap_pitch 76.0
set cap_x0 42.0
set track_pitch 0.9
set riser_pitch 1.0

# HELPERS
proc ongrid {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square via3 $x $y 0.16
}

proc via34 {x y} {
    square m4 $x $y 0.65
    via3 $x $y
    square via4 $x $y 0.59
    square m5 $x $y 0.8
}

# Terminal offsets from the device centre, as the kit's generator draws a single finger
proc geometry {name} {
    global size
    lassign $size($name) type w l
    set g [dict create type $type w $w l $l]
    dict set g sdx [expr {$l / 2.0 + 0.145}]
    dict set g rx  [expr {$l / 2.0 + 0.715}]
    dict set g hw  [expr {$l / 2.0 + 0.98}]
    if {$type eq "n"} {
        dict set g gy [expr {$w / 2.0 + 0.275}]
        dict set g hh [expr {$w / 2.0 + 1.05}]
    } else {
        dict set g gy [expr {$w / 2.0 + 0.32}]
        dict set g hh [expr {$w / 2.0 + 1.095}]
    }
    return $g
}

proc device_cell {name} {
    global size
    lassign $size($name) type w l
    set cell [string map {. p} "int1_${type}fet_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        load $cell -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::${device}_defaults] \
            [list w $w l $l nf 1 guard 1 viagl 100 viagr 100]]
        sky130::${device}_draw $parameters
        load integrator1
    }
    return $cell
}

# Stub on metal2 from a terminal up to its net's track in the channel above
proc stub {row net x y} {
    global track_y track_span
    set ty $track_y($row,$net)
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$ty + 0.2}]
    via2 $x $ty
    if {[info exists track_span($row,$net)]} {
        lassign $track_span($row,$net) lo hi
        set track_span($row,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set track_span($row,$net) [list $x $x]
    }
}

# A mirrored device has its drain on the left, so the n side is the p side's mirror image
proc place {row name cx cy mirrored} {
    global pins placed
    set g [geometry $name]
    dict with g {}
    set cell [device_cell $name]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $cx]um [ongrid $cy]um
    set placed($name) [list [ongrid $cx] [ongrid $cy]]
    set ring [expr {$type eq "n" ? "vss" : "vdd"}]
    set side [expr {$mirrored ? -1 : 1}]

    # ring strap and stub
    stub $row $ring [expr {$cx - $side * $rx}] [expr {$cy + $w / 2.0 + 0.45}]

    # dummy, every terminal on its ring
    if {[string match dum* $name]} {
        rect m1 [expr {$cx - $rx}] [expr {$cy - $w / 2.0}] [expr {$cx - $sdx + 0.115}] [expr {$cy + $w / 2.0}]
        rect m1 [expr {$cx + $sdx - 0.115}] [expr {$cy - $w / 2.0}] [expr {$cx + $rx}] [expr {$cy + $w / 2.0}]
        rect m1 [expr {$cx - $side * ($sdx + 0.115)}] [expr {$cy + $w / 2.0 - 0.1}] \
            [expr {$cx - $side * ($l / 2.0 - 0.3)}] [expr {$cy + $gy + 0.115}]
        return
    }

    lassign $pins($name) drain gate source
    stub $row $drain [expr {$cx + $side * $sdx}] $cy
    stub $row $gate $cx [expr {$cy + $gy}]
    if {$source eq $ring} {
        rect m1 [expr {$cx - $side * $rx}] [expr {$cy - $w / 2.0}] \
            [expr {$cx - $side * ($sdx - 0.115)}] [expr {$cy + $w / 2.0}]
    } else {
        stub $row $source [expr {$cx - $side * $sdx}] $cy
    }
}

proc centroid {patterns} {
    global placed
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach pattern $patterns {
        foreach name [array names placed $pattern] {
            lassign $placed($name) x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr count
        }
    }
    return [format "%.3f %.3f" [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

proc row_nets {members} {
    global pins
    set nets {}
    foreach name $members {
        if {$name eq "|"} continue
        set ring [expr {[dict get [geometry $name] type] eq "n" ? "vss" : "vdd"}]
        if {[lsearch $nets $ring] < 0} { lappend nets $ring }
        if {[info exists pins($name)]} {
            foreach net $pins($name) {
                if {[lsearch $nets $net] < 0} { lappend nets $net }
            }
        }
    }
    return $nets
}

# CORE
load integrator1 -silent
box values 0 0 0 0

# Every row is centred on the middle of C1, between the in_p and in_n spines
set axis [expr {$cap_x0 + 1.5 * $cap_pitch}]
set y $core_y0
set core_x0 $axis
set core_x1 $axis
set index 0
foreach row $rows {
    lassign $row style members
    set height 0.0
    foreach name $members {
        if {$name eq "|"} continue
        set height [expr {max($height, [dict get [geometry $name] hh])}]
    }
    set cy [expr {$y + $height}]
    set top [expr {$cy + $height}]

    set nets [row_nets $members]
    set k 0
    foreach net $nets {
        set track_y($index,$net) [expr {$top + 1.0 + $k * $track_pitch}]
        incr k
    }
    set row_nets($index) $nets

    # centres from the row's left edge
    set x 0.0
    set previous ""
    set slots {}
    foreach name $members {
        if {$name eq "|"} {
            set x [expr {$x + 3.0}]
            set previous ""
            continue
        }
        set g [geometry $name]
        if {$style eq "array" && $previous ne "" && $size($previous) eq $size($name)} {
            # same cell as its neighbour: the two share a ring side
            set cx [expr {$x - [dict get [geometry $previous] hw] + [dict get [geometry $previous] rx] + [dict get $g rx]}]
        } else {
            set gap [expr {[dict get $g type] eq "n" ? 0.6 : 1.5}]
            if {$previous ne ""} { set x [expr {$x + $gap}] }
            set cx [expr {$x + [dict get $g hw]}]
        }
        lappend slots $name $cx
        set x [expr {$cx + [dict get $g hw]}]
        set previous $name
    }

    set shift [ongrid [expr {$axis - $x / 2.0}]]
    foreach {name cx} $slots {
        set cx [expr {$cx + $shift}]
        place $index $name $cx $cy [expr {$cx > $axis + 1.0}]
    }
    set core_x0 [expr {min($core_x0, $shift)}]
    set core_x1 [expr {max($core_x1, $shift + $x)}]
    set y [expr {$top + 1.0 + $k * $track_pitch + 0.6}]
    incr index
}
set core_y1 $y

# SPINES
set x 3.0
foreach net $spine_m4 {
    set spine_x($net) $x
    set spine_layer($net) m4
    set x [expr {$x + 1.0}]
}
foreach {net image} $spine_mirror {
    set spine_x($net) [expr {2.0 * $axis - $spine_x($image)}]
    set spine_layer($net) m4
}
set spine_x(in_p) 1.0
set spine_layer(in_p) m5
set spine_x(in_n) [expr {2.0 * $axis - $spine_x(in_p)}]
set spine_layer(in_n) m5

# RISERS
# A net between two rows of the array climbs on metal4 from one track to the other. A riser
# starts halfway between its ends and steps toward its lower end, clear of the risers before it.
foreach key [array names track_span] {
    lassign [split $key ,] row net
    if {![info exists spine_x($net)]} { lappend net_rows($net) $row }
}
set wanted {}
foreach net [array names net_rows] {
    if {[llength $net_rows($net)] < 2} continue
    set ends {}
    foreach row [lsort -integer $net_rows($net)] {
        lassign $track_span($row,$net) lo hi
        lappend ends [expr {($lo + $hi) / 2.0}] $track_y($row,$net)
    }
    lassign [lrange $ends 0 1] x_low y_low
    lassign [lrange $ends end-1 end] x_high y_high
    set middle [expr {($x_low + $x_high) / 2.0}]
    set direction [expr {$x_low < $middle - 0.01 ? -1 : ($x_low > $middle + 0.01 ? 1 : 0)}]
    lappend wanted [list [expr {abs($x_high - $x_low)}] $net $middle $direction $y_low $y_high]
}
set risers {}
foreach riser [lsort -real -index 0 [lsort -index 1 $wanted]] {
    lassign $riser length net middle direction y_low y_high
    for {set k 0} {1} {incr k} {
        if {$direction == 0} {
            set offset [expr {($k + 1) / 2 * ($k % 2 ? -1 : 1)}]
        } else {
            set offset [expr {$k * $direction}]
        }
        set x [ongrid [expr {$middle + $offset * $riser_pitch}]]
        set clear 1
        foreach other $risers {
            lassign $other other_x other_low other_high
            if {abs($other_x - $x) < $riser_pitch - 0.01 && $y_low < $other_high + 1.0 && $y_high > $other_low - 1.0} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    lappend risers [list $x $y_low $y_high]
    foreach row $net_rows($net) {
        lassign $track_span($row,$net) lo hi
        set track_span($row,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        via3 $x $track_y($row,$net)
    }
    rect m4 [expr {$x - 0.3}] [expr {$y_low - 0.3}] [expr {$x + 0.3}] [expr {$y_high + 0.3}]
}

# TRACKS
foreach key [array names track_span] {
    lassign [split $key ,] row net
    lassign $track_span($key) lo hi
    set ty $track_y($key)
    if {[info exists spine_x($net)]} {
        set lo [expr {min($lo, $spine_x($net))}]
        set hi [expr {max($hi, $spine_x($net))}]
        if {$spine_layer($net) eq "m4"} {
            via3 $spine_x($net) $ty
        } else {
            via34 $spine_x($net) $ty
        }
        lappend spine_y($net) $ty
    }
    rect m3 [expr {$lo - 0.3}] [expr {$ty - 0.2}] [expr {$hi + 0.3}] [expr {$ty + 0.2}]
}

# C1
# Two rows of four units, p n n p above the core and n p p n below, so each side's
# centroid is the core's centre. Top plates reach metal5 buses outside the rows; the
# bottom plates are joined on metal3 and tied to the vss spine.
set cap_cell int1_cap_mim_${cap_side}
load $cap_cell -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_side l $cap_side]]
load integrator1

set cap_half [expr {$cap_side / 2.0}]
set bottom_cy [expr {$core_y0 - 4.8 - $cap_half - 0.2}]
set top_cy [expr {$core_y1 + 4.8 + $cap_half + 0.2}]
set in_p_x0 $spine_x(in_p)
set in_n_x1 $spine_x(in_n)

foreach {cy order direction} [list $bottom_cy {n p p n} -1 $top_cy {p n n p} 1] {
    set edge [expr {$cy + $direction * ($cap_half - 0.2)}]
    set bus_y(n) [expr {$cy + $direction * ($cap_half + 3.5)}]
    set bus_y(p) [expr {$cy + $direction * ($cap_half + 7.0)}]
    set reach(p) {}
    set reach(n) {}
    for {set i 0} {$i < 4} {incr i} {
        set cx [expr {$cap_x0 + $i * $cap_pitch}]
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent [ongrid $cx]um [ongrid $cy]um
        set side [lindex $order $i]
        set ty $bus_y($side)
        rect m4 [expr {$cx - 1.0}] [expr {min($edge, $ty)}] [expr {$cx + 1.0}] [expr {max($edge, $ty)}]
        square via4 $cx $ty 0.59
        lappend reach($side) $cx
        if {$i > 0} {
            rect m3 [expr {$cx - $cap_pitch + $cap_half + 0.8}] [expr {$cy - $cap_half - 0.2}] \
                [expr {$cx - $cap_half - 0.8}] [expr {$cy + $cap_half + 0.2}]
        }
    }
    set p_hi [lindex [lsort -real $reach(p)] end]
    set n_lo [lindex [lsort -real $reach(n)] 0]
    rect m5 [expr {$in_p_x0 - 0.8}] [expr {$bus_y(p) - 0.8}] [expr {$p_hi + 0.8}] [expr {$bus_y(p) + 0.8}]
    rect m5 [expr {$n_lo - 0.8}] [expr {$bus_y(n) - 0.8}] [expr {$in_n_x1 + 0.8}] [expr {$bus_y(n) + 0.8}]
    lappend spine_y(in_p) $bus_y(p)
    lappend spine_y(in_n) $bus_y(n)

    # bottom plates to vss
    set left [expr {$cap_x0 - $cap_half - 0.93}]
    rect m3 [expr {$spine_x(vss) - 0.5}] [expr {$cy - 10.0}] [expr {$left + 0.1}] [expr {$cy + 10.0}]
    for {set k -4} {$k <= 4} {incr k} {
        via3 $spine_x(vss) [expr {$cy + 2.0 * $k}]
    }
    lappend spine_y(vss) [expr {$cy - 8.0}] [expr {$cy + 8.0}]
}

foreach net [array names spine_x] {
    set ys [lsort -real $spine_y($net)]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    set x $spine_x($net)
    if {$spine_layer($net) eq "m4"} {
        rect m4 [expr {$x - 0.3}] [expr {$lo - 0.3}] [expr {$x + 0.3}] [expr {$hi + 0.3}]
    } else {
        rect m5 [expr {$x - 0.8}] [expr {$lo - 0.8}] [expr {$x + 0.8}] [expr {$hi + 0.8}]
    }
    set label_y($net) [expr {($lo + $hi) / 2.0}]
}

# PORTS
set number 1
foreach net $ports {
    set x $spine_x($net)
    set y $label_y($net)
    set layer [expr {$spine_layer($net) eq "m4" ? "metal4" : "metal5"}]
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $number
    incr number
}

# OUTPUT
puts [format "core: x %.2f to %.2f um, y %.2f to %.2f um" $core_x0 $core_x1 $core_y0 $core_y1]
foreach {pair p_side n_side} $pairs {
    puts "centroid $pair: p [centroid $p_side] um, n [centroid $n_side] um"
}
puts "centroid reference: [centroid mdr*] um"
select top cell
puts "integrator1 bounding box (internal units of 5 nm): [box values]"
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
gds write $out/integrator1.gds
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        foreach b [lrange $boxes 0 3] { puts "drc:    at [lmap v $b {expr {$v * 0.005}}] um" }
        incr count [llength $boxes]
    }
    puts "drc: $count errors"
}
quit -noprompt
