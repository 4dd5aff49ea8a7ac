* Current comparator: diode-connected CMOS pair, then three inverters

.subckt comparator vdd vss in out

* INPUT DIODE PAIR
* The short PMOS keeps V_tn + |V_tp| near 1.5 V at ss and -20 C, so the pair carries 0.3 uA there.
* The NMOS, 10 times longer, sets the current: 2.5 uA at tt and 7 uA at ff, 1.98 V, 85 C.
* A narrow PMOS holds the pair's voltage near INT2's flip node at tt and keeps the inverter nodes light.
xmnd in in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd in in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INVERTERS
* Every inverter repeats the pair's devices, so each trips at the pair's own voltage at every corner.
* The first inverter then mirrors the input current 1:1 onto o1.
* L = 0.19 um on the PMOS gives a gain of 20 to 35 a stage (13 to 27 at 0.15 um), enough to hold
* the chain's own trip within a few nA while the gain of the first stage still sets a short delay.
xmn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
