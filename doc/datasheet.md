# hip-mirror datasheet

hip-mirror is a second-order, fully current-mode continuous-time sigma-delta modulator for
SKY130. It digitizes a ±1 uA sensor current over a 10 kHz band at a 1.28 MHz clock (OSR 64)
and is meant for the electrochemical and photodiode channels of a wearable medical chip. A sinc3
decimator by 32 in logic turns the 1-bit stream into 16-bit words at 40 kS/s.

Each integrator is a current mirror with gate capacitance. A cross-coupled pair on its input
nodes cancels most of the diode conductance, which lowers the pole and raises the DC current
gain while the input conductance stays positive at every corner and mismatch sample.

```
 iin_p (5 pF)  iin_n (5 pF)                                     clk 1.28 MHz
   |             |                                                   |
   v             v     y1 (diff)              y2 (single)            v
 [INT1 p|n] --------------------> [INT2 p|n] ------------> [COMP] --> [DFF] --> dout --> [SINC3 /32] --> data_out, valid
   ^   \__ DAC1, 8 units             ^   \__ DAC2, 3 units, crossed           |
   +---------------------------------+----------- bit, bit_b -----------------+
 [BIAS] beta multiplier with start-up feeds every block
```

Full scale is DAC1's current, 2 uA at typical, so the ±1 uA sensor range is -6 dBFS. The
bitstream mean in ±1 coding equals the input current over full scale. Full scale follows the
constant-gm reference: 1.52 uA at ss_cold and 2.72 uA at ff_hot, so ±1 uA stays within 0.66 FS.

## Pins

Modulator (circuits/modulator.spice):

| pin | direction | level and use |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | 0 V |
| iin_p | analog input | sensor current, ±1 uA into the node, which sits near 0.86 to 0.95 V; the sensor's 5 pF shunt is part of the design load |
| iin_n | analog input | reference side; give it the same 5 pF as iin_p, and no current |
| clk | digital input | 1.28 MHz, 0 to vdd; the bit is decided at the rising edge |
| dout | digital output | bitstream, 1 follows a positive input; changes about 1 ns after the rising edge |

Decimator (rtl/sinc3_decimator.sv), clocked by the same clk:

| pin | direction | use |
| --- | --- | --- |
| clk | input | 1.28 MHz |
| rst_n | input | asynchronous reset, active low; release it synchronously to clk |
| bit_in | input | the modulator's dout |
| data_out[15:0] | output | two's complement at 40 kS/s; +32768 saturates to +32767 |
| valid | output | high for one clk cycle with each new word |

## Operating range

| quantity | range |
| --- | --- |
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| process | tt, ss (with high res and cap) and ff (with low res and cap) corners of the kit |
| input | ±1 uA, -6 dBFS at typical; recovers from ±2 FS held for 100 us |
| clock | 1.28 MHz |

## Results

The design has changed since the last completed CI run: the DAC's off-path short is a PMOS,
DAC1's gate line is filtered and the reference's devices are larger, loop_tone carries a seeded
input noise, and INT2 and the comparator are drawn and simulated extracted. No CI run of the
present design has completed (README, CPU time). Its figures from signoff sim runs of single
benches on commits b457d3f and 833d8e3 (the same circuits), INT1, INT2 and the comparator
extracted:

| row | limit | figure | corners | source |
| --- | --- | --- | --- | --- |
| SNDR at -6 dBFS, 2^14 points, INT1 and DAC1 noise | at least 56 dB (stretch 66) | 64.5, 64.4, 65.1 dB | tt, ss_cold, ff_hot | model, noise from .noise |
| SNDR on loop_tone's record (2^12 points, bin 7), its seeded input noise | none | 62.9, 65.2, 63.6 dB (65.9, 67.9, 63.9 dB without noise) | tt, ss_cold, ff_hot | model |
| SNDR on loop_tone's record, transistors | at least 56 dB | 64.3 dB at -6.02 dBFS | tt | transistors, seeded noise from .noise |
| DAC1 group current noise, 10 kHz / to fs/2 | none | 515 / 1,124, 443 / 934, 612 / 1,377 pA | tt, ss_cold, ff_hot | schematic, .noise |
| DAC1's share at -6 dBFS | below INT1's own | 166, 149, 198 pA (ratio 0.72 to 0.74) | tt, ss_cold, ff_hot | model, .noise |
| input-referred total, INT1 and DAC1 | 300 pA (design target) | about 301, 266, 352 pA | tt, ss_cold, ff_hot | model and int1 bench, .noise |
| DAC off-path tail at rest, 0.109 V, 1.44 V | at most 0.04% FS | 0.00025% FS worst | 3 corners | schematic |
| DAC off path, output from ground to vdd | at most 1 nA | 6.4 pA worst | 3 corners | schematic |
| INT2 DC current gain | at least 20 dB | 22.28 to 23.17 dB | 3 corners | INT2 extracted |
| INT2 least input conductance | above 0 | 0.199 uS over 3 x 30 samples | 3 corners | INT2 extracted (signoff run of signoff/integrator2.toml on commit 0ba14a0, before the reference change) |
| comparator delay, rise / fall | at most 60 ns | 53.0 / 56.3 ns worst | ss_cold | comparator extracted |
| bias start-up t90 | at most 20 us | 18.7 us worst | 3 corners x 2 temperatures at 1.62 V | transistors |
| full scale, DAC1 | 1.25 to 3.2 uA | 1.57 to 2.92 uA | 3 corners | schematic, dac bench |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | 3 corners | transistors |
| applied level of the DC rows | 0.495 to 0.505 FS | 0.5000 FS | 3 corners | transistors |
| full scale in the running loop | 1.25 to 3.2 uA | 1.571 to 2.919 uA | 3 corners | transistors |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -0.42 / +0.44% FS worst | 3 corners | transistors |
| zero-input mean before trim | within ±5% FS | -0.69 to +0.95% FS | tt x 20 samples | transistors |
| total power | at most 120 uW (stretch 60) | 91.6 uW | tt | transistors |
| model less transistors, -0.5 / 0 / +0.5 FS | within ±1% FS | -0.17 to 0.00% FS | 3 corners | model and transistors |
| recovery after +2 / -2 FS for 100 us | at most 128 periods | 79 / 76 periods worst | 3 corners | transistors |
| mean after the overload, +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | 3 corners | transistors |
| integrators' node range in the overload | none | 0.113 to 1.440 V | 3 corners | transistors |

The loop rows of this table and the DAC tail come from signoff sim runs of single benches on
commit 833d8e3, and the transistor tone from a copy of loop_tone's deck on e0170cb (both the
circuits of b457d3f, INT1, INT2 and the comparator extracted). The runs were loop_tone at tt,
loop_dc, loop_abs, loop_overload, model_agree and the dac bench at three corners, and loop_zero's 20
mismatch samples at tt. The model's SNDR on loop_tone's record (62.9 dB) and the transistors'
(64.3 dB) share the record and the noise draw; records of one circuit vary by about 1.6 dB with
the trajectory alone (doc/convergence.rst).

The table after this one is the CI run of 64d09be, the last completed one, on the earlier design.

Every figure below comes from the CI run of .ci/run on a clean clone of commit 64d09be, in which
both sign-off configurations ended SIGNOFF PASS (hip_mirror: 42 of 42 rows, 5 of 5 planted
faults caught; integrator1: DRC, LVS, extraction and its rows). In every simulation INT1 is its
extracted layout (capacitance only) and every other block its schematic with junction areas and
estimated wire loads; "transistors" means the whole modulator so built. Ranges run over the
corners, and over 30 mismatch samples a corner where the row has samples (20 at tt for the
offset).

| row | limit | figure | corners | source |
| --- | --- | --- | --- | --- |
| SNDR in 10 kHz at -6 dBFS, 2^12 points | at least 56 dB | 61.6 dB | tt | transistors, noiseless |
| SNDR in 10 kHz at -6 dBFS, 2^14 points | at least 56 dB (stretch 66) | 65.1, 64.6, 64.6 dB | tt, ss_cold, ff_hot | model, noise from .noise |
| INT1 DC current gain | at least 26 dB | 28.69 to 34.62 dB | 3 x 30 samples | INT1 extracted |
| INT1 least input conductance, ±1 V | above 0 | 0.098 uS | 3 x 30 samples | INT1 extracted |
| INT1 common-mode step overshoot | at most 20% | 0.3 to 9.3% | 3 x 30 samples | INT1 extracted |
| INT2 DC current gain | at least 20 dB | 23.15 to 23.51 dB | 3 corners | schematic, driven through INT1 |
| INT2 least input conductance, ±1 V | above 0 | 0.189 uS | 3 x 30 samples | schematic |
| INT1 / INT2 pole | at most 2.55 / 20 kHz | 716 to 898 Hz / 9.21 to 11.87 kHz | 3 corners | extracted / schematic |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.32 / +1.49% FS worst | 3 corners | transistors |
| applied level of the DC rows | 0.495 to 0.505 FS | 0.5000 FS | 3 corners | transistors |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -0.38 / +0.55% FS worst | 3 corners | transistors |
| full scale in the running loop | 1.25 to 3.2 uA | 1.525 to 2.723 uA | 3 corners | transistors |
| zero-input mean before trim | within ±5% FS | -1.91 to +0.61% FS | tt x 20 samples | transistors |
| total power | at most 120 uW (stretch 60) | 86.9 uW | tt | transistors |
| comparator delay, rise / fall, 50 nA overdrive | at most 60 ns | 36.7 / 41.4 ns worst | 3 corners | schematic |
| bias start-up t90 | at most 20 us | 12.2 to 18.0 us | 3 corners x 2 temperatures x 3 supplies | transistors |
| model less transistors, -0.5 / 0 / +0.5 FS | within ±1% FS | -0.26 to -0.04% FS | 3 corners | model and transistors |
| tone level | -6.2 to -5.8 dBFS | -6.02 dBFS | tt | transistors |
| recovery after +2 / -2 FS for 100 us | at most 128 periods | 80 / 78 periods worst | 3 corners | transistors |
| mean after the overload, +0.5 / -0.5 FS | within ±2% FS | -0.33 / +0.48% FS worst | 3 corners | transistors |
| DAC1 / DAC2 group against its units | within ±0.5% | +0.037 / +0.029% worst | 3 corners | schematic |
| DAC off path, output anywhere from ground to vdd | at most 1 nA | 11 pA worst | 3 corners | schematic |
| flip-flop Q edges off the clock edge | 0 | 0 | 3 corners | kit cell, loop time steps |
| integrator signs | +1 | +1 | tt | extracted / schematic |
| decimator words off the reference | 0 | 0 | none | RTL in Icarus, model stimulus |
| decimator outputs unknown after reset | 0 | 0 | none | RTL in Icarus |
| decimator route violations | 0 | 0 | none | stock OpenROAD flow, sky130hd |
| decimator setup / hold slack, slow corner, 5% derate | at least 0 ns | 760.0 / 0.64 ns | ss_n40C_1v60 | OpenROAD flow |
| decimator setup / hold slack, fast corner, 5% derate | at least 0 ns | 773.9 / 0.14 ns | ff_n40C_1v95 | OpenROAD flow |

Before INT1's stacks and the DAC's off-path switch, the CI run of 4367040 read a model SNDR of
62.7, 63.0 and 63.3 dB and a transistor SNDR of 65.5 dB at tt. The transistor figure is one
noiseless trajectory, and records of the same circuit vary by about 1.6 dB with the trajectory
alone (doc/convergence.rst); a loop_tone run of the present circuits with INT1 from its schematic
(signoff sim on commit 25ca062, before KLU and the shorter settling) read 64.3 dB.

The model's DC transfer over ±1 uA and its SNDR against input level (peak 63.6 to 65.1 dB at
-5 dBFS, dynamic range at least 60 to 75 dB on a 5 dB grid) are in doc/model.rst, from
`make model-sweep`, with the DC transfer on transistors from `make dc-transfer` (largest error
0.50, 0.59 and 0.37% FS at tt, ss_cold and ff_hot over ±1 uA).

![Spectrum at tt](spectrum_tt.png)

![SNDR against input level, model](model_sndr_level.png)

![DC transfer error, transistors](dc_transfer.png)

## Power by block

Supply power of the running loop at zero input, tt, 1.8 V, 27 C (bench power_split, `make
power` on commit 0a5fe52, 128 periods after 50 of settling; the modulator's own netlist with each
block's vdd on a sense source). The DACs' steered currents come through the integrators' PMOS
sources, so they count in INT1 and INT2; the DAC switches draw nothing from vdd.

| block | power |
| --- | --- |
| bias reference | 7.2 uW |
| INT1 | 29.3 uW |
| INT2 | 39.1 uW |
| comparator | 11.0 uW |
| DAC1 and DAC2 switches | 0 uW |
| flip-flop, clock buffer, inverter and output buffer | 0.46 uW |
| total | 87.2 uW |

The total is within 0.3% of the power row's 86.9 uW from loop_zero in the CI run of 64d09be.

## Noise

ngspice's devices make no noise in a transient, so no transistor run carries noise. The noise
figures are estimates from .noise: the int1 bench's input-referred noise of INT1 with DAC1 on its
input and INT2, DAC2 and the comparator as its load, so INT2's input devices and DAC2 enter
referred through INT1. In 10 kHz ngspice's integrated input noise (int1.inoise_pa) reads 244, 216 and 280 pA at tt,
ss_cold and ff_hot in the CI run of 64d09be, within the plan's 300 pA budget. Over 30 mismatch
samples a corner it reaches 318, 300 and 339 pA (signoff run of signoff/integrator1.toml on
commit 341529a, INT1 extracted); the budget is held at the corners' nominal devices. The
stacks of four devices on INT1's diodes, cross pair, output mirror and reference diode cut the
flicker noise that set the earlier 353 to 400 pA. ngspice's figure runs 8 to 10% above the same
spectrum integrated point by point over 1 Hz to 10 kHz, as the model bench does (224, 197 and
259 pA in the same run); the difference lies in ngspice's
own integration and was not traced further, so the larger figure is the one held to the budget.
The model takes the same .noise spectrum at its corner and draws a sequence with a fixed
seed (20261224) whose spectrum follows it, flicker slope included, one value a clock period added
to the input current.

DAC1's eight units share one gate line, so the reference's noise moves full scale itself and
multiplies the bitstream: in the band it enters at the signal's level, and from near fs/2 it
folds down. The dac bench prints .noise of the group current with every unit one way
(dac1_noise_pa in 10 kHz, dac1_noise_half_fs_pa up to fs/2), and the model adds it to DAC1's
level as a second seeded sequence (seed 20261225), each value the current's mean over a period.
The model bench counts the DAC's share of the input noise at -6 dBFS on its tone record, as the
SNDR counts noise, and adds it in quadrature to INT1's own (the larger of ngspice's integral and
the spectrum's) for the input-referred total. The model's SNDR (row sndr) includes both.
Against the plan's 300 pA budget the total is a design target, missed at ff_hot (Open items).

loop_tone, on transistors, carries INT1's input-referred noise at tt as a seeded current into
iin_p (scripts/tone_noise.py, seed 20261226), an estimate from .noise, so its record does not
lock to the tone; it carries no DAC noise. The model bench runs the same record with the same
draw, and the two SNDRs stand side by side in Results.

## Decimator droop

The sinc3 decimator by 32 has a droop of 2.73 dB at the 10 kHz band edge. It is not corrected in
the decimator; the next stage must correct it. Its first null sits at 40 kHz, and the 30 to
40 kHz that folds into the band is attenuated by at least 31.3 dB.

![Decimator response](decimator_response.png)

## Layout

INT1, INT2 and the comparator are drawn in Magic from the kit's device generators, and every
bench simulates their extracted netlists (capacitance only). The bias reference and the DACs are
simulated from their schematics with estimated wire loads.

| block | size | picture |
| --- | --- | --- |
| INT1 | 311.6 x 316.3 um | ![INT1](integrator1_layout.png) |
| INT2 | 153.0 x 249.7 um | ![INT2](integrator2_layout.png) |
| comparator | 21.11 x 6.55 um | ![comparator](comparator_layout.png) |

## Curves

- doc/spectrum_tt.png: the transistor spectrum at tt, loop_tone (INT1 extracted, other blocks
  schematic), CI run of 64d09be (61.6 dB).
- doc/model_sndr_level.png: SNDR against input level from the model at tt, ss_cold and ff_hot
  (make model-sweep on commit e194a5c, doc/model.rst).
- doc/dc_transfer.png: DC transfer error against input on transistors at the three corners
  (make dc-transfer on commit 0a5fe52, doc/model.rst).
- doc/integrator1_layout.png, doc/integrator2_layout.png and doc/comparator_layout.png: the drawn
  blocks (doc/integrator1_layout.rst, doc/integrator2_layout.rst, doc/comparator_layout.rst).
- doc/decimator_response.png: the decimator's magnitude response.

Each is drawn by a committed script: scripts/plot_spectrum.py, scripts/plot_datasheet.py and
scripts/plot_layout.py.

## Open items

These stand in signoff/pending, as CI prints it:

- input_noise_total: INT1's input noise and DAC1's share at -6 dBFS come to about 301, 266 and
  352 pA at tt, ss_cold and ff_hot against the plan's 300 pA budget, after three recorded
  attempts on the reference.
- comparator_delay_target: the drawn comparator's delay at ss_cold, 53.0 / 56.3 ns, is over the
  plan's 40 ns design target and within the 60 ns rows.
- trip_current: the comparator's trip current is +4.8, +39.8 and -44.8 nA at tt, ss_cold and
  ff_hot against the plan's 10 nA target, from INT2's uncascoded output PMOS.
- loop_convergence: the transistor tone's SNDR against a tighter time-step setting is
  undecided within 1 dB, because one record varies by 1.6 dB with its trajectory.
- ci_time: CI's 30-minute aim is missed, and on the machine that built the present design a
  loop period costs about 2.5 times what it did, so loop_tone alone runs about 100 minutes and
  CI can't finish within its 120 there. No cheaper time-step setting tried keeps the kit
  flip-flop whole and the DC means in place (doc/convergence.rst).

No limit of the specification is missed in a completed run. The others are design targets of
the plan, the convergence test of the tone, and CI's time.
