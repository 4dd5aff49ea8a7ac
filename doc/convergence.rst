Loop bench time steps
=====================

The loop benches (loop_zero, loop_dc, loop_abs, loop_tone, loop_overload) take their time steps
from benches/loop_steps.spice, which benches/loop_stimulus.spice includes, so no deck's own tran
line has to change. The settings now in use, called e1 below, are:

- a bench-only PWL source, vbreak, into 1 kOhm on its own net (breaks), which touches no node of
  the modulator. Its corners repeat every clock period (``r=0``) and are breakpoints for
  ngspice: one 0.5 ns after each clock source edge starts, and others that keep every step under
  97.9 ns;
- ``method=gear reltol=1e-3 chgtol=1e-16 trtol=1``;
- 2 fF from each of the eleven inner nodes of the kit's dfxtp_1 to ground, for the drawn cell's
  parasitics, which its netlist does not carry.

With e1 the error control resolves both clock edges and every switching of the flip-flop's
master on its own, in steps of a few ps. The records are 100 settling and 128 averaged periods
for each level of the DC benches (50 + 128 for loop_zero), and 300 settling and 4,096 recorded
periods for loop_tone. The sections
"Slave flips in the clock-low phase" and "Runs with e1" give the runs that chose them. The
sections between them record the earlier setting c1 (a 100 ps breakpoint grid through each
edge, default charge tolerance and trtol) and its study, whose figures carried slave flips that
were found later.

benches/ff_steps.spice runs the kit flip-flop alone under loop_steps.spice, with a D of 25 ns
ramps that walk through every phase of the clock, and its post counts each Q edge that does not
follow a rising clock edge within 3 ns. Row ff_steps_late holds that count at 0 at every corner,
and the planted fault loop_steps_default_tolerance (the default tolerances back) must fail it.

Clock edges at tt
-----------------

Times after the clock source starts its edge, from a 60-period run of the loop at tt (mismatch
sample 6, schematic, no breakpoints), crossings at 0.9 V:

.. list-table::
   :header-rows: 1

   * - node
     - rising
     - falling
   * - clk (after 200 Ohm)
     - 0.50 ns
     - 0.50 ns
   * - clkb (clkbuf_1 output)
     - 0.79 ns
     - 0.72 ns
   * - flip-flop inner clock a_27_47
     - 0.79 ns
     - 0.74 ns
   * - flip-flop inner clock a_193_47
     - 0.80 ns
     - 0.71 ns
   * - bit (Q)
     - 1.13 to 1.44 ns
     - none

The window from 0.5 to 1.3 ns covers the buffered clock and both inner phases with margin. Q
regenerates after 1.1 ns, where ngspice's own truncation error control keeps the steps short.

Settings and cost
-----------------

Each setting was first run for 60 periods from the operating point (loop_zero netlist at tt,
mismatch sample 6, schematic, one thread, three runs at a time on the 8-core machine). Points
and CPU time are per clock period. CPU time is ngspice's "Transient analysis time".

.. list-table::
   :header-rows: 1

   * - setting
     - window
     - spacing
     - bound
     - reltol
     - method
     - points
     - CPU (s)
     - largest step, window / elsewhere
   * - none
     - none
     - none
     - none
     - 1e-3
     - trap
     - 42
     - 0.066
     - 435 ps / 190 ns
   * - a1
     - 0.4 to 1.6 ns
     - 50 ps
     - 19.6 ns
     - 1e-3
     - trap
     - 414
     - 0.309
     - 26 ps / 10.4 ns
   * - b1
     - 0.4 to 1.4 ns
     - 100 ps
     - 48.9 ns
     - 1e-3
     - trap
     - 190
     - 0.163
     - 53 ps / 25.9 ns
   * - b2
     - 0.4 to 1.4 ns
     - 100 ps
     - 48.9 ns
     - 1e-3
     - gear
     - 196
     - 0.179
     - 53 ps / 25.9 ns
   * - b3
     - 0.4 to 1.4 ns
     - 50 ps
     - 48.9 ns
     - 1e-3
     - gear
     - 282
     - 0.230
     - 26 ps / 25.9 ns
   * - c1
     - 0.5 to 1.3 ns
     - 100 ps
     - 97.9 ns
     - 1e-3
     - gear
     - 143
     - 0.146
     - 53 ps / 51.8 ns
   * - c1, trapezoidal
     - 0.5 to 1.3 ns
     - 100 ps
     - 97.9 ns
     - 1e-3
     - trap
     - 137
     - 0.143
     - 52 ps / 52.1 ns
   * - r1
     - 0.3 to 2.3 ns
     - 25 ps
     - 10.0 ns
     - 1e-4
     - gear
     - 1091
     - 0.829
     - 13 ps / 5.3 ns
   * - r2
     - 0.3 to 2.3 ns
     - 50 ps
     - 19.6 ns
     - 1e-4
     - gear
     - 579
     - 0.476
     - 26 ps / 10.4 ns

"Bound" is the largest gap between corners outside the windows. The cost per period follows the
accepted time points, and about four points are spent on each breakpoint. Setting c1 is the one
now in the stimulus. Through ``signoff sim`` a 40-period loop_zero run with it took
140.6 points and 0.140 s a period, so signoff passes the source and the options to ngspice
unchanged. A pulse source with a short period was not tried. With a corner every 100 ps it
would put breakpoints all through the period, not only at the edges.

Convergence runs
----------------

Setting c1 was compared with r2, which has half the corner spacing, a twice wider window, a
fifth of the bound and a tenth of the reltol. Both ran the bench's own records: loop_zero with
300 settling and 1,024 recorded periods (mismatch samples at tt) and loop_tone with 300 settling
and 4,096 recorded periods (tt, no mismatch). The decks were signoff's own decks of those
benches with the stimulus replaced. dout was written at every time point, read at k T by linear
interpolation and passed through scripts/bitstream.py, which fails on an unsettled sample.

Every dout edge was also sorted by phase: after the rising clock edge (normal), within 5 ns of
the falling edge (Q following D through master and slave together), or anywhere else (late).
These long runs shared the machine with other work at a load of 7 to 15, so their CPU times run
1.5 to 2 times those of the table above (r2 0.58 to 0.98 s, c1 0.22 to 0.27 s a period).

.. list-table::
   :header-rows: 1

   * - run (tt, schematic)
     - r2
     - late edges
     - c1
     - late edges
   * - loop_zero, sample 1
     - -0.425% FS
     - 4
     - -0.108% FS
     - 4
   * - loop_zero, sample 2
     - +0.123% FS
     - 6
     - +0.573% FS
     - 3
   * - loop_zero, sample 3
     - -0.479% FS
     - 5
     - -0.224% FS
     - 2
   * - loop_zero, sample 4
     - -1.689% FS
     - 12
     - -0.652% FS
     - 0
   * - loop_zero, sample 5
     - not run
     -
     - -0.484% FS
     - 2
   * - loop_zero, sample 6
     - -0.800% FS
     - 21
     - -0.171% FS
     - 2
   * - loop_tone, SNDR
     - 27.2 dB
     - 62
     - 36.9 dB
     - 12

No run left an unsettled dout sample, and none had a dout edge at the falling clock edge. The
same study deck of sample 6 without vbreak and the options (trapezoidal, 47 points a period)
read -0.167% FS with no falling-edge or late edge either, so these records do not show the edge
event on their own. The last CI run of loop_zero left an unsettled sample in sample 6, and its
deck differs from the study deck only in the vectors saved and the commands after the
transient. The tone sat at -6.83 dBFS (r2) and -6.80 dBFS (c1), from 1.854 uA of full scale at
the operating point.

The means of c1 and r2 differ by 0.32 to 0.63% FS, against the 0.1% FS that convergence needs.
The differences follow the late edges, and r2, with its tighter reltol, has more of them. The two
tones differ by 9.7 dB, with 62 late edges in 4,396 periods for r2 and 12 for c1.

Slave latch flips between edges
-------------------------------

The late dout edges are not metastable decisions. A run of sample 6 with r2 to period 312,
saving the flip-flop's inner nodes, repeated the same events at the same times. In each, Q held
a clean 1.8 V through the clock-high phase and past the falling edge. Then, in the clock-low
phase, the comparator output (D) fell slowly through 0.84 to 0.90 V while the master was open.
In that one time step the slave node a_891_413 fell from 1.80 V to 0.15 to 0.32 V and
a_1059_315 rose from 0 to 1.33 to 1.61 V, while the inner clock a_27_47 dipped by 17 to 24 mV.
The slave's input gates were off and its feedback was holding the node. Nothing in the cell
drives the node that far, so we take the flip as a solver artefact, not a circuit event. The
step before was 1.07 to 1.99 ns long and the flipping step 0.13 to 0.21 ns. Setting itl4 to 5
or 100 left a 300-period c1 run of sample 6 unchanged to the last bit and time point.

As long as these flips occur, neither the 0.1% FS mean nor the 1 dB SNDR agreement can be
shown, so the convergence of c1 is not shown yet. Bounding every step between edges to a few
tens of ps would cost thousands of points a period. The flip needs a short step wherever D
crosses mid-rail in the clock-low phase, and no fixed breakpoint can place it there.

Flip-flop node capacitance
--------------------------

(Earlier finding; the next section shows that the capacitance alone did not remove the flips.)

The kit's dfxtp_1 netlist holds transistors alone, with no wiring or junction capacitance, so its
latch nodes carry a fraction of a fF. We take the slave flips above as a consequence of that:
with 2 fF added from each of the cell's eleven inner nodes to ground, the r2 run of sample 6 (first INT1) that
flipped the slave five times in 312 periods (at 59, 141, 199, 225 and 244 us) flipped it in no
period, and ngspice's own node shunt of 1 fF on every node still left two flips. The stimulus
therefore carries 2 fF on each inner node of the flip-flop (cff1 to cff11), which stands for the
drawn cell's parasitics and touches no node of our own blocks.

Runs on the final circuit
-------------------------

With the node capacitance, the common-mode loop in INT1, INT1's extracted netlist and the level
start, setting c1 was run again through ``signoff sim`` at tt on the bench's own records (300
settling and 1,024 recorded periods), and r2 with the same stimulus otherwise:

.. list-table::
   :header-rows: 1

   * - run (tt, INT1 extracted)
     - c1
     - r2
     - difference
   * - loop_zero, no mismatch
     - -0.511% FS
     - -0.020% FS
     - -0.491% FS
   * - loop_zero, sample 1
     - -1.395% FS
     - -1.316% FS
     - -0.079% FS
   * - loop_zero, sample 2
     - -1.046% FS
     - -0.907% FS
     - -0.139% FS
   * - loop_zero, sample 3
     - +0.365% FS
     - +0.550% FS
     - -0.185% FS
   * - loop_zero, sample 4
     - -0.479% FS
     - -0.474% FS
     - -0.005% FS
   * - loop_zero, sample 5
     - -0.507% FS
     - -0.585% FS
     - +0.078% FS
   * - loop_zero, sample 6
     - -1.674% FS
     - -1.600% FS
     - -0.074% FS
   * - loop_tone, SNDR
     - not run to its end
     - not run to its end
     -

r2 took 620 time points a period, four times c1. The means of the two settings differ by 0.005
to 0.49% FS. The 0.1% FS agreement is met in samples 1, 4, 5 and 6 and missed in the others
(0.14 to 0.49% FS), so convergence of the mean to 0.1% FS is not shown. The differences are of the size of the window drift below, and every mean
of both settings lies within -1.7% and +0.6% FS against the ±5% FS row. No unsettled dout sample
was read in any of these runs. Both loop_tone runs were stopped by signoff's time limit of the
bench (40 minutes) on the loaded machine before they finished, so the SNDR comparison is not
made; the CI run's figure of c1 is the only SNDR of the final circuit.

c1 took 157 time points a period. Its CPU time in isolation was not measured on the final circuit;
an 80-period run of sample 5 took 39.5 s of one core, start-up included, on the loaded machine.
The same deck with the first INT1 schematic took 33.0 s, so the common-mode loop and the
extraction cost about a fifth more.

The zero-input means of c1 also move with the window: taken over periods 100 to 1,124 instead of
300 to 1,324 they differ by -0.14 to +0.27% FS, and over 512 periods by up to 0.58% FS. The
records therefore stay at 300 + 1,024 periods.

Choice of c1
------------

The stimulus then carried c1: 100 ps corners from 0.5 to 1.3 ns after each clock source edge, at most
97.9 ns between corners elsewhere, Gear, reltol 1e-3. It steps through both clock edges in
at most 53 ps, at 2.1 to 2.2 times the cost of the benches without it (0.140 to 0.146 s a
period at tt, against 0.066 s, on the lightly loaded machine). The stimulus also carries the flip-flop node capacitance above.

Not run: loop_zero with r2 at sample 5 (stopped to free a core), any setting between c1 and r2,
the full benches through ``signoff sim`` with c1 beyond the 40-period check, loop_dc, loop_abs
and every corner other than tt.

Slave flips in the clock-low phase
----------------------------------

A 1,224-period tone run with c1 at tt (loop_tone's deck with a 1,024-period record and a tone at
bin 3, INT1 extracted, run diag1) saved DAC1's two output currents. Their difference, integrated
from each rising clock edge to the next, gives the charge that DAC1 delivered in each period.
In 1,019 of the 1,024 recorded periods that charge lay within 0.9% FS of the mean level of its
bit, the spread being the DAC's own transition-dependent charge; in 5 it lay between the levels
(0.04 to 0.77 of full scale) while the bit read at k T said one level. In each of those 5 the
flip-flop's Q had changed in the clock-low phase, from 178 ns before to 105 ns after the read
instant, while the comparator output crossed mid-rail; in the two events examined Q fell within
one time step (0.78 and 2.66 ns). The slave latch had flipped, with the 2 fF node capacitance in
place. The spectrum of the per-period DAC
charge had no floor (-62 to -69 dB below the tone's bin in bins 6 to 8), while the bitstream's
floor sat at -35 dB there: the bits that the FFT reads differed from the charge that the loop
integrated, an error that no loop gain shapes. This is the flat in-band floor of the earlier
tone runs.

The fault reproduces on the kit cell alone: the clock buffer and dfxtp_1 with c1 and a D of 10
to 40 ns ramps at random instants (seeded, 2,000 periods) gave 12 Q edges in the clock-low
phase in 963. In the two events examined the slave node went from 1.8 V to 0.06 and 0.18 V
in one step, with both of its input gates off. A fine grid (10 ps breakpoints) around the first event removed it, and
these changes did not:

.. list-table::
   :header-rows: 1

   * - kit flip-flop alone, c1 and
     - Q edges between clock edges, in about 960
   * - nothing else
     - 12
   * - trapezoidal
     - 13
   * - steps bounded to 1 ns
     - 8
   * - reltol 1e-4
     - 9
   * - 10 fF in place of 2 fF
     - 18
   * - chgtol 1e-16
     - 10
   * - chgtol 1e-17
     - 4
   * - chgtol 1e-15, trtol 1
     - 2
   * - chgtol 1e-16, trtol 4 / 3 / 2 (three D patterns each)
     - 14 / 7 / 2 in about 2,900
   * - chgtol 1e-16, trtol 1 (three D patterns, and one of them without the 2 fF)
     - 0 in about 3,800
   * - chgtol 1e-17, trtol 1; chgtol 1e-18, trtol 1, abstol 1e-15; Gear order 1, chgtol 1e-17
     - 0 each

The latch nodes carry a few fC, under the default chgtol of 10 fC, so the error control did not
weigh them, and steps of 1 to 4 ns ran through the master's switching. Over such a step the
implicit step equations of the slave latch have two solutions, and Newton reached the other
one. A charge tolerance under the nodes' charge and trtol=1 make the control cut the step
wherever the master moves. A smaller step bound alone does not, since the master may switch at
any instant of the clock-low phase.

Runs with e1
------------

The 1,224-period tone run of diag1 was repeated with the breakpoints of c1 and e1 and the
tolerances below (tt, INT1 extracted, runs diag_B to diag_e; diag1 alone, the others three to five at a time on
the 8-core machine; CPU time from ``/usr/bin/time``). The reference has a tenth of the reltol and a tenth
of the charge tolerance.

.. list-table::
   :header-rows: 1

   * - breakpoints, tolerances
     - periods with DAC1 charge off its level
     - time points a period
     - CPU a period
     - bits that differ from the reference, of 1,024
   * - c1, default (diag1)
     - 5
     - 156
     - 0.26 s
     - 372, from period 241
   * - c1, chgtol 1e-16, trtol 1
     - 0
     - 435
     - 0.70 s
     - 0
   * - c1, chgtol 1e-16, trtol 2
     - 0
     - 359
     - 0.55 s
     - 0
   * - 3 corners an edge, chgtol 1e-16, trtol 1
     - 0
     - 401
     - 0.65 s
     - 4, from period 1,206
   * - e1 (one corner an edge), chgtol 1e-16, trtol 1
     - 0
     - 389
     - 0.63 s
     - 4, from period 1,206
   * - reference: c1, reltol 1e-4, chgtol 1e-17, trtol 1
     - 0
     - 1,194
     - 1.73 s
     -

Every resolved setting gives the reference's bitstream bit for bit over the first 1,006
recorded periods. trtol 2 passed this run but not the flip-flop alone, so e1 keeps trtol 1.
With e1 the bitstream's in-band bins 6 to 8 sit at -69 to -73 dB below the tone's bin, as the
DAC charge does.

Record lengths
--------------

loop_zero with e1 and the plan's 300 + 1,024 periods at tt, nominal and mismatch samples 1 to 6
(signoff sim, INT1 extracted, run zero_E), read -0.020, -1.316, -0.906, +0.552, -0.474, -0.585
and -1.600% FS. The r2 runs of c1 above, with their finer steps, read the same within 0.003% FS
in every one of these records, while c1's own differed by up to 0.49% FS: those differences were
the flips. From the same bitstreams, shorter triangular windows differ from the long one by:

.. list-table::
   :header-rows: 1

   * - settle + record (periods)
     - largest difference over the 7 runs (% FS)
   * - 300 + 512
     - 0.007
   * - 200 + 256
     - 0.010
   * - 100 + 512
     - 0.004
   * - 100 + 256
     - 0.011
   * - 50 + 256
     - 0.015
   * - 100 + 128
     - 0.029

loop_dc with e1 and the long record at ss_cold and ff_hot (signoff sim, INT1 extracted, run
corners_E) gave means of +48.837 / -48.761% FS and +49.193 / -49.206% FS. Against the long
window, 100 + 256 differs by at most 0.020% FS in these four records and 100 + 128 by at most
0.055% FS.

loop_dc and loop_abs then took 100 + 256 periods, and loop_zero, which runs 21 times for the
offset row, 100 + 128. The section "Records on the DAC groups" below shortens them again from new
long records. loop_tone keeps 300 settling periods before its 4,096-period record, and
loop_overload its 320 periods after the overload.

The tone with e1
----------------

loop_tone with e1 at tt (signoff sim, INT1 extracted, the other blocks schematic, run tone_E)
gives 61.7 dB at -6.03 dBFS (4,096 points, bin 7), against 36.8 dB with c1. The in-band floor
lies near -85 dBFS a bin between 4 and 10 kHz, and HD2 (bins 13 to 15) sums to -77.4 dBFS with
the single-ended sensor. The run took 4,524 periods in 49 minutes of wall time with seven other
loop runs on the machine, 0.65 s a period.

SNDR against a tighter setting
------------------------------

loop_tone's whole record at tt was run with e1 and with the reference setting of the table above
(reltol 1e-4, chgtol 1e-17), each also with the tone's amplitude scaled by a few parts in 10^4,
which changes the level by under 0.002 dB but sends the loop along another trajectory. These are
ngspice runs of loop_tone's run.sp from tone_E with only the options line or the amplitude
changed (INT1 extracted, one core each, scratch runs tone_ref and convstat):

.. list-table::
   :header-rows: 1

   * - setting
     - amplitude scale
     - SNDR (dB)
     - HD2 / HD3 (dBFS)
     - CPU
   * - e1 (tone_E)
     - 1
     - 61.67
     - -77.2 / -78.8
     - 0.65 s a period
   * - e1
     - 1.0001
     - 63.89
     - -75.3 / -78.0
     - 0.67 s a period
   * - e1
     - 0.9999
     - 64.30
     - -77.4 / -77.3
     - 0.67 s a period
   * - e1
     - 1.0002
     - 65.57
     - -77.3 / -76.9
     - 0.67 s a period
   * - reference
     - 1
     - 66.37
     - -76.8 / -79.6
     - 1.72 s a period
   * - reference
     - 1.0001
     - 64.51
     - -77.2 / -85.6
     - 1.72 s a period

The bitstreams of the two settings part after 310 and 209 recorded periods. One 4,096-point
record varies by 1.6 dB (one standard deviation over e1's four) with the trajectory alone,
because most of the in-band noise lies in the top third of the band, in a few bins whose level
follows the bit pattern. Pooled over the records, e1 gives 63.6 dB and the reference 65.3 dB. The
difference of 1.7 dB carries a standard error of about 1.4 dB, so these six records show e1
neither within 1 dB of the reference nor outside it. Deciding it needs more reference records,
at 2.2 hours of one core each, or the 2^14-point record. HD2 and HD3 agree within 2 dB except
in one reference record's HD3. Every record meets the 56 dB of tone_sndr, and CI's 61.7 dB is
the lowest of the six. The open item is loop_convergence in signoff/pending.

DAC groups on fingered switches
-------------------------------

A loop period evaluates every device at each of its 390 to 450 time points, and DAC1's eight
units and DAC2's three, which always switch together, were 77 of about 210 devices. Each group
now keeps its units' current devices (circuits/dac_source.spice, one a unit) and shares one
switch (circuits/dac_switch.spice) with a finger per unit: every switch device has ``nf`` equal
to the unit count at the unit's finger width. A lone device of eight 0.42/1 um fingers carries
the current of eight 0.42/1 um devices to within 1 ppm at tt (dc sweep of the gate, one device
each), while one 3.36/1 um device without fingers carries 2 to 8% more. The kit scales a
device's corner shift of V_t by its total width, so at ss and ff a finger's V_t sits up to 40
mV nearer typical than a lone unit's; the current devices are untouched, so the group current
still equals its units' (rows dac1_units and dac2_units, at most 0.04% apart at the three
corners, dac bench).

The 60-period deck of the loop at tt (loop_zero netlist, INT1 extracted, three runs at a time on
the 8-core machine) gave these counts, and the two bitstreams were equal bit for bit:

.. list-table::
   :header-rows: 1

   * - DACs
     - accepted / rejected points
     - Newton iterations
     - device load time
     - CPU
   * - repeated units
     - 25,006 / 9,213
     - 102,571
     - 31.4 s
     - 43.7 s
   * - units on fingered switches
     - 25,425 / 9,282
     - 103,769
     - 20.0 s
     - 27.2 s

The step count is unchanged and the cost falls with the devices, to 0.62 of the repeated units'.
These two decks joined the units' current devices with no wire load of their own; the modulator
puts an estimated 5 fF on DAC1's joined node and 2 fF on DAC2's, which every run below and every
CI run carries.
KLU on top of the groups took 27.5 s against 29.2 s in a pair of runs side by side, under 6%,
and was not used then. ``bypass=1`` nearly doubled the points (45,163) and took longer, and is not
used either.

loop_dc at ss_cold and ff_hot (signoff sim, 100 + 256 periods, INT1 extracted) read -0.686 /
+0.767% FS and -0.708 / +0.711% FS with the repeated units (levels from the operating point's full
scale) and -0.684 / +0.770% FS and -0.711 / +0.726% FS with the groups (levels from the running
loop's full scale, section below).

KLU with INT1's stacks
----------------------

With INT1's diodes, cross pair, output mirror and reference diode drawn as four-device stacks,
the extracted INT1 holds 70 MOSFETs (10 of them dummies) in place of 37, and loop_zero at tt
without mismatch (signoff sim, 50 + 128 periods, INT1 extracted, runs side by side) took 126 s
against 106 s for the previous drawing, with fewer time points (74,782 against 81,251 rows).
The cost follows the devices again. Three runs of the new circuit side by side gave:

.. list-table::
   :header-rows: 1

   * - solver
     - rows
     - time
     - mean
   * - default (sparse)
     - 74,782
     - 114 s
     - +0.098% FS
   * - ``.options sparse``
     - 74,782
     - 111 s
     - +0.098% FS
   * - ``.options klu``
     - 74,779
     - 102 s
     - +0.098% FS

KLU's bitstream equals the default's bit for bit over the 179 periods, so benches/loop_steps.spice
now sets KLU for every deck that includes it (the loop benches, ff_steps, model_agree's loop and
power_split). ff_steps runs with it in every CI run.

Zero-input records
------------------

loop_zero and model_agree's zero-input run average 96 periods after 32 of settling, down from
50 + 128, to take out part of the cost that INT1's stacks added to every loop period. In the six
long zero records of the DAC groups (zero_long, 300 + 1,024 periods, samples 1 to 6 at tt) the
windows differ from the long record's mean by:

.. list-table::
   :header-rows: 1

   * - settle + record (periods)
     - largest difference over the 6 runs (% FS)
   * - 50 + 128
     - 0.051
   * - 32 + 96
     - 0.128
   * - 50 + 96
     - 0.048
   * - 25 + 96
     - 0.169

In the 21 loop_zero runs of the CI run of 5badb9f (50 + 128 periods each), 32 + 96 differs from
50 + 128 by at most 0.111% FS. The offset row allows ±5% FS and read -1.98 to +0.59% FS there.

Tone settling
-------------

loop_tone's record follows 100 settling periods, down from 300. In loop_tone's bitstream at tt
with INT1's stacks (signoff sim, schematic, 300 + 4,096 periods), 4,096-period records starting
at periods 25, 50, 100, 200 and 300 read 64.28, 64.27, 64.26, 64.27 and 64.32 dB; in the CI run
of 4367040, records starting at 50, 100, 200 and 300 read 65.93, 65.87, 65.72 and 65.53 dB.

Records on the DAC groups
-------------------------

loop_zero with the groups and the plan's 300 + 1,024 periods at tt, mismatch samples 1 to 6
(signoff sim of a scratch copy of the deck, INT1 extracted, run zero_long), read -1.297, -0.909,
+0.539, -0.479, -0.552 and -1.567% FS, within 0.003 to 0.033% FS of zero_E's repeated units in
the same samples. Shorter windows of the same bitstreams differ from the long one by:

.. list-table::
   :header-rows: 1

   * - settle + record (periods)
     - largest difference over the 6 runs (% FS)
   * - 100 + 512
     - 0.007
   * - 100 + 256
     - 0.016
   * - 50 + 256
     - 0.009
   * - 100 + 128
     - 0.047
   * - 50 + 128
     - 0.051
   * - 25 + 128
     - 0.094
   * - 0 + 128
     - 0.784

The 128-period record sets the spread, and 50 periods of settling from the level start are as
good as 100. loop_zero therefore takes 50 + 128 periods, within 0.051% FS against the ±5% FS of
the offset row, and loop_dc and loop_abs take 100 + 128 for each level, which corners_E above
shows within 0.055% FS against the ±2% FS of their rows.

loop_dc reads full scale in the running loop at zero input over periods 64 to 128, as loop_tone
does, then runs +0.5 FS and -0.5 FS in one transient, each level with its own settling. At the
three corners the applied levels were 0.4989 to 0.4994 of their records' full scale (rows
dc_level_positive and dc_level_negative): DAC1's current is about 0.2% higher at ±0.5 FS than
at zero input. A first try that halted one transient with ``stop when`` and went on with
``resume`` after each change of level printed "Too many iterations without convergence" at the
first halt, and was dropped.

Warm-started sweeps
-------------------

signoff runs ngspice in HSPICE compatibility (``ngbehavior=hsa``), in which ngspice 45 solves
every point of a ``dc`` sweep as a new operating point instead of starting Newton from the point
before. From that cold start Newton fails in INT1's common-mode sense pair (its tail nodes went
to -22 V between iterations), so every point of the int1, int2 and comparator sweeps fell back
to gmin stepping, at about 190 iterations a point. The int2 sweeps took 18 of the bench's 19 s
and the comparator's 1,001-point trip sweep 91 s a run. The earlier reading that the
comparator's inverters caused it was wrong: without both comparators the int2 sweep still
stepped gmin at every point, and without INT1 it did not.

ngspice sets the mode when it reads a netlist. Before their sweeps these benches read a
placeholder circuit with ``ngbehavior`` unset (``circbyline``), which clears the run-time mode,
and ``setcirc 2`` returns to the bench's circuit, whose models were bound in HSPICE mode and
stay so. Each point then starts from the one before, as the sweeps were written to do: a
continuous sweep follows one branch, so a second stable state shows as a zero or negative slope
rather than as a jump between solutions. The sweeps also run at reltol 1e-4, which keeps solver
noise out of the slopes. In the int2 deck at tt the gmin steps fell from 205 to 0 in the
sweeps, its CPU time from 18 to 1.1 s, and gin_min_us moved by 3e-6 of its value (0.83174 uS);
the int1 deck at three corners and the comparator's trip at three corners read as before to the
printed digits (int1 gin_min_us 0.44373, 0.21213, 0.46936; trip +4.86, +40.43, -44.82 nA). A
.nodeset on the common-mode loop alone left 10 to 133 of 203 points stepping gmin. Should a later
ngspice stop clearing the mode this way, the sweeps fall back to gmin stepping and only get
slower.


Cheaper settings on the slower machine
--------------------------------------

On the machine that built this revision a loop period with e1 costs about 1.1 s of one core
alone (96 periods of loop_zero's circuit at tt in 110 s) and 1.46 s with five to eight runs on
the machine (loop_dc at tt, 584 periods in 850 s of wall time), against 0.54 s in the CI run of
64d09be. The eight cores share 8 MB of L3 cache, and four runs side by side took 1.46 times as
long as one. At that cost loop_tone alone runs for about 100 minutes, and the loop records of
the locked rows alone (loop_tone, loop_dc, the 21 loop_zero runs and model_agree's loop, about
11,000 periods) need more than the 14,400 s of CPU that CI allows. These settings were tried
against e1 on the same netlists (signoff sim, INT1, INT2 and the comparator extracted, scratch
runs). The first table counts 24 periods of loop_zero's circuit at tt, from the operating point.

.. list-table::
   :header-rows: 1

   * - setting
     - accepted / rejected points
     - Newton iterations
   * - e1
     - 6,599 / 2,230
     - 25,580
   * - e1 without the 2 fF flip-flop node capacitors
     - 6,088 / 1,971
     - 23,878
   * - e1, clock source edges of 0.2 ns
     - 6,593 / 2,124
     - 25,289
   * - e1, itl4=40
     - 6,599 / 2,230
     - 25,580
   * - e1, maxord=3
     - 6,600 / 2,230
     - 25,590
   * - e1, vntol 1e-5 and abstol 1e-11
     - 6,584 / 2,244
     - 24,719
   * - e1, chgtol 3e-16
     - 5,413 / 1,672
     - 20,920
   * - e1, trtol 2
     - 5,498 / 1,727
     - 21,287
   * - e1, trapezoidal
     - 5,064 / 1,599
     - 19,688
   * - e1, bypass=1
     - 8,974 / 2,960
     - 32,157
   * - e1 without the clock buffer (clkb driven by clk)
     - 5,366 / 1,586
     - 19,579
   * - c1's 100 ps grid through both edges, Gear, default tolerances (s0)
     - 3,571 / 90
     - 10,387

Over 96 periods with four runs side by side, e1 took 160 s, trapezoidal 121 s, Gear with
bypass 151 s and trapezoidal with bypass 83 s. Bypass halves the device load time of an
iteration, since the analog blocks hardly move while the clock path switches, but the stale
charges of bypassed devices add points. The clock buffer is the architecture's and stays.

The flip-flop alone (ff_steps) ran each setting that could pay with its own D and two more D
patterns: 10 ns ramps walking 4.4 ns a period (a) and 40 ns ramps walking 1.8 ns a period (b).
Late edges in 1,024 periods at tt / ss_cold / ff_hot:

.. list-table::
   :header-rows: 1

   * - setting
     - ff_steps' D
     - pattern a
     - pattern b
   * - e1
     - 0 / 0 / 0 (CI)
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - e1, trapezoidal
     - 0 / 0 / 0
     - not read / 0 / 0
     - 0 / 2 / 0
   * - e1, bypass=1
     - 0 / 0 / 0
     - not run
     - not run
   * - e1, trapezoidal and bypass=1
     - 0 / 0 / 0
     - not read / 0 / not run
     - 0 / not run / 0
   * - trapezoidal and bypass=1, default chgtol and trtol
     - 3 / 8 / 0
     - not run
     - not run
   * - s0
     - not run
     - not run
     - not run / 13 / not run
   * - s0 with tanh(20 (v - vdd/2)) of five latch nodes on 1 pF each
     - 41 / 42 / 5
     - 6 / 23 / not read
     - not read / 41 / 4
   * - s0 with a kit buf_1 ahead of D
     - 0 / 9 / 0
     - 2 / 6 / 3
     - 0 / 1 / not read

"Not read" marks a run whose post stopped on two time points that wrdata printed equal at 10
digits, steps of under 0.1 ps that e1 never took in these runs. The trapezoidal flips came 772
ns after a rising edge, in steps of 1.2 and 1.7 ns, the same event as c1's. The latch-node
sensors were meant to make the error control see the master and slave cross mid-rail under
default tolerances, and tripled the flips instead. loop_dc at tt (584 periods) then read:

.. list-table::
   :header-rows: 1

   * - setting
     - error_pos_pct / error_neg_pct (% FS)
     - wall time a period, five to eight runs on the machine
   * - e1
     - -0.342 / +0.342
     - 1.46 s
   * - e1, trapezoidal
     - -0.312 / +0.367
     - 1.10 s
   * - e1, bypass=1
     - +2.907 / -3.163
     - 1.21 s
   * - e1, trapezoidal and bypass=1
     - +2.546 / -2.442
     - 0.84 s

Bypass holds a device's currents and charges while its voltages move less than reltol of their
value, which is 0.9 mV on INT1's nodes, and that shifts the DC means by 2.5 to 3.2% FS, so it is
out. Trapezoidal integration keeps loop_dc within 0.03% FS of e1 at 0.75 of its cost, but it
flips the slave under pattern b at ss_cold, where e1 flips none in any pattern at any corner, so
e1 stays. None of these settings brings loop_tone under CI's limits on this machine: the best
that keeps the flip-flop whole is e1 itself.

Where e1's time points lie
~~~~~~~~~~~~~~~~~~~~~~~~~~

A later probe on the same slower machine placed every accepted time point of 20 periods of
loop_zero's circuit at tt (periods 5 to 24 from the operating point, e1, hand ngspice run of
signoff sim's deck on the circuits of 895daef). Of the
275 accepted points a period, 118 lie in the 10 ns after the rising clock edge and 101 in the 10
ns after the falling one, nearly all within half a nanosecond of mid-edge, where clkb, the
flip-flop's inner clock phases and its latches switch in steps of 2.5 to 9 ps. The other 730 ns
of the period take about 56 points. The device load takes 22.4 s of the 32.1 s of transient
time of the 24 periods, the KLU factor 4.8 s (seconds of that machine; a faster machine of
this kind ran the CI of b1df15b at about 0.5 s a period).

The quiet part of the period is therefore not worth a new setting. With the bounding corners of
vbreak between the edges removed (its breakpoints at mid-edge alone, from a triangular pulse)
and the step bounded by tran's maximum step instead, 24 periods took:

.. list-table::
   :header-rows: 1

   * - setting
     - accepted / rejected points
     - Newton iterations
   * - e1
     - 6,599 / 2,230
     - 25,580
   * - mid-edge breakpoints, maximum step 48.8 ns
     - 6,156 / 2,344
     - 25,413
   * - mid-edge breakpoints, maximum step 97.7 ns
     - 5,991 / 2,330
     - 25,121
   * - mid-edge breakpoints, maximum step 195.3 ns
     - 5,962 / 2,326
     - 25,084

That is 2% fewer Newton iterations at best, so e1 keeps its corners. The flip-flop's edges are
the cost of a loop period, and only settings that resolve them more coarsely save much, which is
what flips the slave.

Start-up step
-------------

bias_startup has no clock, and its bit levels are static, so tran's maximum step sets its cost.
Its deck at three points of the startup rows (signoff sim, reference and DACs from their
schematics, INT1, INT2 and the comparator extracted, the reference with the start-up of
doc/failures.rst, Start-up blind after a short power-off) was rerun with Gear at a 10 ns step
and reltol 1e-4 as the reference. t90 of the three ramps, from 0 V, after
1 us at 0 V and after 10 us at 0 V:

.. list-table::
   :header-rows: 1

   * - setting
     - ss_cold, -20 C, 1.8 V
     - ss_cold, 85 C, 1.62 V
     - ff_hot, 85 C, 1.62 V
   * - trapezoidal, 50 ns (the bench)
     - 17.317 / 16.960 / 17.087 us
     - 18.809 / 18.858 / 18.771 us
     - 14.373 / 14.336 / 14.347 us
   * - reference: Gear, 10 ns, reltol 1e-4
     - 17.301 / 16.945 / 17.092 us
     - 18.803 / 18.853 / 18.752 us
     - 14.379 / 14.320 / 14.334 us

The 50 ns step lies within 0.019 us of the reference at every point and ramp. With the first
fix's always-on pull-up a 100 ns step lay 0.16 us from the same reference, and a 20 ns step took
about twice the time of 50 ns. The bench's 18 points took 116 s of run-folder time with the
three ramps at 50 ns, against 126 s for the single 60 us ramp at 20 ns that it replaces
(scripts/run_times.py on signoff sims of the bench on the circuits of a9cf962 and of 9c78c66,
8 runs at once).
