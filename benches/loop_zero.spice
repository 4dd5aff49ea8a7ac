* loop_zero: whole modulator on transistors, zero input, bitstream mean and supply power

.include loop_stimulus.spice

* SENSOR SOURCE
iin 0 iin_p dc 0

.control
save v(dout) v(vdd) i(vsup)

op
let vdd_v = v(vdd)
let clock_period_s = 781.25n
let settle_periods = 300
let record_periods = 1024
print vdd_v clock_period_s settle_periods record_periods
set vdd_value = $&vdd_v

* 300 SETTLING PERIODS AND 1024 RECORDED
tran 781.25n 1.034375m
meas tran isup_a avg i(vsup) from=234.375u to=1.034375m
let power_uw = -isup_a * $vdd_value * 1e6
print power_uw
linearize v(dout)
wrdata bits_zero.txt v(dout)
.endc

.end
