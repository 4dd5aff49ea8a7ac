* loop_dc: whole modulator on transistors, DC input at +0.5 and -0.5 of full scale

.include loop_stimulus.spice

* SENSOR SOURCE
* Set to half of the DAC1 current found at the operating point.
iin 0 iin_p dc 0

.control
save v(dout) v(vdd) i(vsup) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

* FULL SCALE AT THE OPERATING POINT
op
let ifs_op_a = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
let vdd_v = v(vdd)
let clock_period_s = 781.25n
* Records of 100 settling and 256 averaged periods, a quarter of the plan's 300 + 1,024: with
* the flip-flop's steps resolved their means lie within 0.011% FS of the long record's in 7 runs
* at zero input at tt and within 0.020% FS at +-0.5 FS at ss_cold and ff_hot (doc/convergence.rst).
let settle_periods = 100
let record_periods = 256
print ifs_op_a vdd_v clock_period_s settle_periods record_periods
let iin_pos_a = ifs_op_a / 2
let iin_neg_a = -ifs_op_a / 2
set iin_pos = $&iin_pos_a
set iin_neg = $&iin_neg_a

* +0.5 FS
alter iin dc = $iin_pos
tran 781.25n 278.125u
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_pos_a avg idac1 from=78.125u to=278.125u
echo "iin_pos_a = $iin_pos"
linearize v(dout)
wrdata bits_pos.txt v(dout)

* -0.5 FS
alter iin dc = $iin_neg
tran 781.25n 278.125u
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_neg_a avg idac1 from=78.125u to=278.125u
echo "iin_neg_a = $iin_neg"
linearize v(dout)
wrdata bits_neg.txt v(dout)
.endc

.end
