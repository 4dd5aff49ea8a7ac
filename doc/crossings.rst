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

Figures of the run of 2026-12-23 (signoff sim, INT1 extracted, the other blocks schematic, run
crossings):

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_fastpass
     - ff_hot_slowpass
     - row
   * - int1.gain_db
     - 30.15
     - 30.14
     - 30.40
     - at least 26
   * - int1.gin_min_us (±1 V, common mode held and free)
     - 0.47
     - 0.34
     - 0.40
     - above 0
   * - int1.f_pole_hz
     - 1,448
     - 1,686
     - 998
     - at most 2,550
   * - int1.inoise_pa
     - 392
     - 381
     - 336
     - target 300 (input_noise in signoff/pending)
   * - int2.gain_db
     - 22.30
     - 22.91
     - 23.27
     - at least 20
   * - int2.gin_min_us
     - 1.17
     - 0.52
     - 0.98
     - above 0
   * - int2.f_pole_hz
     - 12,952
     - 14,105
     - 8,463
     - at most 20,000
   * - dac.ifs_ua (full scale)
     - 2.67
     - 2.25
     - 1.85
     - 1.25 to 3.2 in the loop
   * - comparator delay, rise / fall (ns)
     - 11.7 / 11.3
     - 36.7 / 41.6
     - 7.5 / 6.5
     - at most 60
   * - comparator.trip_na
     - +27.5
     - +68.6
     - -41.1
     - target 10 (trip_current in signoff/pending)
   * - comparator.istand_ua (diode pair's standing current)
     - 2.77
     - 0.29
     - 6.84
     -
   * - bias_startup t90 over the temperatures and supplies (us)
     - 12.2 to 16.4 over the three corners
     -
     -
     - at most 20

Every row that these benches print is met at the three crossings. The comparator's trip
current, a design target and not a row, reaches +68.6 nA with fast passives on slow, cold
transistors, against +40.4 nA at ss_cold; it stays listed in signoff/pending. The loop benches
were not run at the crossings.
