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

Every figure comes from the schematic (transistor netlists with junction areas and estimated wire loads, no layout). They were made by ``python3 scripts/crossings.py --bench trim --bench compliance`` and ``python3 scripts/crossings.py --bench ico_startup --bench powerdown --bench sd_settle --bench ico_gain --jobs 1``, which is what ``make crossings`` runs in one call.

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
     - 339
     - 322
     - 291
     - 323
     - 222
   * - powerdown (uA)
     - at most 2 (stretch)
     - 0.0021
     - not judged
     - 0.242
     - not judged
     - 0.313
   * - sd_settle (ns)
     - at most 1000
     - 57.6
     - 25.2
     - 64.9
     - 29.2
     - 78.9
   * - sd_overshoot (%)
     - at most 25
     - 0.0007
     - 0.0080
     - 0.0006
     - 0.60
     - 0
   * - counts_per_lsb
     - 8 to 20
     - 15.45
     - 14.31
     - 17.32
     - 14.32
     - 17.44

Every row is met at every crossing, except the two powerdown cells below. The pre-trim error at the reset code stays between 0.33 and 0.72 % over every crossing and temperature, so the trim search ends at code 15 or 16 everywhere.

At ss_cold and ss_rc_low the powered-down current is 5.1e-5 uA. The sign-off command takes so small a figure for one printed without its unit prefix and does not judge it, so ``make crossings`` fails on those two cells until the powerdown bench lists ``idd_off_ua`` in ``as_printed``.

The sample-and-difference and ICO figures are those of the circuits at this commit, and a run of these benches takes from a quarter of a CPU-minute (powerdown) to 7.5 CPU-minutes (ico_gain) at each crossing. Those blocks are still changing, so their crossing figures must be rerun once they settle.
