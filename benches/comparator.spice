* comparator: trip current and delay at 50 nA overdrive on INT2's output node

.include ../circuits/bias_ref.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_source.spice
.include ../circuits/dac_switch.spice
.include ../circuits/dac_unit.spice
.include ../circuits/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vbn vcas bias_ref

* STATIC BITS
vbhi bhi 0 {vdd}
vblo blo 0 0
rbhi bhi bith 1k
rblo blo bitl 1k

* INT1 AT ITS OWN BALANCE
* Half of DAC1 each way, as in the running loop, so INT2 gets equal DC on both inputs.
csrcp in_p 0 5p
csrcn in_n 0 5p
xint1 vdd 0 in_p in_n y1p y1n ib1 vcas integrator1
xd1 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd2 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd3 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd4 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd5 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd6 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd7 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd8 vdd 0 in_p in_n bitl bith vbn vcas dac_unit

* INT2 WITH DAC2
* One DAC2 unit each way and the third off. A third unit held on would put 0.25 uA
* of differential input on INT2, and its DC gain would carry that to the comparator node.
xint2 vdd 0 y1p y1n y2 ib2 vcas integrator2
xe1 vdd 0 y1n y1p bith bitl vbn vcas dac_unit
xe2 vdd 0 y1n y1p bitl bith vbn vcas dac_unit
xe3 vdd 0 y1n y1p bitl bitl vbn vcas dac_unit

* TEST CURRENT
* Positive into the comparator node; levels and timing are set in the control section.
iinj 0 inj dc 0 pulse(0 0 100n 2n 2n 1u 2u)
vinj inj y2 0

* DEVICE UNDER TEST
* Own supply branch, so its current is read alone.
vcmp vdd vddc 0
xdut vddc 0 y2 cmp comparator

* PAIR COPY
* The comparator is simulated from its layout, whose devices are renumbered, so a copy of its
* diode pair sits on a bench-only buffer of the input node, and its standing current and
* thresholds are read there without loading the node.
ecopy drep 0 y2 0 1
xmrepn drep drep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrepp drep drep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.19 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FLIP-FLOP LOAD
* Clock held low through 1 kohm; only the D pin's load matters here.
vclk clks 0 0
rclk clks clk 1k
xdff clk cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* ESTIMATED WIRE LOADS
* INT1, INT2 and the comparator carry their nodes' wiring in their extracted netlists.
cwc cmp 0 5f

.control
save v(vdd) v(y2) v(cmp) v(xint2.flip) i(vinj) i(vcmp)

* OPERATING POINT, NO TEST CURRENT
op
let vhalf = v(vdd) / 2
set vhalf = $&vhalf
let vin_v = v(y2)
let vflip_v = v(xint2.flip)
let istand_ua = @m.xmrepn.msky130_fd_pr__nfet_01v8[id] * 1e6
let icomp_ua = i(vcmp) * 1e6
let vtn_v = @m.xmrepn.msky130_fd_pr__nfet_01v8[vth]
let vtp_v = abs(@m.xmrepp.msky130_fd_pr__pfet_01v8[vth])
let vt_sum_v = vtn_v + vtp_v
let vt_margin_v = v(vdd) - vt_sum_v
print vin_v vflip_v istand_ua icomp_ua vtn_v vtp_v vt_sum_v vt_margin_v

* WARM-STARTED SWEEPS
* ngspice in HSPICE compatibility solves every dc point from scratch, and from scratch each point
* of this bench fell back to gmin stepping. A placeholder circuit read with the compatibility
* unset clears that run-time mode (doc/convergence.rst); setcirc returns to this circuit, whose
* models stay bound as read. The tighter reltol keeps solver noise out of the trip.
unset ngbehavior
circbyline * placeholder
circbyline rplaceholder placeholder 0 1
circbyline .end
setcirc 2
option reltol=1e-4

* TRIP CURRENT
dc iinj -500n 500n 1n
meas dc trip_a when v(cmp)=$vhalf fall=1
let trip_na = trip_a * 1e9
print trip_na
set trip = $&trip_a

* DELAY AT 50 NA OVERDRIVE
* Only from a measured trip: the pulse steps from trip - 50 nA to trip + 50 nA at 100 ns
* and back at 1.1 us, and each delay runs from the current crossing the trip value.
if $?trip
  alter iinj dc = $trip
  op
  let icomp_trip_ua = i(vcmp) * 1e6
  print icomp_trip_ua
  let ilow = $trip - 50e-9
  let ihigh = $trip + 50e-9
  alter iinj dc = $&ilow
  alter @iinj[pulse] = [ $&ilow $&ihigh 100n 2n 2n 1u 2u ]
  tran 0.1n 2.1u
  meas tran delay_fall trig i(vinj) val=$trip rise=1 targ v(cmp) val=$vhalf fall=1
  meas tran delay_rise trig i(vinj) val=$trip fall=1 targ v(cmp) val=$vhalf rise=1
  let delay_fall_ns = delay_fall * 1e9
  let delay_rise_ns = delay_rise * 1e9
  print delay_rise_ns delay_fall_ns
  meas tran icomp_mean avg i(vcmp) from=0 to=2.1u
  let icomp_mean_ua = icomp_mean * 1e6
  print icomp_mean_ua
end
.endc

.end
