* loop_zero: whole modulator on transistors, zero input, bitstream mean and supply power

.include loop_stimulus.spice

* SENSOR SOURCE
iin 0 iin_p dc 0

.control
save v(dout) v(vdd) i(vsup)

op
let vdd_v = v(vdd)
let clock_period_s = 781.25n
* Records of 50 settling and 128 averaged periods, under a seventh of the plan's 300 + 1,024, for
* the 21 runs of the offset row: their means lie within 0.051% FS of the long record's in 6
* mismatch samples at tt (doc/convergence.rst).
let settle_periods = 50
let record_periods = 128
print vdd_v clock_period_s settle_periods record_periods
set vdd_value = $&vdd_v

* 50 SETTLING PERIODS AND 128 RECORDED
tran 781.25n 139.0625u
meas tran isup_a avg i(vsup) from=39.0625u to=139.0625u
let power_uw = -isup_a * $vdd_value * 1e6
print power_uw
linearize v(dout)
wrdata bits_zero.txt v(dout)
.endc

.end
