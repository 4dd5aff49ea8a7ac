* loop_tone: whole modulator on transistors, -6 dBFS coherent tone over 2^12 periods

* RECORD
* Bin 7 (2.19 kHz) is prime, and its third harmonic (6.56 kHz) lies in the band.
.param record_periods=4096 tone_bin=7

.include loop_tone_body.spice

.end
