* hip-mirror modulator: the loop, with the kit's flip-flop and clock buffer

.include bias_ref.spice
.include integrator1.spice
.include integrator2.spice
.include dac_source.spice
.include dac_switch.spice
.include comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt modulator vdd vss iin_p iin_n clk dout

* REFERENCE
xbias vdd vss ib1 ib2 vbn_dac vcas bias_ref

* LOOP FILTER
xint1 vdd vss iin_p iin_n y1p y1n ib1 vcas integrator1
xint2 vdd vss y1p y1n y2 ib2 vcas integrator2

* QUANTIZER
xcmp vdd vss y2 cmp comparator
xclk clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_1
xdff clkb cmp vss vss vdd vdd bit sky130_fd_sc_hd__dfxtp_1
xinv bit vss vss vdd vdd bit_b sky130_fd_sc_hd__inv_1
xout bit vss vss vdd vdd dout sky130_fd_sc_hd__buf_1

* DAC1: 8 UNITS, SINKS FROM INT1 IN_P WHEN BIT = 1
* Zero-volt sense sources in DAC1's output lines, so a bench reads full scale from the running loop.
vsense_d1p iin_p d1p 0
vsense_d1n iin_n d1n 0
xdac1_1 m1 vbn_dac vss dac_source
xdac1_2 m1 vbn_dac vss dac_source
xdac1_3 m1 vbn_dac vss dac_source
xdac1_4 m1 vbn_dac vss dac_source
xdac1_5 m1 vbn_dac vss dac_source
xdac1_6 m1 vbn_dac vss dac_source
xdac1_7 m1 vbn_dac vss dac_source
xdac1_8 m1 vbn_dac vss dac_source
xdac1 vdd vss d1p d1n bit bit_b m1 vcas dac_switch fingers=8

* DAC2: 3 UNITS, CROSSED
* Each integrator inverts, so DAC2 sinks from INT2 in_n when bit = 1.
xdac2_1 m2 vbn_dac vss dac_source
xdac2_2 m2 vbn_dac vss dac_source
xdac2_3 m2 vbn_dac vss dac_source
xdac2 vdd vss y1n y1p bit bit_b m2 vcas dac_switch fingers=3

* ESTIMATED WIRE LOADS
* INT1, INT2 and the comparator carry their nodes' wiring in their extracted netlists.
cw_d1p d1p vss 40f
cw_d1n d1n vss 40f
cw_cmp cmp vss 5f
cw_clkb clkb vss 5f
cw_bit bit vss 60f
cw_bitb bit_b vss 60f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_m1 m1 vss 5f
cw_m2 m2 vss 2f
cw_vbn vbn_dac vss 80f
cw_vcas vcas vss 100f

.ends modulator
