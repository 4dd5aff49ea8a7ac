Model and datasheet curves
==========================

The real-number model (model/hip_mirror.sv) runs the whole loop in Icarus at one corner. Each
integrator is two poles and two zeros fitted to its own .ac, the DAC levels and the loop delay
come from the dac and flip-flop benches, the comparator from its trip current and delay, and
INT1's input noise from its .noise as a seeded sequence of one value a clock period. DAC1's
current carries its shared gate line's noise whichever way it is steered, so the dac bench's
.noise of the eight-unit group (every unit one way, 1 Hz to 100 MHz) becomes a second seeded
sequence (seed 20261225) added to DAC1's level. Each of its values is the current's mean over a
clock period, so the spectrum folds down from every multiple of fs, weighted by sinc^2. The
model bench counts DAC1's share of the input noise at -6 dBFS on its own tone record: the level
noise times the bits, as the SNDR counts noise, with the mean power of eight draws. The command
benches that fit it (model, model_agree, model_sweep) characterise the blocks through signoff's
netlists, so INT1, INT2 and the comparator are their extracted layouts and every other block its
schematic.

The model bench also runs loop_tone's own record (2^12 points, bin 7, 100 settling periods) with
loop_tone's seeded input noise, the draw that scripts/tone_noise.py writes for the transistors,
and with no DAC noise, since the transistors carry none; it prints that SNDR
(tone_record_sndr_db) and the same record without noise (tone_record_quiet_sndr_db).
scripts/tone_noise.py holds INT1's input-referred density at tt at half-decade points, typed in
from the int1 deck's .noise in the model bench at tt (signoff sim on commit 534b3ed, INT1
extracted and the other blocks schematic, 224 pA in 10 kHz integrated point by point).

SNDR against input level
------------------------

``make model-sweep`` runs bench model_sweep at tt, ss_cold and ff_hot into build/model_sweep.
At each corner it fits the model, then applies a tone in bin 29 of 2^14 points (2.27 kHz) at
-80 to 0 dBFS in 5 dB steps, each after 512 settling periods, and reads the SNDR in 10 kHz from
a Blackman FFT of the last 2^14 bits. A level is left unmeasured when its largest in-band bin
lies more than one bin from the tone, or the tone's centre more than 0.05 bin off bin 29.

.. image:: model_sndr_level.png

doc/model_sndr_level.png is from the model, run build/model_sweep of 2026-12-24 on commit
e194a5c, fitted at each corner with INT1 extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - full scale
     - peak SNDR
     - at
     - lowest level with SNDR above 0 dB
     - dynamic range
   * - tt
     - 1.995 uA
     - 64.2 dB
     - -5 dBFS
     - -70 dBFS (6.5 dB)
     - at least 70 dB
   * - ss_cold
     - 1.525 uA
     - 63.6 dB
     - -5 dBFS
     - -75 dBFS (1.6 dB)
     - at least 75 dB
   * - ff_hot
     - 2.723 uA
     - 65.1 dB
     - -5 dBFS
     - -60 dBFS (4.0 dB)
     - at least 60 dB

At 0 dBFS the loop overloads and the SNDR falls to 42.2 to 43.1 dB at every corner.

We quote the dynamic range as the lowest level of the unbroken run down from the peak whose SNDR
is above 0 dB, with an unmeasured level counted as below 0 dB. It is therefore a lower bound on a
5 dB grid. The low-level points scatter by up to 5.5 dB from one level to the next (17.8 dB at
-55 dBFS and 17.3 dB at -50 dBFS at tt, 10.6 dB at -60 dBFS and 8.5 dB at -55 dBFS at ss_cold).
We have not separated the cause, and idle tones of the second-order loop at small inputs are the
likely one. The model before INT1's stacks and the DAC's off-path switch (run of commit 64f55e0)
gave a peak of 62.8, 63.3 and 63.9 dB and a dynamic range of at least 65, 60 and 55 dB.

``python3 scripts/plot_datasheet.py model-sweep build/model_sweep doc/model_sndr_level.png``
prints these figures for each corner.

DC transfer
-----------

The model
~~~~~~~~~

model_sweep also runs 21 DC inputs from -1.0 to +1.0 uA in 0.1 uA steps, each with 512 settling
and 4,096 averaged periods (triangular window). The error is the bitstream mean less the input
over the model's full scale. It is zero at zero input and grows linearly with the input, a gain
error of -0.75, -0.74 and -0.76% at tt, ss_cold and ff_hot, with offsets under 0.004% FS. The
largest errors over ±1 uA, from dc_transfer.csv of the same run, are:

.. list-table::
   :header-rows: 1

   * - corner
     - largest error
     - at
   * - tt
     - -0.38% FS
     - +1 uA
   * - ss_cold
     - +0.49% FS
     - -1 uA
   * - ff_hot
     - -0.28% FS
     - +1 uA

The error in % FS is largest at ss_cold because ±1 uA is the largest fraction of its full
scale there (0.66 FS).

On transistors
~~~~~~~~~~~~~~

benches/loop_transfer.spice (bench loop_transfer) runs the whole modulator on transistors. It
reads full scale at zero input in the running loop (64 settling and 64 averaged periods), then
steps the sensor current through -1.0 to +1.0 uA in 0.25 uA steps in one transient, each level
with 100 settling and 128 averaged periods, as loop_dc. Each level's error is its bitstream mean
less the input over DAC1's current averaged over the same record. The post (``plot_datasheet.py
transfer-post``) prints every level's error and the largest magnitude, and writes transfer.csv
into the run folder. ``make dc-transfer`` runs it at tt, ss_cold and ff_hot into
build/dc_transfer, about 20 minutes of one core a corner.

.. image:: dc_transfer.png

doc/dc_transfer.png is from transistors, INT1 extracted and the other blocks schematic, run
build/dc_transfer of 2026-12-24 (signoff sim of loop_transfer on commit 0a5fe52).

.. list-table::
   :header-rows: 1

   * - corner
     - full scale at zero input
     - error at -1 uA
     - error at +1 uA
     - gain error
   * - tt
     - 1.996 uA
     - +0.50% FS
     - -0.33% FS
     - -0.80%
   * - ss_cold
     - 1.525 uA
     - +0.55% FS
     - -0.38% FS
     - -0.76%
   * - ff_hot
     - 2.723 uA
     - +0.37% FS
     - -0.20% FS
     - -0.77%

The largest magnitudes are 0.50, 0.59 (at -0.75 uA) and 0.37% FS, within the ±2% FS of rows
sensor_positive and sensor_negative. As in the model, the error is mostly a gain error, with
offsets of 0.08 to 0.13% FS from a straight-line fit and residuals under 0.09% FS, and the gain
error is within 0.05 points of the model's. Each level's full scale stays within 0.01% of the
zero-input figure. With the earlier DAC, whose off path fed current back into INT1's nodes, the
same bench gave a gain error of -1.45 to -1.49% and full scale that moved by up to 0.33% between
levels (commit 64f55e0). Means of records this long lay within 0.055% FS of the plan's
300 + 1,024 periods at ±0.5 FS in the records of doc/convergence.rst, but one 128-period record
of the present circuit at ss_cold read -48.5% FS at -0.5 FS where 1,024-period records read
-49.5% (doc/failures.rst).

Decimator response
------------------

The sinc3 decimator (rtl/sinc3_decimator.sv) divides the 1.28 MHz bitstream by 32, so its
magnitude response is

.. math::

   |H(f)| = \left| \frac{\sin(32 \pi f / f_s)}{32 \sin(\pi f / f_s)} \right|^3,
   \qquad f_s = 1.28\ \mathrm{MHz}.

.. image:: decimator_response.png

The droop at the 10 kHz band edge is 2.73 dB. The first null is at the 40 kS/s output rate, and
the 30 to 40 kHz that folds into the band is attenuated by at least 31.3 dB. The curve is also
computed from the impulse response that the decimator bench checks every RTL word against in
Icarus (three boxes of 32, 94 taps summing to 32,768, each word ending on the last bit of its
block with no latency), and the two agree within 1e-11 dB. No separate impulse run of the RTL
was made for this figure. ``python3 scripts/plot_datasheet.py decimator
doc/decimator_response.png`` draws it and fails if the two disagree by more than 1e-6 dB.

Spectrum at tt
--------------

.. image:: spectrum_tt.png

doc/spectrum_tt.png is the loop_tone spectrum at tt from the CI run of .ci/run on a clean clone
of commit 64d09be. INT1 is simulated from its extracted layout and every other block from its
schematic. The record is 4,096 periods after 100 settling, with the tone in bin 7 (2.19 kHz)
applied at -6.02 dBFS of the record's full scale. The SNDR in 10 kHz is 61.6 dB, and the seven
bins about the second and third harmonics sum to -74.2 and -75.4 dBFS, noise included. It was
drawn by scripts/plot_spectrum.py from the clone's
build/signoff/hip_mirror/spec/loop_tone/tt/spectrum.csv, with the title shown. Note that
``make tone`` writes doc/spectrum_tt.png from its own run.

Redrawing
---------

``make datasheet-plots`` redraws doc/model_sndr_level.png, doc/dc_transfer.png and
doc/decimator_response.png from build/model_sweep and build/dc_transfer without simulating, and
fails if a corner's table is missing or malformed. ``make model-sweep`` and ``make dc-transfer``
make those runs, and neither is in CI.
