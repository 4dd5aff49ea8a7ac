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

* EDGE BREAKPOINTS
* Bench-only source on a net of its own. Its corners are breakpoints, repeated every clock period,
* that make ngspice step through 0.5 to 1.3 ns after each source edge starts (the buffered clock
* and the flip-flop's inner phases switch near 0.7 to 0.8 ns) in steps of at most 55 ps, and that hold
* every other step under 100 ns. A step of 0.3 ns across an edge lets the flip-flop's master and
* slave conduct together, and a long trapezoidal step between edges has flipped its slave latch.
vbreak breaks 0 pwl(
+ 0n 0  97.90625n 1
+ 195.8125n 0  195.9125n 1  196.0125n 0  196.1125n 1  196.2125n 0
+ 196.3125n 1  196.4125n 0  196.5125n 1  196.6125n 0
+ 294.06875n 1  391.525n 0  488.98125n 1
+ 586.4375n 0  586.5375n 1  586.6375n 0  586.7375n 1  586.8375n 0
+ 586.9375n 1  587.0375n 0  587.1375n 1  587.2375n 0
+ 684.24375n 1  781.25n 0) r=0
rbreak breaks 0 1k

* Gear damps the ringing that trapezoidal steps leave on the latches' nodes.
.options method=gear reltol=1e-3

* FLIP-FLOP NODE CAPACITANCE
* The kit's dfxtp_1 netlist carries no wiring or junction capacitance, so its latch nodes hold
* a fraction of a fF and ngspice has flipped the slave in one step while the master followed a
* slow D. 2 fF on each inner node stands for the drawn cell's parasitics.
cff1 xmod.xdff.a_27_47# 0 2f
cff2 xmod.xdff.a_193_47# 0 2f
cff3 xmod.xdff.a_381_47# 0 2f
cff4 xmod.xdff.a_466_413# 0 2f
cff5 xmod.xdff.a_561_413# 0 2f
cff6 xmod.xdff.a_592_47# 0 2f
cff7 xmod.xdff.a_634_159# 0 2f
cff8 xmod.xdff.a_891_413# 0 2f
cff9 xmod.xdff.a_975_413# 0 2f
cff10 xmod.xdff.a_1017_47# 0 2f
cff11 xmod.xdff.a_1059_315# 0 2f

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
