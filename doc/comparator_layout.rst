Comparator layout
=================

The comparator is drawn by one Magic script, layout/comparator.tcl, from the SKY130 kit's device
generators (sky130::sky130_fd_pr__nfet_01v8_draw and _pfet_01v8_draw). ``make layout`` writes
build/layout/comparator.gds, LAYOUT_DIR writes it elsewhere, and LAYOUT_DRC makes the script also
run Magic's full DRC and print the violations, as for INT1. The sizes are those of
circuits/comparator.spice, one finger each: the diode pair and the first two inverters are NMOS
0.42/2 um and PMOS 0.5/0.19 um, the first inverter in two units, and the last inverter NMOS
0.42/1 um and PMOS 1/0.19 um. The drawn block measures 24.54 x 7.05 um (173.0 um2, signoff's
``comparator.area_um2``).

.. image:: comparator_layout.png

Floorplan
---------

The block is seven columns on a pitch of 3.43 um, each an NMOS below a PMOS, with a 0.5 um
routing channel between the two rows. From the left:

=======  ==============  ==========  ==========
column   devices         gate        output
=======  ==============  ==========  ==========
1        dummies
2        xmnd, xmpd      in          in
3        xmn1, xmp1      in          o1
4        xmn1b, xmp1b    in          o1
5        xmn2, xmp2      o1          o2
6        xmn3, xmp3      o2          out
7        dummies
=======  ==============  ==========  ==========

The diode pair and the first inverter's two units, which together set the trip current, are
adjacent and drawn alike, with the same orientation and the same wiring up to the diode strap. Every device
is drawn with its source on the left, so each active device has a device of its own kind on both
sides at the same distance. The dummies have every terminal on their ring (vss for the NMOS,
vdd for the PMOS), so LVS drops them.

Each device has its own tap ring from the generator. The 2 um NMOS rings share their sides; the
last inverter's 1 um NMOS ring stands 0.5 um clear of its neighbours'. The PMOS cells, narrower
than the pitch, have rings of their own in one n-well drawn over the whole row, and they are
bottom-aligned, so the last inverter's 1 um PMOS, taller than the rest, has its gate contact at
the others' height and the vdd rail clears its top. Each device has one gate contact, on the side that faces the channel. The kit generator's
second contact on a 2 um NMOS gate would add 0.2 to 0.4 fF to each gate's net.

Routing
-------

Every net but the supplies is on metal2. In each column a gate line joins the NMOS and PMOS gate
contacts, and an output line runs from the NMOS drain to the PMOS drain, which reaches it through
a short jog clear of the PMOS gate contact. A jumper in the channel joins each output line to the
next column's gate line, and in the diode pair's column it also joins the output line to the
pair's own gate. The first inverter's first unit has no output line of its own: 0.2 um lines
along the NMOS and PMOS rows join its drains to the second unit's output line, so in's jumper
passes in the channel to the second unit's gate line. An earlier drawing joined that gate on
metal3 across o1's jumper, and in and o1 then shared 0.74 fF against 0.58 fF now
(doc/failures.rst). Sources are strapped to their ring on metal1. The ring sides run on metal1 down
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
``signoff run signoff/comparator.toml -j 3`` of the present drawing ended with SIGNOFF PASS, on
the 8-core machine shared with other runs, and gave these results:

===================================  ==============================================
check                                result
===================================  ==============================================
drc, KLayout deck and Magic          no violations (density and antenna rules not run)
lvs against the schematic            passed (10 devices in the schematic; the
                                     planted fault shows parallel units counted as one)
pex, ``comparator.wiring_fF``        22.66 fF
faults                               comparator_layout_inverter_gate caught by lvs
===================================  ==============================================

Of the wiring capacitance, 11.39 fF lies between vdd and vss. The signal nets carry:

=====  ========  =========  =========  ==========================
net    total     to vss     to vdd     to other signal nets
=====  ========  =========  =========  ==========================
in     5.35 fF   3.21 fF    1.56 fF    0.58 fF (o1)
o1     3.71 fF   1.71 fF    1.20 fF    0.58 fF (in), 0.22 fF (o2)
o2     2.18 fF   0.94 fF    0.73 fF    0.22 fF (o1), 0.29 fF (out)
out    1.12 fF   0.31 fF    0.52 fF    0.29 fF (o2)
=====  ========  =========  =========  ==========================

About 0.85 fF of each 2 um NMOS gate's net is the generator's own gate contact along the gate (a
lone device extracted by Magic), and the rest is the routing. in and o1 share 0.58 fF, which
sits across the first stage's gain; in the first drawing, with one unit, they shared 0.22 fF.
Both delay rows were met, on the extracted layout, at every corner:

===========================  =========  ======  =======  ======
row                          limit      tt      ss_cold  ff_hot
===========================  =========  ======  =======  ======
comparator_rise_extracted    <= 60 ns   12.61   35.57    6.90
comparator_fall_extracted    <= 60 ns   12.51   36.88    6.59
===========================  =========  ======  =======  ======

Schematic against extracted
---------------------------

The comparator bench at three corners, run by ``signoff sim signoff/hip_mirror.toml comparator
--corner tt,ss_cold,ff_hot -j 3``, once with ``--schematic`` (every block from its schematic) and
once with INT1, INT2 and the comparator from their extracted layouts, as every hip_mirror bench
has them:

==================  =========  =========  =========  =========  =========  =========
figure              tt sch.    tt ext.    ss sch.    ss ext.    ff sch.    ff ext.
==================  =========  =========  =========  =========  =========  =========
delay_rise_ns       8.14       13.32      23.15      38.38      4.60       7.30
delay_fall_ns       8.27       13.22      25.37      39.66      4.27       7.00
trip_na             5.61       5.61       41.50      41.50      -46.77     -46.77
vin_v               0.885      0.885      0.712      0.712      1.092      1.092
istand_ua           2.457      2.457      0.300      0.300      6.841      6.841
icomp_ua            12.02      12.02      1.011      1.011      29.20      29.20
icomp_mean_ua       9.66       9.67       0.993      0.998      29.78      29.81
vtn_v               0.546      0.546      0.619      0.619      0.460      0.460
vtp_v               0.744      0.744      0.888      0.888      0.571      0.571
vt_margin_v         0.510      0.510      0.113      0.113      0.949      0.949
==================  =========  =========  =========  =========  =========  =========

Extraction changes none of the static figures, and the delays grow by 56 to 66%: the schematic
has no wiring, and the extracted INT2 adds its output node's wiring to in. The ss_cold delays,
38.4 / 39.7 ns, meet the plan's 40 ns design target with 0.3 ns to spare on the fall, and the
rows keep 20 ns of margin. The first drawing, with one first-inverter unit and all three
inverters alike, read 53.0 / 56.3 ns here (CI run of b1df15b). In that drawing, runs of
signoff/comparator.toml's bench at ss_cold on scratch copies of the extracted netlist, each with
one net's wiring capacitors removed, gave 40.0 / 44.3 ns without o1's, 44.9 / 49.5 ns without
o2's and 49.9 / 53.7 ns without in's (rise / fall); doc/failures.rst tells how the present
sizes came from there.

The extracted netlist renumbers the comparator's devices, so the bench reads istand_ua and the
thresholds from a copy of the diode pair on a bench-only buffer of the input node. On the
schematic the copy reads the same as the pair's own devices to five digits at all three corners.

Planted fault
-------------

tests/faults/comparator_layout_inverter_gate.patch draws the first inverter's second unit
(xmn1b, xmp1b) with its gate on its own output o1 instead of in. After ``make layout``, signoff's
lvs check reports the mismatch: the layout has 5 NMOS and 5 PMOS groups against the schematic's
4 each, and o1 and o2 of the schematic have no match in the layout.
