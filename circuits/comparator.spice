* Current comparator: diode-connected CMOS pair, then three inverters

.subckt comparator vdd vss in out

* INPUT DIODE PAIR
* The short PMOS keeps V_tn + |V_tp| near 1.5 V at ss and -20 C, so the pair carries 0.3 uA there.
* The NMOS, 10 times longer, sets the current: 2.5 uA at tt and 7 uA at ff, 1.98 V, 85 C.
* A narrow PMOS holds the pair's voltage near INT2's flip node at tt and keeps the inverter nodes light.
xmnd in in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd in in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INVERTERS
* The first two inverters repeat the pair's devices, so each trips at the pair's own voltage at
* every corner; an offset there, divided by the first stage's gain alone, would move the trip.
* L = 0.19 um on the PMOS gives a gain of 20 to 35 a stage (13 to 27 at 0.15 um), enough to hold
* the chain's own trip within a few nA while the gain of the first stage still sets a short delay.
* The first inverter is two units, so it mirrors the input current 2:1 onto o1 at the same trip
* voltage: o1 sets most of the delay, and one unit left 53 ns at ss_cold once drawn.
xmn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1b o1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1b o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58
* o2 swings rail to rail, so the last inverter's trip, divided by two stages' gain, matters less:
* half the NMOS length and twice the PMOS width keep its trip near the pair's (the comparator's
* trip moved 1.9 nA at ff_hot) with two thirds of the gate area and less gain, so o2 carries less
* gate and Miller charge.
xmn3 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
