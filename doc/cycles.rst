Production cycles of the 10-bit self-test
=========================================

Each 10-bit measurement sums N cycles of a down gate and an up gate, and N is the ``CYCLES`` parameter of ``rtl/serstep10_logic.sv``. It is set to 8. The count file gives N in its header, and the reconstruction divides by it.

Method
------

The choice was made on the real-number model at tt over the 40 mismatch seeds of the ``selftest_model`` row. Every seed has its own array, sample-and-difference and ICO parameters from its block runs. The model draws a held current of 0.008 uA rms at each opening of S1 (the 10-bit noise bench's estimate from .noise at its worst corner, rounded up) and one standing-current offset of 0.4 uA rms a run (the design limit of the standing current's spread). Both draws are seeded by the sample's seed, so each N sees the same dies and the same noise sequence.

The row run was ``signoff sim -j 1 signoff/serstep10.toml selftest_model --corner tt`` at commit 5130637, with N = 16. ``python3 scripts/cycles_study.py RUN_FOLDER 4 8 16`` then reran the sequence of every seed for each N with the seed's own parameter files, trim code and noise seed. Its 16-cycle figures equal those of the row run. The errors are the largest differences between the self-test estimate and the DNL and INL swept directly on the same model array, after gain and offset removal, in the 10-bit LSB.

Results
-------

.. list-table::
   :header-rows: 1

   * - N
     - Worst DNL error (LSB)
     - Worst INL error (LSB)
     - Sequence (ms)
   * - 4
     - 0.122
     - 0.224
     - 1.62
   * - 8
     - 0.102
     - 0.172
     - 3.19
   * - 16
     - 0.060
     - 0.174
     - 6.33

The limits are 0.25 LSB for the DNL error, 0.35 LSB for the INL error, and 0.15 LSB for the DNL error in the stretch row. The sequence length is that of the model bench from the start to bist_done with a 10 MHz clock.

The INL error does not fall from 8 to 16 cycles. The segmented equations carry each binary step into every thermometer step, with the b0 measurement weighted 16 times in the sum of the binary segments, so the INL error follows the few binary measurements more than the thermometer ones. On the seed with the worst INL error at 16 cycles (sample 14), the same sequence read 0.054 LSB without noise or standing offset, 0.059 LSB with the held noise alone, 0.104 LSB with the standing offset alone, and 0.174 LSB with both (probe runs of the same model files, not part of CI).

Choice
------

N is the smallest of the values studied whose worst DNL and INL errors over the 40 seeds stay within half of the binding limits (0.125 and 0.175 LSB), so that the worst of a larger population still meets them. N = 4 misses this on INL (0.224 LSB). N = 8 meets it (0.102 and 0.172 LSB) and also meets the stretch row, and it halves the sequence of N = 16, which gives no INL margin in return. The 13-bit counter was sized for 16 cycles and keeps its width.

With N = 8 in the logic, ``signoff sim -j 2 signoff/serstep10.toml selftest_model --corner tt`` at commit 072e241 read the same worst errors (0.102 LSB DNL, sample 4, and 0.172 LSB INL, sample 26), and 0.150 and 0.206 LSB on the planted array against the same limits.

These are model figures at tt. The schematic and extracted self-test circuits are not run over a whole sequence.
