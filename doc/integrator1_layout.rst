INT1 layout
===========

The first integrator is drawn by one Magic script, layout/integrator1.tcl, from the SKY130 kit's
device generators (sky130::sky130_fd_pr__nfet_01v8_draw, _pfet_01v8_draw and
_cap_mim_m3_1_draw). ``make layout`` writes build/layout/integrator1.gds. Setting LAYOUT_DIR writes it elsewhere, and
setting LAYOUT_DRC makes the script also run Magic's full DRC and print the violations. Every device size sits
in the table at the top of the script, so a size change is one edit there. The drawn block
measures 342.6 x 237.2 um (81,258 um2, signoff's ``integrator1.area_um2``), and C1 takes most of
it.

.. image:: integrator1_layout.png

Floorplan
---------

The core sits between two rows of four C1 units. From the bottom, it holds three rows of
devices, each with a routing channel above it:

- The NMOS array, in the order dummy, xmop1, xmon1, xmdp, xmdn, xmdr, xmxn, xmxp, xmon2, xmop2,
  dummy. All are single fingers with L = 20 um. Each side's four devices have the same centroid,
  and so do the two halves of the output mirror. xmdr, the common-mode reference diode, stands in
  the middle so that it tracks the diodes. The cross pair (w = 1.92 um) has rings of its own,
  because a ring can only be shared between cells of equal height.
- The small devices: clamps, cascodes, sense pairs, tails, the sense loads and the common-mode
  drive, NMOS on the left and PMOS on the right.
- The PMOS array, in the order dummy, xmsp1, xmsn1, xmpb, xmpr, xmsn2, xmsp2, dummy, all
  W/L = 10/20 um. Both source pairs share the centroid of xmpb and xmpr.

The dummies have gate, drain and source strapped to their ring (vss in the NMOS array, vdd in
the PMOS array), so LVS drops them. Every device has its own tap ring from the generator, and
neighbours of the same size share a ring side. Sources on the ring's net are strapped to the ring
on metal1.

C1's units are 78 x 78 um on a pitch of 84 um. The row above the core reads p n n p and the row
below reads n p p n, so both sides have their centroid at the middle of the C1 array. The bottom
plates are joined on metal3 and tied to vss. The top plates reach two metal5 buses outside each
row through metal4 tabs.

Routing
-------

Terminals go up on metal2 to horizontal metal3 tracks in the channel above their row. Nets that
leave a row run on vertical spines at the left edge (metal4), except in_p and in_n. These two run
on metal5, in_p at the left edge and in_n at the right edge, and they also carry the C1 buses. The
ports are labelled on their spines in the top cell.

=======  =====  ======
port     layer  side
=======  =====  ======
vdd      met4   left
vss      met4   left
in_p     met5   left
in_n     met5   right
out_p    met4   left
out_n    met4   left
ibias    met4   left
vcas     met4   left
=======  =====  ======

Verification
------------

signoff/integrator1.toml is the analog configuration. It lists integrator1 as its only cell, and
its int1 bench loads the extracted block with INT2, DAC2 and the comparator. The run
``signoff run signoff/integrator1.toml --only drc,lvs,pex`` gave these results on the extracted
layout:

=============================  ===================================================
check                          result
=============================  ===================================================
drc, KLayout deck and Magic    no violations (density and antenna rules not run)
lvs against the schematic      match
pex, ``integrator1.wiring_fF`` 5,271 fF
=============================  ===================================================

Of the wiring capacitance, 2.23 pF is on in_p and 2.28 pF on in_n, both to vss. Nearly all of
it comes from the MIM units themselves. Magic extracts 0.52 pF between the plates of one
generator unit on its own, in addition to the device. That adds about 4.6% to C1 in the
extracted netlist.

``signoff sim signoff/integrator1.toml int1 --corner tt`` ran the int1 bench on the extracted
netlist at tt with 30 mismatch samples, using the earlier int1 bench, whose g_in sweep covered
±0.15 V about the solved common mode. Both rows were met:

===================================  =========  ==================
row                                  limit      tt, 30 samples
===================================  =========  ==================
int1_gain_extracted (dB)             >= 26      29.98 to 31.00
int1_gin_extracted (uS)              >= 0.001   0.420 to 0.475
===================================  =========  ==================

A second run at tt, with 6 samples, used the present int1 bench whose input-conductance sweeps
cover +-1 V with the common mode both held and free. It gave a gain of 30.01 to 30.57 dB, a least
input conductance of 0.402 to 0.474 uS and an input offset of -11.2 to +27.8 nA.

The CI run of signoff/integrator1.toml holds every corner (README).

Schematic against extracted
---------------------------

The int1 bench at tt with no mismatch, run by ``signoff sim signoff/hip_mirror.toml int1 --corner
tt`` on the schematic and on the extracted netlist, with the ±1 V sweeps. Both runs still carried
the bench's estimated 50 fF on in_p and in_n, which the extracted netlist now replaces:

=========================  =========  =========
figure                     schematic  extracted
=========================  =========  =========
gain_db                    30.45      30.45
f_pole_hz                  1308       1254
gin_min_us                 0.443      0.443
inoise_pa                  352.4      352.9
wiring capacitance (fF)    100        5,371
=========================  =========  =========

The pole falls by 4%, as the 4.6% of extra C1 predicts, and the gain and g_in do not move.

The planted fault tests/faults/int1_layout_cross_gate.patch wires the gate of xmxn to in_n
instead of in_p. After ``make layout``, signoff's lvs check reports the mismatch.
