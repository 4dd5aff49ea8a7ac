* loop_tone_long: whole modulator on transistors, -6 dBFS coherent tone over 2^14 periods

* RECORD
* Bin 29 (2.27 kHz) is prime, and its third harmonic (6.80 kHz) lies in the band.
.param record_periods=16384 tone_bin=29

.include loop_tone_body.spice

.end
