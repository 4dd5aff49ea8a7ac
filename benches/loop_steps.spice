* loop_steps: time-step settings and flip-flop node capacitance shared by the loop benches and
* ff_steps. The flip-flop is the instance xdff of an instance xmod, as in the modulator.

* TIME STEPS
* Bench-only source on a net of its own. Its corners are breakpoints, repeated every clock period
* (r=0): one 0.5 ns after each clock source edge starts, so no step straddles an edge, and others
* that hold every step under 98 ns. A long trapezoidal step between edges has flipped a latch.
vbreak breaks 0 pwl(
+ 0n 0  97.90625n 1  195.8125n 0  294.06875n 1  391.525n 0  488.98125n 1
+ 586.4375n 0  684.24375n 1  781.25n 0) r=0
rbreak breaks 0 1k

* The flip-flop's latch nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so
* its truncation error control let steps of 1 to 4 ns run through the master's switching while D
* crossed mid-rail in the clock-low phase, and Newton then landed the slave latch in its other
* state within one step. A charge tolerance of 0.1 fC and trtol=1 make the error control see
* those nodes: it then steps through both clock edges and every master transition in a few ps.
* Gear damps the ringing that trapezoidal steps leave on the latches' nodes.
.options method=gear reltol=1e-3 chgtol=1e-16 trtol=1

* FLIP-FLOP NODE CAPACITANCE
* The kit's dfxtp_1 netlist carries no wiring or junction capacitance, so its latch nodes hold
* a fraction of a fF. 2 fF on each inner node stands for the drawn cell's parasitics.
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

* SOLVER
* KLU takes a loop period in 0.9 of the time of the default sparse solver, with the same time
* points and bitstream (doc/convergence.rst). The block benches keep the default.
.options klu
