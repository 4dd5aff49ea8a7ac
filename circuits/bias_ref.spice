* Constant-gm reference: NMOS beta multiplier on res_high_po, with start-up

* The reference draws about 4.2 uA at tt, 1.8 V (two core branches and the DAC
* and cascode gate lines at 1.0 uA each; the start-up pull-up carries only
* leakage once its timer has ended), and sinks a further 2.5 uA through the
* integrators' own PMOS diodes, so 6.7 uA in all.

.subckt bias_ref vdd vss ibias_int1 ibias_int2 vbn_dac vcas_n

* CORE
* K = 4 repeated units; 65 um of poly gives 1.05 uA a branch at tt,
* 0.79 uA at ss_cold and 1.46 uA at ff_hot.
* The core's flicker noise is DAC1's full-scale noise, which multiplies the
* bitstream, so each NMOS is two 8/8 um devices in series (W/L of a 4/8 device,
* four times its gate area) and each PMOS 16/16 um (sixteen times a 4/4's).
xm1a vbn vbn n1 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2aa vbp vbn n2a vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2ab n2a vbn sr vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2ba vbp vbn n2b vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2bb n2b vbn sr vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2ca vbp vbn n2c vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2cb n2c vbn sr vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2da vbp vbn n2d vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2db n2d vbn sr vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 sr vss vss sky130_fd_pr__res_high_po w=0.35 l=65
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* su compares the core's own current (ms2, a copy of the diode stack) with the
* pull-up's 0.15 to 0.46 uA while it is on, 14 to 45% of the core's final
* current over corners and supplies, so it fires from any state below that,
* whatever charge the bias lines kept through a short power-off. The pull-up's
* gates are on enb, low while the timer below runs or is held reset and at vdd
* once it has ended, so the pull-up then carries only leakage (under 0.02 nA).
xms1a vdd enb sua vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1b sua enb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2a su vbn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2b s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms3 vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Off while powered. Once vdd falls it pulls vbn down toward a PMOS threshold
* (0.57 V at ss, -20 C and 0.33 V at ff, 85 C after 1 us at 0 V); without it
* the line keeps enough charge for ms2 to hold su down when the supply returns
* after 10 ns at 0 V, and t90 reads 21.4 us at ff, 85 C. Short, for current in
* a short off time.
xmdn vbn vdd vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR FEEDS
* Sinks out of each integrator's own PMOS diode: 1.5 uA for INT1 (units of 3/4), 1 uA for INT2.
* Every sink on vbn is a series pair like the core's diode, so it mirrors the stack it copies.
* At ss_cold their drains sit near 0.22 V, 0.13 V above saturation.
xmi1aa ibias_int1 vbn i1a vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi1ab i1a vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi1ba ibias_int1 vbn i1b vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi1bb i1b vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi2a ibias_int2 vbn i2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2b i2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INT1 START-UP BOOST
* INT1's 54 pF input nodes would take 15 us to charge from its fixed sources
* after the core starts late in a supply ramp. Four more units on INT1's line
* nearly double the source current until the timer ends. The timer copies
* INT1's source current (gate on INT1's own line, 1/48 of one side) into
* 2.9 pF, so it ends after the charge that brings in_p near its final value
* at every corner. su holds the timer reset while the core is dead, and the
* timer's end also turns the start-up pull-up off (enb).
xmtc tm ibias_int1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xct tm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmtr tm su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Off while powered. Once vdd falls it pulls tm down (0.53 V at ss, -20 C after
* 1 us at 0 V, against 0.77 V without it), which the timer's inverter reads as
* a running timer, so the start-up fires again. Sized as xmdn.
xmdt tm vdd vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip en tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin en tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enb, the start-up pull-up's gate: low while en is high. Sized as xmip/xmin;
* it drives only the pull-up's two gates.
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbs ibias_int1 en bs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1a bs vbn b1 vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb1b b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* DAC GATE LINE
* Four copies of the DAC unit's current device carry 1 uA, so each unit sinks 0.25 uA.
xmpd vbn_dref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdd1 vbn_dref vbn_dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd2 vbn_dref vbn_dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd3 vbn_dref vbn_dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd4 vbn_dref vbn_dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 410 kohm and 5.2 pF put a pole near 60 kHz on the units' gates, so the reference's
* noise near fs/2 does not fold into the band through the bitstream. 1.8 pF of it
* sits against the DAC units' switching kick, which otherwise moves full scale with
* the bit pattern. The timer's en shorts the resistor while the supply comes up.
* xcdf's 41 um sides give DAC1's in-band noise 515.0 pA at tt; 40 um sides give
* 515.1 pA and 0.5% more to fs/2 (the model's dac deck).
xrdf vbn_dref vbn_dac vss sky130_fd_pr__res_high_po w=0.35 l=440
xcdd vbn_dac vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdf vbn_dac vss sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xmbyp vbn_dref en vbn_dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE GATE LINE
* A replica cascode at 1 uA/um, between INT1's and INT2's cascode density,
* stands on 1.0 uA through 1300 squares of poly. INT1's cascode sources then
* sit at 0.41 V at ss_cold, 0.48 V at tt and 0.58 V at ff_hot, tracking the
* lower devices' V_dsat to leave them 0.15 V of margin at every corner.
xmpc vcas_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcr vcas_n vcas_n cr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc cr vss vss sky130_fd_pr__res_high_po w=0.35 l=460
* The DAC cascodes' sources jump at every switch; 1.8 pF holds their gate line.
xccd vcas_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias_ref
