* Second integrator: gm-cancelled mirror integrator with single-ended output

.subckt integrator2 vdd vss in_p in_n out ibias vcas

* SOURCE BIAS LINE
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS SOURCES
* 7.2 uA a side: 2 uA diode, 1.8 uA pair, 3.1 uA of INT1's output and half of DAC2.
* INT2's offset is divided by INT1's gain, so these are ratioed by width.
xmsp in_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=20 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmsn in_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=20 ad=10.44 as=10.44 pd=72.58 ps=72.58

* DIODES
* Two units of 1.25/20 um a side, so the pairs below can share one centroid.
xmdp1 in_p in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmdp2 in_p in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmdn1 in_n in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmdn2 in_n in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* CROSS-COUPLED PAIR
* 0.9 of the diode width: r2 near 0.1 for 24 dB with k2 = 2.
* Units of 1.12 and 1.13 um, because the kit's generator draws widths on a 10 nm grid.
xmxp1 in_p in_n vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.325 as=0.325 pd=2.82 ps=2.82
xmxp2 in_p in_n vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=20 ad=0.328 as=0.328 pd=2.84 ps=2.84
xmxn1 in_n in_p vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=20 ad=0.325 as=0.325 pd=2.82 ps=2.82
xmxn2 in_n in_p vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=20 ad=0.328 as=0.328 pd=2.84 ps=2.84

* INTEGRATING CAPACITORS
* 2 x 62 um square per side, 15.4 pF: k2 gm2 / C2 = fs.
xc2p1 in_p vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xc2p2 in_p vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xc2n1 in_n vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xc2n2 in_n vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62

* OUTPUT MIRRORS
* Four diode units a side, k2 = 2.
xmop1 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmop2 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmop3 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmop4 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmon1 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmon2 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmon3 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmon4 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* OUTPUT CASCODES
xmcp flip vcas csp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn out vcas csn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P-SIDE FLIP
* Short, wide PMOS: its V_sg stays near the comparator's input voltage at ss and 1.62 V.
xmfd flip flip vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfo out flip vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends integrator2
