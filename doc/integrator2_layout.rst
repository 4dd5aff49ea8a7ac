INT2 layout
===========

The second integrator is drawn by one Magic script, layout/integrator2.tcl, from the SKY130 kit's
device generators (sky130::sky130_fd_pr__nfet_01v8_draw, _pfet_01v8_draw and
_cap_mim_m3_1_draw), in the same way as INT1 (doc/integrator1_layout.rst). ``make layout`` writes
build/layout/integrator2.gds, LAYOUT_DIR writes it elsewhere, and LAYOUT_DRC adds Magic's full DRC
to the run. The size and pins tables at the top of the script follow circuits/integrator2.spice
device by device. The block measures 153.0 x 249.7 um (38,195 um2, signoff's
``integrator2.area_um2``), and C2 takes 40% of it.

.. image:: integrator2_layout.png

Unit devices
------------

A pair of single devices can't share a centroid, so the diodes, the cross pair and the output
mirrors are now unit devices in the netlist, with the same total size as before:

- Diodes: two units of 1.25/20 um a side (2.5/20 um before).
- Cross pair: units of 1.12 and 1.13 um a side (2.25 um before). The kit's generator draws widths
  on a 10 nm grid, so a 1.125 um unit would be drawn at 1.13 um.
- Output mirrors: four units of 1.25/20 um a side (two of 2.5/20 um before), so k2 = 2 is a count
  of equal units.

The narrower units move the int2 bench on the schematic (signoff sim, no mismatch) from 23.51,
23.15 and 23.45 dB at tt, ss_cold and ff_hot to 22.94, 22.29 and 23.17 dB, and the pole from
10.3, 9.2 and 11.9 kHz to 10.9, 10.0 and 12.2 kHz. Both rows keep their margin (at least 20 dB,
at most 20 kHz).

Floorplan
---------

The core sits between two rows of C2 units. From the bottom, it holds six rows of devices, each
with a routing channel above it:

- Four rows of the NMOS array, every unit at L = 20 um, with a dummy of 1.25/20 um at each end.
- The output cascodes xmcp and xmcn (4/1 um).
- The PMOS row: xmfd, dummy, xmsp, xmpb, xmsn, dummy, xmfo. The dummies are 36/20 um like the
  sources beside them.

Every row and C2 are centred on one axis at x = 76.685 um, which is also the axis between the
in_p and in_n spines.

NMOS array
~~~~~~~~~~

The rows read, from the bottom and from left to right (dummies left out):

=====  ==============================
row    devices
=====  ==============================
1      mop1, mxp1, mxn1, mon1
2      mop2, mdp1, mdn1, mon2
3      mon3, mdn2, mdp2, mop3
4      mon4, mxn2, mxp2, mop4
=====  ==============================

Under a half turn about the array's centre, each side's diode units, cross units and mirror units
map onto themselves, so every group has its centroid at the centre. The n side is the mirror image
of the p side across the middle, and devices right of the axis are drawn with the drain on the
left so that the wiring is mirrored too. The cross units sit in the outer rows and the diode units
in the inner rows, each next to the middle. Rows 1 and 4 hold the 1.12 um and 1.13 um cross units
respectively. Their cells have the same pitch, so the half turn still maps positions exactly.

The script prints the centroids, in um, when it runs:

========================  ==================  ==================
group                     p side (x, y)       n side (x, y)
========================  ==================  ==================
diodes (xmdp, xmdn)       76.685, 91.850      76.685, 91.850
cross pair (xmxp, xmxn)   76.685, 91.850      76.685, 91.850
output mirror             76.685, 91.850      76.685, 91.850
C2                        76.685, 126.045     76.685, 126.045
========================  ==================  ==================

The dummies have gate, drain and source strapped to their ring, so LVS drops them. Neighbours of
equal size share a ring side.

The flip devices xmfd and xmfo are 40/0.5 um single fingers. With a gate that short the drain's
metal2 stub would sit too close to the gate's, so their drains leave sideways on metal2 over the
ring and climb outside the cell.

C2
~~

C2's units are 62 x 62 um on a pitch of 68 um, two a side. The row above the core reads p n and
the row below reads n p, so both sides have their centroid at the block's centre. The bottom
plates are joined on metal3 and tied to vss. The top plates reach metal5 buses outside each row
through metal4 tabs.

Routing
-------

Terminals go up on metal2 to horizontal metal3 tracks in the channel above their row. Every net
used in more than one row has its own vertical spine, so no riser is needed: vss, vdd, ibias,
vcas, csp and flip on metal4 at the left, csn and out at the mirror positions of csp and flip on
the right, and in_p and in_n on metal5 at the left and right edges, where they also carry the C2
buses. The ports are labelled on their spines in the top cell.

=======  =====  ======
port     layer  side
=======  =====  ======
vdd      met4   left
vss      met4   left
in_p     met5   left
in_n     met5   right
out      met4   right
ibias    met4   left
vcas     met4   left
=======  =====  ======

Verification
------------

signoff/integrator2.toml is the analog configuration. It lists integrator2 as its only cell and
runs the int2 bench on the extracted block, driven through INT1 (schematic there) and loaded by
DAC2 and the comparator. The run ``signoff run signoff/integrator2.toml -j 3`` ended with SIGNOFF
PASS in 281 s of wall time:

================================  ===================================================
check                             result
================================  ===================================================
drc, KLayout deck and Magic       no violations (density and antenna rules not run)
lvs against the schematic         27 devices and 7 ports match
pex, ``integrator2.wiring_fF``    2,382 fF
faults                            int2_layout_cross_gate caught by lvs
================================  ===================================================

Of the wiring capacitance, 881 fF is on in_p and 870 fF on in_n, of which 812 and 807 fF are to
vss. That is about 5.7% of C2 (15.4 pF a side).

Both rows were met. int2_gain_extracted reads gain_db at each corner, and int2_gin_extracted reads
gin_min_us at each corner and in 30 mismatch samples at each. The pole comes from the same runs'
logs:

=================  =========  ===============  ===============  ===============
figure             limit      tt               ss_cold          ff_hot
=================  =========  ===============  ===============  ===============
gain_db            >= 20      22.94            22.29            23.16
gin_min_us         >= 0.001   0.427 to 0.606   0.199 to 0.263   0.867 to 1.151
f_pole_hz                     10,355           9,550            11,518
=================  =========  ===============  ===============  ===============

Schematic against extracted
---------------------------

signoff/hip_mirror.toml simulates INT2 from this layout in every bench, with INT1 extracted as
well. We ran ``signoff sim signoff/hip_mirror.toml int2 --corner tt,ss_cold,ff_hot --samples 0``
and ``signoff sim signoff/hip_mirror.toml comparator --corner tt``, each once with
``--schematic`` and once on the extracted netlists:

===================  =======  =================  =================  =================
figure               limit    tt (sch / ext)     ss_cold            ff_hot
===================  =======  =================  =================  =================
int2 gain_db         >= 20    22.94 / 22.94      22.29 / 22.29      23.17 / 23.17
int2 f_pole_hz       <= 20k   10,918 / 10,343    10,019 / 9,540     12,217 / 11,502
int2 f_unity_hz               178.6k / 169.3k    152.2k / 144.7k    203.1k / 191.3k
int2 gin_min_us      >= 0.001 0.529 / 0.529      0.234 / 0.234      1.094 / 1.094
int2 step_sign       >= 1     1 / 1              1 / 1              1 / 1
comparator rise, ns  <= 60    13.17 / 13.95
comparator fall, ns  <= 60    13.19 / 13.96
comparator trip_na            4.85 / 4.85
===================  =======  =================  =================  =================

The pole and the unity-gain frequency fall by about 5% with the wiring on in_p and in_n, and the
gain and g_in do not move. The comparator is 0.8 ns slower with both integrators extracted. One run of
the int2 bench at tt with 30 mismatch samples on the extracted netlists gave g_in from 0.423 to
0.610 uS.

Planted faults
--------------

tests/faults/int2_layout_cross_gate.patch wires the gate of xmxn2, one unit of the cross pair's n
side, to in_n instead of in_p, which draws that unit as a diode. After ``make layout``, signoff's
lvs check reports the merged diode at 3.63 um and the cross pair at 1.12 um against 2.5 and
2.25 um in the schematic.

tests/faults/int2_overcancel.patch and int2_pair_as_diodes.patch change the netlist and the
drawing alike, because the benches now simulate the drawing. With them applied and the layout
rebuilt, signoff sim on the extracted netlists read g_in of -0.858, -0.901 and -0.811 uS at tt,
ss_cold and ff_hot for the first, and a model SNDR of 49.3, 49.4 and 47.2 dB for the second,
against 63.7 to 65.0 dB without it. Their entries in signoff/hip_mirror.toml rebuild the
layout (``build = "make layout"``, as int1_overcancel's does); without that the copy would keep
the clean GDS, and a copy with only the netlist widened read exactly the clean block's int2
figures at tt (signoff sim). The fault check of signoff/hip_mirror.toml with the new patches
passed in the CI run of e0170cb (5 of 5 faults caught); its spec check failed, and the part of
its output on record names no row.
