* loop_dc: whole modulator on transistors, DC input at +0.5 and -0.5 of full scale

.include loop_stimulus.spice

* SENSOR SOURCE
* Zero until the running loop's full scale is known, then +0.5 FS and -0.5 FS in one record.
iin 0 iin_p pwl(0 0 100u 0 100.001u 0)

.control
save v(dout) v(vdd) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

let clock_period_s = 781.25n
let fs_settle_periods = 64
let fs_periods = 64
* Each level gets 100 settling and 128 averaged periods, an eighth of the plan's 300 + 1,024:
* with the flip-flop's steps resolved their means lie within 0.055% FS of the long record's at
* +-0.5 FS at ss_cold and ff_hot and within 0.047% FS at zero input (doc/convergence.rst).
let settle_periods = 100
let record_periods = 128
let pos_from_periods = 0
let neg_from_periods = settle_periods + record_periods
print clock_period_s settle_periods record_periods pos_from_periods neg_from_periods

* Times go in the constant plot, which every later plot can read.
let fs_from_s = fs_settle_periods * clock_period_s
let fs_stop_s = (fs_settle_periods + fs_periods) * clock_period_s
let pos_record_s = settle_periods * clock_period_s
let neg_start_s = neg_from_periods * clock_period_s
let neg_edge_s = neg_start_s + 1n
let neg_record_s = (neg_from_periods + settle_periods) * clock_period_s
let stop_s = (neg_from_periods + settle_periods + record_periods) * clock_period_s

* FULL SCALE IN THE RUNNING LOOP
* The operating point holds the bit static with DAC1 short of its running current, so the levels
* are set from full scale read at zero input in the running loop, 64 periods after the level start.
tran 781.25n $&fs_stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_run_a avg idac1 from=$&fs_from_s to=$&fs_stop_s
let iin_pos_a = ifs_run_a / 2
let iin_neg_a = -ifs_run_a / 2
print iin_pos_a iin_neg_a

* +0.5 FS, THEN -0.5 FS
alter @iin[pwl] = [ 0 $&iin_pos_a $&neg_start_s $&iin_pos_a $&neg_edge_s $&iin_neg_a ]
tran 781.25n $&stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_pos_a avg idac1 from=$&pos_record_s to=$&neg_start_s
meas tran ifs_neg_a avg idac1 from=$&neg_record_s to=$&stop_s
meas tran vdd_v avg v(vdd) from=$&pos_record_s to=$&stop_s
linearize v(dout)
wrdata bits_dc.txt v(dout)
.endc

.end
