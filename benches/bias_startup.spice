* bias_startup: reference start-up from a supply ramp with every consumer attached

.include ../circuits/bias_ref.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_source.spice
.include ../circuits/dac_switch.spice
.include ../circuits/dac_unit.spice
.include ../circuits/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMPS
* The dc value is the final supply for the operating point; the transient starts from 0 V.
* Three 10 us ramps, each judged over the 30 us from its start: from a discharged chip, then
* after a 1 us fall and 1 us at 0 V, then after a 1 us fall and 10 us at 0 V, so the later
* two find the bias lines and the timer still holding charge from the run before.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd} 31u 0 32u 0 42u {vdd} 62u {vdd} 63u 0 73u 0 83u {vdd})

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
* Both levels come through 1 kohm from sources that follow the supply.
vbhi bhi 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd} 31u 0 32u 0 42u {vdd} 62u {vdd} 63u 0 73u 0 83u {vdd})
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
save i(vsup) i(vmib1) i(vmib2) i(vmdac) v(vcas) @m.xmrepd.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xms1a.msky130_fd_pr__pfet_01v8[id] @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id]

* LIVE VALUES AT THE FINAL SUPPLY
op
let live_int1_ua = i(vmib1) * 1e6
let live_int2_ua = i(vmib2) * 1e6
let live_dac_ua = i(vmdac) * 1e6
let live_cascode_v = v(vcas)
let live_diode_ua = @m.xmrepd.msky130_fd_pr__nfet_01v8[id] * 1e6
let live_supply_ua = -i(vsup) * 1e6
print live_int1_ua live_int2_ua live_dac_ua live_cascode_v live_diode_ua live_supply_ua
set live_int1 = $&live_int1_ua
set live_int2 = $&live_int2_ua
set live_dac = $&live_dac_ua
set live_cascode = $&live_cascode_v
set live_diode = $&live_diode_ua

* RAMP FROM ZERO, THEN TWO POWER-OFFS, EACH FOLLOWED BY A RAMP
* A 50 ns step moves t90 by at most 0.019 us from Gear at 10 ns and reltol 1e-4
* (doc/convergence.rst, Start-up step).
tran 50n 103u uic
let int1 = i(vmib1) * 1e6
let int2 = i(vmib2) * 1e6
let dac = i(vmdac) * 1e6
let cascode = v(vcas)
let diode = @m.xmrepd.msky130_fd_pr__nfet_01v8[id] * 1e6
* Start-up current: the pull-up, the core's pull-down and INT1's boost.
let istart = (abs(@m.xbias.xms1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id])) * 1e9
let thr_int1 = 0.9 * $live_int1
let thr_int2 = 0.9 * $live_int2
let thr_dac = 0.9 * $live_dac
let thr_cascode = 0.9 * $live_cascode
let thr_diode = 0.9 * $live_diode

* Each ramp is judged on its own window: the last 90% crossing after the ramp's
* start, the values 0.1 us before the window ends and the start-up paths there.
* A failed measure keeps the -1 set before it. A consumer that ends its window
* below its threshold or never crosses it, or start-up paths above 10 nA (1% of
* a branch) at the window's end, fail the ramp, and its t90 then prints as failed.
let ok_first = 1
let ok_off1 = 1
let ok_off10 = 1
compose window_first values 0 30u
compose window_off1 values 32u 62u
compose window_off10 values 73u 103u
foreach ramp first off1 off10
  let window = window_$ramp
  let from = window[0]
  let to = window[1]
  let end_at = to - 0.1u
  foreach consumer int1 int2 dac cascode diode
    let t_{$consumer}_$ramp = -1
    let end_{$consumer}_$ramp = -1
    let thr = thr_$consumer
    meas tran t_{$consumer}_$ramp when $consumer = $&thr cross=last from=$&from to=$&to
    meas tran end_{$consumer}_$ramp find $consumer at=$&end_at
  end
  let istartup_na_$ramp = 1e9
  meas tran istartup_na_$ramp find istart at=$&end_at
  let reached = (end_int1_$ramp ge thr_int1) and (end_int2_$ramp ge thr_int2) and (end_dac_$ramp ge thr_dac) and (end_cascode_$ramp ge thr_cascode) and (end_diode_$ramp ge thr_diode)
  let crossed = (t_int1_$ramp gt from) and (t_int2_$ramp gt from) and (t_dac_$ramp gt from) and (t_cascode_$ramp gt from) and (t_diode_$ramp gt from)
  let released = istartup_na_$ramp lt 10
  if reached and crossed and released
    let latest = from
    foreach consumer int1 int2 dac cascode diode
      let crossing = t_{$consumer}_$ramp
      if crossing gt latest
        let latest = crossing
      end
    end
    let t90_{$ramp}_us = 1e6 * (latest - from)
    print t90_{$ramp}_us
  else
    let ok_$ramp = 0
    echo t90_{$ramp}_us = failed
  end
  print istartup_na_$ramp
end

* FROM A DISCHARGED CHIP, AND THE SLOWER RAMP AFTER A POWER-OFF
if ok_first
  let t90_us = t90_first_us
  print t90_us
else
  echo t90_us = failed
end
if ok_off1 and ok_off10
  let t90_cycle_us = t90_off1_us
  if t90_off10_us gt t90_cycle_us
    let t90_cycle_us = t90_off10_us
  end
  print t90_cycle_us
else
  echo t90_cycle_us = failed
end
.endc

.end
