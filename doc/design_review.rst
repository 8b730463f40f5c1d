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
     - compliance row, memory-input case, at every corner (S0 drop 25 mV at ss); function row at every corner; sd_settle row. The memory node sits at 0.57 V at tt and 0.63 V at ss, -40 C, 1.62 V. The open-S0 leakage is printed by the compliance bench at about 0.2 V across S0 only, so the 10 nA case at ff, 85 C with the full drop is not run yet.
   * - R2
     - Array stack. The on switch puts the cascode drain at Vsg of the switch, leaving too little room for the source and cascode with a standard-threshold switch.
     - serious
     - pfet_01v8_lvt switches, with VDD minus Vsg(switch) minus both saturation voltages above 100 mV.
     - compliance row at every corner, dnl and inl rows at every corner. The compliance bench prints the source and cascode Vsd of segment t0.
   * - R3
     - Merged segments. One wide device per segment has a different threshold from a unit, giving -0.67 LSB DNL at every major carry.
     - serious
     - Each segment is one device of n fingers at the unit finger width, never m. Per-unit current of every segment equal within 0.1 % at nominal.
     - unit_spread row (0.1 % at tt, no mismatch) from the dac_sweep bench. At ss and ff the spread is 0.3 to 0.4 %, inside the DNL and INL rows.
   * - R4
     - Fixed sequence. Only all 20 measurements could run, which made the transistor benches too long.
     - serious
     - Static inputs bist_first, bist_last and bist_cycles.
     - chain bench runs measurements 0 and 1, then 12, with one cycle each; thermo_steps runs groups of three; the logic bench covers every range and both cycle settings.
   * - R5
     - The count read races the synchroniser for a slow ICO.
     - serious
     - Gate enable returned to the clk domain, read only after it is seen low, 2 us time-out sets bist_error.
     - logic bench with 3 MHz, 2 MHz, stopped and stuck ICO models, and a check at every gate opening that the last count was read and the direction turned.
   * - R6
     - A count file cut inside its last number still parses.
     - serious
     - Final line ``end 20`` and a newline. Tests cut a good file at every byte.
     - tests/test_reconstruction.py cuts two good count files at every byte, and every cut fails; the model bench reads its own count file through the same reader.
   * - R7
     - A stopped ICO gives a well-formed all-zero file that passes a one-sided check.
     - serious
     - Status line with bist_error and the smallest gate count. Every gate is checked against 8 counts, and reconstruction refuses bad input.
     - logic bench (stopped ICO sets bist_error, status register holds the smallest gate count); tests/test_reconstruction.py refuses an all-zero file, a set bist_error, a non-finite count and a mean step outside 4 to 40 counts a cycle.
   * - R8
     - Quantisation margin at the slow corner with counts per LSB worked from f/I.
     - minor
     - Centre 15 counts per LSB at tt from df/dI, at least 12 at ss, at most 19 at ff.
     - counts_per_lsb row at every corner (12.17 at tt, 11.22 at ss, 13.68 at ff with the drawn blocks extracted, run G). The centre moved below 15 because both ends now keep 20 % margin inside 8 to 20 (L4).
   * - R9
     - Reconstruction budget missing, since errors add up along the code.
     - minor
     - Budget of 0.13 and 0.22 LSB at 0.035 LSB a measurement.
     - selftest_dnl and selftest_inl rows, 40 seeds at tt on the model (run I: 0.133 and 0.233 LSB, against the budget of 0.13 and 0.22).
   * - R10
     - CPU time of CI.
     - minor
     - About 160 CPU-minutes in all, thermometer bench split into parallel runs.
     - CI wall time printed by .ci/run on every landing. The budget is not met (L3 below): run G took 239 CPU-minutes, down from 383 in run E. The thermometer bench drives the core with the sequencer's timing and emulates the counter from ICO edges in place of running the logic, which halves its cost.
   * - R11
     - result_sel 20 to 31 read unknown values.
     - minor
     - 20 reads the status register and 21 to 31 read zero.
     - logic_reset row: the reset test reads all 32 values of result_sel.

A second review of the plan and the specification, also by reading alone, added two cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A self-test that reports the same count for every step still meets the thermometer step row and the model rows, because with no planted errors all normalised steps are equal and the array's own DNL and INL lie inside the model limits.
     - serious
     - Fixed cases with known unequal segment errors of 0.5 to 1 LSB in both directions, run through the DC and the self-test path on the same array and held to the same limits.
     - thermo_step_error row on the planted array of L2 below, and the project rows selftest_planted_dnl and selftest_planted_inl, which run the model's whole sequence on each seed's model array with the same planted errors added.
   * - S2
     - A bist_start held high until bist_done restarts the self-test at once, so done lasts one clock and the results are overwritten while they are read.
     - serious
     - The sequencer starts only on a rising edge of bist_start, and bist_done and the results hold until the next rising edge.
     - logic bench, case with bist_start held high through a run.

A review of the first transistor cut, which read the landed circuits and benches and ran short single-block simulations, added nine cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Both reference mirrors ran diode and legs at different drain voltages, so the pre-trim error spanned -3.2 to +2.1 % and at ss a reference 12 % low could not be trimmed back.
     - serious
     - Self-cascoded NMOS mirror with legs of whole diode fingers, and a master that copies the array's source and cascode with its cascode on VBC.
     - fs_error_offref row (trim search with the reference at 8.8 and 11.2 uA, every corner at -40, 27 and 85 C) in the trim bench; fs_pretrim printed at 27 C and at the row's temperature; the trim rows at the crossings in doc/crossings.rst.
   * - L2
     - The thermometer row could not fail, because the bench ran an array with equal segments.
     - serious
     - The bench builds a copy of the array whose segments t0, t5, t9 and t14 carry +1.0, -0.6, +0.5 and -0.8 LSB of planted error (source finger width scaled), takes the DC and the self-test steps from that copy, and prints each planted segment's estimate. The pattern is tests/cases/thermo_planted.txt, and SERSTEP_THERMO_PATTERN names another.
     - thermo_step_error row at every corner on the planted array (0.048, 0.078 and 0.077 LSB at tt, ss and ff in run G); pytest cases of serstep.planted.
   * - L3
     - CI time, with the ring taking 2,000 points a microsecond and 15 or more simulations sharing 8 cores.
     - minor
     - Trapezoidal rule with a 0.75 ns largest step, chosen against a 0.1 ns reference (doc/simulation.rst). The extracted sample-and-difference circuit is simulated with its parallel fingers merged (124 devices to 34), each thermometer run merges the segments it never switches, and the DAC sweep skips the Newton attempt that fails at every code. No more than eight simulations run at once.
     - doc/simulation.rst study; CI wall and CPU time in the README. The CPU budget is not met: run G took 239 CPU-minutes and 41 minutes on 8 cores (run E 383 and 65), listed as ci_cpu in signoff/pending with its attempts.
   * - L4
     - Counts per LSB of 17.7 at ff left 11 % margin to the limit of 20, and the spread was not centred in 8 to 20.
     - serious
     - Longer ICO loads (L = 3 um) narrow the spread, and the timing capacitors are sized for the drawn ring, whose wiring adds about 16 fF a node.
     - counts_per_lsb at every corner with the extracted ICO and sample-and-difference circuit; ico_counts_per_lsb in the ICO's own configuration.
   * - L5
     - M3 to M2 mismatch set the ICO's standing current with a sigma of 0.62 uA at ss, so a -3 LSB step could stop the ICO.
     - minor
     - M1, M2 and M3 are two units each of W = 15 um, L = 3 um, nine times the gate area, in a common centroid.
     - sd_mismatch_counts row, smallest up-gate count of a -3 LSB step over 20 seeds at ss. With the drawn array in the netlist it read 7 counts (run N), so M2 and M3 were redrawn at four times that area with W/L unchanged: 11 to 17 counts in run S (extracted).
   * - L6
     - ISUB's cascode was in triode at ff, 85 C.
     - minor
     - ISUB's cascode was dropped.
     - sd_settle prints ISUB's margin at the standing current and in the up phase at every corner.
   * - L7
     - The hold droop was printed but judged by no row.
     - minor
     - The sd_settle bench simulates the whole 5.2 us hold.
     - sd_droop row at every corner, with the extracted sample-and-difference circuit.
   * - L8
     - scripts/plots.py imported matplotlib, which was not installed.
     - minor
     - matplotlib is in requirements.txt, and ``make plots`` runs the two benches it plots.
     - ``make plots`` on a clean clone.
   * - L9
     - The results table printed the thermometer row as met while it could not fail.
     - minor
     - The row now runs on the planted array, and the results table gives its figure from that run.
     - README and datasheet results tables.

A review of the signed-off design, which read the netlists, logic, benches and layouts and ran short single-corner simulations of the mode changes and of normal operation, added nine cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Self-test exit. STEN fell one clock before TM and bist_done rose with TM, so the bias sources' drains opened and kicked VBP by 6.3 mV and VBC by 45 mV, and at ss OUTP read -8.6 LSB 50 ns after bist_done with code 255.
     - serious
     - STEN, TM, S2 and the bias enables fall and the user code returns on one clock, and bist_done rises 20 clocks later (EXIT_CLOCKS in the logic).
     - test_exit row at every corner, exit and reset cases, on the RTL's own exit timing; the logic bench checks that every control falls on the exit clock, that the user code follows its pin through the exit wait and that bist_done rises exactly 20 clocks later.
   * - N2
     - Glitch at the major carry. Every segment had a minimum driver, so a thermometer switch turned about 0.5 ns after the binary ones and its pair broke before it made.
     - minor
     - Adopted on the drawn array. A first driver with cross-coupled gate stages made the DC sweep at ss about six times slower and was dropped. On the drawn array, whose gate wires made the glitch 15.5 pV s at ss with minimum drivers, each driver is now two inverters in series sized with the switch gate and its wire, with a pull-down eight times the pull-up, so both gates cross low and the sweep converges as before.
     - glitch stretch row at every corner, 127 to 128 and back, 2 pF beside each load, on the extracted array: 1.24 and 4.04 pV s at tt, 2.14 and 3.94 at ss, 1.22 and 5.72 at ff (run N). The miss at ff stands in signoff/pending.
   * - N3
     - Wake-up from EN and the settle after a trim change had no row.
     - minor
     - wake_up and trim_settle rows. The base leg's pass gate is widened from 0.42 to 4.2 um, because the base and cascode-bias gates charged through it and set a 0.9 us time constant at ss.
     - wake_up and trim_settle rows at every corner; the trim rows at every corner hold the DC trim.
   * - N4
     - Only the full-scale current is trimmed, so the full-scale voltage follows the load's corner.
     - minor
     - The datasheet gives the full-scale voltage at each corner.
     - the wake bench prints fs_voltage_v at every corner; datasheet, normal mode.
   * - N5
     - The S1 dummy's extracted coupling to the hold node is 0.596 fF against 0.459 fF for S1, while the layout comment called them equal.
     - minor
     - The comment gives the extracted couplings; the residue of about 0.25 fC an opening (0.02 LSB) is removed by the baseline.
     - sd_alone and thermo_step_error rows.
   * - N6
     - The self-test exercises only the IOP path through S0, so a stuck ION switch, OUTN, SL or a load fault passes.
     - minor
     - The datasheet states what the self-test covers.
     - datasheet, normal mode.
   * - N7
     - OUTP is disconnected during the self-test, and the code is registered on clk, neither stated.
     - minor
     - Datasheet entries.
     - datasheet, normal mode.
   * - N8
     - On a Python that refuses system-wide installs (PEP 668) the set-up's pip install failed.
     - minor
     - scripts/setup.sh makes .venv there, and the Makefile puts it first on PATH for every target, so signoff's python3 commands use it too.
     - ``make model`` on a clean clone of commit e6ca440 with an empty HOME and the system's own Python 3.13 (marked externally managed) first on PATH: the set-up made .venv, installed requirements.txt there, and the model bench ran in 33 s.
   * - N9
     - The CI time was taken while other simulations shared the machine.
     - minor
     - CI is timed with nothing else running.
     - run K, ``.ci/run`` on a clean clone of commit bd767b2 with nothing else running: 1624 s and 113.6 CPU-minutes on 8 cores, so ci_cpu left signoff/pending.

A review of the plan's section on the drawn macro, normal mode and the modes, by reading and arithmetic, added five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Closing SL and raising bist_done on one clock left OUTP at 0 V at the edge, and holding TM high with the user code on the array left IIN to sink the array's current through the small power-down device.
     - serious
     - TM falls with the code's return, and bist_done rises 20 clocks later.
     - logic bench (TM never high with the user code on the array, TM and STEN fall together); test_exit row.
   * - P2
     - A reset in mid-sequence drops TM and STEN together through the same kick and raises no bist_done, so a row triggered by bist_done never sees it.
     - medium
     - The test_exit bench also measures OUTP 2 us after a reset asserted in mid-sequence, and the datasheet states the recovery.
     - test_exit row, reset case, at every corner; the logic bench's mid-sequence reset, with the code back on the third clock after release.
   * - P3
     - Every gradient of the first draft was separable, which any Latin square cancels exactly, so the gradient bench could not choose a square.
     - medium
     - Saddle and hot-spot cases with a row of 0.05 LSB on the worst, and the square chosen by them.
     - gradient_inl row at tt on the drawn placement: 0.0037 LSB at worst (saddle and hot spot), against 0.14 to 0.34 LSB for a row-by-row placement in the cases where that is not zero (run N). The DC rows on the merged extraction check the array's wiring and devices.
   * - P4
     - The 10-bit mode makes 37 measurements, which 5-bit range and select ports cannot reach.
     - serious for the mode
     - 6-bit ports, ``end 37``, counts from the segment parameters.
     - the 10-bit logic bench and reset test (benches/logic.sh 10, 0 failures and 0 unknown outputs), the count-file cases of the 10-bit version (tests/cases/counts10_*.txt), and the chain bench of signoff/serstep10.toml, which runs base, b0 and t15 (measurement 21) through the 10-bit logic and reads their results.
   * - P5
     - A 10-bit LSB in a 4 us gate gives about 3 counts.
     - serious for the mode
     - 16 us gates and a 12-bit counter, replaced after review Q1 and Q2 below by a 1 to 4 output mirror with 4 us gates and a 13-bit counter.
     - counts_per_lsb row of the 10-bit version: 12.15 (tt), 11.19 (ss) and 13.64 counts (ff) for a 0.25 uA LSB in a 4 us gate (``signoff sim signoff/serstep10.toml ico_gain``, commit 7e32300, schematic with the ICO extracted).

A review of the plan's section on the 10-bit version, by reading the plan, the built cells and the kit's model cards, by arithmetic and by one DC run, added six cases. The plan was mended before the 10-bit cells were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With IB2 of 15 units, M3 at 1 to 4 carries 60 uA and ISUB of 57 units leaves the ICO 3 uA, so a -3 LSB step stops it. The mirror's offset on 60 uA would leave a few percent of dies with a down gate under 8 counts.
     - serious
     - M1 and M2 near 8 uA at the 8-bit current density, IB2 of 8 uA, M3 of four M2 units, ISUB of 28 uA for a 4 uA standing current, a measurable range of -1 to +8 LSB, and M2 and M3 sized for a standing sigma within 0.4 uA.
     - sd_mismatch_counts row of the 10-bit version at ss over 20 seeds: the smallest up-gate count of a -1 LSB step is 35 (35 to 48), and the standing current reads 4.09 uA on average with a sigma of 0.225 uA (``signoff sim signoff/serstep10.toml sd_mismatch --corner ss``, commit 7e32300, schematic with the ICO extracted). The model draws 0.4 uA of standing spread a run.
   * - Q2
     - The 10-bit chain and 100 sweeps of 1024 codes would bring CI to about 230 to 260 CPU-minutes against 200.
     - serious
     - Operating-point DAC sweeps rebuilt by superposition, a master of four times the current for waits of 6 us, the chain's time step studied, the model's ICO computing its edges, and each bench's cost listed.
     - doc/simulation.rst: the sweep check of both versions (within 0.0011 LSB of a sweep of every code, 11.4 against 208 CPU-s for one 10-bit sweep at ss), the chain's time-step study (1 ns kept), and the cost of each bench in the last CI run. A missed budget stands in signoff/pending as ci_cpu.
   * - Q3
     - The 10-bit unit and the 8-bit master fall in different bins of the kit's pfet model, and a DC run read the 10-bit unit 7 % above a quarter of the 8-bit unit at 27 C, which with a reference 12 % off needs more trim than the 15.5 % there is.
     - serious
     - serstep10_ref has its master and VBC replica built of 10-bit units.
     - fs_error of the 10-bit version at -40, 27 and 85 C: -0.460, -0.393 and -0.336 % (tt), 0.388, 0.472 and 0.540 % (ss), -0.379, -0.319 and -0.272 % (ff), and fs_error_offref with the reference at 8.8 and 11.2 uA within -0.39 and +0.57 % (``signoff sim signoff/serstep10.toml trim``, commit 329193e, schematic). The pre-trim error spans only 0.53 to 0.65 % over temperature at tt.
   * - Q4
     - A 6-bit wait timer would load a 100-clock wait as 35 clocks.
     - minor
     - Timers sized from the largest wait parameter, and the 10-bit logic bench checks every wait length at the production waits and at a second setting of 60, 300 and 257 clocks.
     - logic_bench row of the 10-bit version, and the planted fault wait_timer_narrow (the timer one bit narrower), which the bench catches with "down gate opened 6 clocks after s1 closed, not 70" (``bash benches/logic.sh 10`` on a patched copy, commit 9e5de18).
   * - Q5
     - ngspice's Icarus shim hangs on ports wider than 32 bits, and the 10-bit wrapper needs 35 input and 42 control bits.
     - minor
     - The wrapper splits them into ports of 32 bits or fewer.
     - tests/test_cosim_ports.py reads every port of both wrappers through Yosys, and the 10-bit chain bench runs through the wrapper: 12 and 13 counts for b0 and t15 over the baseline at tt (``signoff sim signoff/serstep10.toml chain --corner tt``, commit 7e32300).
   * - Q6
     - The 10-bit sequence was given as 14 times the 8-bit one.
     - minor
     - Mended in the plan.
     - the logic benches at commit 9e5de18: 63,059 clocks (6.31 ms) for the 10-bit production sequence with 16 cycles and 60-clock waits, against 4,265 clocks for the 8-bit one, 14.8 times.
