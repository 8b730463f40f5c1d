Crossings
=========

The sign-off corners pair slow transistors with the low supply, cold and high passives, and fast transistors with the high supply, hot and low passives. The crossings below take the other combinations that the specification's ranges allow. Each block's shortest bench runs once at each of them, outside CI, with ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

The corners are not part of the locked limits, so ``scripts/crossings.py`` writes ``build/crossings/serstep.toml`` (or ``serstep10.toml``), which includes the version's own configuration and adds the five new corners. It then calls ``signoff sim build/crossings.toml BENCH --corner NAME --samples 0`` for each bench and crossing, keeps each log under ``build/crossings/`` and writes the table of rows to ``build/crossings/table.md`` (``serstep10.table.md`` for the 10-bit version). ``--jobs`` sets the simulations run at once, and ``--bench`` and ``--corner`` narrow a run. The target fails when a run gives no figures or a row is not met. The trim rows also run at -40, 27 and 85 C at every crossing, because their ``at`` setting overrides the crossing's own temperature.


Results of the 8-bit version
----------------------------

The figures come from ``python3 scripts/crossings.py --version serstep --jobs 2`` run in two parts, the code-step bench (commit 33f1240, with its 500 ns holds) and the other eight benches (commit 3ae4ff6). The array, serstep_sd and serstep_ico are simulated from their extracted layouts, the array and serstep_sd with their fingers merged, and the reference and the output stage from their schematics, so the sign-off command's wording "met on the schematic" in ``build/crossings/table.md`` refers to the run mode only. The two parts took about 70 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot_low
     - ss_hot
     - ss_rc_low
     - ff_rc_high
   * - fs_error, worst of -40, 27, 85 C (%)
     - within 3
     - -0.469
     - 0.503
     - -0.521
     - 0.503
     - 0.504
     - -0.302
   * - fs_error_offref, worst of 8.8 and 11.2 uA at -40, 27, 85 C (%)
     - within 3
     - 0.527
     - -0.487
     - 0.406
     - -0.487
     - -0.486
     - 0.587
   * - fs_pretrim at 27 C (%)
     - reported
     - 0.587
     - 0.430
     - 0.474
     - 0.430
     - 0.430
     - 0.678
   * - compliance (LSB)
     - at most 0.1
     - 0.0030
     - 0.0020
     - 0.0080
     - 0.0050
     - 0.0010
     - 0.0070
   * - ico_startup (ns)
     - at most 1000
     - 469
     - 364
     - 463
     - 426
     - 441
     - 439
   * - powerdown (uA)
     - at most 2 (stretch)
     - 0.0021
     - 0.000051
     - 0.244
     - 0.0065
     - 0.000051
     - 0.315
   * - sd_settle (ns)
     - at most 1000
     - 74.4
     - 54.3
     - 80.9
     - 71.7
     - 48.5
     - 93.8
   * - sd_overshoot (%)
     - at most 25
     - 0.0056
     - 0.0082
     - 0.0049
     - 0.0044
     - 0.0082
     - 0.0042
   * - sd_droop (LSB)
     - at most 0.005
     - 0.00023
     - 0.00032
     - 0.00026
     - 0.000094
     - 0.00035
     - 0.00022
   * - counts_per_lsb
     - 8 to 20
     - 12.17
     - 11.23
     - 13.49
     - 11.10
     - 11.23
     - 13.68
   * - settling (ns)
     - at most 100
     - 38.6
     - 33.0
     - 63.2
     - 50.9
     - 27.5
     - 64.1
   * - glitch (pV s)
     - at most 5 (stretch)
     - 3.98
     - 4.58
     - 1.99
     - 2.98
     - **5.23, missed**
     - 3.75
   * - wake_up (us)
     - at most 10
     - 2.80
     - 2.82
     - 2.80
     - 2.87
     - 2.82
     - 2.79
   * - trim_settle (us)
     - at most 10
     - 1.21
     - 1.29
     - 1.27
     - 1.32
     - 1.29
     - 1.26
   * - test_exit (LSB)
     - within 0.5
     - 0.0004
     - 0.0002
     - 0.0004
     - 0.0007
     - 0.0002
     - 0.0005

Every row is met at every crossing except the glitch stretch row at ss_rc_low (5.23 pV s, against 4.58 with typical passives), which is missed at the ff corner too and stands in signoff/pending. The crossings were not analysed further for the glitch. The slowest settling is at the fast transistors with the low supply and at 85 C (63 ns at ff_hot_low and 64 ns at ff_rc_high), against 40.7 ns at the ff corner. ss_hot, the slow transistors at the low supply and 85 C, settles in 50.9 ns against 33 ns cold, because the switch of the on side leaves saturation when hot (doc/failures.rst, "Rising code step slower when hot"). The passives make no difference to the self-test blocks (ss_cold against ss_rc_low), and the pre-trim error at the reset code stays between 0.43 and 0.68 % at 27 C.

Results of the 10-bit version
-----------------------------

The figures come from ``python3 scripts/crossings.py --version serstep10 --jobs 6`` on commit 55ce191, whose circuits are those of the CI run. The 10-bit array, reference and sample-and-difference circuit are schematics with junction areas and estimated wire loads, and the ICO is simulated from its extracted layout. The run took about 35 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot_low
     - ss_hot
     - ss_rc_low
     - ff_rc_high
   * - compliance (LSB)
     - at most 0.1
     - 0.0040
     - 0.0035
     - 0.0116
     - 0.0068
     - 0.0026
     - 0.0090
   * - ico_startup (ns)
     - at most 1000
     - 320
     - 290
     - 404
     - 349
     - 290
     - 371
   * - sd_settle (ns)
     - at most 1000
     - 138
     - 109
     - 157
     - 146
     - 99.6
     - 174
   * - sd_overshoot (%)
     - at most 25
     - 0.0097
     - 0.015
     - 0.0043
     - 0.0072
     - 0.015
     - 0.0043
   * - sd_droop (LSB)
     - at most 0.005
     - 0.0019
     - 0.0027
     - 0.0027
     - 0.0026
     - 0.0028
     - 0.0020
   * - counts_per_lsb
     - 8 to 20
     - 12.15
     - 11.20
     - 13.44
     - 11.06
     - 11.19
     - 13.64
   * - settling (ns)
     - at most 100
     - 58.5
     - 47.6
     - **98.9**
     - 84.5
     - 38.4
     - 96.3
   * - glitch (pV s)
     - at most 5 (stretch)
     - 0.078
     - 0.13
     - 0.20
     - 0.14
     - 0.13
     - 0.11
   * - wake_up (us)
     - at most 10
     - 6.94
     - 7.32
     - 7.01
     - 7.23
     - 7.32
     - 6.95
   * - trim_settle (us)
     - at most 10
     - 3.55
     - 4.52
     - 3.79
     - 3.97
     - 4.51
     - 3.74

Every row is met at every crossing, but the settling row of the 10-bit version holds by only 1 % at ff_hot_low (98.9 ns) and by 4 % at ff_rc_high (96.3 ns), against 61.1 ns at the ff corner and 84.5 ns at ss_hot. The fast transistors with the low supply and 85 C are the worst case of that row, not ss_hot as the 8-bit version suggested, and they are outside the sign-off corners, so CI does not guard them. The step was not analysed at this crossing. The 10-bit full-scale step moves the same current as the 8-bit one through the same output stage but must settle into a band four times narrower (0.5 of the 10-bit LSB), so it has less margin than the 8-bit step (63 ns there).
