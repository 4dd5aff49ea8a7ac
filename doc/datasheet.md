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

RESULTS_TABLE

## Power by block

POWER_TABLE

## Noise

ngspice's devices make no noise in a transient, so no transistor run carries noise. The noise
figures are estimates from .noise: the int1 bench's input-referred noise of INT1 with DAC1 on its
input and INT2, DAC2 and the comparator as its load, so INT2's input devices and DAC2 enter
referred through INT1. In 10 kHz it is NOISE_FIGURES, above the plan's 300 pA budget and
listed as input_noise in the open items; two thirds of it is flicker of INT1's diodes and cross
devices. The model takes the same .noise spectrum at its corner and draws a sequence with a fixed
seed (20261224) whose spectrum follows it, flicker slope included, one value a clock period added
to the input current. The model's SNDR (row sndr) therefore includes this noise estimate.

## Decimator droop

The sinc3 decimator by 32 has a droop of 2.73 dB at the 10 kHz band edge. It is not corrected in
the decimator; the next stage must correct it. Its first null sits at 40 kHz, and the 30 to
40 kHz that folds into the band is attenuated by at least 31.3 dB.

![Decimator response](decimator_response.png)

## Curves

- doc/spectrum_tt.png: the transistor spectrum at tt, loop_tone (INT1 extracted, other blocks
  schematic), SPECTRUM_RUN.
- doc/model_sndr_level.png: SNDR against input level from the model at tt, ss_cold and ff_hot
  (make model-sweep, doc/model.rst).
- doc/dc_transfer.png: DC transfer error against input on transistors at the three corners
  (make dc-transfer, doc/model.rst).
- doc/integrator1_layout.png: INT1's layout (doc/integrator1_layout.rst).
- doc/decimator_response.png: the decimator's magnitude response.

Each is drawn by a committed script: scripts/plot_spectrum.py, scripts/plot_datasheet.py and
layout/integrator1.tcl with its note.

## Open items

These stand in signoff/pending, as CI prints it:

OPEN_ITEMS
