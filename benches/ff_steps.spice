* ff_steps: the kit flip-flop under the loop benches' time steps, with a slow D at every phase

* A check of the time-step settings in loop_steps.spice, not of a block: between clock edges
* the loop's comparator moves D through mid-rail in 10 to 40 ns, and with ngspice's default
* charge tolerance the slave latch then flipped within one time step (doc/convergence.rst).
* Q may change only just after a rising clock edge; the post counts every other Q edge.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* SUPPLY AND CLOCK, AS IN THE LOOP BENCHES
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 195.3125n 1n 1n 389.625n 781.25n)
rclk clksrc clk 200

.include loop_steps.spice

* SLOW D AT A WALKING PHASE
* 25 ns ramps, about the comparator's, once each way every 2 T + 7.3 ns, so the edges walk through
* the clock period 3.7 ns a period and cross every phase of both clock levels five times.
vd dsrc 0 pulse(0 {vdd} 300n 25n 25n 760n 1569.8n)
rd dsrc d 1k

* THE MODULATOR'S CLOCK BUFFER AND FLIP-FLOP WITH THEIR LOADS
.subckt ff_path vdd clk d q
xclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_1
xdff clkb d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cw_d d 0 5f
cw_clkb clkb 0 5f
cw_q q 0 60f
.ends ff_path
xmod vdd clk d q ff_path

.control
save v(q) v(xmod.clkb)
let clock_period_s = 781.25n
let periods = 1024
print clock_period_s periods
tran 781.25n 800u
wrdata ff_steps.txt v(xmod.clkb) v(q)
.endc

.end
