Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case they could show, with the fix now in the design and the bench,
row or run that answers it. A second review of the plan added cases S1 to S3, and the review of
the first loop added F1 to F6, the review of the drawn loop G1 to G7, and the review of the
signed-off modulator H1 to H4. Figures come from ``signoff sim`` runs of the schematic (kit
models, estimated wire loads) or, where it says so, with INT1 extracted. Rows marked "CI run" were
met or missed in the CI run of ``signoff run`` of the first loop, on the schematic, unless an F
row gives a newer run. "Not run yet" says why.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Bench, row or run, and result today
   * - R1
     - Zero-input offset misses ±5% FS at 1 uA full scale and 1% current matching.
     - High
     - Full scale 2 uA. INT1's diode, pair and PMOS sources are long and wide (L = 20 um, 200 um2 a
       source unit) and the sources have their own 1.5 uA bias branch.
     - Row offset (loop_zero, 20 samples at tt, CI run of 64d09be): -1.91 to +0.61% FS. The int1
       bench prints INT1's whole input offset (ioffset_na): 15.6 nA sigma over 30 samples at tt,
       INT1 extracted. Per-device current sigma at INT1's operating point (make devices: 1,000
       instances of each device at its tt terminal voltages, schematic devices, two mismatch
       draws pooled, since the third run was stopped by the machine's memory): PMOS source unit
       4.03 nA, diode stack 1.21 nA, cross stack 1.22 nA, common-mode actuator 7.87 nA, each
       within the budget of about 8 nA. The stacks' 16 times the gate area cut
       the diode and cross sigma from 4.5 nA. A split that moves most of the actuator's current
       into an extra half source unit gave 3.1 nA (scratch netlist, schematic, before the
       stacks), but raises the common-mode impedance by 14 to 18%, which F2 set, so it is not
       applied.
   * - R2
     - Full scale does not cover ±1 uA when the bias falls at ss_cold.
     - High
     - I_FS = 2 uA nominal from 8 units of 0.25 uA.
     - Row full_scale (loop_dc.fs_ua, 1.25 to 3.2 uA, every corner), met: 1.52 to 2.72 uA.
   * - R3
     - DAC2 wired like DAC1 closes positive feedback on the inner path.
     - High
     - DAC2 is crossed in circuits/modulator.spice and sinks from INT2's in_n when bit = 1.
     - Rows int1_sign and int2_sign print +1 at tt, ss_cold and ff_hot. Rows dc_positive and
       dc_negative are met at every corner (worst -0.67% and +0.77% FS).
   * - R4
     - INT2's gain row can be met by output scaling alone.
     - Medium
     - k2 gm2 / C2 = fs is fixed (unity gain 190 to 225 kHz), and the pole has a row of its own.
     - Row int2_pole (at most 20 kHz), met: 8.8 to 13.1 kHz over the three corners, just over
       the 13 kHz target at ff_hot.
   * - R5
     - At the binding gains SQNR and DC accuracy are marginal.
     - Medium
     - Budgets on the poles. INT1's cross stacks are 0.975 of the diode stacks' width.
     - CI run of 64d09be: rows int1_gain (28.69 to 34.62 dB over 3 corners and 30 samples, INT1
       extracted) and int1_pole (798, 716 and 898 Hz at tt, ss_cold and ff_hot, p1 T = 0.0035 to 0.0044 against the
       0.005 target, 1.02 kHz). Row int2_gain, 23.15 to 23.51 dB. Row sndr (model, fitted at each corner
       with INT1 extracted, 2^14 points at -6 dBFS with noise from .noise): 65.1, 64.6 and 64.6 dB at tt,
       ss_cold and ff_hot, against 62.7, 63.0 and 63.3 dB in the CI run of 4367040 before INT1's
       stacks and the DAC's off-path switch. The model's DC gain error of about -0.75% of
       reading is that of the fitted integrator gains, and it agrees with the transistor loop
       within 0.26% FS at -0.5, 0 and +0.5 FS (rows agree_*).
   * - L1
     - The comparator's diode pair starves at ss_cold.
     - High
     - Long NMOS (0.42/2 um) under a short PMOS (0.5/0.19 um) in the pair and the first two
       inverters (the first in two units); the last inverter, whose input swings rail to rail,
       0.42/1 and 1/0.19 um.
     - Comparator .op at ss_cold: V_tn + |V_tp| = 1.507 V against 1.62 V, standing current
       0.30 uA. Rows comparator_rise and comparator_fall are met at every corner, 38.4 / 39.7 ns
       at ss_cold with INT1, INT2 and the comparator extracted (signoff sim of commit 16325fa's
       comparator bench; 41.3 ns on the schematic before the comparator was drawn).
   * - L2
     - Every row scales its input to the measured full scale, so an overload at ss_cold never shows.
     - High
     - As R2.
     - Rows sensor_positive and sensor_negative (loop_abs, fixed ±1 uA, every corner), met. At
       ss_cold full scale is 1.52 uA and the errors are -1.06% and +0.92% FS.
   * - L3
     - The start-up bench reads an easy node, and a start-up device that never turns off passes.
     - High
     - Every consumer is attached in bias_startup, t90 is taken from the slowest consumer, and the
       start-up device's current at the end is printed.
     - Rows startup and startup_power_cycle met at every corner, temperature and supply: 12.7 to
       18.8 us from 0 V, 11.0 to 18.9 us after 1 or 10 us off. Start-up current at the end under
       0.02 nA (CI run of ca3678e).
   * - L4
     - INT2's output paths at unequal drain voltages put systematic current on the comparator node.
     - Medium
     - The comparator bench ramps about the measured trip current. The flip PMOS is 40/0.5 um.
     - comparator.trip_na in the CI run of ba9ed47 is +4.9 nA at tt, +40.4 nA at ss_cold and
       -44.8 nA at ff_hot, over the 10 nA target, from INT2's uncascoded output PMOS. Three
       attempts are in doc/failures.rst. The best, INT2's flip devices at 160/2 um, gives +5.1 to
       +9.5 nA at the three corners and 15.6 nA at a crossing (scratch netlist, schematic), and
       is not applied, since it misses at two crossings. Still open and listed.
   * - L5
     - INT2's gain in the loop is lower than from an ideal source, because INT1's outputs load it.
     - Medium
     - INT1's outputs are cascoded. The int2 bench drives INT2 through INT1's output stage.
     - int2 gain through INT1 against the ideal-source copy in the same CI run: 23.47 against
       23.47 dB at tt, 23.12 against 22.39 dB at ss_cold, 22.64 against 23.23 dB at ff_hot.
   * - B1
     - Flicker noise of INT1 sets the floor.
     - Medium
     - L = 20 um on every INT1 input-node device, the longest the kit's model bins allow (the plan's
       25 um is out of the models' range).
     - Input-referred .noise of int1 with DAC1 in 10 kHz, CI run of 64d09be (INT1 extracted):
       244, 216 and 280 pA at tt, ss_cold and ff_hot, within the 300 pA budget. The diodes, cross pair,
       output mirror and reference diode are stacks of four 8/20 um devices (7.8/20 um in the
       cross pair), 16 times the gate area of a 2/20 um device at the same W/L.
   * - B2
     - A floating DAC source stores charge and stretches the loop delay.
     - Medium
     - The off path's switched source is shorted to its own output, so it never floats and no
       supply stands behind it (G1).
     - dac bench, CI run of 64d09be: the unit settles to 1% in 7.4 ns at tt. The model
       carries the flip-flop's clock to Q plus the DAC's charge-equivalent delay, 3.51, 5.64 and 1.95 ns at
       tt, ss_cold and ff_hot (bench model, same run).
   * - B3
     - Whole-loop transients overrun CI.
     - Medium
     - Loop benches sized from the measured cost per clock period.
     - With the flip-flop's steps resolved, 0.55 to 0.65 s a clock period at tt on one core of
       the busy 8-core machine (doc/convergence.rst), so loop_tone runs 2^12 periods in CI and
       2^14 in ``make tone-long``. In the CI run of ba9ed47 the spec check took 3,865 s of wall
       time and its runs 15,376 s in sum, over the 3 CPU-hours (ci_time in signoff/pending).
   * - S1
     - A ±1 uA sensor current overloads the loop while every row scales its input.
     - High
     - As R2 and L2.
     - Fixed. Rows sensor_positive and sensor_negative.
   * - S2
     - The start-up row passes a reference stuck near zero, because t90 is taken against the same
       run's final value.
     - High
     - bias_startup solves the live state first, at the same process, temperature and supply, and
       takes t90 against 90% of that. A current that never reaches and holds it fails the measure.
     - Fixed. Row startup.
   * - S3
     - A 16-bit sinc3 output wraps from +32768 to -32768 at positive full scale.
     - High
     - Two's-complement output with +32768 saturated to +32767, full internal width, and
       constant-one and constant-zero bitstreams in the bench.
     - rtl/sinc3_decimator.sv saturates +32768 to +32767 with 17 bits inside. Row
       decimator_bench (CI run of 4367040): 0 words off a numpy reference over the model at
       -6 dBFS and at a DC input and over constant-one and constant-zero streams; the planted
       fault decimator_no_saturation, which drops the saturation, is caught.
   * - F1
     - The loop benches stepped across the kit flip-flop's clock edges in 0.1 to 0.3 ns, so
       master and slave conducted together and Q followed D.
     - High
     - benches/loop_steps.spice (included by the loop stimulus): a bench-only breakpoint source
       with a corner 0.5 ns after each clock source edge and every step under 98 ns, Gear,
       reltol 1e-3, chgtol 1e-16 and trtol 1, and 2 fF on each inner node of the flip-flop. The
       earlier grid of 100 ps breakpoints through each edge (c1) still let the slave flip
       between edges while D crossed mid-rail, which made the flat in-band floor; the charge
       tolerance and trtol let the error control see the latch nodes. bench ff_steps runs the
       kit flip-flop alone under these settings with a slow D at every phase.
     - doc/convergence.rst: on the flip-flop alone 0 Q edges between clock edges in about 3,800
       (12 in 963 with c1); in a 1,224-period tone run the bitstream equals that of a tenth of
       the reltol and the charge tolerance bit for bit over the first 1,006 recorded periods;
       loop_zero's means equal those of the finer setting r2 within 0.003% FS in 7 records (run
       zero_E). Own row ff_steps_late at every corner, with the planted fault
       loop_steps_default_tolerance. Over the whole tone record, four e1 records and two with the
       tighter setting pool to 63.6 and 65.3 dB, with 1.6 dB of spread between records, so the
       1 dB test is undecided (loop_convergence in signoff/pending). Rows tone_sndr and
       offset, CI run.
   * - F2
     - The single-ended sensor's common mode moves INT1's common-mode voltage with the signal and
       makes a second harmonic near -58 dBFS. DAC switching kicks the shared bias lines.
     - High
     - A common-mode loop on INT1's sources (replica diode, one NMOS sense pair a side, a PMOS
       actuator of about 1 uA a side) holds the common-mode impedance at 4.0 kOhm against 32 kOhm
       open, flat to 100 kHz. 1.8 pF of MIM on vbn_dac and on the cascode gate line.
     - The common-mode impedance falls from 32 to 4.0 kOhm (int1 netlist, tt). loop_tone at tt
       with the single-ended sensor (signoff sim, INT1 extracted, run tone_E) gives HD2 at
       -77.4 dBFS and 61.7 dB, with the in-band floor near -85 dBFS a bin. Row tone_sndr, CI run.
   * - F3
     - The tone's third harmonic fell outside the band.
     - Medium
     - loop_tone sits in bin 7 of 4,096 (2.19 kHz, HD3 at 6.56 kHz) and loop_tone_long in bin 29 of
       16,384, one deck body with two record lengths. The post script fails a bin that is not
       prime or whose third harmonic is out of band.
     - loop_tone prints tone_bin = 7.
   * - F4
     - The tone's level came from the latched operating point's full scale (-6.76 dBFS).
     - Medium
     - A 128-period run at zero input measures DAC1's current in the running loop first, and the
       amplitude is half of it.
     - Own row tone_level (-6.2 to -5.8 dBFS against the record's own full scale), CI run.
   * - F5
     - The loop's operating point has INT1 at one end of its range, and g_in was checked over
       ±0.15 V only.
     - High
     - Latch clamps across INT1's inputs, loop benches that start from INT1's inputs held level at
       0.9 V, g_in swept over ±1.0 V both about the solved common mode and with the common mode
       free, and benches/loop_overload.spice (±2 FS for 100 us, then ±0.5 FS).
     - Rows int1_gin and int2_gin over the wide sweeps at 3 corners x 30 samples (schematic:
       at least 0.16 and 0.22 uS, signoff sim), int1_gin_extracted in signoff/integrator1.toml,
       and the own overload rows at every corner, CI run.
   * - F6
     - Converged benches cost more, and CI must stay within its time.
     - Medium
     - The DC benches' records were cut to 100 + 256 periods (loop_dc, loop_abs) and 100 + 128
       (loop_zero, 21 runs), whose means lie within 0.055% FS of 300 + 1,024 in 11 records at
       three corners (doc/convergence.rst). CPU time is printed by .ci/run.
     - CI wall time in the README: 4,815 s for the whole run of ba9ed47 on 8 cores, over the
       30-minute aim and the 3 CPU-hours (ci_time in signoff/pending).
   * - G1
     - A DAC path that is off conducted backwards once its output fell, because its switched
       source sat near vdd - V_t: one unit at ff, 85 C, 1.98 V sourced 18.6 nA at 0.7 V and
       182 nA at 0.6 V.
     - Medium
     - The pull-up is replaced by a low-V_t switch that shorts the off cascode's source to its
       own output, so no supply stands behind the off path (circuits/dac_switch.spice,
       doc/failures.rst).
     - Own row dac_off_path (dac bench, every output held from ground to vdd, both bits, at
       every corner), CI run of 64d09be: at most 11 pA against 1 nA; the old switch on the
       same sweep gave 4.2 uA at ss_cold and 12.2 uA at ff_hot. loop_overload prints the
       integrators' node range, 0.109 to 1.399 V in that run, inside the sweep. The unit settles
       to 1% in 7.4, 9.9 and 5.3 ns at tt, ss_cold and ff_hot, against 9.2, 10.8 and 6.9 ns with
       the old switch, so B2's fast turn-on holds. Overload recovery takes 22 to 80 periods
       against 128 (24 to 67 in the CI run of 4367040); we attribute the change to the old off
       path's backward current, which held the overloaded nodes up, and have not separated it
       from INT1's redraw.
   * - G2
     - loop_dc set its levels from full scale at the operating point: the rows ran at 0.4977,
       0.4952 and 0.4992 FS.
     - Medium
     - Full scale read at zero input in the running loop (periods 64 to 128), then both levels
       in one transient.
     - Own rows dc_level_positive and dc_level_negative (0.495 to 0.505 FS of the record's own
       full scale), CI run of 6c87c95: 0.4989 to 0.4994 at the three corners.
   * - G3
     - INT1's common-mode loop had no stability figure.
     - Medium
     - The int1 bench steps 100 nA with 100 ns edges into both inputs and prints
       cm_overshoot_pct.
     - Locked row int1_cm_stability at every corner and 30 samples, extracted INT1, CI run of
       6c87c95: 0.54 to 11.9% against 20%, worst at ff_hot.
   * - G4
     - Start-up judged INT1's input node by 90% of its voltage, where its diode carries about
       59% of its current.
     - Medium
     - A copy of the in_p diode on a bench-only buffer of in_p gives the diode's current, and t90
       is read on it.
     - Row startup, CI run of 6c87c95: the diode reaches 90% at 9.3 to 13.3 us, never the
       slowest consumer; the worst t90 is 18.03 us, from INT1's bias line at ss_cold, 85 C,
       1.62 V.
   * - G5
     - INT1's diode pair and cross pair stood as adjacent single devices, not common-centroid.
     - Medium
     - INT1 is redrawn with every diode, cross, mirror and reference device a stack of four
       units, in four NMOS rows that map onto themselves under a half turn about the array's
       centre, dummies at every row end and C1 split p n n p / n p p n
       (doc/integrator1_layout.rst).
     - signoff/integrator1.toml in the CI run of 64d09be: DRC, LVS (68 devices) and extraction
       pass, the printed centroids of both sides of each pair coincide at (156.000, 128.875) um,
       and int1_gain_extracted and int1_gin_extracted are met over 3 corners x 30 samples.
   * - G6
     - CI was over what a 2-core machine can land: 19,806 s of signoff CPU time in the CI run of
       2ca11da.
     - High
     - The dc sweeps of int1, int2 and the comparator start each point from the one before;
       DAC1 and DAC2 share one fingered switch a group; records shortened where long records
       show them to hold (doc/convergence.rst, doc/failures.rst).
     - .ci/run on a clean clone of 6c87c95: signoff CPU time 8,296 s and signoff wall time
       2,384 s, .ci/run 40 minutes in all; loop_tone took 36.7 minutes against its 90. With
       INT1's stacks, KLU in the loop decks and 32 + 96 zero-input records, .ci/run on a clean
       clone of 64d09be read 10,744 s of CPU and 2,704 s of wall time, 56 s under 3 CPU-hours,
       while a run of 5badb9f on the same machine read 13,882 s, so the margin is not assured.
       With INT2 and the comparator drawn and make signoff running the four configurations at
       once, .ci/run on a clean clone of b1df15b read 11,133 s of CPU and 2,657 s of wall time,
       under the 14,400 s and 60 minutes a landing allows. On a slower day the same benches of
       6461cbb read 15,475 s and 3,672 s; with int1's mismatch samples leaving out the noise and
       step and the model's DAC deck its unread rows, .ci/run on a clean clone of 5136e15 read
       13,799 s and 3,238 s. The 30-minute aim stays open as ci_time.
   * - G7
     - A generated deck of 11,296 lines was committed.
     - Low
     - make devices writes it into build/.
     - git ls-files holds no generated deck; benches/int1_devices.spice is gone.
   * - H1
     - The DAC's off-path short was an nfet_01v8_lvt, outside the specification's device set, and
       at ss_cold above about 1.2 V it left the off cascode's source creeping up for the whole
       off phase.
     - Medium
     - A pfet_01v8 on the path's own bit, its well on vdd, shorts the off cascode's source to
       its output; below about 0.6 V the cascode itself holds the source there. No device outside
       nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po stands in circuits/.
     - Row dac_off_path kept: at most 6.4 pA against 1 nA. Own row dac_off_tail, the charge into
       DAC1's group off output from 20 ns after its edge to 2 ns before the next at the rest
       voltage, 0.109 V and 1.44 V: at most 0.00025% of a period's full-scale charge against
       0.04% (a tenth of the plan's 0.4% FS DC error), against 0.08% for the low-V_t short on
       the same count at ss_cold. Settling to 1% 7.7, 10.5 and 5.4 ns. signoff sim of the dac
       bench at tt, ss_cold and ff_hot on commit b457d3f (schematic), and on 833d8e3 with the
       upper level raised from 1.399 V, the top of loop_overload's node range in the CI run of
       64d09be, to 1.44 V, its top at ff_hot with INT2 and the comparator drawn (signoff sim of
       loop_overload on 833d8e3). The CI run of b1df15b reads the same: dac_off_path at most
       6.4 pA and dac_off_tail at most 0.00024% FS, over 0.113 to 1.440 V of node range.
   * - H2
     - The noise estimate left out DAC1's shared gate-line noise, which multiplies the
       bitstream: 913 pA in 10 kHz at tt on the group current.
     - High
     - The dac bench prints .noise of the eight-unit group (every unit one way) in 10 kHz and up
       to fs/2, and the model adds it to DAC1's level, each value a period's mean. The
       reference's core and mirrors have four to sixteen times the gate area, and DAC1's gate
       line is filtered by 410 kohm of res_high_po and 5.2 pF of MIM with a start-up bypass
       (doc/failures.rst).
     - signoff sim of the model bench at tt, ss_cold and ff_hot, INT1, INT2 and the comparator
       extracted. Before (commit 5f924ed): group noise 913, 778 and 1,112 pA in 10 kHz, DAC share
       at -6 dBFS 286, 243 and 349 pA, model SNDR 63.2, 61.7 and 62.5 dB. After (commit b457d3f):
       515, 443 and 612 pA (1.12, 0.93 and 1.38 nA up to fs/2), share 166, 149 and 198 pA, below
       INT1's own (row dac_noise_share, 0.66 to 0.68 against at most 1), model SNDR 64.5, 64.4 and
       65.1 dB. The input-referred total against the 300 pA budget, with INT1's noise from
       ngspice's integral (251, 220 and 290 pA), is 301.0, 265.5 and 351.6 pA: a design target
       missed at tt and ff_hot after three recorded attempts (input_noise_total in
       signoff/pending). Start-up t90 worst 18.7 us. The CI run of b1df15b gave these figures
       to the printed digits. The CI run of 5136e15, with the comparator's two-unit first
       inverter, reads shares of 166, 147 and 200 pA (ratio 0.66 to 0.69), totals of 301.0,
       264.3 and 352.5 pA and a model SNDR of 63.7, 64.9 and 64.4 dB.
   * - H3
     - Model and transistors were compared on different tone records, and the noiseless
       transistor record locks to the tone.
     - Medium
     - loop_tone adds a seeded input noise current, INT1's input-referred .noise at tt
       (scripts/tone_noise.py, written by make stimulus). The model bench runs loop_tone's record
       (2^12 points, bin 7, 100 settling periods) with the same draw and no DAC noise.
     - Model on loop_tone's record (signoff sim of commit b457d3f): 62.9, 65.2 and 63.6 dB at
       tt, ss_cold and ff_hot, and 65.9, 67.9 and 63.9 dB without the noise. loop_tone on
       transistors with the same noise reads 64.3 dB at -6.02 dBFS at tt (signoff sim of a
       copy of its deck on e0170cb, the circuits of b457d3f, one run of 4,324 periods). In the
       CI run of b1df15b loop_tone reads 64.26 dB at -6.02 dBFS, and the model 62.9 dB on the
       same record and draw; in that of 5136e15, with the comparator's two-unit first inverter,
       65.16 dB and 65.2 dB.
   * - H4
     - A slow mode of the transistor loop at ss_cold set dc_negative (+1.49% FS in CI).
     - Medium
     - None in the circuit: the mode is the noiseless loop's idle pattern at exactly -0.5 FS,
       held for stretches and broken by single extra ones worth 1.56% FS of a 128-period window
       (doc/failures.rst).
     - The CI record rerun with every state saved (signoff sim at ss_cold, circuits of 9044938):
       no analog node drifts. dc_negative on 300 + 1,024 periods: +0.47% FS (dc_positive
       -0.26%), each 128-period window after settling 0.39 to 0.54% FS, against +1.49% FS for
       the CI record of 100 + 128; the model fitted there reads +0.38% FS. On the present
       circuits (signoff sim on 833d8e3 at ss_cold) the CI record reads +0.42% FS and the
       300 + 1,024 record +0.44% FS (dc_positive -0.29%), each 128-period window 0.39 to
       0.46% FS. The CI runs of b1df15b and 5136e15 read +0.42% FS on loop_dc's record at
       ss_cold.
