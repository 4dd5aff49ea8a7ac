INT1 layout
===========

The first integrator is drawn by one Magic script, layout/integrator1.tcl, from the SKY130 kit's
device generators (sky130::sky130_fd_pr__nfet_01v8_draw, _pfet_01v8_draw and
_cap_mim_m3_1_draw). ``make layout`` writes build/layout/integrator1.gds. Setting LAYOUT_DIR writes it elsewhere, and
setting LAYOUT_DRC makes the script also run Magic's full DRC and print the violations. Every device size sits
in the table at the top of the script, so a size change is one edit there, and the pins table
lists the drain, gate and source of every unit as circuits/integrator1.spice does. The drawn
block measures 311.6 x 316.3 um (98,553 um2, signoff's ``integrator1.area_um2``), and C1 takes
most of it. ``make layout-plot`` draws the picture below with scripts/plot_layout.py.

.. image:: integrator1_layout.png

Floorplan
---------

The core sits between two rows of four C1 units. From the bottom, it holds six rows of
devices, each with a routing channel above it:

- Four rows of the NMOS array, which holds every unit of the series stacks (diodes, cross pair,
  output mirror and common-mode reference diode), all single fingers of L = 20 um.
- The small devices: clamps, cascodes, sense pairs, tails, the sense loads and the common-mode
  drive. The NMOS devices sit in the middle and the PMOS devices at the two sides, with the
  actuators xmap and xman at the ends.
- The PMOS array, in the order dummy, xmsp1, xmsn1, xmpb, xmpr, xmsn2, xmsp2, dummy, all
  W/L = 10/20 um. Both source pairs share the centroid of xmpb and xmpr.

Every row is centred on the middle of C1 (x = 156 um), which is also the axis between the in_p
and in_n spines.

NMOS array
~~~~~~~~~~

Each stack unit (suffix a to d, a at the drain) is one device of the array. The rows read, from
the bottom and from left to right:

=====  ===================================================================================
row    devices
=====  ===================================================================================
1      dummy, mop1a, mop1b, mxpa, mdpa, mdra, mdna, mxna, mon1b, mon1a, dummy
2      dummy, mop1d, mop1c, mxpb, mdpb, mdrb, mdnb, mxnb, mon1c, mon1d, dummy
3      dummy, mon2d, mon2c, mxnc, mdnc, mdrc, mdpc, mxpc, mop2c, mop2d, dummy
4      dummy, mon2a, mon2b, mxnd, mdnd, mdrd, mdpd, mxpd, mop2b, mop2a, dummy
=====  ===================================================================================

The array is a two-dimensional common centroid. Under a half turn about its centre, every
diode and cross stack maps onto itself, and each side of the output mirror (mop1 with mop2,
mon1 with mon2) maps onto itself. Each of these groups has one unit in every row, or two for a
mirror side, so all centroids fall at the array's centre whatever the channel heights. The p
side lies on one diagonal and the n side on the other, and the two are mirror images across
the middle column. That column holds the reference stack xmdr, a at the bottom. Devices right
of the middle column are drawn mirrored, with the drain on the left, so that the wiring of the n
side is the mirror image of the p side's. The diode and cross stacks are split between the
lower and upper halves of the array only at the node between units b and c (dp2, dn2, xp2,
xn2). The mirror stacks stay inside their own quarter.

The script prints the centroids, in um, when it runs:

========================  ==================  ==================
group                     p side (x, y)       n side (x, y)
========================  ==================  ==================
diodes (xmdp, xmdn)       156.000, 128.875    156.000, 128.875
cross pair (xmxp, xmxn)   156.000, 128.875    156.000, 128.875
output mirror             156.000, 128.875    156.000, 128.875
reference (xmdr)          156.000, 128.875
========================  ==================  ==================

The cross units (W = 7.8 um) have rings of their own, because a ring can only be shared between
cells of equal height. Every other neighbour pair in the NMOS array shares a ring side.

The dummies have gate, drain and source strapped to their ring (vss in the NMOS array, vdd in
the PMOS array), so LVS drops them. Every device has its own tap ring from the generator. Sources
on the ring's net are strapped to the ring on metal1.

C1
~~

C1's units are 70 x 70 um on a pitch of 76 um, four a side. The row above the core reads
p n n p and the row below reads n p p n, so both sides have their centroid at the middle of the
C1 array. The bottom plates are joined on metal3 and tied to vss. The top plates reach two
metal5 buses outside each row through metal4 tabs.

Routing
-------

Terminals go up on metal2 to horizontal metal3 tracks in the channel above their row. A stack
node that joins two rows of the array (dp1, op1_2 and the like) climbs on a metal4 riser from
one track to the other. The riser starts halfway between its two ends and steps toward its
end in the lower row, 1 um at a time, until it clears every riser placed before it. Nets that leave a row
run on vertical metal4 spines at the edges: vss, vdd, ibias, vref, vcas, csp and out_p at the
left, and csn and out_n at the mirror positions of csp and out_p on the right. in_p and in_n
run on metal5, in_p at the left edge and in_n at the right edge, and they also carry the C1
buses. The ports are labelled on their spines in the top cell.

=======  =====  ======
port     layer  side
=======  =====  ======
vdd      met4   left
vss      met4   left
in_p     met5   left
in_n     met5   right
out_p    met4   left
out_n    met4   right
ibias    met4   left
vcas     met4   left
=======  =====  ======

Verification
------------

signoff/integrator1.toml is the analog configuration. It lists integrator1 as its only cell, and
its int1 bench loads the extracted block with INT2, DAC2 and the comparator. The run
``signoff run signoff/integrator1.toml -j 3`` ended with SIGNOFF PASS and gave these results:

================================  ===================================================
check                             result
================================  ===================================================
drc, KLayout deck and Magic       no violations (density and antenna rules not run)
lvs against the schematic         68 devices and 8 ports match
pex, ``integrator1.wiring_fF``    5,309 fF
faults                            int1_layout_cross_gate caught by lvs
================================  ===================================================

Of the wiring capacitance, 2.19 pF is on in_p and 2.16 pF on in_n, of which 2.02 pF each is to
vss. That is about 5.6% of C1 (39 pF a side). The 27 stack nodes carry 5.6 to 23.7 fF each, the
most on xp2 and xn2, whose tracks span four columns. In the extracted netlist the output
mirror's stack nodes carry Magic's generated names (``net_...``) in place of op1_1 and the like.

The same run simulated the int1 bench on the extracted netlist at three corners with 30
mismatch samples each. Both rows were met: int1_gain_extracted reads gain_db and
int1_gin_extracted reads gin_min_us. The other figures come from the same runs' logs, as the
least and greatest value over the samples:

===============================  =========  ===============  ===============  ===============
figure                           limit      tt               ss_cold          ff_hot
===============================  =========  ===============  ===============  ===============
gain_db                          >= 26      33.98 to 34.61   34.00 to 34.73   33.20 to 34.25
gin_min_us                       >= 0.001   0.257 to 0.319   0.131 to 0.222   0.301 to 0.356
f_pole_hz                                   729 to 847       634 to 767       860 to 1032
inoise_pa                                   235 to 318       206.5 to 300     271 to 339
ioffset_na                                  -20.1 to 41.9    -18.7 to 40.6    -22.1 to 44.3
cm_overshoot_pct                            3.1 to 5.1       0.3 to 1.2       7.0 to 9.3
===============================  =========  ===============  ===============  ===============

The CI run of signoff/integrator1.toml holds every corner (README).

Schematic against extracted
---------------------------

The int1 bench at tt with no mismatch, run by ``signoff sim signoff/hip_mirror.toml int1 --corner
tt --samples 0``, once with ``--schematic`` and once on the extracted netlist of the drawing above:

=========================  =========  =========
figure                     schematic  extracted
=========================  =========  =========
gain_db                    34.40      34.40
f_pole_hz                  829        798
gin_min_us                 0.303      0.303
inoise_pa                  243.7      244.1
cm_overshoot_pct           3.36       4.09
=========================  =========  =========

The pole falls by 3.7% with the extra capacitance on in_p and in_n, and the gain and g_in do not
move.

Planted faults
--------------

tests/faults/int1_layout_cross_gate.patch wires the gate of xmxnb, one unit of the cross pair's
n-side stack, to in_n instead of in_p. After ``make layout``, signoff's lvs check reports the
mismatch. tests/faults/int1_overcancel.patch widens every cross unit to 8.8 um, 1.1 times the
diode, in the netlist and in the drawing alike. Its header gives the input conductance and gain
that the int1 bench measured with it on the extracted layout, and row int1_gin of
signoff/hip_mirror.toml catches it.
