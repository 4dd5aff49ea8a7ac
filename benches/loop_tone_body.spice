* loop_tone_body: tone record shared by loop_tone and loop_tone_long, which set its length and bin

.include loop_stimulus.spice

.csparam record_periods=record_periods
.csparam tone_bin=tone_bin

* SENSOR SOURCE
* Zero until the running loop's full scale is known.
iin 0 iin_p dc 0 sin(0 0 1k 0)

* INPUT NOISE
* INT1's input-referred noise at tt from .noise, a seeded draw that make stimulus writes
* (scripts/tone_noise.py), so the noiseless transistors' record does not lock to the tone.
.include ../build/stimulus/tone_noise.spice

.control
save v(dout) v(vdd) i(vsup) i(v.xmod.vsense_d1p) i(v.xmod.vsense_d1n)

let clock_period_s = 781.25n
let settle_periods = 100
let fs_settle_periods = 64
let fs_periods = 64
let tone_hz = tone_bin / (record_periods * clock_period_s)
print tone_bin tone_hz clock_period_s settle_periods record_periods

* Times go in the constant plot, which every later plot can read.
let fs_from_s = fs_settle_periods * clock_period_s
let fs_stop_s = (fs_settle_periods + fs_periods) * clock_period_s
let record_from_s = settle_periods * clock_period_s
let record_stop_s = (settle_periods + record_periods) * clock_period_s

* FULL SCALE IN THE RUNNING LOOP
* The operating point holds the bit static with DAC1 short of its current, so full scale is read
* at zero input in the running loop, after 64 periods from the level start.
tran 781.25n $&fs_stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_run_a avg idac1 from=$&fs_from_s to=$&fs_stop_s
let amplitude_a = ifs_run_a / 2
print amplitude_a
alter @iin[sin] = [ 0 $&amplitude_a $&tone_hz 0 ]

* SETTLING AND RECORD
tran 781.25n $&record_stop_s
let idac1 = i(v.xmod.vsense_d1p) + i(v.xmod.vsense_d1n)
meas tran ifs_a avg idac1 from=$&record_from_s to=$&record_stop_s
meas tran vdd_v avg v(vdd) from=$&record_from_s to=$&record_stop_s
linearize v(dout)
wrdata bits_tone.txt v(dout)
.endc
