* First integrator: gm-cancelled mirror integrator, pseudo-differential

.subckt integrator1 vdd vss in_p in_n out_p out_n ibias vcas

* SOURCE BIAS LINE
* Own 2 uA branch, so the large source gates charge without drooping the shared reference line.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS SOURCES, P SIDE
* Two units of the bias device give 4 uA: 1.5 uA each to diode and pair plus half of DAC1.
* L = 20 um and 200 um2 a unit hold the source's share of offset near 8 nA.
xmsp1 in_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsp2 in_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS SOURCES, N SIDE
xmsn1 in_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn2 in_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DIODES
* V_ov near 0.38 V at 1.5 uA; L = 20 um is the longest the kit's model bins allow, for flicker noise.
xmdp in_p in_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn in_n in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CROSS-COUPLED PAIR
* 0.96 of the diode width at equal density leaves r = g_in / gm_d near 0.04 plus output conductance.
xmxp in_p in_n vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=20 ad=0.557 as=0.557 pd=4.42 ps=4.42
xmxn in_n in_p vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=20 ad=0.557 as=0.557 pd=4.42 ps=4.42

* INTEGRATING CAPACITORS
* 4 x 78 um square per side, 48.7 pF: k1 gm_d / C1 = 0.25 fs.
xc1p1 in_p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1p2 in_p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1p3 in_p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1p4 in_p vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1n1 in_n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1n2 in_n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1n3 in_n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xc1n4 in_n vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* OUTPUT MIRROR
* Two diode units a side, k1 = 2.
xmop1 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmop2 csp in_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon2 csn in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT CASCODES
* Keep INT1's output conductance off INT2's cancelled input node; wide for a small V_gs.
xmcp out_p vcas csp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn out_n vcas csn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends integrator1
