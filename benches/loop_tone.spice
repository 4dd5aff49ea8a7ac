* loop_tone: whole modulator on transistors, -6 dBFS coherent tone

.include loop_stimulus.spice

* SENSOR SOURCE
* Amplitude set to half of the DAC1 current found at the operating point.
iin 0 iin_p dc 0 sin(0 1u 4062.5 0)

.control
save v(dout) v(vdd) i(vsup) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

* FULL SCALE AT THE OPERATING POINT
op
let ifs_op_a = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
let amplitude = ifs_op_a / 2
let vdd_v = v(vdd)
print ifs_op_a vdd_v
alter @iin[sin] = [ 0 $&amplitude 4062.5 0 ]

* 300 SETTLING PERIODS AND 2^12 RECORDED
* The tone sits in bin 13 of 4096, so the record holds whole cycles.
tran 781.25n 3.434375m
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_a avg idac1 from=234.375u to=3.434375m
let tone_bin = 13
let clock_period_s = 781.25n
let settle_periods = 300
let record_periods = 4096
print tone_bin clock_period_s settle_periods record_periods
linearize v(dout)
wrdata bits_tone.txt v(dout)
.endc

.end
