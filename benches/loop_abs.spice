* loop_abs: whole modulator on transistors, the sensor's own +1 uA and -1 uA

.include loop_stimulus.spice

* SENSOR SOURCE
* Fixed in amperes, so a full scale that falls with the bias shows as overload.
iin 0 iin_p dc 1u

.control
save v(dout) v(vdd) i(vsup) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

op
let vdd_v = v(vdd)
let clock_period_s = 781.25n
* Each level gets 100 settling and 128 averaged periods, an eighth of the plan's 300 + 1,024:
* with the flip-flop's steps resolved their means lie within 0.055% FS of the long record's at
* +-0.5 FS at ss_cold and ff_hot and within 0.047% FS at zero input (doc/convergence.rst).
let settle_periods = 100
let record_periods = 128
print vdd_v clock_period_s settle_periods record_periods

* +1 UA
tran 781.25n 178.125u
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_pos_a avg idac1 from=78.125u to=178.125u
echo "iin_pos_a = 1e-6"
linearize v(dout)
wrdata bits_pos.txt v(dout)

* -1 UA
alter iin dc = -1u
tran 781.25n 178.125u
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_neg_a avg idac1 from=78.125u to=178.125u
echo "iin_neg_a = -1e-6"
linearize v(dout)
wrdata bits_neg.txt v(dout)
.endc

.end
