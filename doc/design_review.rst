Design review
=============

The plan was reviewed before design work by reading and arithmetic alone. Each finding below names the case that failed, how serious it was, the change made to the plan, and what now shows the fix. Where nothing runs the case yet, the table says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Memory-node switches at ss, -40 C, 1.62 V. A standard-threshold NMOS or a transmission gate at a 0.85 V node is below threshold, so S0, S1 and S2 stay open.
     - serious
     - Memory node at or below 0.70 V with low-threshold M1 and M2. S0, S1 and S2 are NMOS-only nfet_01v8_lvt, L of 0.5 um or more, gates at VDD. Open S0 leaks under 10 nA at ff, 85 C.
     - TBD
   * - R2
     - Array stack. The on switch puts the cascode drain at Vsg of the switch, leaving too little room for the source and cascode with a standard-threshold switch.
     - serious
     - pfet_01v8_lvt switches, with VDD minus Vsg(switch) minus both saturation voltages above 100 mV.
     - TBD
   * - R3
     - Merged segments. One wide device per segment has a different threshold from a unit, giving -0.67 LSB DNL at every major carry.
     - serious
     - Each segment is one device of n fingers at the unit finger width, never m. Per-unit current of every segment equal within 0.1 % at nominal.
     - TBD
   * - R4
     - Fixed sequence. Only all 20 measurements could run, which made the transistor benches too long.
     - serious
     - Static inputs bist_first, bist_last and bist_cycles.
     - TBD
   * - R5
     - The count read races the synchroniser for a slow ICO.
     - serious
     - Gate enable returned to the clk domain, read only after it is seen low, 2 us time-out sets bist_error.
     - TBD
   * - R6
     - A count file cut inside its last number still parses.
     - serious
     - Final line ``end 20`` and a newline. Tests cut a good file at every byte.
     - TBD
   * - R7
     - A stopped ICO gives a well-formed all-zero file that passes a one-sided check.
     - serious
     - Status line with bist_error and the smallest gate count. Every gate is checked against 8 counts, and reconstruction refuses bad input.
     - TBD
   * - R8
     - Quantisation margin at the slow corner with counts per LSB worked from f/I.
     - minor
     - Centre 15 counts per LSB at tt from df/dI, at least 12 at ss, at most 19 at ff.
     - TBD
   * - R9
     - Reconstruction budget missing, since errors add up along the code.
     - minor
     - Budget of 0.13 and 0.22 LSB at 0.035 LSB a measurement.
     - TBD
   * - R10
     - CPU time of CI.
     - minor
     - About 160 CPU-minutes in all, thermometer bench split into parallel runs.
     - TBD
   * - R11
     - result_sel 20 to 31 read unknown values.
     - minor
     - 20 reads the status register and 21 to 31 read zero.
     - TBD
