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

Figures from the CI run of `signoff run signoff/hip_mirror.toml` on the transistor schematic
(kit models, junction areas and estimated wire loads), not from an extracted layout or a model.
No block is drawn yet, and the real-number model is not built yet. The open items are in
signoff/pending.

| row | limit | figure | where |
| --- | --- | --- | --- |
| INT1 DC current gain | at least 26 dB | 29.6 to 31.4 dB | int1, 3 corners x 30 samples |
| INT1 least input conductance | above 0 | 0.38 uS | int1, 3 corners x 30 samples |
| INT2 DC current gain | at least 20 dB | 22.6 to 23.5 dB | int2, three corners |
| INT2 least input conductance | above 0 | 0.40 uS | int2, 3 corners x 30 samples |
| INT1 / INT2 pole | at most 2.55 / 20 kHz | 1.18 to 1.46 / 8.8 to 13.1 kHz | int1, int2, three corners |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.67 / +0.77% FS worst | loop_dc, three corners |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -1.06 / +0.92% FS worst | loop_abs, three corners |
| full scale in the running loop | 1.25 to 3.2 uA | 1.52 to 2.72 uA | loop_dc, three corners |
| zero-input mean, 20 mismatch samples | within ±5% FS | not met: sample 6 unreadable, 19 others -4.22 to +0.84% FS | loop_zero, tt |
| comparator delay, rise / fall | at most 60 ns | 36.7 / 41.3 ns worst | comparator, three corners |
| bias start-up t90 | at most 20 us | 11.9 to 17.7 us | bias_startup, 3 corners x 2 temperatures x 3 supplies |
| total power | at most 120 uW | 74.3 uW | loop_zero, tt |
| SNDR at -6 dBFS, 2^12 points | at least 56 dB | 45.1 dB, not met | loop_tone, tt |

doc/spectrum_tt.png is the spectrum of loop_tone in that CI run. An earlier run at tt, before
the bitstream was read a quarter period from the clock edges, gave 50.9 dB with a shaped floor
and a second harmonic at -60 dBFS. The spread between runs comes from the flip-flop's late
decisions described in doc/failures.rst.

The CI run's own figures, every corner and mismatch sample, land in
build/signoff/hip_mirror/spec/table.md.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first runs the modulator at
the typical corner and writes its spectrum to doc/spectrum_tt.png. The second runs the tests.

```
make tone
make test
```

`make signoff` runs `signoff run` on every configuration in signoff/, as CI does. `make tone-long`
runs the 2^14-period tone record on transistors, which is too long for CI.

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items in signoff/pending, which CI prints.
- ngspice with the SKY130 kit under $PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt). All four are served by the
  package registry as named.

## Sign-off

signoff/hip_mirror.limits.toml is a copy of the locked limits and is never edited.
signoff/hip_mirror.toml includes it and adds the benches, the leaf blocks as cells, the project's
own rows and a planted fault. The benches are plain ngspice decks in benches/, and the bitstream
benches share scripts/bitstream.py for the windowed mean and the spectrum.

## CPU time

One clock period of the whole loop costs about 0.08 s of one core at tt (a 200-period run of
loop_tone, schematic). loop_tone therefore runs 300 settling periods and 2^12 recorded periods
(about 6 minutes), and the 2^14-period record (about 22 minutes) is the make target
`make tone-long`, whose result is not recorded yet. The DC and zero-input benches run 300 settling
periods and 1,024 recorded periods, averaged with a triangular window.

The whole `signoff run` took 1,084 s of wall time in the last CI run on a clean clone, on an
8-core machine of this kind. The CPU time was not measured; estimated from the cost per period
and the benches' run counts, the whole run is about 1.6 CPU-hours, within the 3 CPU-hours that a
2-core machine allows in 120 minutes.
.ci/run prints the wall time of each run as "CI: signoff wall time".
