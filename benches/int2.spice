* int2: second integrator driven through INT1's output stage, loaded by the comparator

.include ../circuits/bias_ref.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_source.spice
.include ../circuits/dac_switch.spice
.include ../circuits/dac_unit.spice
.include ../circuits/comparator.spice

.param vdd=1.8

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vbn vcas bias_ref

* STATIC BITS
* Half of DAC1 each way, two DAC2 units one way and one the other.
vbhi bhi 0 {vdd}
vblo blo 0 0
rbhi bhi bith 1k
rblo blo bitl 1k

* DRIVING STAGE: INT1 WITH DAC1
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

* TEST CURRENT INTO INT2
* A 100 nA step at 20 us gives the sign.
itest 0 y1p dc 0 ac 1 pulse(0 100n 20u 1u 1u 1 1)

* VOLTAGE FORCING FOR G_IN
* rforce is 1 Tohm until the sweep, so the current-driven analyses see no load.
vcm cm 0 dc 0.9
vdiff dn 0 dc 0
bfp fp 0 v = v(cm) + v(dn) / 2
bfn fn 0 v = v(cm) - v(dn) / 2
vap fp fpr 0
van fn fnr 0
rforcep fpr y1p 1e12
rforcen fnr y1n 1e12
* Floating source across the inputs for the sweep with a free common mode.
vfloat y1p fl 0
rfloat fl y1n 1e12

* DEVICE UNDER TEST WITH DAC2, INTO THE COMPARATOR
xdut vdd 0 y1p y1n o2 ib2 vcas integrator2
xe1 vdd 0 y1n y1p bith bitl vbn vcas dac_unit
xe2 vdd 0 y1n y1p bitl bith vbn vcas dac_unit
xe3 vdd 0 y1n y1p bith bitl vbn vcas dac_unit
vmo o2 y2 0
xcmp vdd 0 y2 cmp comparator

* REFERENCE COPY FROM IDEAL SOURCES
* The same INT2 fed by ideal sinks in place of INT1's cascoded outputs, for the loading comparison.
isinkp r1p 0 3.06u
isinkn r1n 0 3.06u
itestr 0 r1p dc 0 ac 1
xref vdd 0 r1p r1n ro2 ib2r vcas integrator2
xbiasr vdd 0 ib1r ib2r vbnr vcasr bias_ref
xe1r vdd 0 r1n r1p bith bitl vbn vcas dac_unit
xe2r vdd 0 r1n r1p bitl bith vbn vcas dac_unit
xe3r vdd 0 r1n r1p bith bitl vbn vcas dac_unit
vmor ro2 ry2 0
xcmpr vdd 0 ry2 rcmp comparator
rib1r vdd ib1r 1meg
cwrc rcmp 0 5f

* ESTIMATED WIRE LOADS
* INT1, INT2 and the comparator carry their nodes' wiring in their extracted netlists.
cwc cmp 0 5f

.control
save all

* OPERATING POINT
op
let vcm_op = (v(y1p) + v(y1n)) / 2
set vcm_value = $&vcm_op
let vflip_v = v(xdut.flip)
let vout_v = v(y2)
let iout_na = i(vmo) * 1e9
print vcm_op vflip_v vout_v iout_na

* SMALL-SIGNAL GAIN AND POLE
ac dec 20 0.1 10meg
let gain = db(i(vmo))
meas ac gain_db find gain at=0.1
let pole_level = gain_db - 3
meas ac f_pole_hz when gain=$&pole_level fall=1
meas ac f_unity_hz when gain=0 fall=1
let gain_ideal = db(i(vmor))
meas ac gain_ideal_db find gain_ideal at=0.1

* STEP SIGN
* Positive when current into in_p raises the current that out delivers to the comparator
tran 0.5u 80u
meas tran out_before find i(vmo) at=18u
meas tran out_after find i(vmo) at=80u
let step_sign = (out_after - out_before) / abs(out_after - out_before)
print step_sign

* FORCED SWEEPS FOR G_IN
* Over the whole differential range that the loop and a 2 FS overload reach, with margin:
* first about the solved common mode, then with the common mode left to the circuit, which
* shows any second stable state as a zero or a negative slope away from the origin. Steps of
* 20 mV read g_in within 0.3% of 5 mV steps at tt, at a third of the cost.
* WARM-STARTED SWEEPS
* ngspice in HSPICE compatibility solves every dc point from scratch, and from scratch each point
* of this bench fell back to gmin stepping. A placeholder circuit read with the compatibility
* unset clears that run-time mode (doc/convergence.rst); setcirc returns to this circuit, whose
* models stay bound as read. The tighter reltol keeps solver noise out of the swept slopes.
unset ngbehavior
circbyline * placeholder
circbyline rplaceholder placeholder 0 1
circbyline .end
setcirc 2
option reltol=1e-4
alter vcm dc = $vcm_value
alter rforcep = 1
alter rforcen = 1
dc vdiff -1.0 1.0 20m
let gin = deriv(i(vap) - i(van))
let gin_fixed_us = vecmin(gin) * 1e6
set gin_fixed_value = $&gin_fixed_us
alter rforcep = 1e12
alter rforcen = 1e12
alter rfloat = 1
dc vfloat -1.0 1.0 20m
* The floating source carries i_p = -i_n, so twice its slope is d(i_p - i_n) / dv.
let gin_free = -2 * deriv(i(vfloat))
let gin_free_us = vecmin(gin_free) * 1e6
let gin_fixed_us = $gin_fixed_value
let gin_min_us = (gin_fixed_us + gin_free_us - abs(gin_fixed_us - gin_free_us)) / 2
print gin_fixed_us gin_free_us gin_min_us
.endc

.end
