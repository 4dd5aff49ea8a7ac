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

Figures from the CI run of `signoff run` on a clean clone (CI_RUN), with INT1 simulated from its
extracted layout (capacitance only) and every other block on the transistor schematic (kit
models, junction areas and estimated wire loads). No figure comes from the model, which is not
built yet. The open items are in signoff/pending.

RESULTS_TABLE

doc/spectrum_tt.png is the spectrum of loop_tone in that CI run. Its in-band floor is flat, not
shaped, and its cause is still open (doc/failures.rst, doc/convergence.rst).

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
runs the 2^14-period tone record on transistors, which is too long for CI.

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
blocks as cells (INT1 with its layout), the project's own rows and a planted fault.
signoff/integrator1.toml, of kind analog, holds the drawn INT1 alone: DRC, LVS, extraction, the
int1 bench on the extracted netlist at every corner and sample, and a planted layout fault. The
benches are plain ngspice decks in benches/. The loop benches share benches/loop_stimulus.spice,
whose bench-only breakpoints and flip-flop node capacitance are described in doc/convergence.rst,
and scripts/bitstream.py for the windowed mean, the running mean and the spectrum.

## CPU time

With both clock edges resolved, one clock period of the whole loop costs about 0.15 s of one core
at tt on a lightly loaded machine and 0.3 to 0.5 s with every core busy (doc/convergence.rst).
The DC and zero-input benches run 300 settling periods and 1,024 recorded periods, averaged with a
triangular window, and loop_tone runs 128 + 300 + 4,096 periods. The 2^14-period record
(`make tone-long`) is too long for CI and has no recorded result on the present circuit.

CI_CPU
