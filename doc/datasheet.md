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

Full scale is DAC1's current, 2 uA by design (2.10 uA at tt in the running loop, CI run of
ca3678e), so the ±1 uA sensor range is about -6 dBFS. The bitstream mean in ±1 coding equals the
input current over full scale. Full scale follows the constant-gm reference: 1.57 uA at ss_cold
and 2.92 uA at ff_hot in the same run, so ±1 uA stays within 0.64 FS.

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
| supply ramp | 0 V to vdd in 10 us, from a discharged chip and after a power-off of 1 us or 10 us at 0 V: bias at 90% within 20 us (ramps of 100 ns and 1 ms tried in scratch runs; a dip that stops above 0 V is not covered, doc/failures.rst) |
| clock | 1.28 MHz |

## Results

Every figure below comes from .ci/run on a clean clone of commit ca3678e with an empty HOME, on
an 8-core machine. hip_mirror ended SIGNOFF OPEN, with 45 of its 46 rows met and its 5 planted
faults caught; the one miss, the input-referred total against the plan's 300 pA design target,
stands in Open items. integrator1, integrator2 and comparator each ended SIGNOFF PASS (DRC, LVS,
extraction, their rows, a planted layout fault caught). In every simulation INT1, INT2 and the
comparator are their extracted layouts (capacitance only), and the bias reference, the DACs and
the kit cells their schematics with junction areas and estimated wire loads; "transistors" means
the whole modulator so built. Ranges run over the corners, and over 30 mismatch samples a corner
where the row has samples (20 at tt for the offset).

| row | limit | figure | corners | source |
| --- | --- | --- | --- | --- |
| SNDR in 10 kHz at -6 dBFS on loop_tone's record (2^12 points, bin 7) | at least 56 dB | 65.2 dB at -6.02 dBFS | tt | transistors, seeded input noise from .noise |
| SNDR in 10 kHz at -6 dBFS, 2^14 points, INT1 and DAC1 noise | at least 56 dB (stretch 66) | 65.0, 64.9, 64.6 dB | tt, ss_cold, ff_hot | model, noise from .noise |
| SNDR on loop_tone's record, its seeded input noise | none | 65.2, 63.2, 63.5 dB (65.5, 64.4, 63.1 dB without noise) | tt, ss_cold, ff_hot | model |
| tone level | -6.2 to -5.8 dBFS | -6.02 dBFS | tt | transistors |
| INT1's input noise in 10 kHz, ngspice's integral | none | 251, 220, 290 pA | tt, ss_cold, ff_hot | INT1 extracted, .noise |
| DAC1 group current noise, 10 kHz / to fs/2 | none | 515 / 1,121, 443 / 930, 612 / 1,374 pA | tt, ss_cold, ff_hot | schematic, .noise |
| DAC1's share at -6 dBFS | below INT1's own | 167, 147, 200 pA (ratio 0.66 to 0.69) | tt, ss_cold, ff_hot | model, .noise |
| input-referred total, INT1 and DAC1 | 300 pA (design target) | 301.3, 264.3, 352.6 pA | tt, ss_cold, ff_hot | model and int1 bench, .noise |
| INT1 DC current gain | at least 26 dB | 28.72 to 34.69 dB | 3 x 30 samples | INT1 extracted |
| INT1 least input conductance, ±1 V | above 0 | 0.103 uS | 3 x 30 samples | INT1 extracted |
| INT1 common-mode step overshoot | at most 20% | 0.5 to 10.7% | 3 x 30 samples | INT1 extracted |
| INT2 DC current gain | at least 20 dB | 22.28 to 23.17 dB | 3 corners | INT2 extracted, driven through INT1 |
| INT2 least input conductance, ±1 V | above 0 | 0.218 uS | 3 x 30 samples | INT2 extracted |
| INT1 / INT2 pole | at most 2.55 / 20 kHz | 742 to 944 Hz / 9.64 to 11.80 kHz | 3 corners | extracted |
| bitstream error at +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | 3 corners | transistors |
| applied level of the DC rows | 0.495 to 0.505 FS | 0.5000 FS | 3 corners | transistors |
| bitstream error at a fixed +1 / -1 uA | within ±2% FS | -0.42 / +0.49% FS worst | 3 corners | transistors |
| full scale in the running loop | 1.25 to 3.2 uA | 1.571 to 2.919 uA | 3 corners | transistors |
| zero-input mean before trim | within ±5% FS | -1.30 to +1.26% FS | tt x 20 samples | transistors |
| total power | at most 120 uW (stretch 60) | 96.1 uW | tt | transistors |
| comparator delay, rise / fall, 50 nA overdrive | at most 60 ns (plan's target 40) | 38.4 / 39.7 ns worst | ss_cold | comparator extracted |
| bias start-up t90 from 0 V | at most 20 us | 12.7 to 18.8 us | 3 corners x 2 temperatures x 3 supplies | transistors |
| bias start-up t90 after 1 us and 10 us at 0 V, the slower | at most 20 us | 11.0 to 18.9 us | 3 corners x 2 temperatures x 3 supplies | transistors |
| model less transistors, -0.5 / 0 / +0.5 FS | within ±1% FS | -0.17 to 0.00% FS | 3 corners | model and transistors |
| recovery after +2 / -2 FS for 100 us | at most 128 periods | 79 / 76 periods worst | 3 corners | transistors |
| mean after the overload, +0.5 / -0.5 FS | within ±2% FS | -0.34 / +0.42% FS worst | 3 corners | transistors |
| integrators' node range in the overload | none | 0.113 to 1.440 V | 3 corners | transistors |
| DAC1 / DAC2 group against its units | within ±0.5% | +0.037 / +0.029% worst | 3 corners | schematic |
| DAC off path, output anywhere from ground to vdd | at most 1 nA | 6.4 pA worst | 3 corners | schematic |
| DAC off-path charge after an edge, at rest, 0.109 V and 1.44 V | at most 0.04% FS | 0.00024% FS worst | 3 corners | schematic |
| flip-flop Q edges off the clock edge | 0 | 0 | 3 corners | kit cell, loop time steps |
| integrator signs | +1 | +1 | tt | extracted |
| decimator words off the reference | 0 | 0 | none | RTL in Icarus, model stimulus |
| decimator outputs unknown after reset | 0 | 0 | none | RTL in Icarus |
| decimator route violations | 0 | 0 | none | stock OpenROAD flow, sky130hd |
| decimator setup / hold slack, slow corner, 5% derate | at least 0 ns | 760.0 / 0.64 ns | ss_n40C_1v60 | OpenROAD flow |
| decimator setup / hold slack, fast corner, 5% derate | at least 0 ns | 773.9 / 0.14 ns | ff_n40C_1v95 | OpenROAD flow |

In the drawn blocks' own configurations of the same run, INT1's gain reads 28.73 to 34.69 dB and
its least input conductance 0.103 uS over 3 corners x 30 samples, INT2's gain 22.28 to 23.17 dB
at the 3 corners and its least input conductance 0.209 uS over 3 x 30, and the comparator's
delay 35.6 / 36.9 ns at ss_cold (INT2 from its schematic there). The comparator's trip current,
a design target, reads +5.6, +41.5 and -46.8 nA at tt, ss_cold and ff_hot (Open items).

The bias reference is placed before the integrators in the benches' netlists, so the start-up
devices added since 5136e15 shift the seeded mismatch draws of every device after it, and each
sample is another draw than there (INT1's gain read 30.80 to 34.85 dB in the CI run of 5136e15,
and the zero-input mean -0.69 to +0.95% FS).

The transistor SNDR is one trajectory with one seeded noise draw, and the model reads 65.2 dB on
the same record and draw; records of one circuit vary by about 1.6 dB with the trajectory alone
(doc/convergence.rst). The CI run of b1df15b, before the comparator's first inverter was doubled
and its last inverter lightened, read 64.3 dB on transistors, 62.9 dB on the model's same record,
and a model SNDR of 64.5, 64.4 and 65.1 dB on 2^14 points. The CI run of 64d09be, before DAC1's
gate filter, the reference's larger mirrors, loop_tone's seeded noise and the drawn INT2 and
comparator, read 61.6 dB on a noiseless record, and a model SNDR of 65.1, 64.6 and 64.6 dB with INT1's noise alone; that of 4367040,
before INT1's stacks and the DAC's off-path switch, read 65.5 dB and 62.7, 63.0 and 63.3 dB.

The model's DC transfer over ±1 uA and its SNDR against input level (peak 63.6 to 65.1 dB at
-5 dBFS, dynamic range at least 60 to 75 dB on a 5 dB grid) are in doc/model.rst, from
`make model-sweep`, with the DC transfer on transistors from `make dc-transfer` (largest error
0.50, 0.59 and 0.37% FS at tt, ss_cold and ff_hot over ±1 uA).

![Spectrum at tt](spectrum_tt.png)

![SNDR against input level, model](model_sndr_level.png)

![DC transfer error, transistors](dc_transfer.png)

## Power by block

Supply power of the running loop at zero input, tt, 1.8 V, 27 C (bench power_split, `make
power` on commit ca3678e, 128 periods after 50 of settling; the modulator's own netlist with each
block's vdd on a sense source, INT1, INT2 and the comparator extracted). The DACs' steered
currents come through the integrators' PMOS sources, so they count in INT1 and INT2; the DAC
switches draw nothing from vdd.

| block | power |
| --- | --- |
| bias reference | 7.6 uW |
| INT1 | 31.7 uW |
| INT2 | 41.2 uW |
| comparator | 15.1 uW |
| DAC1 and DAC2 switches | 0 uW |
| flip-flop, clock buffer, inverter and output buffer | 0.41 uW |
| total | 96.1 uW |

The total equals, within 0.02%, the power row's 96.08 uW from loop_zero at tt (CI run of
ca3678e, 32 + 96 periods). The reference's start-up pull-up is off once its timer has ended.
The comparator's 15.1 uW is 8.4 uA, above the
plan's 8 uA allocation: its first inverter is two units, for the delay (doc/failures.rst).

## Noise

ngspice's devices make no noise in a transient, so no transistor run carries noise. The noise
figures are estimates from .noise: the int1 bench's input-referred noise of INT1 with DAC1 on its
input and INT2, DAC2 and the comparator as its load, so INT2's input devices and DAC2 enter
referred through INT1. In 10 kHz ngspice's integrated input noise (int1.inoise_pa) reads 251,
220 and 290 pA at tt, ss_cold and ff_hot in the CI run of ca3678e, within the plan's 300 pA
budget for INT1 alone. Over 30 mismatch
samples a corner it reaches 318, 300 and 339 pA (signoff run of signoff/integrator1.toml on
commit 341529a, INT1 extracted); the budget is held at the corners' nominal devices. The
stacks of four devices on INT1's diodes, cross pair, output mirror and reference diode cut the
flicker noise that set the earlier 353 to 400 pA. ngspice's figure runs 8 to 9% above the same
spectrum integrated point by point over 1 Hz to 10 kHz, as the model bench does (231, 201 and
268 pA in the same run); the difference lies in ngspice's own integration and was not traced
further, so the larger figure is the one held to the budget.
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
| comparator | 24.54 x 7.05 um | ![comparator](comparator_layout.png) |

## Curves

- doc/spectrum_tt.png: the transistor spectrum at tt, loop_tone with its seeded input noise
  (INT1, INT2 and the comparator extracted, other blocks schematic), CI run of ca3678e (65.2 dB),
  drawn from that run's spectrum.csv by scripts/tone_report.py; the CI run of 5136e15 drew the
  same file byte for byte.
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

- input_noise_total: INT1's input noise and DAC1's share at -6 dBFS come to 301.3, 264.3 and
  352.6 pA at tt, ss_cold and ff_hot (CI run of ca3678e) against the plan's 300 pA budget, after
  three recorded attempts on the reference.
- trip_current: the comparator's trip current is +5.6, +41.5 and -46.8 nA at tt, ss_cold and
  ff_hot (CI run of ca3678e) against the plan's 10 nA target, from INT2's uncascoded output
  PMOS.
- loop_convergence: the transistor tone's SNDR against a tighter time-step setting is
  undecided within 1 dB, because one record varies by 1.6 dB with its trajectory.
- ci_time: CI's 30-minute aim is missed: the signoff run of 5136e15 took 3,238 s of wall time,
  most of it loop_tone's 2,918 s, and that of ca3678e, on a machine of this kind 1.2 to 1.4 times
  slower in a loop period, 4,483 s, with loop_tone's 4,030 s. On a machine of this kind 2.5 times
  slower in a loop period, the one that built b457d3f, loop_tone alone ran about 100 minutes. No
  cheaper time-step setting tried keeps the kit flip-flop whole and the DC means in place
  (doc/convergence.rst).

No limit of the specification is missed in a completed run. The others are design targets of
the plan, the convergence test of the tone, and CI's time.
