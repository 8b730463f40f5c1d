Production cycles of the 10-bit self-test
=========================================

Each 10-bit measurement sums N cycles of a down gate and an up gate, and N is the ``CYCLES`` parameter of ``rtl/serstep10_logic.sv``. It is set to 16, the most that the 13-bit counter holds for a +8 LSB step. The count file gives N in its header, and the reconstruction divides by it.

Method
------

The choice was made on the real-number model at tt over the 40 mismatch seeds of the ``selftest_model`` row. Every seed has its own array, sample-and-difference and ICO parameters from its block runs. The model draws a held current of 0.009 uA rms at each opening of S1 (the 10-bit noise bench's estimate from .noise at its worst corner, with margin) and one standing-current offset of 0.4 uA rms a run (the design limit of the standing current's spread, against a sigma of 0.225 uA over the 20 seeds of the 10-bit mismatch bench at ss, commit 7e32300). Both draws are seeded by the sample's seed, so each N sees the same dies and the same noise sequence.

The row run was ``signoff sim -j 2 signoff/serstep10.toml selftest_model --corner tt`` at commit dc26df2, with N = 8 and the 160 uA master of serstep10_ref. ``python3 scripts/cycles_study.py RUN_FOLDER 4 8 16`` then reran the sequence of every seed for each N with the seed's own parameter files, trim code and noise seed. Its 8-cycle figures equal those of the row run. The errors are the largest differences between the self-test estimate and the DNL and INL swept directly on the same model array, after gain and offset removal, in the 10-bit LSB.

Results
-------

.. list-table::
   :header-rows: 1

   * - N
     - Worst DNL error (LSB)
     - Worst INL error (LSB)
     - Sequence (ms)
   * - 4
     - 0.123
     - 0.270
     - 1.62
   * - 8
     - 0.086
     - 0.262
     - 3.19
   * - 16
     - 0.067
     - 0.186
     - 6.33

The limits are 0.25 LSB for the DNL error, 0.35 LSB for the INL error, and 0.15 LSB for the DNL error in the stretch row. The sequence length is that of the model bench from the start to bist_done with a 10 MHz clock.

The worst INL error at 4 and 8 cycles comes from one seed (sample 14), whose standing offset is about -0.5 uA. The segmented equations carry each binary step into every thermometer step, with the b0 measurement weighted 16 times in the sum of the binary segments, so the INL error follows the few binary measurements more than the thermometer ones. At 8 cycles the same seed read 0.065 LSB without noise or standing offset, 0.075 LSB with the held noise alone, 0.106 LSB with the standing offset alone and 0.262 LSB with both. At 16 cycles it read 0.116 LSB with both (probe runs of the same model files, not part of CI).

An earlier study at commit 5130637, with the 40 uA master and 0.008 uA of held noise, gave 0.102 and 0.172 LSB at 8 cycles and 0.060 and 0.174 LSB at 16, so the INL figure moves by tenths of the limit with the seed's draws.

Choice
------

N = 16 is the only value studied whose worst INL error stays near half of its limit (0.186 against 0.35 LSB), so that the worst of a larger population still meets it. N = 8 left one seed at three quarters of the limit. All three values meet the DNL rows, including the stretch row. The price is a sequence of 6.33 ms in place of 3.19 ms.

With N = 16 in the logic, ``signoff sim -j 1 signoff/serstep10.toml selftest_model --corner tt`` at commit fc55ce8 read the study's worst errors (0.067 LSB DNL, sample 15, and 0.186 LSB INL, sample 8), and 0.097 and 0.152 LSB on the planted array against the same limits.

The study and these runs used waits of 100 clocks after STEN, after each bias change and before bist_done. The logic now waits 60 clocks, which the 160 uA master allows, and its production sequence is 63,059 clocks (6.31 ms) in the 10-bit logic bench, against 4,265 clocks (0.43 ms) for the 8-bit logic, 14.8 times as long.

These are model figures at tt. The schematic and extracted self-test circuits are not run over a whole sequence.
