Loop bench time steps
=====================

The loop benches (loop_zero, loop_dc, loop_abs, loop_tone) take their time steps from
benches/loop_stimulus.spice, so no deck's own tran line has to change. The stimulus holds a
bench-only PWL source, vbreak, into 1 kOhm on its own net (breaks). It touches no node of the
modulator. Its corners repeat every clock period (``r=0``) and are breakpoints for ngspice:

- every 100 ps from 0.5 to 1.3 ns after each clock source edge starts (9 corners an edge),
- elsewhere at most 97.9 ns apart (6 corners a period).

After every breakpoint ngspice restarts at first order with a tenth of the smaller of its last
step and the gap to the next breakpoint. The 100 ps corners therefore give steps of at most 53 ps
through both edges, against 0.28 to 0.44 ns without them. The stimulus also sets
``method=gear`` and ``reltol=1e-3``, because trapezoidal steps can leave ringing on latch nodes.

The figures of the first sections are from the transistor schematic of the first INT1, before
its common-mode loop. The section "Runs on the final circuit" repeats the comparison on the
circuit as it is now.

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

Choice
------

The stimulus carries c1: 100 ps corners from 0.5 to 1.3 ns after each clock source edge, at most
97.9 ns between corners elsewhere, Gear, reltol 1e-3. It steps through both clock edges in
at most 53 ps, at 2.1 to 2.2 times the cost of the benches without it (0.140 to 0.146 s a
period at tt, against 0.066 s, on the lightly loaded machine). The stimulus also carries the flip-flop node capacitance above.

Not run: loop_zero with r2 at sample 5 (stopped to free a core), any setting between c1 and r2,
the full benches through ``signoff sim`` with c1 beyond the 40-period check, loop_dc, loop_abs
and every corner other than tt.
