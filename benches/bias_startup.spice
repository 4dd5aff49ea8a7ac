* bias_startup: reference start-up from a supply ramp with every consumer attached

.include ../circuits/bias_ref.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_source.spice
.include ../circuits/dac_switch.spice
.include ../circuits/dac_unit.spice
.include ../circuits/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP
* The dc value is the final supply for the operating point; the transient starts from 0 V.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* REFERENCE
xbias vdd 0 ib1_ref ib2_ref vbn_dac vcas bias_ref
vmib1 ib1 ib1_ref 0
vmib2 ib2 ib2_ref 0

* SENSOR SOURCE CAPACITANCE
csrcp in_p 0 5p
csrcn in_n 0 5p

* INTEGRATORS AND QUANTIZER
xint1 vdd 0 in_p in_n y1p y1n ib1 vcas integrator1
xint2 vdd 0 y1p y1n y2 ib2 vcas integrator2
xcmp vdd 0 y2 cmp comparator
* The flip-flop loads the comparator; its clock is held low.
xdff 0 cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* BIT LEVELS
* Both levels come through 1 kohm from sources that ramp with the supply.
vbhi bhi 0 dc {vdd} pwl(0 0 10u {vdd})
vblo blo 0 0
rbhi bhi bith 1k
rblo blo bitl 1k

* DAC1, HALF OF THE UNITS EACH WAY
* Unit 1 returns through its own ammeter.
vmdac dac_gnd 0 0
xd1 vdd dac_gnd in_p in_n bith bitl vbn_dac vcas dac_unit
xd2 vdd 0 in_p in_n bith bitl vbn_dac vcas dac_unit
xd3 vdd 0 in_p in_n bith bitl vbn_dac vcas dac_unit
xd4 vdd 0 in_p in_n bith bitl vbn_dac vcas dac_unit
xd5 vdd 0 in_p in_n bitl bith vbn_dac vcas dac_unit
xd6 vdd 0 in_p in_n bitl bith vbn_dac vcas dac_unit
xd7 vdd 0 in_p in_n bitl bith vbn_dac vcas dac_unit
xd8 vdd 0 in_p in_n bitl bith vbn_dac vcas dac_unit

* DAC2, CROSSED
xe1 vdd 0 y1n y1p bith bitl vbn_dac vcas dac_unit
xe2 vdd 0 y1n y1p bitl bith vbn_dac vcas dac_unit
xe3 vdd 0 y1n y1p bith bitl vbn_dac vcas dac_unit

* INT1'S DIODE CURRENT
* INT1 is simulated from its layout, whose devices are renumbered, so a copy of its in_p diode
* stack (four 8/20 um devices) sits on a bench-only buffer of in_p and carries the diode's
* current without loading the node. Its channel current is read, because the stack's 5 pF of
* gate charges at every DAC step and would swing an ammeter by 0.2 uA.
ecopy drep 0 in_p 0 1
xmrepa drep drep r1 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepb r1 drep r2 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepc r2 drep r3 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepd r3 drep 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ESTIMATED WIRE LOADS
* INT1, INT2 and the comparator carry their nodes' wiring in their extracted netlists.
cwc cmp 0 5f
cwb1 ib1 0 20f
cwb2 ib2 0 20f
cwbn vbn_dac 0 80f
cwcs vcas 0 100f

* LIVE STATE GUESS
* ngspice starts a uic transient from the nodeset values, so the same nodes
* get zero initial conditions as well; .ic does not touch the operating point.
.nodeset v(xbias.vbn)=0.65 v(xbias.vbp)={vdd-1.1} v(xbias.su)=0 v(vbn_dac)=0.75 v(vcas)=1.05
.ic v(xbias.vbn)=0 v(xbias.vbp)=0 v(xbias.su)=0 v(vbn_dac)=0 v(vcas)=0

.control
save i(vsup) i(vmib1) i(vmib2) i(vmdac) v(in_p) @m.xmrepd.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id]

* LIVE VALUES AT THE FINAL SUPPLY
op
let live_int1_ua = i(vmib1) * 1e6
let live_int2_ua = i(vmib2) * 1e6
let live_dac_ua = i(vmdac) * 1e6
let live_inp_v = v(in_p)
let live_diode_ua = @m.xmrepd.msky130_fd_pr__nfet_01v8[id] * 1e6
let live_supply_ua = -i(vsup) * 1e6
print live_int1_ua live_int2_ua live_dac_ua live_inp_v live_diode_ua live_supply_ua
set live_int1 = $&live_int1_ua
set live_int2 = $&live_int2_ua
set live_dac = $&live_dac_ua
set live_diode = $&live_diode_ua

* RAMP FROM ZERO
tran 20n 60u uic
let int1 = i(vmib1) * 1e6
let int2 = i(vmib2) * 1e6
let dac = i(vmdac) * 1e6
let inp = v(in_p)
let diode = @m.xmrepd.msky130_fd_pr__nfet_01v8[id] * 1e6
let last = length(inp) - 1
let end_int1_ua = int1[last]
let end_int2_ua = int2[last]
let end_dac_ua = dac[last]
let end_inp_v = inp[last]
let end_diode_ua = diode[last]
let end_supply_ua = -i(vsup)[last] * 1e6
print end_int1_ua end_int2_ua end_dac_ua end_inp_v end_diode_ua end_supply_ua

* START-UP PATHS AT THE END
let istart = abs(@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id])
let istartup_na = istart[last] * 1e9
print istartup_na

* LAST CROSSING OF 90% OF THE LIVE VALUE
* A failed measure keeps the -1 set here, and a signal that ends below its
* threshold has not reached it. Either case, or a start-up path still above
* 10 nA (1% of a branch) at the end, prints t90 as failed.
let thr_int1 = 0.9 * $live_int1
let thr_int2 = 0.9 * $live_int2
let thr_dac = 0.9 * $live_dac
let thr_diode = 0.9 * $live_diode
let t_int1 = -1
let t_int2 = -1
let t_dac = -1
let t_diode = -1
meas tran t_int1 when int1 = $&thr_int1 cross=last
meas tran t_int2 when int2 = $&thr_int2 cross=last
meas tran t_dac when dac = $&thr_dac cross=last
meas tran t_diode when diode = $&thr_diode cross=last
let reached = (end_int1_ua ge thr_int1) and (end_int2_ua ge thr_int2) and (end_dac_ua ge thr_dac) and (end_diode_ua ge thr_diode)
let crossed = (t_int1 gt 0) and (t_int2 gt 0) and (t_dac gt 0) and (t_diode gt 0)
let released = istartup_na lt 10
if reached and crossed and released
  compose crossings values $&t_int1 $&t_int2 $&t_dac $&t_diode
  let t90_us = 1e6 * vecmax(crossings)
  print t90_us
else
  echo t90_us = failed
end
.endc

.end
