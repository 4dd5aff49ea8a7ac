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

Figures from `signoff sim` runs of single benches made while the present design was closed,
named in the last column. "Extracted" means INT1 from its extracted layout (capacitance only)
with every other block on the transistor schematic; "schematic" means every block on the
schematic (kit models, junction areas and estimated wire loads). No figure comes from the model,
which is not built yet. Rows marked "clean-clone CI run" come from .ci/run on a clean clone of an
earlier commit of this design, whose loop benches and circuits are the present ones; that run
ended its spec check OPEN (19 of 35 items passed and the other 16 are in signoff/pending, after
3,655 s of wall time) and was then stopped in its faults check, because its planted INT1 fault no
longer reached the drawn INT1 (doc/failures.rst). The CI run of `signoff run` repeats every row at every corner
and sample and prints its own table. The open items are in signoff/pending.

| row | limit | figure | run |
| --- | --- | --- | --- |
| INT1 DC current gain | at least 26 dB | 29.4 to 30.8 dB | int1, 3 corners x 30 samples, extracted, clean-clone CI run |
| INT1 least input conductance, ±1 V, common mode held and free | above 0 | 0.16 uS | int1, 3 corners x 30 samples, extracted, clean-clone CI run (5 mV steps) |
| INT2 DC current gain | at least 20 dB | 22.8 to 23.5 dB | int2, three corners, clean-clone CI run |
| INT2 least input conductance, ±1 V | above 0 | 0.23 uS | int2, 3 corners x 30 samples, clean-clone CI run (5 mV steps) |
| INT1 / INT2 pole | at most 2.55 / 20 kHz | 1.14 to 1.44 / 9.2 to 13.0 kHz | int1 (extracted), int2, three corners, clean-clone CI run |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.87 / +0.69% FS worst | loop_dc, three corners, extracted, clean-clone CI run |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -1.18 / +0.67% FS worst | loop_abs, three corners, extracted, clean-clone CI run |
| full scale in the running loop | 1.25 to 3.2 uA | 1.52 to 2.72 uA | loop_dc, three corners, extracted, clean-clone CI run |
| zero-input mean, 20 mismatch samples | within ±5% FS | -1.67 to +1.00% FS | loop_zero, tt, extracted, clean-clone CI run |
| comparator delay, rise / fall | at most 60 ns | 36.9 / 41.1 ns worst | comparator, three corners, clean-clone CI run |
| bias start-up t90 | at most 20 us | 12.2 to 18.0 us | bias_startup, 3 corners x 2 temperatures x 3 supplies, clean-clone CI run |
| total power | at most 120 uW | 86.5 uW | loop_zero, tt, extracted, clean-clone CI run |
| tone level | -6.2 to -5.8 dBFS | -6.03 dBFS | loop_tone, tt, extracted, run tone_E |
| SNDR at -6 dBFS, 2^12 points | at least 56 dB | 61.7 dB, HD2 at -77.4 dBFS | loop_tone, tt, extracted, run tone_E |
| recovery after ±2 FS, 100 us | at most 128 periods | 67 / 59 at ss_cold, 32 / 23 at ff_hot | loop_overload, ss_cold and ff_hot, extracted, run corners_E |
| mean after the overload | within ±2% FS | -0.75 / +0.82% FS at ss_cold, -0.72 / +0.72% FS at ff_hot | loop_overload, ss_cold and ff_hot, extracted, run corners_E |

doc/spectrum_tt.png is the spectrum of run tone_E. The flat in-band floor near -55 dBFS a bin of
earlier runs was the benches': ngspice flipped the flip-flop's slave between clock edges, and the
charge tolerance and trtol of benches/loop_steps.spice mend it (doc/failures.rst,
doc/convergence.rst). Runs tone_E and corners_E are `signoff sim` runs of the present benches and
circuits at tt and at ss_cold and ff_hot.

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
costs 0.55 to 0.65 s of one core at tt on a tone with five to eight runs on the machine, and
0.83 s at zero input with one other run (447 time points a period). loop_dc and loop_abs run 100
settling and 256 recorded periods, loop_zero 100 + 128, averaged with a triangular window: their
means lie within 0.055% FS of the plan's 300 + 1,024 (doc/convergence.rst). loop_tone runs
128 + 300 + 4,096 periods and took 49 minutes of wall time in run tone_E. The 2^14-period record
(`make tone-long`) is too long for CI and has no recorded result on the present circuit.

The earlier design's clean-clone CI run on the 8-core machine took 3,655 s of wall time in its spec
check. The whole signoff run of the present design is estimated at 3.5 to 4 CPU-hours, over the 3
that a 2-core machine allows (ci_time in signoff/pending). .ci/run prints the wall time as "CI:
signoff wall time" and the CPU time of its children after it.
