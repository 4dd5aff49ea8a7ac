* loop_transfer: whole modulator on transistors, DC transfer over the sensor's range in nine levels

.include loop_stimulus.spice

* SENSOR SOURCE
* Zero while full scale is read in the running loop, then -1 uA to +1 uA in one record.
iin 0 iin_p pwl(0 0 100u 0 100.001u 0)

.control
save v(dout) v(vdd) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

let clock_period_s = 781.25n
let fs_settle_periods = 64
let fs_periods = 64
* Each level gets 100 settling and 128 averaged periods, as in loop_dc, whose means at these
* lengths lie within 0.055% FS of the plan's 300 + 1,024 (doc/convergence.rst).
let settle_periods = 100
let record_periods = 128
let level_periods = settle_periods + record_periods
let level_count = 9
let level_step_a = 0.25u
print clock_period_s settle_periods record_periods level_periods level_count

* Times and levels go in the constant plot, which every later plot can read.
let iin_levels_a = (vector(level_count) - (level_count - 1) / 2) * level_step_a
let fs_from_s = fs_settle_periods * clock_period_s
let fs_stop_s = (fs_settle_periods + fs_periods) * clock_period_s
let stop_s = level_count * level_periods * clock_period_s

* FULL SCALE IN THE RUNNING LOOP
tran 781.25n $&fs_stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_run_a avg idac1 from=$&fs_from_s to=$&fs_stop_s

* LEVELS
* Each level holds for level_periods, and the next starts 1 ns after its boundary.
let pwl = vector(4 * level_count)
let k = 0
while k < level_count
  let pwl[4 * k] = k * level_periods * clock_period_s + 1n
  let pwl[4 * k + 1] = iin_levels_a[k]
  let pwl[4 * k + 2] = (k + 1) * level_periods * clock_period_s
  let pwl[4 * k + 3] = iin_levels_a[k]
  let k = k + 1
end
let pwl[0] = 0
alter @iin[pwl] = pwl
tran 781.25n $&stop_s

* FULL SCALE AND INPUT OF EACH LEVEL'S RECORD
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
let k = 0
while k < level_count
  let from_s = (k * level_periods + settle_periods) * clock_period_s
  let to_s = (k + 1) * level_periods * clock_period_s
  let iin_k = iin_levels_a[k]
  meas tran ifs_a_$&k avg idac1 from=$&from_s to=$&to_s
  echo "iin_a_$&k = $&iin_k"
  let k = k + 1
end
meas tran vdd_v avg v(vdd) from=$&fs_from_s to=$&stop_s
linearize v(dout)
wrdata bits_transfer.txt v(dout)
.endc

.end
