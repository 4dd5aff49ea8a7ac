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
| comparator | circuits/comparator.spice, layout/comparator.tcl | diode-connected CMOS pair, then three inverters, the first in two units; drawn with the pair and the first inverter side by side |
| modulator | circuits/modulator.spice | the loop, with sky130_fd_sc_hd__dfxtp_1, a clock buffer, DAC1 (8 units on an 8-finger switch) and DAC2 (3 units, crossed) |
| model | model/hip_mirror.sv | real-number SystemVerilog model of the loop, fitted at each corner by scripts/model_bench.py |
| decimator | rtl/sinc3_decimator.sv, flow/decimator.sh | sinc3 decimator by 32 to 16-bit words at 40 kS/s, through the stock OpenROAD flow on sky130hd |

The analog blocks use four devices of the SKY130 kit: sky130_fd_pr__nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. The flip-flop, the clock buffer, the bit inverter and the output
buffer are the kit's sky130_fd_sc_hd cells (dfxtp_1, clkbuf_1, inv_1, buf_1).

## Results

The figures below come from .ci/run on a clean clone of commit ca3678e with an empty HOME, on an
8-core machine. hip_mirror ended SIGNOFF OPEN: 45 of its 46 rows met, the one miss being the
input-noise total against the plan's 300 pA design target, which stands in signoff/pending
after three recorded attempts, and its 5 planted faults caught. integrator1, integrator2 and
comparator each ended SIGNOFF PASS, with DRC, LVS, extraction, their rows and a planted layout
fault caught. In every hip_mirror bench INT1, INT2 and the comparator are their extracted
layouts (capacitance only), and the bias reference, the DACs and the kit cells their schematics
with junction areas and estimated wire loads; "transistors" means the whole modulator so built.
signoff's table marks every row "on the schematic", the extracted blocks' included; its notes
name the blocks simulated without a layout (the bias reference, the DACs and the kit cells).
The last column is the CI run of 5136e15, before the start-up repair of doc/failures.rst (Start-up
blind after a short power-off). The bias reference is placed before the integrators in the
int1, int2 and loop netlists, so the devices it gained shift the seeded mismatch draws of every
device after it, and each sample is another draw than there. That moves the sampled rows
(INT1's gain and input conductance, the zero-input mean).

| row | limit | figure | CI of 5136e15 | source |
| --- | --- | --- | --- | --- |
| SNDR on loop_tone's record (2^12 points, bin 7), tt | at least 56 dB | 65.2 dB at -6.02 dBFS | the same | transistors, seeded input noise from .noise |
| SNDR at -6 dBFS, 2^14 points, tt / ss_cold / ff_hot | at least 56 dB (stretch 66) | 65.0 / 64.9 / 64.6 dB | 63.7 / 64.9 / 64.4 dB | model, INT1 and DAC1 noise from .noise |
| SNDR on loop_tone's record, its seeded noise | none | 65.2 / 63.2 / 63.5 dB | the same | model |
| model less transistors, -0.5 / 0 / +0.5 FS | within ±1% FS | -0.17 to 0.00% FS | the same | model and transistors |
| INT1's input noise in 10 kHz | none | 251 / 220 / 290 pA | the same | INT1 extracted, .noise |
| DAC1 group noise in 10 kHz | none | 515 / 443 / 612 pA | the same | schematic, .noise |
| DAC1's share at -6 dBFS over INT1's own noise | at most 1 | 0.66 to 0.69 | the same | model, .noise |
| input-referred total, INT1 and DAC1 (design target) | 300 pA | 301.3 / 264.3 / 352.6 pA, missed at tt and ff_hot | 301.0 / 264.3 / 352.5 pA | model and int1 bench, .noise |
| INT1 DC current gain, 3 corners x 30 samples | at least 26 dB | 28.72 to 34.69 dB | 30.80 to 34.85 dB | INT1 extracted |
| INT1 pole | at most 2.55 kHz | 834 / 742 / 944 Hz | the same | INT1 extracted |
| INT2 DC current gain | at least 20 dB | 22.28 to 23.17 dB | the same | INT2 extracted |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | the same | transistors |
| bitstream error at +1 / -1 uA | within ±2% FS | -0.42 / +0.49% FS worst | the same | transistors |
| zero-input mean, 20 samples at tt | within ±5% FS | -1.30 to +1.26% FS | -0.69 to +0.95% FS | transistors |
| total power at tt | at most 120 uW | 96.1 uW | the same | transistors |
| recovery after ±2 FS for 100 us | at most 128 periods | 79 / 76 periods worst | the same | transistors |
| DAC off-path tail, rest, 0.109 V and 1.44 V | at most 0.04% FS | 0.00024% FS worst | the same | schematic |
| DAC off path at DC, ground to vdd | at most 1 nA | 6.4 pA worst | the same | schematic |
| comparator delay, rise / fall | at most 60 ns | 38.4 / 39.7 ns worst (ss_cold) | the same | comparator extracted |
| bias start-up t90 from 0 V | at most 20 us | 18.8 us worst | 18.7 us | transistors |
| bias start-up t90 after 1 us and 10 us at 0 V (own row) | at most 20 us | 18.9 us worst | not run | transistors |
| decimator bench, reset, route, slack | 0, 0, 0, at least 0 ns | 0, 0, 0, 0.14 ns worst (hold, fast) | the same | RTL, OpenROAD flow |

In the drawn blocks' own configurations of the same run, INT1's gain reads 28.73 to 34.69 dB
and its least input conductance 0.103 uS over 3 corners x 30 samples, INT2's gain 22.28 to
23.17 dB at the 3 corners and its least input conductance 0.209 uS over 3 x 30, and the
comparator's delay 35.6 / 36.9 ns at ss_cold (INT2 from its schematic there). The comparator's
delay meets the plan's 40 ns design target, and its trip current reads +5.6, +41.5 and -46.8 nA
at tt, ss_cold and ff_hot. The transistor tone is one trajectory with a seeded noise
draw; records of one circuit vary by about 1.6 dB with the trajectory alone
(doc/convergence.rst), and the model reads 65.2 dB on the same record and draw.

The reference's start-up is judged on three supply ramps in one run, each over the 30 us from
its start: from a discharged chip (the locked startup row), and after the supply has fallen to
0 V in 1 us and stayed there for 1 us or for 10 us, when the bias lines and the start-up timer
still hold charge (the project's row startup_power_cycle, the slower of the two). The start-up
pull-up turns off when its timer ends, and the start-up current at the end of each ramp, the
pull-up's included, is under 0.02 nA (doc/failures.rst, Start-up blind after a short
power-off).

The datasheet, doc/datasheet.md, holds every row with its figure, limit, corners and source,
the pins, the operating range, power by block, the noise estimate and the decimator's droop.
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

One clock period of the whole loop costs 0.5 to 0.93 s of one core with eight runs on the machine
(0.67 s for loop_tone in the CI run of 5136e15 and 0.93 s in that of ca3678e on a slower machine,
0.72 s for loop_zero at tt with one other run beside it). INT1's stacks add about 11% to a loop
period, and KLU, which the loop decks now use, takes back about 10% (doc/convergence.rst). The DC
benches run 100 settling and 128 averaged periods a level,
model_agree 50 + 256, and the zero-input records 32 + 96 (loop_zero and model_agree); in the long
records of doc/convergence.rst such windows lie within 0.13% FS of the plan's 300 + 1,024. loop_tone
runs 128 + 100 + 4,096 periods and starts first. The dc sweeps of int1, int2 and the comparator
start each point from the one before (doc/failures.rst).

In .ci/run on a clean clone of ca3678e on an 8-core machine, `make signoff` ran the four
configurations at once and took 4,483 s of wall time and 18,623 s of CPU time (the lines "CI:
signoff wall time" and "CI: signoff CPU time"), over the 60 minutes and 14,400 s that a landing
allows, and .ci/run took 76 minutes in all. loop_tone took 4,030 s and sets the wall time: the
rest of hip_mirror's spec and the three drawn blocks' configurations ended while it ran, and
hip_mirror's planted faults took 437 s after it. That machine ran a loop period 1.2 to 1.4 times
as slowly as the one behind 5136e15: loop_zero at tt alone (128 periods, signoff sim on the
circuits of a9cf962) took 109 s against 92.5 s there, and loop_tone 4,030 s against 2,918 s.
There the same benches took 3,238 s of wall time and 13,799 s of CPU, under both limits by 10%
and 4%, and .ci/run 55 minutes. A clean clone of e019d7b, which changes only documents after
ca3678e, read 3,892 s and 16,663 s on the same machine, with every figure the same, so a machine
of this kind twice as slow would run past CI's 120-minute cut. The start-up repair adds no run: bias_startup's three ramps at
its 18 points take 116 s of run-folder time where the single ramp took 126 s (doc/convergence.rst,
Start-up step). The 30-minute aim is missed (ci_time in signoff/pending).

The machine ran slower than on earlier days: the CI run of 6461cbb, the same circuits and
benches one commit before, took 3,672 s of wall time and 15,475 s of CPU, over both limits,
against 2,657 s and 11,133 s for b1df15b on this machine kind, and its benches took 17 to 52%
longer than b1df15b's, the unchanged dac bench (46%) and decimator flow (17%) included. loop_zero at tt on
the circuits of afafb2a and of 16325fa, side by side, took 92.5 and 92.4 s, so the comparator's
new sizes cost nothing a period. Two cuts took the run back under: int1's mismatch samples
leave out the .noise and the 150 us step, which no row reads from a sample and which took 3.0
of 3.9 s a run (270 sample runs over hip_mirror, its fault and integrator1), and the model's DAC
deck leaves out the dac bench's off-path tail and node-range sweeps, which it does not read
(28 s in place of 110 s at tt, in the model, model_agree and the int2_pair_as_diodes fault).
Every figure of the run equals that of 6461cbb. The run folders' times of 5136e15 and of
ca3678e, one core a run (scripts/run_times.py, which counts waiting on a loaded machine too, so
its sum exceeds the CPU time):

| bench | runs | 5136e15, s | ca3678e, s |
| --- | --- | --- | --- |
| loop_tone | 1 | 2,918 | 4,030 |
| loop_zero | 21 | 2,003 | 2,956 |
| model_agree | 3 | 1,709 | 2,155 |
| loop_overload | 3 | 1,468 | 1,771 |
| loop_dc | 3 | 1,212 | 1,806 |
| loop_abs | 3 | 889 | 1,204 |
| int1 | 93 | 701 | 945 |
| int2 | 93 | 580 | 856 |
| dac | 3 | 397 | 508 |
| model | 3 | 297 | 364 |
| ff_steps | 3 | 249 | 291 |
| decimator_flow | 1 | 146 | 161 |
| bias_startup, comparator, decimator | 22 | 191 | 252 |
| planted faults (reruns) | 187 | 1,735 | 2,439 |
| integrator1: int1 | 90 | 556 | 758 |
| integrator2: int2 | 93 | 541 | 766 |
| comparator: comparator | 3 | 161 | 237 |

The CI run of 64d09be, before INT2 and the comparator were drawn and with the configurations
one after another, took 10,744 s of CPU and 2,704 s of wall time; that of 4367040, before INT1's
stacks and the DAC's off-path switch, 9,806 s and 2,471 s. Runs on one machine have moved by 15
to 40% with unchanged benches (5badb9f against 64d09be).

Machines of this kind differ in speed. On the one that built b457d3f, a loop period of the same
circuits cost about 1.1 s of one core alone and 1.46 s with five to eight runs at once, against
about 0.55 s here (loop_zero at tt, 21 runs of 128 periods on 8 cores in 220 s of wall time and
1,472 s of CPU, signoff sim on b11ef10, the same circuits). There loop_tone alone ran about 100
minutes, and the CI run of e0170cb was stopped at 7,200 s, after hip_mirror's spec had failed
(loop_tone's 90 minutes could not hold its 4,324 periods). On that machine loop_zero at tt (128
periods, two runs side by side) took 186 s for the circuits of 64d09be and 227 s for those of
895daef, so about a fifth of a period's cost is the circuits' since then (INT2 and the
comparator drawn, DAC1's gate filter and the reference's larger mirrors).

Of a period's 281 accepted time points, 202 lie within 1 ns of the two clock edges' midpoints,
where the flip-flop's latches need the charge tolerance and trtol of doc/convergence.rst (periods
5 to 24 of loop_zero's deck at tt, a hand ngspice run of signoff sim's netlists of the circuits
of a9cf962; the device load took 18.0 s of its 25.9 s of transient time). The cheaper settings tried
there either flip the kit flip-flop's slave between edges (default tolerances with c1's grid,
trapezoidal integration under a slow D at ss_cold) or move the DC means by 2.5 to 3.2% FS
(device bypass), so none is applied.
