Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design.

DAC1 full scale read from the DAC ground
   The loop benches first took full scale from a sense source in DAC1's ground. During
   the transient it read 2.39 uA against 2.08 uA at the operating point, because each
   switching unit also passes its source pull-up and switch current to ground.
   Fix: the sense sources sit in DAC1's two output lines, so only the current taken from
   INT1's input nodes is counted.

INT2's flip diode squeezed its cascode at ss_cold
   With a 20/1 um PMOS the flip diode sat at 0.47 V at ss, 1.62 V, -20 C, below the
   source of the p-side output cascode, which left the output device in triode and the
   two output paths unequal. Fix: a 40/0.5 um PMOS, which holds the node at 0.57 V there.

Gain read from an operating point hides an over-cancelled pair
   With the cross-coupled pair 10% wider than the diode, int1's .ac gain still read
   26.3 dB and the step sign was right, while the voltage-forced sweep gave -0.71 uS.
   The operating point had settled in a state where the positive feedback looks stable.
   Fix: g_in is taken only from the voltage-forced sweep. The case is kept as planted faults:
   int1_overcancel widens every unit of INT1's cross stacks to 8.8 um, 1.1 times the diode,
   in the netlist and in the drawing alike, so LVS and DRC still pass, and is rebuilt with make
   layout, because hip_mirror.toml simulates INT1 from its layout (g_in -0.663 to -0.722 uS over
   the three corners with 30 mismatch samples each, extracted, signoff sim; the .ac gain reads
   27.1 dB at tt without mismatch, but 40 of the 90 samples read under 26 dB, down to
   -46.2 dB); int2_overcancel plants the same slip in INT2 (g_in -0.79
   to -0.85 uS). INT1's drawing also carries a wiring fault of its own for LVS.

Start-up bench started from its own nodeset
   The first start-up transient used ``tran uic`` with ``.nodeset`` on the reference, and
   ngspice began the transient from the nodeset values, so even a disabled start-up looked
   live at t = 0. Fix: the live state comes from a separate operating point, and the
   transient starts from ``.ic`` zeros on the same nodes.

DAC unit switched at the current device's source settled slowly
   With the switch in the source of the W = 1, L = 20 um current device, every turn-on had to
   rebuild about 20 fC of channel charge, and turn-off left a subthreshold tail. The unit took
   38 to 63 ns to settle to 1%, against a 20 ns target. Fix: the current device stays on and
   the switches sit at the sources of the two cascodes, whose off source is pulled up to cut
   them off. The unit now settles in 6.6 to 10.3 ns.

DAC off path fed a low output from vdd
   The off path's switched source was pulled up to vdd - V_t to cut its cascode off. Once the
   output node fell below about vcas - V_t, the output became the cascode's source and the
   cascode passed the pull-up's current into the integrator's node. A lone unit held over
   0.2 V to vdd - 0.2 V sourced up to 4.2 uA at ss_cold and 12.2 uA at ff_hot (dac bench,
   schematic), where the running loop sits near 0.9 V but an overload drives INT1's nodes
   lower. Fix: the pull-up is replaced by a low-V_t switch that shorts the off cascode's source
   to its own output, so no supply stands behind the off path. Held anywhere from ground to vdd,
   the off path now carries at most 11 pA, turn-on is as fast as before, and the charge moved
   onto the switched source at turn-off returns at the next turn-on.

Trapezoidal integration gave a false tail in the DAC bench
   The ammeter currents showed a slow tail after the switched nodes stepped, which went away
   with Gear integration. Fix: the dac bench runs with ``method=gear``.

Start-up pull-up drew current all the time
   The reference's start-up pull-up, with its gate on ground, drew 0.5 to 0.85 uA in normal
   operation. Fix: two long PMOS in series with their gates on the DAC gate line, which turn
   off once the core runs (0.2 nA at tt).

Start-up read INT1's diode stack through an ammeter
   With INT1's diodes as four-device stacks, the start-up bench's replica of the in_p diode
   carried about 5 pF of gate, and its ammeter swung between 1.45 and 1.82 uA at every DAC step
   while in_p stood still, so the last 90% crossing fell at the end of the record (59.99 us at
   tt, 85 C, 1.8 V). Fix: the replica's channel current is read from the device, which gives
   9.4 to 12.2 us for the diode at tt (schematic).

INT1's input nodes made start-up slow
   After a late core start, 4 uA into INT1's 54 pF input nodes gave t90 of 23 to 29 us.
   Fix: a timed boost of four extra sink units on INT1's bias line for about 7 us, switched
   off by a timer on the start-up node. The worst t90 is now 17.7 us.

Cascode gate line too high
   vcas_n from a single 0.42/20 um diode sat at 1.22 to 1.43 V and squeezed the cascode
   drains. Fix: a replica cascode over res_high_po, 1.16 to 1.31 V over the corners.

First comparator tripped 2.9 uA off centre
   Only the first inverter matched the diode pair, so the second inverter's trip point sat
   0.4 V away and the comparator tripped near +2.9 uA, more than INT2's whole output swing.
   The loop was then close to saturated. Fix: every stage copies the pair's devices.

Loop SNDR below the row
   loop_tone gave 45.1 to 50.9 dB at tt over runs of the first loop, against 56 dB. Three causes
   were found, two of them in the benches and one in INT1.

   - The benches stepped across the flip-flop's clock edges in 0.1 to 0.3 ns, while the kit cell's
     inner phases are tens of ps apart, so master and slave conducted together and Q followed D
     (see the next entries). Fix: breakpoints of a bench-only source through both edges
     (doc/convergence.rst).
   - The kit's dfxtp_1 netlist has no node capacitance, and ngspice flipped its slave latch in
     one step while the master followed a slow D in the clock-low phase. A finer grid and a
     tighter reltol made it worse (27.2 dB against 36.9 dB). 2 fF on each inner node of the
     flip-flop, for the drawn cell's parasitics, did not remove it (next entry).
   - The single-ended sensor's common mode moved INT1's common-mode voltage with the signal, and
     that multiplied the differential state into a second harmonic near -58 dBFS. Fix: a
     common-mode loop on INT1's sources (entry "Common-mode second harmonic").

Flat in-band floor from slave flips
   With the first three fixes loop_tone at tt gave 36.8 dB (signoff sim, INT1 extracted), with
   an unshaped in-band floor near -55 dBFS a bin; the first INT1 gave 55.1 dB on the benches
   without edge breakpoints, 36.9 dB with the breakpoints of setting c1 and 27.2 dB with finer
   ones. Cause: the flip-flop's slave still flipped between clock edges, 5 times in 1,224 periods
   of a tone run, each time leaving DAC1's charge for that period between its levels while the
   bit read at k T said one level. ngspice's default charge tolerance (10 fC) is above the latch
   nodes' charge, so its error control let steps of 1 to 4 ns run through the master's switching
   and Newton landed the slave in its other state. Finer breakpoints and a tighter reltol give
   more steps in which that can happen, hence the floor that grew as the steps shrank. Fix:
   chgtol 1e-16 and trtol 1 in benches/loop_steps.spice, chosen on the flip-flop alone and in
   the loop (doc/convergence.rst), with bench ff_steps and its row to hold it. They cost 2.5
   times the time points a period, and the DC benches' records were cut to 100 + 256 periods
   where the means agree with 300 + 1,024 within 0.055% FS. loop_tone at tt then gives 61.7 dB
   (signoff sim, INT1 extracted, run tone_E), with HD2 at -77.4 dBFS.

The modulator's operating point is a latched INT1
   ngspice solves the whole loop's operating point with the flip-flop's bit held, so INT1
   integrates a whole DAC step and sits at one end of its range (in_p at 1.18 V, in_n at 0.2 V at
   tt in the first INT1). DAC1's side on the low node is then out of compliance, and full scale at
   the operating point read 1.85 uA against 1.99 uA in the running loop, which put the tone at
   -6.76 dBFS. A voltage-forced sweep with the common mode left free shows the differential
   current rising monotonically in both INT1 designs, so the state is the open loop's response to
   a held bit, not a second stable state of the integrator. Fix: latch clamps across INT1's inputs
   that conduct only beyond about 0.6 V of differential swing, loop benches that start from INT1's
   inputs held level at 0.9 V, full scale for the tone taken from the running loop, and
   loop_overload to show recovery at every corner.

Common-mode second harmonic from the single-ended sensor
   With both clock edges resolved, loop_tone at tt gave HD2 at -57.9 dBFS, and -72.7 dBFS with the
   same tone driven differentially. The sensor's current enters in_p alone, and half of it is
   common mode, which the diodes and pair take at gm_d + gm_x, about 15.6 uS a side: 32 mV of
   common-mode swing at 1 uA. Fix: INT1's sources are split into fixed units (3 uA a side) and a
   PMOS actuator of about 1 uA a side, driven by a common-mode loop that senses in_p and in_n
   against a replica diode with one NMOS pair a side. The loop has a gain of about 7 and holds
   the common-mode impedance at 4.0 kOhm against 32 kOhm open, flat to 100 kHz, with 3% overshoot
   on a step (int1 bench netlist, tt, schematic).

Bitstream read at the clock's falling edge
   The loop benches first read dout at k T, where the clock's falling edge also fell. In
   mismatch sample 6 at tt the flip-flop disturbed Q at that edge, and the read bitstream had a
   mean of +28.8% FS while DAC1's own p and n currents, averaged over the same record, were
   balanced (0.921 and 0.932 uA). Fix: the clock's rising edges are at (k + 0.25) T and its
   falling edges at (k + 0.75) T, so dout is read a quarter period from either edge. The
   disturbance itself was the bench's: a 0.28 ns step across the falling edge let master and
   slave conduct together (doc/convergence.rst).

Flip-flop metastability in the loop
   With the read moved, the same sample 6 showed one dout sample still at 1.29 V a quarter period
   after its clock edge, which was taken as a late decision on a mid-swing comparator output.
   It was a fault of the bench: with steps of 5 to 25 ps through both clock edges no dout sample
   of samples 1 to 6 was unresolved and no period held a half DAC pulse, and the 436 ns late edge
   of the first tone run is of the same kind. A second flip-flop on the inverted clock (34.1 dB)
   and a stronger comparator output inverter (41.8 dB) were tried against that fault and are not
   adopted. On the converged benches no late decision is left to judge them against, so they are
   not tried again.

Slow recovery from a negative overload at ss_cold
   loop_overload at ss_cold left the running mean outside 1% FS of -0.5 FS at period 202 of the
   320 periods after a -2 FS overload of 100 us, so the bench gave no figure there (signoff sim,
   INT1 extracted). At tt and ff_hot the loop recovered in 22 to 47 periods. INT1's differential
   state reaches +0.73 and -0.52 V in the overload, inside the ±1.0 V of the g_in sweeps. Cause:
   the slave flips of the entry "Flat in-band floor from slave flips"; one flip moves the
   96-period running mean by about 1% FS. With the time steps of that fix the loop recovers at
   ss_cold in 67 and 59 periods, with the means afterwards at -0.75 and +0.82% FS (signoff sim,
   INT1 extracted, run corners_E).

Comparator trip current over its 10 nA target
   comparator.trip_na is +4.9 nA at tt, +40.4 nA at ss_cold and -44.8 nA at ff_hot (CI run of
   ba9ed47, INT1 extracted, other blocks schematic) against the plan's 10 nA. Almost all of it
   is INT2's output PMOS (xmfo, 40/0.5 um), which has no cascode and sits at a different V_sd
   from its flip diode (xmfd), so its output conductance turns the difference into current. The
   comparator pair holds its input near vdd - 0.9 V at every corner, because its current swings
   from 0.30 to 6.8 uA, while the flip node's V_sg moves from 1.03 to 0.81 V. V(in) - V(flip) is
   +11, +117 and -76 mV at tt, ss_cold and ff_hot (hand deck of the comparator bench's netlist,
   operating point, which gives signoff's trip within 0.2 nA). Attempts, each with the
   comparator bench and the int2 bench at tt, ss_cold and ff_hot (signoff sim, no mismatch,
   scratch netlists):

   - Every comparator PMOS made a replica of the flip device (10/0.5 um in place of
     0.5/0.19 um): -15.0, +26.5 and -62.4 nA, with delays of 60 to 394 ns and 0.15 uA of
     standing current at ss_cold. The NMOS diode still sets the pair's current, which moves
     about 40 times over the corners against 1.85 times for the flip current.
   - INT2's flip devices xmfd and xmfo at 160/2 um in place of 40/0.5 um: +5.1, +9.5 and
     +0.8 nA, with every comparator and int2 row met (delays at most 48.2 ns, int2 gain 23.0
     to 23.8 dB). At the crossings of doc/crossings.rst it reads +11.9 nA (ff_hot_low) and
     +15.6 nA (ss_cold_fastpass). The flip node's gate capacitance rises from 78 fF to 1.21 pF
     a device, which a hand .ac puts at 12 to 15 degrees more phase lag at 1.28 MHz, about 26 to
     32 ns of the 78 ns loop-delay budget. loop_tone at tt gives 64.1 dB at -6.03 dBFS, and
     loop_overload at ss_cold and ff_hot recovers in 68 / 58 and 31 / 22 periods with the means
     afterwards within 0.71% FS (signoff sim, INT1 extracted, runs trip_a2_tone and trip_a2_ovl).
     Not applied, because it still misses at two crossings and loop_dc, loop_abs and loop_zero
     have not run with it.
   - The comparator's input biased from vbn_dac (a 2/20 um NMOS sink of about 0.5 uA and
     5.25/0.5 um PMOS at the flip device's current density, repeated in each stage): +1.5,
     -0.5 and +4.5 nA, but delays of 133 to 269 ns, and int2's gain row fails because the
     input can take only the 0.5 uA of its sink. It also adds a port to the comparator.

   The best is the second, within 10 nA at the three corners and 15.6 nA at the crossings.
   Listed as trip_current in signoff/pending. A cascode on xmfo alone was the next candidate, but
   worked through on the operating points above it cannot help at ss_cold: there the comparator
   holds out 0.12 V above the flip node, and a cascode needs its own drain-source voltage above
   out, so xmfo's V_sd would fall from 0.91 V to about 0.81 V against its diode's 1.03 V, and
   the same output conductance would carry nearly twice the difference. Equal drain voltages
   by a cascode on both flip devices with one gate bias (a wide-swing cascoded mirror) do not fit
   either: at ss_cold the flip node sits at 0.594 V and the NMOS cascode xmcp's source at 0.400 V
   (operating point of hip_mirror's comparator bench with INT1, INT2 and the comparator
   extracted, hand ngspice run), so the PMOS cascodes' gate could sit at most about 0.1 V below
   the flip node, and with their V_sg of about 1 V above that gate xmfd would keep only some
   40 mV of V_sd at 1.62 V. What is left is a comparator input that follows the flip node, which
   the third attempt above approached at the cost of its delay.

CI over its landing limits on a slower day
   The CI run of 6461cbb took 3,672 s of signoff wall time and 15,475 s of CPU, over the 60
   minutes and 14,400 s that a landing allows, against 2,657 s and 11,133 s for b1df15b on an
   earlier day. The comparator's new sizes were not the cause: loop_zero at tt on the circuits
   before and after them, side by side, took 92.5 and 92.4 s, and the unchanged dac bench and
   decimator flow also ran 17 to 46% longer; the machine was slower. Fix: int1's mismatch
   samples leave out the .noise and the step, which no row reads from a sample (3.0 of 3.9 s a
   run), and the model's DAC deck leaves out the dac bench's off-path tail and node-range
   sweeps, which it does not read (28 in place of 110 s at tt). Sample figures of two int1 runs
   and the model's figures at tt read the same to every printed digit, and the CI run of 5136e15
   gave every figure of 6461cbb in 3,238 s and 13,799 s.

CI over 3 CPU-hours
   The whole signoff run must stay under 3 CPU-hours so that CI lands on a 2-core machine within
   120 minutes. Resolving the flip-flop's steps raised a loop period from 0.15 to 0.26 s to 0.55
   to 0.83 s of one core. The first three attempts:

   - The int1 and int2 g_in sweeps went from 5 to 20 mV steps, within 0.3% of the finer figure
     at tt, for a third of their cost (about 8 and 20 s a run, 279 runs).
   - The DC benches' records went from 300 + 1,024 to 100 + 256 periods (loop_dc, loop_abs) and
     100 + 128 (loop_zero, 21 runs), where their means agree with the long record within 0.055%
     FS (doc/convergence.rst): from about 41,000 to about 10,000 loop periods.
   - The time steps are the cheapest setting that held the flip-flop: one breakpoint an edge in
     place of a 100 ps grid (389 against 435 points a period), and trtol 1, since trtol 2 left
     2 flips in about 2,900 edges on the flip-flop alone.

   The CI run of 2ca11da still took 19,806 s of signoff CPU time (5.5 CPU-hours) on the 8-core
   machine. Two causes were found and mended:

   - Every point of the int1, int2 and comparator dc sweeps fell back to gmin stepping at about
     190 Newton iterations, because signoff runs ngspice in HSPICE compatibility, where each dc
     point is solved from scratch, and from scratch Newton fails in INT1's common-mode sense
     pair. The earlier reading, the comparator's inverters, was wrong: the int2 sweep still
     stepped gmin with both comparators removed. Fix: the benches read a placeholder circuit
     with the compatibility unset before their sweeps, so each point starts from the one
     before (doc/convergence.rst). The int2 sweeps fell from 18 to 1.1 s and the comparator
     bench from 91 s to a few s a run, with every figure as before to the printed digits.
   - DAC1's eight units and DAC2's three, which switch together, were 77 of about 210 devices
     evaluated at every time point of a loop period. Fix: each group keeps its units' current
     devices on one switch with a finger per unit, which carries the same currents; a loop
     period costs 0.62 of what it did.

   With the records shortened again where new long records show them to hold (loop_zero 50 +
   128, the DC benches 100 + 128 a level), the CI run of this design is in the README.
   KLU (under 6% with the groups) and ``bypass`` (twice the time points) were measured and not
   used.

DC rows' levels set from the operating point
   loop_dc set its input to half of DAC1's current at the operating point, which holds the bit
   static, and judged the error against the running loop's full scale. In the CI run of 2ca11da
   the rows therefore ran at 0.4977, 0.4952 and 0.4992 FS at tt, ss_cold and ff_hot. Fix: the
   levels come from full scale read at zero input in the running loop, and the own rows
   dc_level_positive and dc_level_negative hold them between 0.495 and 0.505 of the record's own
   full scale (0.4989 to 0.4994 at the three corners, signoff sim).

Start-up judged INT1's input node by its voltage
   bias_startup took INT1's consumer at 90% of in_p's live voltage, where the diode carries
   about 59% of its current. Fix: a copy of the in_p diode on a bench-only buffer of in_p gives
   the diode's current without loading the node, and t90 is read on it. The diode reaches 90% of
   its current at 9.3 to 13.3 us over the 18 corners, temperatures and supplies (signoff sim), so
   it is never the slowest consumer: the worst t90 stays 18.0 us, from INT1's bias line at
   ss_cold, 85 C and 1.62 V.

INT2's model fit stuck in a local minimum
   The model's first fit of INT2's .ac, started from its -3 dB point with no zeros, missed it by
   1.32 dB and 7.6 degrees up to 2 MHz (bench model at tt), over the model bench's 1 dB and 10
   degree limits, so the bench failed. INT2 has a pole-zero doublet near 120 to 200 kHz that a
   single start does not find, and the zeros' bounds clipped them above 167 kHz. Fix: starts with
   a second pole and a zero tried over 10 kHz to 10 MHz in either half plane, the bounds on the
   logarithmic parameters only, and a fit up to 10 MHz: 0.16 dB and 0.76 degrees at tt, and
   at most 0.22 dB and 1.0 degree at the three corners (CI run of 4367040).

INT1's model fit missed the stacks' high-frequency roll-off
   With INT1's four-device stacks, the internal nodes of each stack add poles above 1 MHz, and
   INT1's phase reaches -140 degrees at 1 MHz and -180 at 2 MHz. Fitted up to 10 MHz, two poles
   and two zeros missed its .ac by 3.5 to 3.8 dB and 7.5 to 10.8 degrees up to 2 MHz at the
   three corners (bench model), and the bench failed on its 1 dB limit. Three poles and three
   zeros over the same band still missed by 1.4 to 1.9 dB. Fix: the fit stops at 3 MHz, where
   two poles and two zeros meet INT1's .ac within 0.17 to 0.22 dB and 1.1 to 1.4 degrees up to
   2 MHz, and INT2's within 0.05 dB and 0.1 degree (same .ac data).

Model agreement read one excursion of the noiseless loop
   With INT1 stacked and the new DAC off path, model_agree at ss_cold read the transistors at
   -48.51% FS for -0.5 FS against the model's -49.63%, 1.12% FS apart against the 1% row
   (100 + 128 periods a level). The 64-period running mean of that transistor record sat at
   -49.5% for 80 periods after the level step, fell to -46.1% about 110 periods after it and was
   back by 140, so the 128-period window took most of one excursion. A record of 100 + 1,024
   periods at each level at ss_cold and tt (signoff sim, scratch deck) never left -49.5 to
   -49.6% in any 128-period window after its first 20 periods. The model runs with its input
   noise, the transistor loop without. Fix: model_agree averages 256 periods at each level after
   50 of settling, which halves such an excursion's weight; loop_dc keeps 100 + 128, whose rows
   allow 2% FS (dc_negative read 1.49% FS at ss_cold in the same build).

One transient halted at each level change
   A first loop_dc halted one transient with ``stop when`` at each change of level and went on
   with ``resume``. ngspice printed "Too many iterations without convergence" at the first halt,
   though the run went on, and the model_agree bench that reads such lines as failures would
   have failed on it. Fix: a zero-input transient for full scale, then one transient whose PWL
   input holds both levels, which costs the same periods.

INT1's input noise over its budget
   int1.inoise_pa, the input-referred noise of INT1 with DAC1 in 10 kHz, is 352 pA at tt and up to
   399 pA at ff_hot against the 300 pA budget (int1 bench, schematic). Per-device .noise at tt
   (schematic) puts two thirds of the output noise power in the diodes and the cross devices,
   almost all flicker, then the DAC1 current devices (17%), the common-mode actuators (10%) and
   the PMOS sources (7%). At a fixed current and W/L the flicker current noise falls as 1/L^2,
   and L is already 20 um, the longest the model bins allow.

   The CI run of ba9ed47 gives 353 pA at tt, 315 pA at ss_cold and 400 pA at ff_hot with INT1
   extracted. Attempts, each with the int1 bench at tt, ss_cold and ff_hot (signoff sim, no
   mismatch, scratch netlists, schematic, against 352, 314 and 399 pA for the present netlist on
   the schematic):

   - Diodes and cross devices each drawn as two series devices of twice the width, which keeps
     W/L and gm and quadruples the gate area: 272, 244 and 307 pA, with gain (30.0 to 30.4 dB),
     pole and g_in unchanged. With the output units and the reference diode stacked as well,
     268, 238 and 306 pA.
   - Four series devices of four times the width on the diodes, cross devices, output units and
     reference diode (16 times the gate area), with C1 cut from 78 to 70 um squares to bring the
     unity-gain frequency back to 43.7 kHz from 37.6 kHz: 242, 214 and 277 pA, gain 31.3 to
     31.5 dB, pole 1.04 to 1.33 kHz. Each side's NMOS gate area grows from about 200 to
     3,100 um2.
   - Two series devices as in the first, plus the DAC unit's current device and the reference's
     DAC diodes as two series devices and the actuators at 16/16 um: 228, 204 and 258 pA, but the
     larger actuator gates put a low pole on the common-mode loop's gate line, which gave 55%
     overshoot on a 200 nA common-mode step against 3.3% today (hand deck at tt).

   The four-device stack meets the budget at every corner. Together with the cross devices at
   0.975 of the diode (next entry) it gives 244, 215 and 279 pA, a pole of 829, 741 and 961 Hz,
   34.0 to 34.5 dB and g_in of at least 0.131 uS over 30 samples at each corner (schematic).
   It is now applied, with INT1 redrawn around the stacks (doc/integrator1_layout.rst): the CI
   run of 64d09be reads 244, 216 and 280 pA at tt, ss_cold and ff_hot with INT1 extracted, and every
   int1, loop and model row is met.

INT1's pole over its target
   int1.f_pole_hz is 1.25, 1.14 and 1.44 kHz at tt, ss_cold and ff_hot (CI run of ba9ed47, INT1
   extracted), p1 T = 0.0056 to 0.0071, against the plan's p1 T = 0.005, that is 1.02 kHz.
   Attempts with the int1 bench (signoff sim, scratch netlists, schematic, 30 mismatch samples at
   each corner where it says so, against 1.31, 1.18 and 1.51 kHz for the present netlist on the
   schematic):

   - Deeper cancellation, the cross devices at 1.95 in place of 1.92 um (0.975 of the diode):
     952, 851 and 1,118 Hz with 33.0 to 33.2 dB, and g_in of at least 0.140 uS over 30 samples
     at each corner. 1.94 um gave 1,071 Hz at tt and 1.96 um 833 Hz.
   - C1 from 78 to 90 um squares: 1,011, 911 and 1,170 Hz with the gain unchanged, because the
     unity-gain frequency falls by 23%, so p1 T = w1 T / A1 does not improve.
   - The diodes at 1.0 uA in place of 1.43 uA (sources 6.67/20 um, a third output unit a side,
     C1 at 88 um squares to hold 44 kHz): 865, 771 and 1,222 Hz, 34.2 to 32.4 dB, and 310, 276
     and 352 pA of noise, but over 30 samples at ff_hot the gain falls to 28.8 dB.

   The best alone is the first, still 1.12 kHz at ff_hot. With the four-device stacks of the
   entry above it meets 1.02 kHz at every corner, and it is now applied: the CI run of 64d09be
   reads 798, 716 and 898 Hz at tt, ss_cold and ff_hot with INT1 extracted.

Comparator delay up by 37 to 45% once drawn
   The first drawing of the comparator read 53.2 / 56.9 ns (rise / fall) at ss_cold on its
   extracted layout, against 36.7 / 41.4 ns on the schematic (signoff run of
   signoff/comparator.toml), 3.1 ns under the 60 ns row. The first inverter charges o1 with only
   the 50 nA overdrive, and each NMOS gate net carried two of the kit generator's gate contacts,
   each as long as the 2 um gate, besides its routing. Fix: one gate contact a device, on the side
   that faces the channel, and the channel between the rows cut from 1 to 0.5 um: 51.6 / 55.4 ns.
   About 0.85 fF of each NMOS gate net is still the generator's contact, and o1's wiring alone
   accounted for 11 to 12 ns of the delay at ss_cold. In hip_mirror's comparator bench, with INT2
   extracted too, the CI run of b1df15b read 53.0 / 56.3 ns against the plan's 40 ns design
   target. Two more attempts, each a comparator bench at ss_cold through signoff sim:

   - The first inverter in two units (xmn1b, xmp1b beside xmn1, xmp1), which mirrors the input
     current 2:1 onto o1 at the pair's own trip voltage. On the schematic (signoff/comparator.toml)
     the delay fell from 35.2 / 39.6 to 26.6 / 27.1 ns, and three units gave 24.1 / 23.4 ns; the
     trip current did not move in the fifth digit. Drawn with the second unit's gate joined to in
     on metal3 across o1's jumper, in and o1 shared 0.74 fF and the extracted block read
     40.4 / 39.8 ns; the same deck with that capacitor at the one-unit 0.22 fF read 37.8 / 37.4 ns,
     since it sits across the first stage's gain. Drawn with the first unit's drains joined to the
     second's along the device rows, so in's jumper passes in the channel, the coupling fell to
     0.58 fF: 39.6 / 39.1 ns in signoff/comparator.toml and 42.5 / 41.9 ns in hip_mirror's bench.
     Three units drawn the same way gave 40.4 / 38.3 ns there for 2.5 uA more at tt. Saved node
     waveforms of the two-unit run showed o2 crossing mid-rail 12 to 16 ns after o1 crossed the
     middle of its swing: the last inverter's L = 2 um NMOS gate and its Miller charge load o2.
   - Two units, and a last inverter with half the NMOS length and twice the PMOS width (0.42/1
     and 1/0.19 um). o2 swings rail to rail, so that inverter's trip, divided by the gain of two
     stages, moves the comparator's trip little. Of seven last inverters tried on the schematic,
     0.42/0.15 with 0.5/0.15 um was fastest (18.7 / 22.7 ns) but moved the trip at ff_hot from
     -44.9 to -75.2 nA, and 0.42/1 with 0.5/0.19 um to -57.6 nA; 0.42/1 with 1/0.19 um gave
     23.1 / 25.4 ns and -46.8 nA. Drawn, with the taller PMOS bottom-aligned so that its gate
     contact meets the channel at the others' height: 35.6 / 36.9 ns in signoff/comparator.toml and
     38.4 / 39.7 ns in hip_mirror's bench at ss_cold, with the trip at +5.6, +41.5 and -46.8 nA at
     tt, ss_cold and ff_hot (from +5.9, +41.5 and -44.9).

   Fix: the second attempt's two units with the third's last inverter, now in the design. The
   comparator's current at tt rises from 8.9 to 12.0 uA at the operating point and from 7.2 to
   9.7 uA averaged over the bench's transient, and its area from 138.3 to 173.0 um2
   (doc/comparator_layout.rst).

INT2's cross units drawn wider than the netlist
   The first split of INT2's cross pair used two units of 1.125 um a side. The kit's generator
   centres a device on its origin, so it drew 1.13 um, and the extracted block carried a cross
   pair 0.4% wider than the netlist, within LVS's 1% but a deeper cancellation than the schematic
   simulates. Fix: units of 1.12 and 1.13 um a side, 2.25 um in all, which are drawn exactly.

Via cuts on a half grid in INT2's drawing
   The first INT2 drawing had six Magic DRC errors (via1 under 0.26 um) at the ring stubs of the
   cross units, whose via centres fell on a 2.5 nm half grid, so rounding each edge to 5 nm gave
   0.255 um cuts. Fix: the script rounds a via's centre to the grid before drawing its cut.

INT2's circuit faults no longer reached the benches
   Once signoff/hip_mirror.toml simulates INT2 from its layout, a patch to
   circuits/integrator2.spice alone changes nothing that a bench runs: with the cross units
   widened in the netlist only, the int2 bench at tt read exactly the clean block's figures
   (signoff sim). Fix: int2_overcancel and int2_pair_as_diodes change the drawing as well, and
   their fault entries rebuild it with ``build = "make layout"``, as int1_overcancel does.

DAC off path on a device outside the kit set
   The short that held an off path's switched source at its output was an nfet_01v8_lvt, a
   device that the specification's set does not hold, and at ss_cold above about 1.2 V its
   V_gs of 0.2 V left the source creeping up through the cascode for the whole off phase. We
   compared off-path elements on DAC1's eight-finger group with both outputs held at 0.109,
   0.5, 0.9, 1.2 and 1.399 V, bit toggling each period (scratch deck, schematic, tt, ss_cold
   and ff_hot), counting the charge into the off output from 20 ns after its edge to 2 ns
   before the next:

   - the low-V_t NMOS short: up to 0.95 fC at ss_cold and 0.77 fC at tt, at 1.2 to 1.399 V;
   - no short (a floating source): 1.5 fC from 0.9 V up at every corner;
   - an nfet_01v8 on bit_b with a pfet_01v8 on bit (transmission gate), and a pfet_01v8 on the
     path's own bit alone: under 0.03 fC everywhere.

   A first count ran to the next edge itself and read up to -3.9 fC on the p side only: the PMOS
   on bit turns off before bit crosses mid-rail and pushes its channel charge out, which is the
   next edge's charge, not the off path's. Fix: the PMOS on the path's own bit alone, its well on
   vdd, since below about 0.6 V the cascode itself holds the source at the output. The count
   stops 2 ns before the next edge, and own row dac_off_tail holds it.

DAC1's full-scale noise from the reference
   DAC1's eight units share one gate line, so the reference's noise is full-scale noise. .noise
   of the group current with every unit one way read 913 pA in 10 kHz and 2.32 nA up to fs/2 at
   tt; per device, the beta multiplier's core gave 840 pA of it (its PMOS diode 552 pA, NMOS
   diode 478 pA), the DAC line's PMOS 250 pA, its diodes 205 pA and the units themselves
   143 pA. Multiplied by the bitstream at -6 dBFS, its share of the input noise as the SNDR
   counts it came to 298 pA at tt against INT1's own 224 pA (an ideal second-order bitstream,
   eight seeds). Attempts, each on scratch copies of bias_ref (schematic):

   - A gate-line filter alone, 410 kohm of res_high_po and 3.2 pF more MIM: 249 pA at tt. The
     in-band flicker remains.
   - The core's and the DAC line's PMOS at 8/8 um, the core NMOS as two 8/8 um devices in
     series and the DAC diodes as series pairs of 2/20 um, with the filter: 167 pA, but the DAC
     unit current fell by 11% at ss_cold, -20 C (the series diodes no longer copy a unit), and
     with the filter charging through its resistor the DAC's t90 reached 26.4 us.
   - The core diode alone as a series pair: 194 pA, but INT1's bias fell by 17% at ss_cold,
     -20 C, since the single-device feeds no longer mirror it.

   Fix: every core NMOS and every sink on vbn as a series pair of twice the width, the core's,
   the DAC line's and the cascode line's PMOS at 16/16 um, the DAC diodes kept as units, and the
   filter (410 kohm, 5 pF in all, a pole near 60 kHz) shorted by an NMOS on the start-up timer's
   en while the supply comes up. The share reads 169, 145 and 201 pA at tt, ss_cold and ff_hot
   on the same estimate, below INT1's own at each corner, and the worst start-up t90 at 1.62 V
   is 18.7 us. INT1's bias against full scale moves from 5.6 to 5.9 uA a DAC unit.

A slow mode at ss_cold that set dc_negative
   loop_dc read dc_negative at +1.49% FS at ss_cold in the CI run of 64d09be, where longer records
   read near 0.5%. We reran that record on the same circuits (loop_dc's deck, signoff sim at
   ss_cold) with INT1's and INT2's nodes, INT1's common-mode nodes, vcas, vbn_dac, the
   reference's nodes and the comparator saved at every time point. It read +1.49% FS again. No
   analog node moves slowly: averaged over 16 periods through the -0.5 FS segment, INT1's
   differential input holds at -19.6 mV within 1 mV, its common mode at 0.846 V, and vcas and
   vbn_dac within 20 uV. The bitstream does. At exactly -0.5 FS the noiseless loop holds the
   period-4 pattern 1000 for long stretches, and its DC error comes out as single extra ones,
   each worth 2/128 of a 128-period window, 1.56% FS. The CI window held one of them.

   A record of 300 + 1,024 periods a level on the same circuits reads +0.47% FS at -0.5 FS and
   -0.26% FS at +0.5 FS, and every 128-period window after its settling reads 0.39 to 0.54% FS.
   The model fitted at ss_cold reads +0.38% and -0.38% FS over 2,100 noiseless periods a level,
   so the transistors' long-run error agrees with the model's within 0.1% FS; the model's own
   128-period windows read 0.29 to 0.44% FS, because its extra ones fall evenly instead of in
   stretches. The mode is the idle pattern of a noiseless loop at a rational input, which a
   128-period window resolves only to one extra bit. loop_dc keeps its record, and
   doc/design_review.rst (H4) gives the long record beside the CI figure. On the present
   circuits (filtered DAC gate line, INT2 and the comparator drawn; signoff sim at ss_cold on
   833d8e3) loop_dc's own record reads +0.42% FS and 300 + 1,024 periods read +0.44% FS, with
   every 128-period window between 0.39 and 0.46% FS.

The DAC tail held short of the overload's node range
   Row dac_off_tail held DAC1's off output at 0.109 and 1.399 V, the ends of loop_overload's node
   range in the CI run of 64d09be. With INT2 and the comparator drawn, loop_overload reads 0.113
   to 1.440 V over the three corners (signoff sim on 833d8e3), so the row no longer reached the
   top at ff_hot. Fix: the dac bench holds 0.109 and 1.44 V. The row reads at most 0.00025% FS
   there (signoff sim of the dac bench on 833d8e3 at the three corners), against 0.04%.

Start-up blind after a short power-off
   The start-up pull-up had its gates on vbn_dac. Through a short power-off that line (5 pF behind
   410 kohm) discharges only through the subthreshold diodes on vbn_dref, and at ss, -20 C, 1.8 V it
   still held 0.71 V when the supply came back after 1 us at 0 V, with vbn at 0.61 V and the timer
   node at 0.77 V. The pull-up stayed nearly off, ms2 on the held vbn sank what it gave, and su
   peaked at 0.03 V, so xms3 never pulled vbp down, the timer was not reset, and neither INT1's
   boost nor the DAC filter's bypass came in. The core climbed on its own loop gain, and the second
   ramp's t90 was 35.2 us there and 23.8 to 37.0 us at the three other points run, against 17.2 us
   from a discharged chip (scratch copy of bias_startup with a second ramp, schematic reference with
   INT1, INT2 and the comparator extracted).

   A first fix put the pull-up's gates on ground, so su compared the core's own current (ms2) with
   a fixed 0.15 to 0.46 uA whatever charge the lines held. That pull-up drew its current all the
   time, 14 to 45% of a branch against the 1% that review L3 allows, and the bench missed it
   because its start-up current counted only xms3 and the boost switch.

   Fix: the pull-up's gates go to enb, the inverse of the timer's en, low while the timer runs or
   is held reset and at vdd once it has ended; su still compares ms2 with the pull-up's 0.15 to
   0.46 uA while it is on, and the pull-up then carries under 0.02 nA. The timer node kept 0.77 V
   at ss, -20 C through 1 us at 0 V, which its inverter reads as an ended timer even at 1.8 V
   (en at 9 mV), so the pull-up stayed off and the power cycles failed at every -20 C point; a
   PMOS with its gate on vdd, off while powered, now pulls the timer down once vdd falls, to
   0.53 V there after 1 us at 0 V, which the inverter reads as a running timer, and xmdn does
   the same for vbn (0.57 V there, 0.33 V at ff, 85 C, 1.62 V); neither empties its node (hand
   ngspice runs of signoff sim's netlists of ca3678e). xmdn stays: without it a supply that came
   back at once (a 0.1 us fall and 10 ns at 0 V) read 21.4 and 21.6 us at ff, 85 C, 1.62 V and
   tt, 85 C, 1.8 V, against 14.4 and 14.9 us with it (scratch runs).

   bias_startup now ramps three times in one run: from 0 V, after a 1 us fall and 1 us at 0 V,
   and after a 1 us fall and 10 us at 0 V, each judged over the 30 us from its start. t90_us, which
   the locked startup row reads, is the first ramp's; t90_cycle_us, the slower of the other two,
   is held to 20 us by the row startup_power_cycle; the start-up current at the end of each ramp
   counts the pull-up too. On the circuits of 9c78c66 the power cycles read 26.4 to 29.3 us at
   the three points where every consumer crossed, and gave no value at the other 15, and the
   pull-up's 11 to 52 nA at the end failed the first ramp at 9 points. With the fix, signoff sim of
   the bench at the 18 points (schematic reference, INT1, INT2 and the comparator extracted) gives
   12.7 to 18.8 us from 0 V, 11.0 to 18.9 us after the power-offs, and at most 0.015 nA of
   start-up current at the end. In scratch runs at the same points, ramps of 100 ns from 0 V
   read 1.5 to 10.3 us, and after ramps of 1 ms every consumer was above 90% and the pull-up
   off. The 100 ns runs used Gear integration: with the bench's trapezoidal integration,
   ringing on the sense sources put crossings at the end of the window, which fails a ramp
   rather than passing it. A dip that stops above 0 V is not covered: the timer stays charged
   and the pull-up off, and the return from 0.5 V took 17.3 to 27.4 us and from 0.8 V 13.7 to
   22.6 us over the same 18 points (scratch runs, 1 us fall and 1 us at the dip's level). The
   always-on pull-up of the first fix came back from 0.5 V in 13.8 to 15.1 us at the three
   -20 C, 1.62 V points, where this circuit takes 23.1 to 27.4 us, and from 0.8 V in the same
   time as this one; that is what turning the pull-up off costs.

   Moving the pull-up's gates off vbn_dac also took their 0.15 pF off DAC1's gate-line filter,
   and DAC1's in-band noise rose from 515.05 to 515.11 pA at tt, 442.92 to 442.98 pA at ss_cold
   and 612.28 to 612.34 pA at ff_hot, with 0.15 to 0.32% more up to fs/2 (the model's dac deck of
   the CI run of a9cf962, rerun by hand with each reference). Fix: xcdf, the filter's larger
   MIM, went from 40 to 41 um a side, which gives 514.99, 442.84 and 612.24 pA, below the
   figures with the gates on the line. bias_startup's figures over its 18 points and the scratch
   ramps of 100 ns and 1 ms did not move in their third digit.
