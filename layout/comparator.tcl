# SIZES
# type, w, l in um, as in circuits/comparator.spice: n and p for the pair and the inverters that
# copy it, n3 and p3 for the last inverter
array set size {
    n  {n 0.42 2}
    p  {p 0.5 0.19}
    n3 {n 0.42 1}
    p3 {p 1 0.19}
}

# CONNECTIVITY
# One column a device pair, NMOS below and PMOS above: output (both drains) and gate of each.
# The input diode pair and the first inverter's two units are adjacent and drawn alike, and each
# row ends in a dummy, so every active device has a like neighbour on both sides. A fourth entry,
# next, joins a column's drains to the next column's along the device rows instead of by a line
# of its own across the channel, so in's jumper can pass there to the next gate. A fifth and a
# sixth entry name the column's NMOS and PMOS sizes where they are not n and p.
set columns {
    {dummy {} {}}
    {xmnd/xmpd in in}
    {xmn1/xmp1 o1 in next}
    {xmn1b/xmp1b o1 in}
    {xmn2/xmp2 o2 o1}
    {xmn3/xmp3 out o2 {} n3 p3}
    {dummy {} {}}
}
set ports {vdd vss in out}
set channel 0.5                  ;# between the NMOS cells' top and the n-well's bottom
set rail_width 0.5

# HELPERS
proc ongrid {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y {half_x 0.13} {half_y 0.19}} {
    rect m1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $half_y}] [expr {$x + 0.15}] [expr {$y + $half_y}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Terminal offsets from the diffusion's centre, as the kit's generator draws a single finger with
# its channel along x. Each device has one gate contact, on the side facing the channel, because
# a second one adds 0.2 to 0.4 fF to its gate's net, and the charge of o1 and o2 sets the delay.
# dy is the diffusion's offset from the cell's origin; below and above bound the cell, and
# ring_below and ring_above the metal1 of the ring's sides.
proc geometry {type} {
    global size
    lassign $size($type) type w l
    set g [dict create w $w l $l]
    dict set g sdx [expr {$l / 2.0 + 0.145}]
    dict set g rx  [expr {$l / 2.0 + 0.715}]
    dict set g hw  [expr {$l / 2.0 + 0.98}]
    if {$type eq "n"} {
        dict set g dy -0.155
        dict set g gy [expr {$w / 2.0 + 0.275}]
        dict set g below [expr {$w / 2.0 + 0.74}]
        dict set g above [expr {$w / 2.0 + 1.05}]
        dict set g ring_below [expr {$w / 2.0 + 0.45}]
        dict set g ring_above [expr {$w / 2.0 + 0.76}]
    } else {
        dict set g dy 0.18
        dict set g gy [expr {$w / 2.0 + 0.32}]
        dict set g below [expr {$w / 2.0 + 1.1}]
        dict set g above [expr {$w / 2.0 + 0.74}]
        dict set g ring_below [expr {$w / 2.0 + 0.81}]
        dict set g ring_above [expr {$w / 2.0 + 0.45}]
    }
    return $g
}

proc device_cell {type} {
    global size
    lassign $size($type) type w l
    set cell [string map {. p} "comparator_${type}fet_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        load $cell -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::${device}_defaults] \
            [list w $w l $l nf 1 guard 1 viagl 100 viagr 100 topc [expr {$type eq "n"}] botc [expr {$type eq "p"}]]]
        sky130::${device}_draw $parameters
        load comparator
    }
    return $cell
}

proc place {type cx cy} {
    set y [expr {$cy - [dict get [geometry $type] dy]}]
    box values 0 0 0 0
    getcell [device_cell $type] child 0 0 parent [ongrid $cx]um [ongrid $y]um
}

# CORE
load comparator -silent
box values 0 0 0 0

set n [geometry n]
set p [geometry p]
set pitch [expr {2.0 * [dict get $n rx]}]
set n_cy [expr {$rail_width + 0.25 + [dict get $n below]}]
set p_cy [expr {$n_cy + [dict get $n above] + $channel + [dict get $p below]}]
set jumper_y [expr {$n_cy + [dict get $n above] + $channel / 2.0}]
# The PMOS cells are bottom-aligned, so every gate contact faces the channel at one height, and
# the vdd rail clears the tallest.
set well_top 0
foreach column $columns {
    set ptype [lindex $column 5]
    if {$ptype eq ""} { set ptype p }
    set gp [geometry $ptype]
    set top [expr {$p_cy + [dict get $gp below] - [dict get $p below] + [dict get $gp above]}]
    set well_top [expr {max($well_top, $top)}]
}
set vdd_y0 [expr {$well_top + 0.25}]

set cx [dict get $n hw]
foreach column $columns {
    lassign $column devices output gate join ntype ptype
    if {$ntype eq ""} { set ntype n }
    if {$ptype eq ""} { set ptype p }
    set gn [geometry $ntype]
    set gp [geometry $ptype]
    set pcy [expr {$p_cy + [dict get $gp below] - [dict get $p below]}]
    place $ntype $cx $n_cy
    place $ptype $cx $pcy
    set centre($devices) $cx

    # rings to the rails: NMOS ring sides down to vss, PMOS ring sides up to vdd
    foreach side {-1 1} {
        set x [expr {$cx + $side * [dict get $gn rx]}]
        rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$n_cy - [dict get $gn ring_below] + 0.3}]
        set x [expr {$cx + $side * [dict get $gp rx]}]
        rect m1 [expr {$x - 0.115}] [expr {$pcy + [dict get $gp ring_above] - 0.3}] \
            [expr {$x + 0.115}] [expr {$vdd_y0 + $rail_width}]
    }

    # dummy, every terminal on its ring
    if {$devices eq "dummy"} {
        set half [expr {[dict get $gn rx] + 0.115}]
        rect m1 [expr {$cx - $half}] [expr {$n_cy - [dict get $gn w] / 2.0}] \
            [expr {$cx + $half}] [expr {$n_cy + [dict get $gn gy] + 0.115}]
        set half [expr {[dict get $gp rx] + 0.115}]
        rect m1 [expr {$cx - $half}] [expr {$pcy - [dict get $gp gy] - 0.115}] \
            [expr {$cx + $half}] [expr {$pcy + [dict get $gp w] / 2.0}]
        set cx [expr {$cx + $pitch}]
        continue
    }

    # sources strapped to the ring on the left
    rect m1 [expr {$cx - [dict get $gn rx]}] [expr {$n_cy - [dict get $gn w] / 2.0}] \
        [expr {$cx - [dict get $gn sdx] + 0.115}] [expr {$n_cy + [dict get $gn w] / 2.0}]
    rect m1 [expr {$cx - [dict get $gp rx]}] [expr {$pcy - [dict get $gp w] / 2.0}] \
        [expr {$cx - [dict get $gp sdx] + 0.115}] [expr {$pcy + [dict get $gp w] / 2.0}]

    # gate line: NMOS upper contact to PMOS lower contact
    set gate_y0 [expr {$n_cy + [dict get $gn gy]}]
    set gate_y1 [expr {$pcy - [dict get $gp gy]}]   ;# the same for every PMOS, bottom-aligned
    via1 $cx $gate_y0
    # the PMOS contact's own metal1, so the via leaves no notch beside it or near the source
    via1 $cx $gate_y1 0.145 0.16
    rect m2 [expr {$cx - 0.15}] $gate_y0 [expr {$cx + 0.15}] $gate_y1

    # output line on the NMOS drain's axis; the PMOS drain jogs out to it, clear of its gate via
    set out_x [expr {$cx + [dict get $gn sdx]}]
    via1 $out_x $n_cy
    via1 [expr {$cx + [dict get $gp sdx]}] $pcy
    rect m2 [expr {$cx + [dict get $gp sdx] - 0.15}] [expr {$pcy - 0.19}] [expr {$out_x + 0.15}] [expr {$pcy + 0.19}]
    if {$join eq "next"} {
        # 0.2 um wide along each row to the next column's output line, clear of its gate vias
        foreach y [list $n_cy $pcy] {
            rect m2 $out_x [expr {$y - 0.1}] [expr {$out_x + $pitch}] [expr {$y + 0.1}]
        }
    } else {
        rect m2 [expr {$out_x - 0.15}] [expr {$n_cy - 0.19}] [expr {$out_x + 0.15}] [expr {$pcy + 0.19}]
        lappend reach($output) $out_x
    }
    lappend reach($gate) $cx

    set cx [expr {$cx + $pitch}]
}
set width [expr {$cx - $pitch + [dict get $n hw]}]

# JUMPERS
# Each stage's output meets the next gate on metal2 in the channel, the diode pair's included
foreach net {in o1 o2} {
    set xs [lsort -real $reach($net)]
    rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$jumper_y - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$jumper_y + 0.15}]
}

# WELL AND RAILS
# One n-well under the whole PMOS row, so the gaps between the cells' own wells close
rect nwell 0 [expr {$p_cy - [dict get $p below]}] $width $well_top
rect m1 0 0 $width $rail_width
rect m1 0 $vdd_y0 $width [expr {$vdd_y0 + $rail_width}]
set label(vss) [list 1.0 [expr {$rail_width / 2.0}] metal1]
set label(vdd) [list 1.0 [expr {$vdd_y0 + $rail_width / 2.0}] metal1]
set label(in) [list [lindex $reach(in) 0] $jumper_y metal2]
set label(out) [list [lindex $reach(out) 0] $jumper_y metal2]

# PORTS
set number 1
foreach net $ports {
    lassign $label($net) x y layer
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $number
    incr number
}

# OUTPUT
foreach column $columns {
    set devices [lindex $column 0]
    if {$devices ne "dummy"} { puts [format "column %s: x %.3f um" $devices $centre($devices)] }
}
select top cell
puts "comparator bounding box (internal units of 5 nm): [box values]"
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
gds write $out/comparator.gds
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
