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

Figures of the run of 2026-12-25 (``make crossings`` on commit 16325fa, signoff sim, INT1, INT2
and the comparator extracted, the bias reference and the DACs schematic, run build/crossings).
bias_startup's lines come from a later signoff sim of that bench alone at the three crossings,
on the circuits of ca3678e, whose bench ramps from 0 V and again after 1 us and after 10 us at
0 V:

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_cold_fastpass
     - ff_hot_slowpass
     - row
   * - int1.gain_db
     - 33.75
     - 34.31
     - 34.40
     - at least 26
   * - int1.gin_min_us (±1 V, common mode held and free)
     - 0.35
     - 0.18
     - 0.27
     - above 0
   * - int1.f_pole_hz
     - 982
     - 1,067
     - 670
     - at most 2,550 (plan's target 1,020)
   * - int1.inoise_pa
     - 285
     - 260
     - 250
     - budget 300
   * - int2.gain_db
     - 22.25
     - 22.04
     - 23.52
     - at least 20
   * - int2.gin_min_us
     - 1.21
     - 0.41
     - 0.77
     - above 0
   * - int2.f_pole_hz
     - 12,334
     - 14,490
     - 7,842
     - at most 20,000
   * - dac.ifs_ua (full scale)
     - 2.84
     - 2.32
     - 1.98
     - 1.25 to 3.2 in the loop
   * - dac.off_max_na (off path, output from ground to vdd)
     - 0.005
     - 0.005
     - 0.006
     - at most 1
   * - dac_off_tail, worst of rest, 0.109 and 1.44 V (% FS)
     - 0.00022
     - 0.00017
     - 0.00028
     - at most 0.04
   * - comparator delay, rise / fall (ns)
     - 11.7 / 11.6
     - 38.6 / 39.5
     - 7.3 / 7.0
     - at most 60 (plan's target 40)
   * - comparator.trip_na
     - +29.7
     - +71.5
     - -43.4
     - target 10 (trip_current in signoff/pending)
   * - comparator.istand_ua (diode pair's standing current)
     - 2.77
     - 0.29
     - 6.84
     -
   * - bias_startup t90 from 0 V over the temperatures and supplies (us)
     - 12.7 to 16.6 over the three crossings
     -
     -
     - at most 20
   * - bias_startup t90 after 1 us and 10 us at 0 V, the slower (us)
     - 11.0 to 16.9 over the three crossings
     -
     -
     - at most 20

Every row that these benches print is met at the three crossings. INT1's input noise stays
within its budget at every crossing, and INT1's pole meets the plan's 1.02 kHz target at the
three sign-off corners but reads 1,067 Hz with fast passives on slow, cold transistors, where
C1's MIM capacitance is at its low end. The comparator's delay meets the plan's 40 ns target at
every crossing, 39.5 ns at worst with fast passives on slow, cold transistors. Its trip current,
a design target and not a row, reaches +71.5 nA there, against +41.5 nA at ss_cold; it stays
listed in signoff/pending. The loop benches were not run at the crossings.

The run of 2026-12-24 on commit 64d09be, with INT2 and the comparator from their schematics and
the comparator's earlier sizes, read the same rows met; its comparator read 36.8 / 41.5 ns and
+68.5 nA at ss_cold_fastpass on the schematic.
