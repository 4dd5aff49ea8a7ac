* loop_overload: whole modulator on transistors, +-2 FS for 100 us, then +-0.5 FS

.include loop_stimulus.spice

* SENSOR SOURCE
* Set for each polarity from full scale at the operating point.
iin 0 iin_p pwl(0 0 100u 0 100.1u 0)

.control
save v(dout) v(vdd) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n) v(iin_p) v(iin_n) v(xmod.y1p) v(xmod.y1n)

let clock_period_s = 781.25n
let overload_periods = 128
let after_periods = 320
let mean_periods = 128
print clock_period_s overload_periods after_periods mean_periods

* Times go in the constant plot, which every later plot can read.
let overload_s = overload_periods * clock_period_s
let edge_s = overload_s + 100n
let mean_from_s = (overload_periods + after_periods - mean_periods) * clock_period_s
let stop_s = (overload_periods + after_periods) * clock_period_s

* LEVELS
* From full scale at the operating point, which holds the bit static and reads DAC1 up to 1%
* short of the running loop: the overload needs no closer level, and the rows judge the mean
* afterwards against the level as applied, over the record's own full scale (level_pos and
* level_neg print it).
op
let ifs_op_a = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
let overload_pos_a = 2 * ifs_op_a
let iin_pos_a = ifs_op_a / 2
let overload_neg_a = -2 * ifs_op_a
let iin_neg_a = -ifs_op_a / 2
print ifs_op_a overload_pos_a iin_pos_a overload_neg_a iin_neg_a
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
* Node range of both integrators' inputs, which the DAC outputs share
let node_low = vecmin(min(min(v(iin_p), v(iin_n)), min(v(xmod.y1p), v(xmod.y1n))))
let node_high = vecmax(max(max(v(iin_p), v(iin_n)), max(v(xmod.y1p), v(xmod.y1n))))
set node_low_pos = $&node_low
set node_high_pos = $&node_high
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
let node_low_v = min(vecmin(min(min(v(iin_p), v(iin_n)), min(v(xmod.y1p), v(xmod.y1n)))), $node_low_pos)
let node_high_v = max(vecmax(max(max(v(iin_p), v(iin_n)), max(v(xmod.y1p), v(xmod.y1n)))), $node_high_pos)
let node_headroom_v = v(vdd)[0] - node_high_v
print node_low_v node_high_v node_headroom_v
linearize v(dout)
wrdata bits_neg.txt v(dout)
.endc

.end
