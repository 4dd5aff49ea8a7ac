# SIZES
# type, w, l in um; every device of circuits/integrator2.spice, and the dummies
array set size {
    mdp1  {n 1.25  20}
    mdp2  {n 1.25  20}
    mdn1  {n 1.25  20}
    mdn2  {n 1.25  20}
    mxp1  {n 1.12  20}
    mxp2  {n 1.13  20}
    mxn1  {n 1.12  20}
    mxn2  {n 1.13  20}
    mop1  {n 1.25  20}
    mop2  {n 1.25  20}
    mop3  {n 1.25  20}
    mop4  {n 1.25  20}
    mon1  {n 1.25  20}
    mon2  {n 1.25  20}
    mon3  {n 1.25  20}
    mon4  {n 1.25  20}
    mcp   {n 4     1}
    mcn   {n 4     1}
    mpb   {p 5     20}
    msp   {p 36    20}
    msn   {p 36    20}
    mfd   {p 40    0.5}
    mfo   {p 40    0.5}
}
set cap_side 62                  ;# C2 unit, w = l
set size(dumn) $size(mop1)
set size(dump) $size(msp)

# CONNECTIVITY
# drain gate source; the source of a device on its ring's net is strapped to the ring
array set pins {
    mdp1 {in_p in_p vss}   mdp2 {in_p in_p vss}
    mdn1 {in_n in_n vss}   mdn2 {in_n in_n vss}
    mxp1 {in_p in_n vss}   mxp2 {in_p in_n vss}
    mxn1 {in_n in_p vss}   mxn2 {in_n in_p vss}
    mop1 {csp in_p vss}    mop2 {csp in_p vss}    mop3 {csp in_p vss}    mop4 {csp in_p vss}
    mon1 {csn in_n vss}    mon2 {csn in_n vss}    mon3 {csn in_n vss}    mon4 {csn in_n vss}
    mcp  {flip vcas csp}   mcn  {out vcas csn}
    mpb  {ibias ibias vdd}
    msp  {in_p ibias vdd}  msn  {in_n ibias vdd}
    mfd  {flip flip vdd}   mfo  {out flip vdd}
}

# FLOORPLAN
# Rows from the bottom, each with its routing channel above it. The NMOS array is four rows
# of units, point-symmetric about its centre, so each side's diode, cross and mirror units map
# onto themselves under a half turn and every pair shares one centroid. The n side is the
# mirror image of the p side across the middle.
set rows {
    {array {dumn mop1 mxp1 mxn1 mon1 dumn}}
    {array {dumn mop2 mdp1 mdn1 mon2 dumn}}
    {array {dumn mon3 mdn2 mdp2 mop3 dumn}}
    {array {dumn mon4 mxn2 mxp2 mop4 dumn}}
    {small {mcp | mcn}}
    {array {mfd dump msp mpb msn dump mfo}}
}
set ports {vdd vss in_p in_n out ibias vcas}
set pairs {
    diode  {mdp*}  {mdn*}
    cross  {mxp*}  {mxn*}
    mirror {mop*}  {mon*}
}
# Vertical spines on metal4, the n side's at the mirror image of the p side's on the right;
# in_p and in_n run on metal5 at the left and right edges to reach C2
set spine_m4 {vss vdd ibias vcas csp flip}
set spine_mirror {csn csp out flip}
set core_y0 76.0
set cap_pitch 68.0
set spine_clear 11.0
set track_pitch 0.9

# HELPERS
proc ongrid {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    set x [ongrid $x]
    set y [ongrid $y]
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
    set cell [string map {. p} "int2_${type}fet_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        load $cell -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::${device}_defaults] \
            [list w $w l $l nf 1 guard 1 viagl 100 viagr 100]]
        sky130::${device}_draw $parameters
        load integrator2
    }
    return $cell
}

# Stub on metal2 from a terminal up to its net's track in the channel above
proc stub {row net x y {via 1}} {
    global track_y track_span
    set ty $track_y($row,$net)
    if {$via} { via1 $x $y }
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
    if {$l < 1.0} {
        # Under 1 um of gate the drain stub would crowd the gate's, so the drain leaves
        # sideways on metal2 over the ring and climbs outside the cell.
        set x [expr {$cx + $side * ($hw + 0.45)}]
        via1 [expr {$cx + $side * $sdx}] $cy
        rect m2 [expr {$cx + $side * ($sdx - 0.15)}] [expr {$cy - 0.19}] [expr {$x + $side * 0.15}] [expr {$cy + 0.19}]
        stub $row $drain $x $cy 0
    } else {
        stub $row $drain [expr {$cx + $side * $sdx}] $cy
    }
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

# Centres from the row's left edge; equal neighbours in an array share a ring side
proc row_slots {style members} {
    global size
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
    return [list $x $slots]
}

# CORE
load integrator2 -silent
box values 0 0 0 0

# Every row is centred on one axis, which also centres C2, clear of the left spines
set widest 0.0
foreach row $rows {
    set widest [expr {max($widest, [lindex [row_slots {*}$row] 0])}]
}
set axis [ongrid [expr {$spine_clear + $widest / 2.0}]]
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

    lassign [row_slots $style $members] width slots
    set shift [ongrid [expr {$axis - $width / 2.0}]]
    foreach {name cx} $slots {
        set cx [expr {$cx + $shift}]
        place $index $name $cx $cy [expr {$cx > $axis + 1.0}]
    }
    set core_x0 [expr {min($core_x0, $shift)}]
    set core_x1 [expr {max($core_x1, $shift + $width)}]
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

# TRACKS
foreach key [array names track_span] {
    lassign [split $key ,] row net
    lassign $track_span($key) lo hi
    set ty $track_y($key)
    if {![info exists spine_x($net)]} {
        error "net $net of row $row has no spine"
    }
    set lo [expr {min($lo, $spine_x($net))}]
    set hi [expr {max($hi, $spine_x($net))}]
    if {$spine_layer($net) eq "m4"} {
        via3 $spine_x($net) $ty
    } else {
        via34 $spine_x($net) $ty
    }
    lappend spine_y($net) $ty
    rect m3 [expr {$lo - 0.3}] [expr {$ty - 0.2}] [expr {$hi + 0.3}] [expr {$ty + 0.2}]
}

# C2
# One unit of each side above the core and one below, p n above and n p below, so each
# side's centroid is the axis. Top plates reach metal5 buses outside the rows; the bottom
# plates are joined on metal3 and tied to the vss spine.
set cap_cell int2_cap_mim_${cap_side}
load $cap_cell -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_side l $cap_side]]
load integrator2

set cap_half [expr {$cap_side / 2.0}]
set cap_x0 [expr {$axis - $cap_pitch / 2.0}]
set bottom_cy [expr {$core_y0 - 4.8 - $cap_half - 0.2}]
set top_cy [expr {$core_y1 + 4.8 + $cap_half + 0.2}]

foreach {cy order direction} [list $bottom_cy {n p} -1 $top_cy {p n} 1] {
    set edge [expr {$cy + $direction * ($cap_half - 0.2)}]
    set bus_y(n) [expr {$cy + $direction * ($cap_half + 3.5)}]
    set bus_y(p) [expr {$cy + $direction * ($cap_half + 7.0)}]
    set reach(p) {}
    set reach(n) {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        set cx [expr {$cap_x0 + $i * $cap_pitch}]
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent [ongrid $cx]um [ongrid $cy]um
        set side [lindex $order $i]
        set placed(c2${side}[expr {$direction > 0 ? 1 : 2}]) [list [ongrid $cx] [ongrid $cy]]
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
    rect m5 [expr {$spine_x(in_p) - 0.8}] [expr {$bus_y(p) - 0.8}] [expr {$p_hi + 0.8}] [expr {$bus_y(p) + 0.8}]
    rect m5 [expr {$n_lo - 0.8}] [expr {$bus_y(n) - 0.8}] [expr {$spine_x(in_n) + 0.8}] [expr {$bus_y(n) + 0.8}]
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
puts "centroid C2: p [centroid c2p*] um, n [centroid c2n*] um"
select top cell
puts "integrator2 bounding box (internal units of 5 nm): [box values]"
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
gds write $out/integrator2.gds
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
