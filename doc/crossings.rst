Crossings of the ranges
=======================

The specification asks for each block's shortest bench once, outside CI, at the crossings that
its ranges allow. The corners of the sign-off (tt; ss_cold: ss, 1.62 V, -20 C, high resistance
and capacitance; ff_hot: ff, 1.98 V, 85 C, low resistance and capacitance) already hold slow and
cold. signoff/crossings/crossings.toml adds three more, and ``make crossings`` runs int1, int2,
dac, comparator and bias_startup there, without mismatch:

- ff_hot_low: ff, 85 C, 1.62 V, low resistance and capacitance (fast and hot at low supply);
- ss_cold_fastpass: ss, -20 C, 1.62 V, low resistance and capacitance (fast passives on slow
  transistors);
- ff_hot_slowpass: ff, 85 C, 1.98 V, high resistance and capacitance (slow passives on fast
  transistors).

bias_startup also sweeps -20 and 85 C and 1.62, 1.8 and 1.98 V at each, as its row does.

Figures of the run of 2026-12-24 (``make crossings`` on commit 64d09be, signoff sim, INT1
extracted, the other blocks schematic, run build/crossings):

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_fastpass
     - ff_hot_slowpass
     - row
   * - int1.gain_db
     - 33.92
     - 34.33
     - 34.41
     - at least 26
   * - int1.gin_min_us (±1 V, common mode held and free)
     - 0.32
     - 0.16
     - 0.26
     - above 0
   * - int1.f_pole_hz
     - 918
     - 1,028
     - 636
     - at most 2,550 (plan's target 1,020)
   * - int1.inoise_pa
     - 275
     - 255
     - 241
     - budget 300
   * - int2.gain_db
     - 22.76
     - 22.91
     - 23.83
     - at least 20
   * - int2.gin_min_us
     - 1.10
     - 0.36
     - 0.71
     - above 0
   * - int2.f_pole_hz
     - 12,103
     - 14,054
     - 7,796
     - at most 20,000
   * - dac.ifs_ua (full scale)
     - 2.67
     - 2.25
     - 1.85
     - 1.25 to 3.2 in the loop
   * - dac.off_max_na (off path, output from ground to vdd)
     - 0.009
     - 0.007
     - 0.011
     - at most 1
   * - comparator delay, rise / fall (ns)
     - 11.7 / 11.3
     - 36.8 / 41.5
     - 7.5 / 6.5
     - at most 60
   * - comparator.trip_na
     - +27.3
     - +68.5
     - -41.0
     - target 10 (trip_current in signoff/pending)
   * - comparator.istand_ua (diode pair's standing current)
     - 2.77
     - 0.29
     - 6.84
     -
   * - bias_startup t90 over the temperatures and supplies (us)
     - 12.2 to 16.4 over the three crossings
     -
     -
     - at most 20

Every row that these benches print is met at the three crossings. INT1's input noise stays
within its budget at every crossing, and INT1's pole meets the plan's 1.02 kHz target at the
three sign-off corners but reads 1,028 Hz with fast passives on slow, cold transistors, where
C1's MIM capacitance is at its low end. The comparator's trip current, a design target and not a
row, reaches +68.5 nA there, against +39.8 nA at ss_cold; it stays listed in signoff/pending.
The loop benches were not run at the crossings.
