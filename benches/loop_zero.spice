* loop_zero: whole modulator on transistors, zero input, bitstream mean and supply power

.include loop_stimulus.spice

* SENSOR SOURCE
iin 0 iin_p dc 0

.control
save v(dout) v(vdd) i(vsup)

op
let vdd_v = v(vdd)
let clock_period_s = 781.25n
* Records of 32 settling and 96 averaged periods, a tenth of the plan's 300 + 1,024, for the 21
* runs of the offset row: their means lie within 0.13% FS of the long record's in 6 mismatch
* samples at tt, against the row's 5% FS (doc/convergence.rst).
let settle_periods = 32
let record_periods = 96
print vdd_v clock_period_s settle_periods record_periods
set vdd_value = $&vdd_v

* 32 SETTLING PERIODS AND 96 RECORDED
tran 781.25n 100u
meas tran isup_a avg i(vsup) from=25u to=100u
let power_uw = -isup_a * $vdd_value * 1e6
print power_uw
linearize v(dout)
wrdata bits_zero.txt v(dout)
.endc

.end
