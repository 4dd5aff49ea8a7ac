Comparator layout
=================

The comparator is drawn by one Magic script, layout/comparator.tcl, from the SKY130 kit's device
generators (sky130::sky130_fd_pr__nfet_01v8_draw and _pfet_01v8_draw). ``make layout`` writes
build/layout/comparator.gds, LAYOUT_DIR writes it elsewhere, and LAYOUT_DRC makes the script also
run Magic's full DRC and print the violations, as for INT1. The sizes are those of
circuits/comparator.spice: every NMOS is 0.42/2 um and every PMOS 0.5/0.19 um, one finger each.
The drawn block measures 21.11 x 6.55 um (138.3 um2, signoff's ``comparator.area_um2``).

.. image:: comparator_layout.png

Floorplan
---------

The block is six columns on a pitch of 3.43 um, each an NMOS below a PMOS, with a 0.5 um routing
channel between the two rows. From the left:

=======  ============  ==========  ==========
column   devices       gate        output
=======  ============  ==========  ==========
1        dummies
2        xmnd, xmpd    in          in
3        xmn1, xmp1    in          o1
4        xmn2, xmp2    o1          o2
5        xmn3, xmp3    o2          out
6        dummies
=======  ============  ==========  ==========

The diode pair and the first inverter, which together set the trip current, are adjacent and
drawn alike, with the same orientation and the same wiring up to the diode strap. Every device
is drawn with its source on the left, so each active device has a device of its own kind on both
sides at the same distance. The dummies have every terminal on their ring (vss for the NMOS,
vdd for the PMOS), so LVS drops them.

Each device has its own tap ring from the generator. The NMOS rings share their sides, and the
PMOS cells, narrower than the pitch, have rings of their own in one n-well drawn over the whole
row. Each device has one gate contact, on the side that faces the channel. The kit generator's
second contact on a 2 um NMOS gate would add 0.2 to 0.4 fF to each gate's net.

Routing
-------

Every net but the supplies is on metal2. In each column a gate line joins the NMOS and PMOS gate
contacts, and an output line runs from the NMOS drain to the PMOS drain, which reaches it through
a short jog clear of the PMOS gate contact. A jumper in the channel joins each output line to the
next column's gate line, and in the diode pair's column it also joins the output line to the
pair's own gate. Sources are strapped to their ring on metal1. The ring sides run on metal1 down
to the vss rail at the bottom edge and up to the vdd rail at the top edge.

=======  ======  =======================================
port     layer   place
=======  ======  =======================================
vdd      met1    rail along the top edge
vss      met1    rail along the bottom edge
in       met2    output line of the diode pair's column
out      met2    output line of the last column
=======  ======  =======================================

Verification
------------

signoff/comparator.toml is the analog configuration. It lists comparator as its only cell, and
its comparator bench drives the extracted block from INT2's output node with INT1, INT2, both
DACs and the bias from their schematics, and loads it with the kit flip-flop. The run
``signoff run signoff/comparator.toml -j 2`` ended with SIGNOFF PASS in 151 s of wall time, on the
8-core machine shared with other runs, and gave these results:

===================================  ==============================================
check                                result
===================================  ==============================================
drc, KLayout deck and Magic          no violations (density and antenna rules not run)
lvs against the schematic            8 devices and 4 ports match
pex, ``comparator.wiring_fF``        17.51 fF
faults                               comparator_layout_inverter_gate caught by lvs
===================================  ==============================================

Of the wiring capacitance, 8.64 fF lies between vdd and vss. The signal nets carry:

=====  ========  ===============  ===============  ===============
net    total     to vss           to vdd           to the next net
=====  ========  ===============  ===============  ===============
in     3.62 fF   2.25 fF          1.14 fF          0.22 fF (o1)
o1     2.49 fF   1.28 fF          0.76 fF          0.22 fF (o2)
o2     2.49 fF   1.29 fF          0.77 fF          0.21 fF (out)
out    0.93 fF   0.33 fF          0.39 fF
=====  ========  ===============  ===============  ===============

About 0.85 fF of each NMOS gate's net is the generator's own gate contact along the 2 um gate
(a lone device extracted by Magic), and the rest is the routing. Both delay rows were met, on
the extracted layout, at every corner:

===========================  =========  ======  =======  ======
row                          limit      tt      ss_cold  ff_hot
===========================  =========  ======  =======  ======
comparator_rise_extracted    <= 60 ns   19.16   51.63    10.47
comparator_fall_extracted    <= 60 ns   18.88   55.43    9.54
===========================  =========  ======  =======  ======

Schematic against extracted
---------------------------

The comparator bench at three corners, run by ``signoff sim signoff/hip_mirror.toml comparator
--corner tt,ss_cold,ff_hot -j 2``, once with ``--schematic`` (every block from its schematic) and
once with INT1 and the comparator from their extracted layouts:

==================  =========  =========  =========  =========  =========  =========
figure              tt sch.    tt ext.    ss sch.    ss ext.    ff sch.    ff ext.
==================  =========  =========  =========  =========  =========  =========
delay_rise_ns       13.17      19.06      36.69      51.52      7.51       10.37
delay_fall_ns       13.19      18.76      41.41      55.25      6.52       9.45
trip_na             4.77       4.77       39.84      39.84      -44.80     -44.80
vin_v               0.885      0.885      0.712      0.712      1.092      1.092
istand_ua           2.457      2.457      0.301      0.301      6.841      6.841
icomp_ua            8.92       8.92       0.703      0.703      21.56      21.56
icomp_mean_ua       7.21       7.21       0.679      0.686      21.97      21.99
vtn_v               0.546      0.546      0.619      0.619      0.460      0.460
vtp_v               0.744      0.744      0.888      0.888      0.571      0.571
vt_margin_v         0.510      0.510      0.113      0.113      0.949      0.949
==================  =========  =========  =========  =========  =========  =========

Extraction changes none of the static figures, and the delays grow by 33 to 45%. The first
inverter turns the 50 nA overdrive into the current that charges o1, so the delay follows o1's
capacitance most of all. At ss_cold, runs of signoff/comparator.toml's bench on scratch copies
of the extracted netlist, each with one net's wiring capacitors removed, gave 40.0 / 44.3 ns without o1's, 44.9 / 49.5 ns without o2's and
49.9 / 53.7 ns without in's (rise / fall). The rows keep 4.6 ns of margin at ss_cold.

The extracted netlist renumbers the comparator's devices, so the bench reads istand_ua and the
thresholds from a copy of the diode pair on a bench-only buffer of the input node. On the
schematic the copy reads the same as the pair's own devices to five digits at all three corners.

Planted fault
-------------

tests/faults/comparator_layout_inverter_gate.patch draws the first inverter (xmn1, xmp1) with
its gate on its own output o1 instead of in. After ``make layout``, signoff's lvs check reports
the mismatch: port in lacks one NMOS and one PMOS gate, and o1 and o2 of the schematic have no
match in the layout.
