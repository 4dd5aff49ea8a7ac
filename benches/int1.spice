* int1: first integrator into INT2's input, with DAC1 on its input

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

* SENSOR SOURCE
* 5 pF shunt on in_p, an equal 5 pF on in_n; a 100 nA step at 50 us gives the sign. iinn stays
* at zero until the common-mode step.
iinp 0 in_p dc 0 ac 1 pulse(0 100n 50u 1u 1u 1 1)
iinn 0 in_n dc 0 pulse(0 0 50u 1u 1u 1 1)
csrcp in_p 0 5p
csrcn in_n 0 5p

* VOLTAGE FORCING FOR G_IN
* rforce is 1 Tohm until the sweep, so the current-driven analyses see no load.
vcm cm 0 dc 0.9
vdiff dn 0 dc 0
bfp fp 0 v = v(cm) + v(dn) / 2
bfn fn 0 v = v(cm) - v(dn) / 2
vap fp fpr 0
van fn fnr 0
rforcep fpr in_p 1e12
rforcen fnr in_n 1e12
* Floating source across the inputs for the sweep with a free common mode.
vfloat in_p fl 0
rfloat fl in_n 1e12

* DEVICE UNDER TEST
xdut vdd 0 in_p in_n o1p o1n ib1 vcas integrator1
vmp o1p y1p 0
vmn o1n y1n 0

* DAC1, HALF OF THE UNITS EACH WAY
* The loop's average: each input node loses 1 uA.
vbhi bhi 0 {vdd}
vblo blo 0 0
rbhi bhi bith 1k
rblo blo bitl 1k
xd1 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd2 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd3 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd4 vdd 0 in_p in_n bith bitl vbn vcas dac_unit
xd5 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd6 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd7 vdd 0 in_p in_n bitl bith vbn vcas dac_unit
xd8 vdd 0 in_p in_n bitl bith vbn vcas dac_unit

* NEXT STAGE: INT2 WITH DAC2 AND THE COMPARATOR
xint2 vdd 0 y1p y1n y2 ib2 vcas integrator2
xe1 vdd 0 y1n y1p bith bitl vbn vcas dac_unit
xe2 vdd 0 y1n y1p bitl bith vbn vcas dac_unit
xe3 vdd 0 y1n y1p bith bitl vbn vcas dac_unit
xcmp vdd 0 y2 cmp comparator

* ESTIMATED WIRE LOADS
* INT1, INT2 and the comparator carry their nodes' wiring in their extracted netlists.
cwc cmp 0 5f

* The kit's mismatch switch, 1 in a mismatch sample, for the control section
.csparam mismatch_run=MC_MM_SWITCH

.control
save all

* OPERATING POINT
op
let vcm_op = (v(in_p) + v(in_n)) / 2
set vcm_value = $&vcm_op
print vcm_op
let vin_p_v = v(in_p)
let vout_p_v = v(o1p)
let vcas_v = v(vcas)
let vbn_v = v(vbn)
let ibias_ua = -i(vsup) * 1e6
print vin_p_v vout_p_v vcas_v vbn_v ibias_ua

* SMALL-SIGNAL GAIN AND POLE
ac dec 20 0.1 10meg
let gain = db(i(vmn) - i(vmp))
meas ac gain_db find gain at=0.1
let pole_level = gain_db - 3
meas ac f_pole_hz when gain=$&pole_level fall=1
meas ac f_unity_hz when gain=0 fall=1

* NOMINAL RUNS ONLY: NOISE AND STEP SIGN
* No row reads either from a mismatch sample, and the two took three quarters of a run (3.0 of
* 3.9 s at tt), so a sample, which the kit's mismatch switch marks, leaves them out.
if mismatch_run = 0

* INPUT-REFERRED NOISE IN 10 KHZ
noise v(y1p, y1n) iinp dec 10 1 10k
setplot noise2
let inoise_pa = inoise_total * 1e12
print inoise_pa

* STEP SIGN
tran 0.5u 150u
* Positive when out_p sinks more than out_n
let idiff = i(vmn) - i(vmp)
meas tran out_before find idiff at=45u
meas tran out_after find idiff at=150u
let step_sign = (out_after - out_before) / abs(out_after - out_before)
print step_sign

end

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
* Forcing current at zero differential voltage: INT1's input offset with DAC1 split
* 4 and 4, so the DAC groups' mismatch is in it too.
let iforce = i(vap) - i(van)
meas dc ioffset_a find iforce at=0
let ioffset_na = ioffset_a * 1e9
print ioffset_na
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

* COMMON-MODE STEP
* 100 nA into each input with 100 ns edges moves the common mode by under 1 mV, so the
* tolerance is tightened for this run alone.
option reltol=1e-5
alter @iinp[pulse] = [ 0 100n 10u 100n 100n 1 1 ]
alter @iinn[pulse] = [ 0 100n 10u 100n 100n 1 1 ]
tran 20n 30u
let vcm = (v(in_p) + v(in_n)) / 2
meas tran cm_before find vcm at=9.9u
meas tran cm_final find vcm at=30u
let cm_change = cm_final - cm_before
let cm_beyond = (vcm - cm_final) * cm_change / abs(cm_change)
meas tran cm_peak max cm_beyond from=10u to=30u
let cm_change_mv = cm_change * 1e3
let cm_overshoot_pct = 100 * (cm_peak + abs(cm_peak)) / (2 * abs(cm_change))
print cm_change_mv cm_overshoot_pct
.endc

.end
