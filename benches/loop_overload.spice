* loop_overload: whole modulator on transistors, +-2 FS for 100 us, then +-0.5 FS

.include loop_stimulus.spice

* SENSOR SOURCE
* Zero until the running loop's full scale is known, then set for each polarity.
iin 0 iin_p pwl(0 0 100u 0 100.1u 0)

.control
save v(dout) v(vdd) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n) v(iin_p) v(iin_n) v(xmod.y1p) v(xmod.y1n)

let clock_period_s = 781.25n
let fs_settle_periods = 64
let fs_periods = 64
let overload_periods = 128
let after_periods = 320
let mean_periods = 128
print clock_period_s overload_periods after_periods mean_periods

* Times go in the constant plot, which every later plot can read.
let fs_from_s = fs_settle_periods * clock_period_s
let fs_stop_s = (fs_settle_periods + fs_periods) * clock_period_s
let overload_s = overload_periods * clock_period_s
let edge_s = overload_s + 100n
let mean_from_s = (overload_periods + after_periods - mean_periods) * clock_period_s
let stop_s = (overload_periods + after_periods) * clock_period_s

* FULL SCALE IN THE RUNNING LOOP
* The operating point holds the bit static with DAC1 short of its current, so full scale is read
* at zero input in the running loop, after 64 periods from the level start.
tran 781.25n $&fs_stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_run_a avg idac1 from=$&fs_from_s to=$&fs_stop_s
let overload_pos_a = 2 * ifs_run_a
let iin_pos_a = ifs_run_a / 2
let overload_neg_a = -2 * ifs_run_a
let iin_neg_a = -ifs_run_a / 2
print overload_pos_a iin_pos_a overload_neg_a iin_neg_a
set overload_pos = $&overload_pos_a
set iin_pos = $&iin_pos_a
set overload_neg = $&overload_neg_a
set iin_neg = $&iin_neg_a

* +2 FS, THEN +0.5 FS
alter @iin[pwl] = [ 0 $overload_pos $&overload_s $overload_pos $&edge_s $iin_pos ]
tran 781.25n $&stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_pos_a avg idac1 from=$&mean_from_s to=$&stop_s
* Largest differential swing of each integrator's state, against the range of the g_in sweeps
let int1_vd = v(iin_p) - v(iin_n)
let int2_vd = v(xmod.y1p) - v(xmod.y1n)
meas tran int1_swing_pos_v max int1_vd
meas tran int2_swing_pos_v max int2_vd
meas tran vdd_v avg v(vdd) from=$&mean_from_s to=$&stop_s
linearize v(dout)
wrdata bits_pos.txt v(dout)

* -2 FS, THEN -0.5 FS
alter @iin[pwl] = [ 0 $overload_neg $&overload_s $overload_neg $&edge_s $iin_neg ]
tran 781.25n $&stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_neg_a avg idac1 from=$&mean_from_s to=$&stop_s
let int1_vd = v(iin_p) - v(iin_n)
let int2_vd = v(xmod.y1p) - v(xmod.y1n)
meas tran int1_swing_neg_v min int1_vd
meas tran int2_swing_neg_v min int2_vd
linearize v(dout)
wrdata bits_neg.txt v(dout)
.endc

.end
