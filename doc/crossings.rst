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

The corners are not part of the locked limits, so ``scripts/crossings.py`` writes ``build/crossings.toml``, which includes ``signoff/serstep.toml`` and adds the four new corners. It then calls ``signoff sim build/crossings.toml BENCH --corner NAME --samples 0`` for each bench and crossing, keeps each log under ``build/crossings/`` and writes the table of rows to ``build/crossings/table.md``. The target fails when a run gives no figures or a row is not met. The trim rows also run at -40, 27 and 85 C at every crossing, because their ``at`` setting overrides the crossing's own temperature.

Results
-------

The figures come from ``make crossings`` (``python3 scripts/crossings.py --jobs 2``) on the circuits and benches of run E (commit 0766bb4, which differs from the commit the run started on only in documents and the pending list). serstep_sd and serstep_ico are simulated from their extracted layouts and the other blocks from their schematics, so the sign-off command's wording "met on the schematic" in ``build/crossings/table.md`` refers to the run mode only. The run took 55 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - fs_error, worst of -40, 27, 85 C (%)
     - within 3
     - -0.470
     - 0.493
     - -0.517
     - 0.494
     - -0.298
   * - fs_error_offref, worst of 8.8 and 11.2 uA at -40, 27, 85 C (%)
     - within 3
     - 0.527
     - -0.491
     - 0.417
     - -0.491
     - 0.597
   * - fs_pretrim at 27 C (%)
     - reported
     - 0.587
     - 0.422
     - 0.482
     - 0.422
     - 0.686
   * - compliance (LSB)
     - at most 0.1
     - 0.0030
     - 0.0020
     - 0.0090
     - 0.0020
     - 0.0069
   * - ico_startup (ns)
     - at most 1000
     - 408
     - 341
     - 409
     - 341
     - 433
   * - powerdown (uA)
     - at most 2 (stretch)
     - 0.0021
     - 0.000056
     - 0.244
     - 0.000056
     - 0.315
   * - sd_settle (ns)
     - at most 1000
     - 71.0
     - 48.7
     - 75.5
     - 42.4
     - 90.5
   * - sd_overshoot (%)
     - at most 25
     - 0.0056
     - 0.0089
     - 0.0043
     - 0.0089
     - 0.0049
   * - sd_droop (LSB)
     - at most 0.005
     - 0.00088
     - 0.00010
     - 0.00041
     - 0.00012
     - 0.00051
   * - counts_per_lsb
     - 8 to 20
     - 12.18
     - 11.25
     - 13.49
     - 11.25
     - 13.69

Every row is met at every crossing. The pre-trim error at the reset code stays between 0.42 and 0.69 % at 27 C over the crossings, and the trim search ends at code 15 or 16 everywhere. The passives make no difference to the self-test blocks (ss_cold against ss_rc_low), and the low supply at ff lowers counts per LSB by 1.5 % against the ff corner. The slowest settling, 90 ns, is at ff with high passives, where the MIM capacitor is largest.
