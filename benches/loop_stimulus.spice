* Loop stimulus shared by the loop benches: supply, clock, source capacitance and load

.include ../circuits/modulator.spice

.param vdd=1.8

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* 1.28 MHz, 1 ns edges through 200 ohm. Rising edges at (k + 0.25) T and falling edges at
* (k + 0.75) T, so dout is read at k T, a quarter period from either edge.
vclk clksrc 0 pulse(0 {vdd} 195.3125n 1n 1n 389.625n 781.25n)
rclk clksrc clk 200

* TIME STEPS AND FLIP-FLOP NODE CAPACITANCE
.include loop_steps.spice

* START
* ngspice solves the loop's operating point with the bit held, so INT1 sits integrating a whole
* DAC step against its clamp. The transient starts instead from INT1's inputs held level at
* 0.9 V, a state that the running loop passes through.
.ic v(iin_p)=0.9 v(iin_n)=0.9

* SENSOR SHUNT
csrcp iin_p 0 5p
csrcn iin_n 0 5p

* MODULATOR AND OUTPUT LOAD
xmod vdd 0 iin_p iin_n clk dout modulator
cload dout 0 20f
