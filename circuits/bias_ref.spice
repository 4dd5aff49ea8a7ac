* Constant-gm reference: NMOS beta multiplier on res_high_po, with start-up

* The reference draws about 4.0 uA at tt, 1.8 V (two core branches, the DAC
* and cascode gate lines at 1.0 uA each, and under 0.02 uA of start-up
* pull-up), and sinks a further 3.0 uA through the integrators' own PMOS
* diodes, so 7.0 uA in all.

.subckt bias_ref vdd vss ibias_int1 ibias_int2 vbn_dac vcas_n

* CORE
* K = 4 repeated units; 65 um of poly gives 1.0 uA a branch at tt,
* 0.77 uA at ss_cold and 1.37 uA at ff_hot.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a vbp vbn sr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b vbp vbn sr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c vbp vbn sr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d vbp vbn sr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 sr vss vss sky130_fd_pr__res_high_po w=0.35 l=65
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The pull-up is gated by vbn_dac, so it is fully on while the core is dead
* and carries 0.2 to 55 nA once the core runs; ms2 then holds su near 0 V.
xms1a vdd vbn_dac sua vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1b sua vbn_dac su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INTEGRATOR FEEDS
* Sinks out of each integrator's own PMOS diode: 2 uA for INT1, 1 uA for INT2.
* At ss_cold their drains sit near 0.22 V, 0.13 V above saturation.
xmi1a ibias_int1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi1b ibias_int1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi2 ibias_int2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INT1 START-UP BOOST
* INT1's 54 pF input nodes would take 15 us to charge from its 4 uA sources
* after the core starts late in a supply ramp. Four more units on INT1's line
* nearly double the source current until the timer ends. The timer copies
* INT1's source current (gate on INT1's own line, 1/48 of one side) into
* 2.9 pF, so it ends after the charge that brings in_p near its final value
* at every corner. su holds the timer reset while the core is dead.
xmtc tm ibias_int1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xct tm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmtr tm su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip en tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmin en tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbs ibias_int1 en bs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 bs vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DAC GATE LINE
* Four copies of the DAC unit's current device carry 1 uA, so each unit sinks 0.25 uA.
xmpd vbn_dac vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdd1 vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd2 vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd3 vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd4 vbn_dac vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE LINE
* A replica cascode at 1 uA/um, between INT1's and INT2's cascode density,
* stands on 1.0 uA through 1300 squares of poly. INT1's cascode sources then
* sit at 0.41 V at ss_cold, 0.48 V at tt and 0.58 V at ff_hot, tracking the
* lower devices' V_dsat to leave them 0.15 V of margin at every corner.
xmpc vcas_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcr vcas_n vcas_n cr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc cr vss vss sky130_fd_pr__res_high_po w=0.35 l=460

.ends bias_ref
