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
 [INT1 p|n] --------------------> [INT2 p|n] ------------> [COMP] --> [DFF] --> dout
   ^   \__ DAC1, 8 units             ^   \__ DAC2, 3 units, crossed           |
   +---------------------------------+----------- bit, bit_b -----------------+
 [BIAS] beta multiplier with start-up feeds every block
```

Full scale is the DAC1 current, 2 uA at typical, so the ±1 uA sensor range is -6 dBFS. The
bitstream mean in ±1 coding equals the input current over full scale.

## Blocks

| block | file | function |
| --- | --- | --- |
| bias reference | circuits/bias_ref.spice | NMOS beta multiplier on res_high_po, start-up that turns off, decoupled DAC gate lines |
| first integrator | circuits/integrator1.spice, layout/integrator1.tcl | gm-cancelled mirror integrator, 48.7 pF of MIM a side, cascoded outputs, a common-mode loop on its sources and latch clamps; drawn in Magic |
| second integrator | circuits/integrator2.spice | same technique, single-ended output into the comparator |
| DAC unit | circuits/dac_unit.spice | complementary 0.25 uA cascoded sink, steered by switches at its cascodes' sources |
| comparator | circuits/comparator.spice | diode-connected CMOS pair, then three inverters |
| modulator | circuits/modulator.spice | the loop, with sky130_fd_sc_hd__dfxtp_1, a clock buffer and 8 + 3 DAC units |

## Results

Every figure below comes from the CI run of .ci/run on a clean clone of commit ba9ed47, whose
circuits, layout script and CI benches the present commit keeps unchanged. In that run INT1 is
simulated from its extracted layout (capacitance only) in every bench, and every other block from
its transistor schematic (kit models, junction areas and estimated wire loads). No figure comes
from the model, which is not built yet. The run ended hip_mirror's spec check OPEN, with 25 of 36
items passed and every failed item in signoff/pending, and integrator1 PASS.

| row | limit | figure | bench, corners |
| --- | --- | --- | --- |
| INT1 DC current gain | at least 26 dB | 29.44 to 30.84 dB | int1, 3 corners x 30 samples |
| INT1 least input conductance, ±1 V, common mode held and free | above 0 | 0.161 uS | int1, 3 corners x 30 samples |
| INT2 DC current gain | at least 20 dB | 22.84 to 23.49 dB | int2, 3 corners |
| INT2 least input conductance, ±1 V | above 0 | 0.234 uS | int2, 3 corners x 30 samples |
| INT1 / INT2 pole | at most 2.55 / 20 kHz | 1.14 to 1.44 / 9.25 to 12.96 kHz | int1, int2, 3 corners |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.71 / +0.77% FS worst | loop_dc, 3 corners |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -0.90 / +0.95% FS worst | loop_abs, 3 corners |
| full scale in the running loop | 1.25 to 3.2 uA | 1.52 to 2.72 uA | loop_dc, 3 corners |
| zero-input mean, 20 mismatch samples | within ±5% FS | -1.59 to +1.54% FS | loop_zero, tt |
| total power | at most 120 uW | 86.8 uW | loop_zero, tt |
| tone level | -6.2 to -5.8 dBFS | -6.03 dBFS | loop_tone, tt |
| SNDR at -6 dBFS, 2^12 points | at least 56 dB | 61.7 dB | loop_tone, tt |
| comparator delay, rise / fall | at most 60 ns | 36.9 / 41.1 ns worst | comparator, 3 corners |
| bias start-up t90 | at most 20 us | 12.2 to 18.0 us | bias_startup, 3 corners x 2 temperatures x 3 supplies |
| recovery after +2 / -2 FS for 100 us | at most 128 periods | 67 / 59 periods worst | loop_overload, 3 corners |
| mean after the overload, +0.5 / -0.5 FS | within ±2% FS | -0.75 / +0.82% FS worst | loop_overload, 3 corners |
| flip-flop Q edges off the clock edge | 0 | 0 | ff_steps, 3 corners |

The same run printed these figures that have no row of their own, against the plan's design
targets: INT1's input noise in 10 kHz is 353 pA at tt, 315 pA at ss_cold and 400 pA at ff_hot
(target 300 pA), and the comparator's trip current is +4.9 nA at tt, +40.4 nA at ss_cold and
-44.8 nA at ff_hot (target 10 nA). Both are open in signoff/pending.

doc/spectrum_tt.png is the spectrum of loop_tone at tt from `signoff sim` run tone_E, with the
same circuits and benches (61.7 dB, HD2 at -77.4 dBFS). The flat in-band floor near -55 dBFS a bin
of earlier runs was the benches': ngspice flipped the flip-flop's slave between clock edges, and
the charge tolerance and trtol of benches/loop_steps.spice mend it (doc/failures.rst,
doc/convergence.rst). The SNDR of these settings against tighter ones is in doc/convergence.rst.

INT1 drawn (layout/integrator1.tcl, doc/integrator1_layout.png) is 342.6 x 237.2 um and passes
the kit's DRC and LVS in signoff/integrator1.toml. Its extraction adds 5.27 pF of wiring
capacitance, almost all of it from in_p and in_n to vss at the MIM plates (doc/integrator1_layout.rst).

The CI run's own figures, every corner and mismatch sample, land in
build/signoff/hip_mirror/spec/table.md and build/signoff/integrator1/spec/table.md.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first builds INT1's layout,
runs the modulator at the typical corner into build/tone, writes its spectrum to
doc/spectrum_tt.png and says whether the SNDR row is met; it exits non-zero only when the run
itself fails. The second runs the tests.

```
make tone
make test
```

`make signoff` runs `signoff run` on every configuration in signoff/, as CI does. `make tone-long`
runs the 2^14-period tone record on transistors, which is too long for CI. `make crossings` runs
each block's shortest bench at the crossings of the ranges (doc/crossings.rst), and `make devices`
the per-device current sigma of INT1's input devices (doc/design_review.rst, R1); neither is in
CI.

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items in signoff/pending, which CI prints.
- ngspice with the SKY130 kit under $PDK_ROOT.
- Magic, Netgen and KLayout, for INT1's layout (`make layout`) and its DRC and LVS.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt). All four are served by the
  package registry as named.

## Sign-off

signoff/hip_mirror.limits.toml and signoff/integrator1.limits.toml are copies of the locked limits
and are never edited. signoff/hip_mirror.toml includes the first and adds the benches, the leaf
blocks as cells (INT1 with its layout), the project's own rows and three planted faults.
signoff/integrator1.toml, of kind analog, holds the drawn INT1 alone: DRC, LVS, extraction, the
int1 bench on the extracted netlist at every corner and sample, and a planted layout fault. The
benches are plain ngspice decks in benches/. The loop benches share benches/loop_stimulus.spice
and its time-step settings in benches/loop_steps.spice (bench-only breakpoints, charge tolerance,
trtol and flip-flop node capacitance, doc/convergence.rst), which bench ff_steps checks on the kit
flip-flop alone, and scripts/bitstream.py for the windowed mean, the running mean and the
spectrum.

## CPU time

With the flip-flop's steps resolved (doc/convergence.rst), one clock period of the whole loop
costs 0.55 to 0.65 s of one core at tt with five to eight runs on the machine. loop_dc and
loop_abs run 100 settling and 256 recorded periods, loop_zero 100 + 128, averaged with a
triangular window, and their means lie within 0.055% FS of the plan's 300 + 1,024
(doc/convergence.rst). loop_tone runs 128 + 300 + 4,096 periods. The 2^14-period record
(`make tone-long`) is too long for CI and has no recorded result on the present circuit.

In the CI run of ba9ed47 on the 8-core machine, `make signoff` took 4,815 s of wall time, and the
spec check of hip_mirror 3,865 s of it, because loop_tone's single 2,887 s run starts after the
int benches. Its runs lasted 15,376 s in sum, one core each. The whole run is therefore over the
3 CPU-hours that a 2-core machine allows and over the 30-minute aim (ci_time in signoff/pending,
doc/failures.rst). .ci/run prints the signoff wall time and its CPU time (user and system) as
"CI: signoff wall time" and "CI: signoff CPU time".
