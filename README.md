# hip-mirror

hip-mirror is a second-order, fully current-mode continuous-time sigma-delta modulator for SKY130.
It digitizes a ±1 uA sensor current over a 10 kHz band at a 1.28 MHz clock (OSR 64) for the
electrochemical and photodiode channels of a wearable medical chip. Each integrator is a current
mirror with gate capacitance, and a cross-coupled pair partly cancels the diode conductance. This
lowers the integrator's pole and raises its DC current gain while the input conductance stays
positive.

```
 iin_p (5 pF)  iin_n (5 pF)                                     clk 1.28 MHz
   |             |                                                   |
   v             v     y1 (diff)              y2 (single)            v
 [INT1 p|n] --------------------> [INT2 p|n] ------------> [COMP] --> [DFF] --> dout --> [SINC3 /32] --> data_out, valid
   ^   \__ DAC1, 8 units             ^   \__ DAC2, 3 units, crossed           |
   +---------------------------------+----------- bit, bit_b -----------------+
 [BIAS] beta multiplier with start-up feeds every block
```

Full scale is the DAC1 current, 2 uA at typical, so the ±1 uA sensor range is -6 dBFS. The
bitstream mean in ±1 coding equals the input current over full scale.

## Blocks

| block | file | function |
| --- | --- | --- |
| bias reference | circuits/bias_ref.spice | NMOS beta multiplier on res_high_po with large-area core devices, start-up that turns off, DAC gate line filtered by res_high_po and MIM with a start-up bypass |
| first integrator | circuits/integrator1.spice, layout/integrator1.tcl | gm-cancelled mirror integrator whose diodes, cross pair, output mirror and reference diode are stacks of four long devices, 39 pF of MIM a side, cascoded outputs, a common-mode loop on its sources and latch clamps; drawn in Magic as a two-dimensional common centroid |
| second integrator | circuits/integrator2.spice, layout/integrator2.tcl | same technique, single-ended output into the comparator; diodes, cross pair and output mirror as unit devices, drawn as a common centroid with C2 split above and below |
| DAC | circuits/dac_source.spice, circuits/dac_switch.spice, circuits/dac_unit.spice | 0.25 uA current devices, one a unit; a complementary cascoded steering switch with a finger per unit, switched at its cascodes' sources, whose off cascode's source is shorted to its own output by a PMOS on the path's own bit; the unit is one of each |
| comparator | circuits/comparator.spice, layout/comparator.tcl | diode-connected CMOS pair, then three inverters, drawn with the pair and the first inverter side by side |
| modulator | circuits/modulator.spice | the loop, with sky130_fd_sc_hd__dfxtp_1, a clock buffer, DAC1 (8 units on an 8-finger switch) and DAC2 (3 units, crossed) |
| model | model/hip_mirror.sv | real-number SystemVerilog model of the loop, fitted at each corner by scripts/model_bench.py |
| decimator | rtl/sinc3_decimator.sv, flow/decimator.sh | sinc3 decimator by 32 to 16-bit words at 40 kS/s, through the stock OpenROAD flow on sky130hd |

The analog blocks use four devices of the SKY130 kit: sky130_fd_pr__nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. The flip-flop, the clock buffer, the bit inverter and the output
buffer are the kit's sky130_fd_sc_hd cells (dfxtp_1, clkbuf_1, inv_1, buf_1).

## Results

The present design (commit b457d3f and later) has a PMOS off-path short in the DAC, a filtered
DAC gate line and larger reference devices, loop_tone's seeded input noise, and INT2 and the
comparator drawn. No CI run of it has completed: on the machine that built it a loop period costs
1.0 to 1.5 s of one core alone and about 2 s with eight runs at once, so loop_tone's 4,324
periods do not finish within their 90 minutes (CPU time, below). Its figures so far come from
signoff sim runs of single benches on commit b457d3f and, for the loop rows and the DAC tail,
on 833d8e3, and of a copy of loop_tone's deck on e0170cb (all the same circuits), at the rows'
corners and samples, with INT1, INT2 and the comparator extracted:

| row | limit | figure | source |
| --- | --- | --- | --- |
| model SNDR at -6 dBFS, tt / ss_cold / ff_hot, INT1 and DAC1 noise | at least 56 dB | 64.5 / 64.4 / 65.1 dB (63.2 / 61.7 / 62.5 dB before the reference change) | model |
| model SNDR on loop_tone's record, with its seeded noise | none | 62.9 / 65.2 / 63.6 dB | model |
| SNDR on loop_tone's record, tt, same noise | at least 56 dB | 64.3 dB at -6.02 dBFS | transistors |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | transistors |
| bitstream error at +1 / -1 uA | within ±2% FS | -0.42 / +0.44% FS worst | transistors |
| zero-input mean, 20 samples at tt | within ±5% FS | -0.69 to +0.95% FS | transistors |
| total power at tt | at most 120 uW | 91.6 uW | transistors |
| model less transistors, -0.5 / 0 / +0.5 FS | within ±1% FS | -0.17 to 0.00% FS | model and transistors |
| recovery after ±2 FS for 100 us | at most 128 periods | 79 / 76 periods worst | transistors |
| DAC1 group noise in 10 kHz | none | 515 / 443 / 612 pA (913 / 778 / 1,112 pA before) | schematic, .noise |
| DAC1's share at -6 dBFS over INT1's own noise | at most 1 | 0.72 to 0.74 | model, .noise |
| DAC off-path tail, rest, 0.109 V and 1.44 V | at most 0.04% FS | 0.00025% FS worst | schematic |
| DAC off path at DC, ground to vdd | at most 1 nA | 6.4 pA worst | schematic |
| INT2 DC current gain | at least 20 dB | 22.28 to 23.17 dB | INT2 extracted |
| comparator delay, rise / fall | at most 60 ns | 53.0 / 56.3 ns worst (ss_cold) | comparator extracted |
| bias start-up t90 | at most 20 us | 18.7 us worst | transistors |

`signoff run` of each analog configuration on commit 0dd9812 (the circuits of b457d3f) ended SIGNOFF PASS,
with DRC, LVS, extraction and its layout fault caught: integrator1 with INT1's gain at 30.94 to
34.85 dB and g_in at least 0.107 uS over 3 corners x 30 samples, integrator2 with INT2's gain at
22.28 to 23.17 dB and g_in at least 0.224 uS over 3 x 30, and comparator with 50.2 / 53.6 ns at
ss_cold (INT2 from its schematic there). The CI run of e0170cb, stopped at 7,200 s, ran the
hip_mirror configuration whole: its fault check passed (5 of 5 planted faults caught, INT2's two
with the rebuilt layout) and its spec failed, and the part of its output on record names no
row or figure of the spec.

The tables of the datasheet below that come from the CI run of 64d09be, the last completed one.

The datasheet, doc/datasheet.md, holds every row with its figure, limit, corners and source,
the pins, the operating range, power by block, the noise estimate and the decimator's droop. Its
figures come from the CI run of .ci/run on a clean clone of commit 64d09be, in which both
configurations ended SIGNOFF PASS: hip_mirror with all 42 rows met and its 5 planted faults
caught, integrator1 with DRC, LVS, extraction and its rows. INT1 is simulated from its extracted
layout (capacitance only) in every bench, and every other block from its schematic (kit models,
junction areas and estimated wire loads). The main figures of that run, with those of the run of
4367040 before INT1's stacks and the DAC's off-path switch:

| row | limit | figure | before | source |
| --- | --- | --- | --- | --- |
| SNDR at -6 dBFS, tt | at least 56 dB | 61.6 dB (2^12 points) | 65.5 dB | transistors, noiseless |
| SNDR at -6 dBFS, three corners | at least 56 dB | 65.1, 64.6, 64.6 dB (2^14 points) | 62.7, 63.0, 63.3 dB | model, noise from .noise |
| model less transistors at -0.5, 0, +0.5 FS | within ±1% FS | -0.26 to -0.04% FS | -0.12 to +0.07% FS | model and transistors |
| INT1 input noise in 10 kHz (budget) | 300 pA | 244, 216, 280 pA | 353, 315, 400 pA | INT1 extracted |
| INT1 pole (target) | 1.02 kHz | 798, 716, 898 Hz | 1.25, 1.14, 1.44 kHz | INT1 extracted |
| INT1 DC current gain | at least 26 dB | 28.69 to 34.62 dB over 3 corners x 30 samples | 29.46 to 30.85 dB | INT1 extracted |
| INT2 DC current gain | at least 20 dB | 23.15 to 23.51 dB | 22.84 to 23.49 dB | schematic |
| bitstream error at ±0.5 FS | within ±2% FS | -0.32 / +1.49% FS worst | -0.76 / +0.81% FS | transistors |
| zero-input mean, 20 samples | within ±5% FS | -1.91 to +0.61% FS | -1.59 to +1.49% FS | transistors |
| DAC off path, output from ground to vdd | at most 1 nA | 11 pA worst | (not measured) | schematic |
| total power at tt | at most 120 uW | 86.9 uW | 86.9 uW | transistors |
| comparator delay | at most 60 ns | 41.4 ns worst | 41.1 ns | schematic |
| bias start-up | at most 20 us | 18.0 us worst | 18.0 us | transistors |
| decimator bench, reset, route, slack | 0, 0, 0, at least 0 ns | 0, 0, 0, 0.14 ns worst (hold, fast) | the same | RTL, OpenROAD flow |

The tone's transistor SNDR is one noiseless trajectory; records of one circuit vary by about
1.6 dB with the trajectory alone (doc/convergence.rst), and the same circuits with INT1 from its
schematic read 64.3 dB (signoff sim on commit 25ca062).

doc/model.rst records the model's SNDR against input level and the DC transfer on the model and
on transistors (`make model-sweep`, `make dc-transfer`). The figures of each bench, every corner
and sample, land in build/signoff/hip_mirror/spec/table.md and values.csv of a run.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first builds the drawn
blocks' layouts and loop_tone's seeded input noise (build/stimulus, from scripts/tone_noise.py),
runs the modulator at the typical corner into build/tone, writes its spectrum to
doc/spectrum_tt.png and says whether the SNDR row is met; it exits non-zero only when the run
itself fails. The second runs the tests.

```
make tone
make test
```

`make signoff` runs `signoff run` on every configuration in signoff/ at once, as CI does:
hip_mirror on every core and the drawn blocks' configurations on two cores each beside it. Each
log is kept in build/signoff_logs/ and printed whole when every run has ended. These targets
are not in CI: `make tone-long` runs the 2^14-period tone record on transistors; `make
model-sweep` the model's SNDR against input level and its DC transfer at three corners, and `make
dc-transfer` the DC transfer on transistors, whose curves `make datasheet-plots` draws
(doc/model.rst); `make power` the supply power by block; `make crossings` each block's shortest
bench at the crossings of the ranges (doc/crossings.rst); `make devices` the per-device current
sigma of INT1's input devices (doc/design_review.rst, R1). `make decimator` and `make
decimator-flow` run the decimator's bench and its OpenROAD flow on their own, and `make
layout-plot` draws each layout's picture in doc/.

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items in signoff/pending, which CI prints.
- ngspice with the SKY130 kit under $PDK_ROOT.
- Magic, Netgen and KLayout, for the drawn blocks' layouts (`make layout`) and their DRC and LVS.
- Icarus Verilog (iverilog, vvp) for the model and the decimator's benches, and OpenROAD with
  Yosys and the OpenROAD flow scripts under $FLOW_HOME for the decimator's flow.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt). All four are served by the
  package registry as named.

## Sign-off

The files signoff/*.limits.toml are copies of the locked limits and are never edited.
signoff/hip_mirror.toml includes hip_mirror.limits.toml and adds the benches, the leaf blocks as
cells (INT1, INT2 and the comparator with their layouts), the project's own rows and five planted
faults (two in INT2's and INT1's pairs, one of them moving the model's SNDR, one in the loop's
time steps and one in the decimator). signoff/integrator1.toml, integrator2.toml and
comparator.toml, of kind analog, each hold one drawn block alone: DRC, LVS, extraction, the
block's bench on its extracted netlist at every corner (and sample, for the integrators) and a
planted layout fault. The benches are plain ngspice decks in benches/, except the model's, the
decimator's and power_split, which are command benches in scripts/ and flow/. The loop benches
share benches/loop_stimulus.spice and its time-step settings in benches/loop_steps.spice
(bench-only breakpoints, charge tolerance, trtol and flip-flop node capacitance,
doc/convergence.rst), which bench ff_steps checks on the kit flip-flop alone, and
scripts/bitstream.py for the windowed mean, the running mean and the spectrum. The model benches
build their decks from the block benches themselves (scripts/model_blocks.py), so the model is
fitted to the same drive and loads.

## CPU time

One clock period of the whole loop costs 0.5 to 0.65 s of one core with eight runs on the
machine. INT1's stacks add about 11% to a loop period, and KLU, which the loop decks now use,
takes back about 10% (doc/convergence.rst). The DC benches run 100 settling and 128 averaged
periods a level, model_agree 50 + 256, and the zero-input records 32 + 96 (loop_zero and
model_agree); in the long records of doc/convergence.rst such windows lie within 0.13% FS of the
plan's 300 + 1,024. loop_tone runs 128 + 100 + 4,096
periods and starts first. The dc sweeps of int1, int2 and the comparator start each point from
the one before (doc/failures.rst).

In .ci/run on a clean clone of 64d09be on the 8-core machine, the signoff run took 2,704 s of
wall time and 10,744 s of CPU time (the lines "CI: signoff wall time" and "CI: signoff CPU time"),
56 s under the 3 CPU-hours that a 2-core machine allows, and .ci/run 46 minutes in all; loop_tone
took about 39 minutes of its 90. The figure is not stable on this machine: a run of 5badb9f, which
differs in its zero-input records (50 + 128) and the dac bench's sweep step, read 13,882 s of CPU
and 3,219 s of wall time, with every bench, unchanged ones included, 15 to 40% slower. The margin
is therefore not assured, and the 30-minute aim is missed (ci_time in signoff/pending). The run
folders' times of the run of 64d09be, one core a run (scripts/run_times.py, which counts waiting
on a loaded machine too, so its sum of 12,365 s exceeds the CPU time):

| bench | runs | s |
| --- | --- | --- |
| loop_tone | 1 | 2,347 |
| loop_zero | 21 | 1,506 |
| model_agree | 3 | 1,391 |
| loop_overload | 3 | 1,152 |
| loop_dc | 3 | 895 |
| loop_abs | 3 | 668 |
| int1 | 93 | 350 |
| int2 | 93 | 300 |
| ff_steps | 3 | 259 |
| model | 3 | 250 |
| decimator_flow | 1 | 147 |
| bias_startup, comparator, dac, decimator | 25 | 252 |
| planted faults (reruns) | 187 | 1,649 |
| integrator1: int1 | 90 | 311 |

The CI run of 4367040, before INT1's stacks and the DAC's off-path switch, took 9,806 s of CPU
and 2,471 s of wall time.

The machine on which the present design was built is slower. On it, 256 periods of the
zero-input loop took 291 s of one core for the circuits of 2f58d2a and 373 s for those of
b457d3f with one other run on the machine (about 420 time points a period, 2.6 to 3.3 ms a
point), and loop_dc at tt took 850 to 1,194 s for its 584 periods with five to eight runs at
once, against about 300 s in the CI run of 64d09be. Four runs side by side take 1.46 times as
long as one. At that cost loop_tone alone runs for about 100 minutes, and the loop records of
the locked rows alone (about 11,000 periods) need more than 14,400 s of CPU, so CI can't finish
in 120 minutes on such a machine: the last CI run, of e0170cb, was stopped at 7,200 s during or
after integrator1's configuration, whose spec check had printed, after hip_mirror's spec had failed (the part of its output on
record does not name the row, and loop_tone's 90 minutes could not have held its 4,324 periods).
285 of a period's time points lie within 24 ns of the two clock edges, where the flip-flop's
latches need the charge tolerance and trtol of doc/convergence.rst. The cheaper settings tried
there either flip the kit flip-flop's slave between edges (default tolerances with c1's grid,
trapezoidal integration under a slow D at ss_cold) or move the DC means by 2.5 to 3.2% FS
(device bypass), so none is applied.
