* First integrator: gm-cancelled mirror integrator, pseudo-differential, common-mode loop on its sources

.subckt integrator1 vdd vss in_p in_n out_p out_n ibias vcas

* SOURCE BIAS LINE
* Own 1.5 uA branch, so the large source gates charge without drooping the shared reference line.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIXED PMOS SOURCES, P SIDE
* Two units of the bias device give 3 uA: 1.5 uA each to diode and pair. The common-mode
* loop adds DAC1's share. L = 20 um and 200 um2 a unit hold the source's offset near 8 nA.
xmsp1 in_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsp2 in_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIXED PMOS SOURCES, N SIDE
xmsn1 in_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn2 in_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DIODES
* V_ov near 0.38 V at 1.5 uA. Four series devices of 8/20 um (W/L of 2/20, 16 times its gate
* area), because flicker current noise falls with gate area at fixed W/L and 20 um is the
* longest L the kit's model bins allow; the stack keeps gm and V_gs of a 2/20 device.
xmdpa in_p in_p dp1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdpb dp1 in_p dp2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdpc dp2 in_p dp3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdpd dp3 in_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdna in_n in_n dn1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdnb dn1 in_n dn2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdnc dn2 in_n dn3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdnd dn3 in_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CROSS-COUPLED PAIR
* Stacks like the diodes at 0.975 of their width: r = g_in / gm_d near 0.025 plus output
* conductance, which puts INT1's pole near 0.8 kHz at typical (p1 T = 0.005 is 1.02 kHz).
xmxpa in_p in_n xp1 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxpb xp1 in_n xp2 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxpc xp2 in_n xp3 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxpd xp3 in_n vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxna in_n in_p xn1 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxnb xn1 in_p xn2 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxnc xn2 in_p xn3 vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18
xmxnd xn3 in_p vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=20 ad=2.262 as=2.262 pd=16.18 ps=16.18

* LATCH CLAMP
* The pair can hold one node high and sink the other's source current in triode. These
* conduct only beyond about 0.6 V of differential swing, so that state has no solution.
xmlp in_n in_p in_p vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln in_p in_n in_n vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITORS
* 4 x 70 um square per side, 39 pF; with the stacks' gate capacitance k1 gm_d / C1 near 0.22 fs.
xc1p1 in_p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1p2 in_p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1p3 in_p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1p4 in_p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1n1 in_n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1n2 in_n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1n3 in_n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc1n4 in_n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* OUTPUT MIRROR
* Two diode stacks a side, k1 = 2.
xmop1a csp in_p op1_1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop1b op1_1 in_p op1_2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop1c op1_2 in_p op1_3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop1d op1_3 in_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop2a csp in_p op2_1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop2b op2_1 in_p op2_2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop2c op2_2 in_p op2_3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmop2d op2_3 in_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon1a csn in_n on1_1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon1b on1_1 in_n on1_2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon1c on1_2 in_n on1_3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon1d on1_3 in_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon2a csn in_n on2_1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon2b on2_1 in_n on2_2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon2c on2_2 in_n on2_3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon2d on2_3 in_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT CASCODES
* Keep INT1's output conductance off INT2's cancelled input node; wide for a small V_gs.
xmcp out_p vcas csp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn out_n vcas csn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-MODE REFERENCE
* A diode stack like xmdp at the same 1.5 uA, so the loop holds the core at its design density.
xmpr vref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdra vref vref dr1 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdrb dr1 vref dr2 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdrc dr2 vref dr3 vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdrd dr3 vref vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SENSE TAIL BIAS
xmpt tb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb tb tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta ta tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtc tc tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE SENSE
* One pair a side against vref. Each pair's output is odd in its input, so the sum at
* cmx and cmy carries the common mode alone, whatever the differential state.
xmsa1 cmx in_p ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa2 cmy vref ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb1 cmx in_n tc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb2 cmy vref tc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmly cmy cmx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE DRIVE
* cmy holds a small diode at a quarter of the actuator current, so the sources' correction
* has a current gain of 4 and the node stays fast.
xmsk cmy tb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdo cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmap in_p cmy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xman in_n cmy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends integrator1
