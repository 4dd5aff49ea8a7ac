* dac: DAC1 and DAC2 units on the reference, outputs held at the integrator node voltage

.include ../circuits/bias_ref.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_source.spice
.include ../circuits/dac_switch.spice
.include ../circuits/dac_unit.spice
.include ../circuits/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup vdd 0 {vdd}

* REFERENCE AND BIAS-LINE CONSUMERS
* Both integrators sit on vcas as in the modulator, with their inputs on
* their own, so the gate lines carry the modulator's load.
xbias vdd 0 ib1 ib2 vbn_dac vcas bias_ref
xint1 vdd 0 a1p a1n y1p y1n ib1 vcas integrator1
xint2 vdd 0 y1p y1n y2 ib2 vcas integrator2
xcmp vdd 0 y2 cmp comparator
csrcp a1p 0 5p
csrcn a1n 0 5p

* OUTPUT HOLDING VOLTAGE
* INT1's input node is a diode stack and a pair stack at 1.5 uA each, so a
* replica of its diode stack at 1.5 uA gives its voltage at the corner (0.88 V
* at tt), which vhold takes before the analyses below.
ireplica 0 vrep 1.5u
xmrepa vrep vrep r1 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepb r1 vrep r2 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepc r2 vrep r3 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrepd r3 vrep 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
vhold hold 0 0.9 ac 1

* Ammeters: current into each ammeter's first node is current sunk by the DAC.
vm1p hold u1p 0
vm1n hold u1n 0
vmdp hold d1p 0
vmdn hold d1n 0
vm2p hold d2p 0
vm2n hold d2n 0

* DAC1'S CURRENT AS A VOLTAGE, FOR .NOISE
hgroup group 0 vmdp 1

* CLOCK AND BIT DRIVERS
* The bit toggles every clock period (781.25 ns), through 1 kohm and kit cells,
* so bit_b lags bit by one inverter as in the modulator.
vclk clk 0 dc 0 pulse(0 {vdd} 0 1n 1n 780.25n 1562.5n)
rclk clk clkr 1k
xdrv clkr 0 0 vdd vdd bit sky130_fd_sc_hd__inv_1
xinv bit 0 0 vdd vdd bit_b sky130_fd_sc_hd__inv_1
xout bit 0 0 vdd vdd dout sky130_fd_sc_hd__buf_1

* LONE UNIT
* Its own ammeters give the unit and off-path figures, and the groups are held to it.
xunit vdd 0 u1p u1n bit bit_b vbn_dac vcas dac_unit

* DAC1: 8 UNITS ON ONE 8-FINGER SWITCH, AS IN THE MODULATOR
xs1_1 m1 vbn_dac 0 dac_source
xs1_2 m1 vbn_dac 0 dac_source
xs1_3 m1 vbn_dac 0 dac_source
xs1_4 m1 vbn_dac 0 dac_source
xs1_5 m1 vbn_dac 0 dac_source
xs1_6 m1 vbn_dac 0 dac_source
xs1_7 m1 vbn_dac 0 dac_source
xs1_8 m1 vbn_dac 0 dac_source
xd1 vdd 0 d1p d1n bit bit_b m1 vcas dac_switch fingers=8

* DAC2: 3 UNITS ON ONE 3-FINGER SWITCH
xs2_1 m2 vbn_dac 0 dac_source
xs2_2 m2 vbn_dac 0 dac_source
xs2_3 m2 vbn_dac 0 dac_source
xd2 vdd 0 d2p d2n bit bit_b m2 vcas dac_switch fingers=3

* ESTIMATED WIRE LOADS
cwu1p u1p 0 50f
cwu1n u1n 0 50f
cwd1p d1p 0 50f
cwd1n d1n 0 50f
cwd2p d2p 0 30f
cwd2n d2n 0 30f
cwbit bit 0 60f
cwbitb bit_b 0 60f
cwbn vbn_dac 0 80f
cwcs vcas 0 100f
cwb1 ib1 0 20f
cwb2 ib2 0 20f
cwm1 m1 0 5f
cwm2 m2 0 2f

* The trapezoidal method leaves a slowly decaying error in the ammeter
* currents after the switched nodes step, which reads as a false settling tail.
.option method=gear

.control
save v(vdd) v(bit) v(hold) v(vrep) i(vm1p) i(vm1n) i(vmdp) i(vmdn) i(vm2p) i(vm2n)

* HOLDING VOLTAGE
op
let vrep_v = v(vrep)
set hold = $&vrep_v
alter vhold dc = $hold

* STATIC CURRENTS, BIT = 1
op
let hold_v = v(hold)
let iunit_on_na = i(vm1p) * 1e9
let ioff_pa = i(vm1n) * 1e12
let ifs_ua = i(vmdp) * 1e6
let idac2_ua = i(vm2p) * 1e6
let ratio_pct = 100 * idac2_ua / ifs_ua
* Each group against as many lone units; unit and group devices are drawn apart in mismatch samples.
let dac1_units_pct = 100 * (ifs_ua / (8e-3 * iunit_on_na) - 1)
let dac2_units_pct = 100 * (idac2_ua / (3e-3 * iunit_on_na) - 1)
let period_charge_fc = ifs_ua * 781.25
set period_charge = $&period_charge_fc
print hold_v iunit_on_na ioff_pa ifs_ua idac2_ua ratio_pct dac1_units_pct dac2_units_pct


* OUTPUT CURRENT OVER THE NODE RANGE
dc vhold 0.85 1.0 0.01
let ifs = i(vmdp) * 1e6
let ifs_span_ppm = 1e6 * (ifs[15] - ifs[0]) / ifs[0]
print ifs_span_ppm

* SWITCHING
* Second falling and rising edges of bit; each settles against the value just
* before the next edge, within 1% of the step.
tran 0.1n 3.2u
let ip = i(vmdp) * 1e6
let in = i(vmdn) * 1e6
let idiff = ip - in
let bit_mid = vecmax(v(bit)) / 2
meas tran tfall when v(bit) = $&bit_mid fall=2
meas tran trise when v(bit) = $&bit_mid rise=2
let tfall_end = trise - 2n
let trise_end = trise + 775n
let twindow = trise + 700n
meas tran ip_low find ip at=$&tfall_end
meas tran ip_high find ip at=$&trise_end
meas tran in_high find in at=$&tfall_end
meas tran in_low find in at=$&trise_end
let ip2 = i(vm2p) * 1e6
let in2 = i(vm2n) * 1e6
meas tran i2p_high find ip2 at=$&trise_end
meas tran i2n_high find in2 at=$&tfall_end
let band = 0.01 * (ip_high - ip_low)
let err_p_fall = abs(ip - ip_low) - band
let err_n_fall = abs(in - in_high) - band
let err_p_rise = abs(ip - ip_high) - band
let err_n_rise = abs(in - in_low) - band
meas tran tp_fall when err_p_fall = 0 cross=last from=$&tfall to=$&tfall_end
meas tran tn_fall when err_n_fall = 0 cross=last from=$&tfall to=$&tfall_end
meas tran tp_rise when err_p_rise = 0 cross=last from=$&trise to=$&twindow
meas tran tn_rise when err_n_rise = 0 cross=last from=$&trise to=$&twindow
let settle_fall_ns = 1e9 * ((tp_fall gt tn_fall) * tp_fall + (tp_fall le tn_fall) * tn_fall - tfall)
let settle_rise_ns = 1e9 * ((tp_rise gt tn_rise) * tp_rise + (tp_rise le tn_rise) * tn_rise - trise)
let later = settle_fall_ns gt settle_rise_ns
let settle_ns = later * settle_fall_ns + (1 - later) * settle_rise_ns
print settle_fall_ns settle_rise_ns settle_ns

* CHARGE AFTER A SWITCH
* Differential charge (out_p less out_n) beyond an ideal step at the bit's
* crossing, over 700 ns; a pure delay d gives -2 ifs d.
let dev_fall = idiff - (ip_low - in_high)
let dev_rise = idiff - (ip_high - in_low)
let tfall_window = tfall + 700n
meas tran q_fall integ dev_fall from=$&tfall to=$&tfall_window
meas tran q_rise integ dev_rise from=$&trise to=$&twindow
let charge_fall_fc = -q_fall * 1e9
let charge_rise_fc = q_rise * 1e9
let charge_fc = (charge_fall_fc + charge_rise_fc) / 2
let delay_ns = -charge_fc / (ip_high - ip_low + in_high - in_low)
print charge_fall_fc charge_rise_fc charge_fc delay_ns

* OFF-PATH TAIL OF DAC1
* Charge into each off output of the group from 20 ns after its edge (the DAC's settling budget) to
* 2 ns before the next, at the rest voltage and at both ends of the node range that loop_overload reaches
* (0.109 V at ss_cold in the CI run of 64d09be, 1.440 V at ff_hot in signoff sim of loop_overload
* on 833d8e3, INT2 and the comparator drawn). What moves within 20 ns is alike at every edge and
* is in the charge above. What moves later grows with the time that the path stays off, so the bit
* pattern turns it into DC error. At most one edge falls in a period, so each value is held to
* 0.04% of a period's full-scale charge, a tenth of the plan's 0.4% FS DC error.
foreach hold_level $hold 0.109 1.44
  alter vhold dc = $hold_level
  tran 0.1n 3.2u
  let bit_mid = vecmax(v(bit)) / 2
  meas tran p_off when v(bit) = $&bit_mid fall=2
  meas tran n_off when v(bit) = $&bit_mid rise=2
  meas tran n_on when v(bit) = $&bit_mid fall=3
  let p_from = p_off + 20n
  let p_to = n_off - 2n
  let n_from = n_off + 20n
  let n_to = n_on - 2n
  meas tran tail_p integ i(vmdp) from=$&p_from to=$&p_to
  meas tran tail_n integ i(vmdn) from=$&n_from to=$&n_to
  let tail_hold_v = v(hold)[0]
  let tail_p_fc = tail_p * 1e15
  let tail_n_fc = tail_n * 1e15
  let off_tail_pct = 100 * max(abs(tail_p_fc), abs(tail_n_fc)) / $period_charge
  print tail_hold_v tail_p_fc tail_n_fc off_tail_pct
end

* PATHS OVER THE NODE RANGE
* Every output held anywhere from ground to vdd, which holds every voltage that the integrators'
* nodes reach in loop_overload (it prints their range), with the bit static at 1 and then at 0.
* The lone unit's off path is the row; DAC1's group is printed beside it.
let vdd_v = v(vdd)[0]
set vdd_level = $&vdd_v
dc vhold 0 $vdd_level 0.05
let on_p_low_na = i(vm1p)[0] * 1e9
let on_p_high_na = i(vm1p)[length(i(vm1p)) - 1] * 1e9
let off_n_max_na = vecmax(abs(i(vm1n))) * 1e9
let group_off_n_max_na = vecmax(abs(i(vmdn))) * 1e9
print on_p_low_na on_p_high_na off_n_max_na group_off_n_max_na
set off_n_max = $&off_n_max_na

alter vclk dc = $vdd_level
dc vhold 0 $vdd_level 0.05
let on_n_low_na = i(vm1n)[0] * 1e9
let on_n_high_na = i(vm1n)[length(i(vm1n)) - 1] * 1e9
let off_p_max_na = vecmax(abs(i(vm1p))) * 1e9
let group_off_p_max_na = vecmax(abs(i(vmdp))) * 1e9
print on_n_low_na on_n_high_na off_p_max_na group_off_p_max_na
let off_max_na = max(off_p_max_na, $off_n_max)
print off_max_na

* NOISE OF DAC1'S CURRENT
* Every unit sinks from d1p, so the shared gate line's noise adds up in full scale, as it does
* in the running loop; a group split both ways would cancel it. The spectrum goes to 100 MHz for
* the model, which folds it down into a DAC level held for a period. The bit is 1 again and the
* outputs at the rest voltage, and .noise needs every vector saved.
alter vclk dc = 0
alter vhold dc = $hold
save all
noise v(group) vhold dec 10 1 10k
let dac1_noise_pa = onoise_total * 1e12
print dac1_noise_pa
noise v(group) vhold dec 10 1 640k
let dac1_noise_half_fs_pa = onoise_total * 1e12
print dac1_noise_half_fs_pa
noise v(group) vhold dec 10 1 100meg
setplot previous
set wr_singlescale
wrdata dac1_noise.txt onoise_spectrum
.endc

.end
