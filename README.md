# Serstep

Serstep is an analog macro for a microcontroller's peripheral set on SKY130 (sky130A). It is an 8-bit segmented current-steering DAC with 15 thermometer segments of 16 units and 4 binary segments of 1, 2, 4 and 8 units. One unit is 1 uA, so full scale is 255 uA into a 2 kOhm res_high_po load on each side. A 5-bit trim sets full scale within -15.5 % to +15.5 % in 1 % steps, and an on-chip self-test measures the size of every segment step.

The self-test measures steps, not levels. A switched-current memory device (M1) stores the current of code A. The code then steps to B, and only the difference flows through a second memory device (M2) into a current-controlled ring oscillator (ICO). An up/down counter in the logic counts the ICO down while A is stored and up while the difference flows, so the net count is the step. Both memory devices carry about one thermometer unit, so the DAC output moves by only a few millivolts between the two phases and the array's output impedance stays out of the measurement. The sequence is a zero-step baseline, the 4 binary bits and the 15 thermometer units, each over four 4 us gates.

```
 IREF  TRIM[4:0] EN                  code[7:0] clk rst_n bist_start   result_sel
   |      |      |                        |      |    |      |             |
 +-v------v------v-+  VBP,VBC   +---------v------v----v------v-------------v--+
 |  serstep_ref    |----------->|  serstep_logic (SystemVerilog)             |
 |  mirror, trim   |     |      |  decoder, sequencer, counter, results      |
 +-----------------+     |      +---+-----------------------+------------^---+
                         |  T[14:0],B[3:0]     TM,S1,S2,BE0,BE1,STEN     | cko
 +-----------------------v--+       |                       |            |
 |  serstep_array           |<------+                       |            |
 |  19 cascoded PMOS        |  IOP  +--------------+  IIN +-v---------+  |  IICO  +-------------+
 |  segments, diff switches |------>|  serstep_out |----->| serstep_sd|--------->| serstep_ico |--+
 |                          |  ION  |  loads, S0,SL|      | M1,M2,C1  |          | ring, replica|
 +--------------------------+------>|              |      +-----------+          +-------------+
                                    +--+--------+--+
                                       |        |
                                     OUTP     OUTN
```

## Results

Every figure below comes from run S, `.ci/run` with an empty HOME in a clean clone of commit 1e3a135 with nothing else running on the machine, which ran `signoff run` on signoff/serstep.toml, signoff/serstep_array.toml, signoff/serstep_ico.toml and signoff/serstep_sd.toml. The three drawn blocks (the array, the sample-and-difference circuit and the ICO) are simulated from their extracted layouts (capacitance only) wherever they appear, the array and the sample-and-difference circuit with their parallel fingers merged, and the reference and the output stage from their schematics. "extracted" in the table means exactly that. Model figures come from the real-number model, whose parameters come from block runs on those same netlists. The logic figures come from Icarus and from the kit's stock OpenROAD flow. `build/signoff/NAME/` holds each run's report after `make check`.

| Row | Limit | Figure, worst case | Corners | Source |
|---|---|---|---|---|
| DNL, after gain and offset removal | within 0.5 LSB | 0.147 LSB (ss, seed 9) | tt, ss, ff, 20 seeds each | extracted |
| INL, after gain and offset removal | within 0.7 LSB | 0.197 LSB (ss, seed 7) | tt, ss, ff, 20 seeds each | extracted |
| DNL of the drawn array alone, its own configuration | within 0.5 LSB | 0.0138 LSB (ss), 0 to 0.0138, no mismatch | tt, ss, ff | extracted |
| Full-scale error after trim | within 3 % | -0.47 to +0.50 % | tt, ss, ff at -40, 27, 85 C | extracted |
| Full-scale error after trim, reference at 8.8 and 11.2 uA (project row) | within 3 % | -0.49 to +0.59 % | tt, ss, ff at -40, 27, 85 C | extracted |
| Full-scale error before trim (reported) | none | +0.43 (ss) to +0.68 % (ff) at 27 C, +0.59 % at tt | tt, ss, ff | extracted |
| Compliance loss at the highest output voltage | at most 0.1 LSB | 0.0030 LSB (ss) | tt, ss, ff, load and memory input | extracted |
| Counts per LSB in a 4 us gate | 8 to 20 | 11.23 (ss), 12.17 (tt), 13.69 (ff) | tt, ss, ff | extracted |
| Thermometer step error against DC steps, planted array | at most 0.15 LSB | 0.083 (tt), 0.077 (ss), 0.063 (ff), worst of 15 | tt, ss, ff | extracted |
| ICO start-up from STEN | at most 1000 ns | 469 ns (tt), 364 to 469 ns | tt, ss, ff | extracted |
| Whole circuit: b0 and t7 steps over the baseline, one gate each | 8 to 20 counts | tt 12 and 13, ss 12 and 12, ff 14 and 14 counts | tt, ss, ff | extracted |
| Test-mode supply current | at most 1.3 mA | 0.376 mA | tt | extracted |
| Self-test DNL estimate against the swept DNL | within 0.25 LSB | 0.133 LSB (seed 5), 0.039 to 0.133 | tt, 40 seeds | model |
| Self-test INL estimate against the swept INL | within 0.35 LSB | 0.224 LSB (seed 7), 0.052 to 0.224 | tt, 40 seeds | model |
| Self-test DNL estimate error (stretch) | at most 0.15 LSB | 0.133 LSB (seed 5) | tt, 40 seeds | model |
| Self-test estimate on the planted array, DNL and INL (project rows) | within 0.25 and 0.35 LSB | 0.158 LSB (seed 13) and 0.235 LSB (seed 30) | tt, 40 seeds | model |
| Model against transistors, counts per LSB | within 3 % | 0.006 % (tt), 0.258 % (ss), 0.228 % (ff) | tt, ss, ff | model and extracted |
| Memory settling after S1 closes (project row) | at most 1000 ns | 79 ns (ff), 60 to 79 ns | tt, ss, ff | extracted |
| Memory overshoot (project row) | at most 25 % | 0.0074 % | tt, ss, ff | extracted |
| Memory droop over the whole hold (project row) | at most 0.005 LSB | 0.00035 LSB (ss) | tt, ss, ff | extracted |
| Smallest up-gate count of a -3 LSB step (project row) | at least 8 counts | 11 counts (ss, seed 16), 11 to 17 | ss, 20 seeds | extracted |
| Per-unit current spread, no mismatch (project row) | at most 0.1 % | 0.0023 % | tt | extracted |
| Gradient INL of the drawn placement, worst of five cases (project row) | at most 0.05 LSB | 0.0037 LSB (saddle and hot spot) | tt | schematic copy with every unit a device |
| Settling, code 0 to 255 and back, 2 pF beside each load (project row) | at most 100 ns | 42.7 ns (ss), 27.9 to 42.7 ns | tt, ss, ff | extracted |
| Glitch at the carry 127 to 128 and back (project stretch row) | at most 5 pV s | **5.72 pV s (ff), missed**, 1.22 to 5.72 | tt, ss, ff | extracted |
| Wake-up from EN to full scale within 0.5 LSB (project row) | at most 10 us | 2.82 us (ss), 2.79 to 2.82 us | tt, ss, ff | extracted |
| Trim change 16 to 15 and back, full scale within 0.5 LSB (project row) | at most 10 us | 1.30 us (ss), 1.16 to 1.30 us | tt, ss, ff | extracted |
| Self-test exit at bist_done, and 2 us after a reset in mid-sequence, code 255 (project row) | within 0.5 LSB | 0.0005 LSB (ff), 0 to 0.0005 | tt, ss, ff | extracted |
| Noise of one self-test measurement, estimate from .noise (project stretch row) | at most 0.02 LSB rms | 0.0101 (tt), 0.0097 (ss), 0.0107 (ff) | tt, ss, ff | extracted, estimate |
| Noise with the counter's quantisation, estimate from .noise (reported) | none | 0.035 (tt), 0.037 (ss), 0.032 (ff) LSB rms | tt, ss, ff | extracted, estimate |
| Sample-and-difference circuit alone, step error | at most 0.15 LSB | 0.00029 LSB | tt, ss, ff | extracted |
| ICO alone, counts per LSB | 8 to 20 | 11.18 (ss) to 13.70 (ff) | tt, ss, ff | extracted |
| DRC and LVS of the drawn blocks | no error, match | no error, match | | extracted |
| Self-test blocks powered down (stretch) | at most 2 uA | 0.315 uA | ff | extracted |
| Logic bench failures | 0 | 0 | Icarus | |
| Unknown outputs after reset | 0 | 0 | Icarus | |
| Routing violations of the logic | 0 | 0 | OpenROAD, sky130hd | |
| Setup and hold slack, 5 % derate | at least 0 | setup 4.872 ns (ss_n40C_1v60), hold 0.127 ns (ff_n40C_1v95); at ss_100C_1v60 5.675 and 0.299 ns | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 | routed, flow's own extraction |

One stretch row is missed, and it stands in `signoff/pending`; every other row is met, and serstep and the three drawn blocks' configurations end SIGNOFF PASS. The smallest up-gate count of a -3 LSB step had read 7 counts at one of its 20 seeds in run N: with the drawn array in the netlist every fixed seed drew other mismatch values, and the row had held by about two counts. M2 and M3 are now four times their former area with W/L unchanged, which halves their mismatch, and run S reads 11 to 17 counts (doc/failures.rst). The carry glitch, a stretch row, rose from 2.3 pV s on the schematic to 15.5 pV s on the first drawn array, because the gate wires loaded the minimum drivers alike whatever the segment size. Drivers sized with each switch gate and its wire, whose gates cross low, bring it to 4.0 (tt), 3.9 (ss) and 5.7 pV s (ff). 

The planted faults were caught in run S: count_direction_stuck (the count direction follows S1 at the read, so a down gate after an up gate counts up) by the logic bench, ico_input_short_diode (the ICO's input diode drawn at 1 um in place of 2 um, so the tails carry about half the input current and counts per LSB fall to about 5.6) by selftest_inl on the model, memory_unit_gate (a memory unit of the common centroid wired to the difference node) by LVS, and in the array's configuration binary_segment_short (b3 netlisted with seven units, which the drawn array no longer matches) and unit_on_neighbour_track (one t0 unit's drain via on the t1 track, so t0 loses a unit to t1) by LVS. Before the array was drawn, binary_segment_short was caught by the unit_spread row, which simulated the schematic. The thermometer row reads at most 0.089 LSB, an error set by the counter's quantisation of the planted steps of up to 1.8 LSB, so it moves by a few hundredths of an LSB with any change that shifts the ICO's phase. The crossings of the specification's ranges are in doc/crossings.rst, which was made on the schematic array and has not been rerun on the drawn one.

Run T, the last run, on commit 3e8444f with nothing else running on 8 cores, took 1565 s of wall time and 149.4 CPU-minutes (147.1 user, 2.3 system), within the project's budget of 150 CPU-minutes and 30 minutes, with values identical to run S. Run S, on commit 1e3a135, took 1667 s and 160.7 CPU-minutes (158.4 user, 2.3 system), over the budget, so the budget is met with almost no margin. Runs Q (fbed394) and R (952bd99) of the checks before the larger M2 and M3 took 141.0 and 141.2 CPU-minutes, and runs N (54f6267) and P (bc70256) took 153.1 and 154.1, so the figure spreads by about 14 % between runs. Timed alone, one run at a time at ss, the DAC sweep took 46.5 s with either sample-and-difference circuit and the mismatch bench 35 and 33 s, so the change itself did not raise the cost. Run O, with one simulation to each signoff job, took 1865 s and 160.6 CPU-minutes, so `make check` keeps six jobs with two simulations for the thermometer and gradient benches. The largest costs are the chain bench (about 12 CPU-minutes a corner), the 61 DAC sweeps (about 45 s each) and the thermometer-step bench. On a 2-core machine 161 CPU-minutes, the largest figure so far, need at least 81 minutes, inside CI's limit of 120. The open items are listed in `signoff/pending` with their reasons, and `.ci/run` prints them at its end.

## Blocks

| Block | File | Function |
|---|---|---|
| serstep_ref | cells/serstep_ref.spice | self-cascoded NMOS mirror on IREF with a base leg of 84.5 % and trim legs of 1 to 16 %, 40-unit PMOS master built as a copy of the array's source and cascode (VBP), replica cascode bias referred to VDD (VBC), power-down on EN |
| serstep_array | cells/serstep_array.spice, layout/serstep_array.tcl | 15 + 4 segments, each a source of n fingers, a low-threshold cascode, a low-threshold differential switch pair and a driver sized with its switch; the 256 units drawn as a 16 by 16 Latin square with a ring of dummies, the segment circuits in slices below it |
| serstep_out | cells/serstep_out.spice | 2 kOhm res_high_po loads, SL (IOP to OUTP) and S0 (IOP to IIN) with make-before-break from one TM pin |
| serstep_sd | cells/serstep_sd.spice, layout/serstep_sd.tcl | M1 with cascode, C1 (cap_mim_m3_1, four plates, 2.1 pF) and S1; M2 with cascode through S2; output mirror M3; M1, M2 and M3 as two units each in a common centroid with dummies, M2 and M3 at four times M1's gate area; bias sources IB0, IB1, IB2 and ISUB (no cascode) |
| serstep_ico | cells/serstep_ico.spice, layout/serstep_ico.tcl | PMOS input diode, four-stage differential ring with symmetric loads and replica bias, differential-to-CMOS converter; the four stages drawn alike at a 10 um pitch |
| serstep_core | cells/serstep_core.spice | analog top of the five blocks |
| serstep_logic | rtl/serstep_logic.sv, rtl/serstep_counter.sv | thermometer decoder, self-test sequencer, 10-bit up/down counter in the CKO domain, 20 result registers and a status register |

serstep_array, serstep_sd and serstep_ico are drawn by Magic scripts with the kit's device generators and wired at explicit coordinates. `make layout` builds their GDS into build/gds/, and the array's script also writes its placement table to build/serstep_array_placement.csv. Every whole-circuit bench simulates them from their extracted netlists (capacitance only), the array and serstep_sd with their parallel fingers merged into multi-finger devices as doc/simulation.rst describes, and each has its own analog configuration (signoff/serstep_array.toml, signoff/serstep_sd.toml, signoff/serstep_ico.toml) with DRC, LVS and a bench on the block alone. The reference and the output stage stay schematics with estimated wire loads.

| Block | Area | Source |
|---|---|---|
| serstep_array | 113 x 433 um, 49,039 um2 | drawn, signoff's area figure, run S |
| serstep_ref, serstep_out | not drawn | |
| serstep_sd | 184 x 117 um, 21,502 um2 | drawn, run S |
| serstep_ico | 97 x 31 um, 3,002 um2 | drawn, run S |
| serstep_logic | 17,895 um2 of cells on a 44,102 um2 die | flow bench, run S |

The self-test (serstep_sd, serstep_ico and the logic's cells) takes 42,399 um2, 86 % of the drawn array. Ting, Chang and Huang ("A Design of Linearity Built-in Self-Test for Current-Steering DAC", section 3.5) report 2.4 % of the active area of their 10-bit DAC. Here the 8-bit array is small while the self-test keeps a 2.1 pF hold capacitor, a common-centroid memory and a sequencer with 20 result registers in standard cells, and the reference and output stage, which are not drawn yet, are not counted on the DAC side.

### Logic ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | 10 MHz clock, asynchronous reset |
| bist_first, bist_last | in | 5, 5 | range of measurements to run (0 and 19 in production) |
| bist_cycles | in | 1 | 0 for two sample-and-difference cycles a measurement, 1 for one |
| code | in | 8 | DAC code in normal mode |
| bist_start | in | 1 | a rising edge starts the self-test (ignored while busy) |
| bist_busy, bist_done, bist_error | out | 1 | status; done and the results hold until the next rising edge of bist_start |
| result_sel, result | in, out | 5, 10 | result select (0 to 19, 20 for the status register, 21 to 31 read zero), signed count |
| t_sel, b_sel | out | 15, 4 | segment controls |
| tm, s1, s2, be0, be1, sten | out | 1 | analog controls |
| cko | in | 1 | ICO clock |

### Measurement table

| Result | Name | Code A | Code B | Bias on |
|---|---|---|---|---|
| 0 | base | 15 | 15 | none |
| 1 | b0 | 0 | 1 | IB0, IB1 |
| 2 | b1 | 1 | 2 | IB0, IB1 |
| 3 | b2 | 3 | 4 | IB0, IB1 |
| 4 | b3 | 7 | 8 | IB0 |
| 5 to 19 | t0 to t14 | 15 | segment Ti alone | none |

S1 closes with TM and STEN and M1 settles for 2 us before the first cycle. In each cycle the counter counts down for 40 clocks with S1 closed, S1 opens, S2 closes one clock later, the code steps one clock after that, and after a 10-clock settle the counter counts up for 40 clocks. S2 stays closed until S1 closes again, so the DAC output always has a sink. After the last read STEN, TM, S2 and the bias enables fall and the user code returns on one clock, and bist_done rises 20 clocks later, once VBP and VBC have recovered from the bias sources turning off. A reset clears every analog control and segment at once, and the user code returns on the third clock after rst_n rises. The counter is read only after the gate enable has come back from the CKO domain, and a missing return within 2 us or a gate under 8 counts sets bist_error.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners of `signoff/serstep.limits.toml` and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also uses ngspice 45 with the XSPICE d_cosim model and Icarus Verilog (ivlng), Yosys with read_slang, the OpenROAD flow scripts in `$FLOW_HOME`, Magic with the kit's device generators for the layouts, KLayout's Python module (`$PYTHON_EXE`) for the layout pictures, the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy, pytest and matplotlib.

## Use

Two commands do all the work on a fresh machine, and each runs the set-up first. `make model` builds the drawn blocks, runs the whole self-test sequence on the real-number model at tt for two mismatch seeds in about 30 s and reports the first, prints the 20 counts and the reconstructed DNL and INL against the ones swept directly on the same model array, and writes their plot to build/selftest_model.png. `make check` runs the tests and the whole sign-off.

```
make model       # whole self-test on the model at tt: counts, self-test DNL and INL against the swept ones, plot
make check       # installs, builds, runs the tests and signoff run on every configuration in signoff/
```

The set-up installs the Python packages of requirements.txt. Where Python refuses system-wide installs (PEP 668), it makes a virtual environment in .venv, which the Makefile puts first on PATH for every target, so the benches that signoff starts use it too. `make selftest` runs the whole circuit on transistors at tt, base, b0 and t7 through the logic (about 4 minutes of one core).

`.ci/run` calls `make check`. One bench at one corner runs with `signoff sim signoff/serstep.toml BENCH --corner tt`. `make layout` builds the GDS of the drawn blocks, `make crossings` runs each block's shortest bench at the crossings of doc/crossings.rst (outside CI), and `make plots` redraws the datasheet plots. The model, its equations and the block runs behind its parameters are described in doc/datasheet.md.

## Benches

Every bench that counts ICO edges uses the transient settings of doc/simulation.rst. The CPU time is for one run of the bench, from single `signoff sim` runs on this project's 8-core machine while other simulations shared it, so it is a rough guide. The whole-circuit figures include the extracted array, sample-and-difference circuit and ICO.

| Bench | Kind | Rows | Runs in CI | CPU a run |
|---|---|---|---|---|
| dac_sweep | deck, DC at all 256 codes into the load, DNL and INL by `benches/dac_sweep_post.py` | dnl, inl, unit_spread | 63 (3 corners, nominal and 20 seeds) | 23 s (tt) |
| trim | command `benches/trim.py`, successive-approximation search at 27 C through `serstep.trim` with the reference at 10, 8.8 and 11.2 uA, then full scale at the row's temperature | fs_error, fs_error_offref, fs_pretrim | 9 | 10 s |
| compliance | deck, full scale into the load and one segment into the memory input, against 0 V | compliance | 3 | 4 s |
| chain | deck, whole circuit with the logic in d_cosim and kit buffers, measurements 0 and 1, then 12, one cycle each | function_typ, function, test_current | 3 | 4.4 min (tt) |
| ico_gain | deck, core with bench controls, base and b0, counts from interpolated ICO edges by `serstep.edges` | counts_per_lsb | 3 | 2.8 min (tt) |
| thermo_steps | command `benches/thermo_steps.py`, base and t0 to t14 on the planted array copy, one cycle each, in four runs of four measurements, each on a copy that merges the segments the run never switches, against DC steps | thermo_step_error | 3 | 18 min (tt) |
| ico_startup | deck, STEN rising to a period within 1 % of its final value | ico_startup | 3 | 1 min |
| sd_settle | deck, M1 taking a 3 LSB step when S1 closes, then the whole hold | sd_settle, sd_overshoot, sd_droop | 3 | 1.3 min (tt) |
| sd_mismatch | deck, a -3 LSB step (code 7 to 4) through one cycle, ICO edges in the up gate | sd_mismatch_counts | 20 (ss) | 1.1 min |
| powerdown | deck, self-test blocks on their own supply with STEN low | powerdown | 1 | 13 s |
| code_steps | deck, normal mode with the code pins through kit buffers and 2 pF beside each load: code 0 to 255 and back, then 127 to 128 and back, settling time and glitch area by `benches/code_steps_post.py` | settling, glitch (stretch) | 3 | 19 s |
| wake | deck, normal mode at code 255 with 2 pF beside each load: EN rising from the off state, then the trim code 16 to 15 and back, settle times by `benches/wake_post.py` | wake_up, trim_settle | 3 | 19 s |
| test_exit | command `benches/test_exit.py`, core driven with the sequencer's timing and the exit wait read from the RTL: the last measurement and its exit at code 255, then a one-clock reset during a b0 up gate | test_exit | 3 | 33 s |
| logic | command `benches/logic.sh`, Icarus self-checking bench and reset test | logic_bench, logic_reset | 1 | under 1 min |
| flow | command `flow/run.sh`, stock OpenROAD flow on sky130hd at the slow corner at -40 C and 100 C and the fast corner, with a 5 % derate, each corner's slack checked | flow_violations, flow_setup, flow_hold | 1 | 11 min |
| selftest_model | command `benches/selftest_model.py`, block runs for the model's parameters, trim search on the model array, the whole sequence in Icarus on the model and on the same array with the planted errors, reconstruction against a direct sweep of each | selftest_dnl, selftest_inl, selftest_dnl_tight, selftest_planted_dnl, selftest_planted_inl | 40 (tt) | 20 s |
| model_agree | command `benches/model_agree.py`, the ico_gain deck on transistors beside the model's block runs and sequence at the reset trim code | model_agreement | 3 | 3.2 min (tt) |
| noise | command `benches/noise.py`, estimate from .noise of one measurement's repeatability | noise_repeatability, selftest_repeatability (project stretch rows) | 3 | 30 s |
| gradient | command `benches/gradient.py`, a copy of the array schematic with every unit a device of its own and its gate shifted by a gradient at its place in the drawn table: the full scale against a common shift for the scale, then 256-code sweeps of five cases on the drawn placement and of the largest row-by-row case, the other row-by-row cases from the linear model | gradient_inl | 1 (tt) | 5.5 min |
| array_alone | the dac_sweep deck in signoff/serstep_array.toml, the merged extraction of the drawn array with the reference at its reset trim and the output stage with its loads | array_dnl | 3 | 20 s |
| sd_alone | deck in signoff/serstep_sd.toml, the extracted block alone, input stepped from 15 units by 0.5 to 1.5 LSB | sd_step_error | 3 | 30 s |
| ico_alone | deck in signoff/serstep_ico.toml, the extracted ICO alone, 4 uA and 5 uA through a cascode mirror | ico_counts_per_lsb | 3 | 50 s |

The reference current of the trim bench is set by `SERSTEP_IREF_UA` (10 by default). The thermometer and gradient benches run `SERSTEP_JOBS` simulations at once (1 by default, 2 under `make check`, which gives signoff six jobs), and the thermometer bench reads its planted segment errors from the file named by `SERSTEP_THERMO_PATTERN` (tests/cases/thermo_planted.txt by default). The gradient bench reads its placement table from the file named by `SERSTEP_PLACEMENT` (build/serstep_array_placement.csv by default). The model bench runs its three block runs one after another, or `SERSTEP_MODEL_JOBS` at once (`make model` sets 3).

## Repository

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits, one block a file |
| layout/ | layout scripts of the drawn blocks (Magic, kit device generators) |
| rtl/, tb/ | logic and its Icarus benches |
| model/ | real-number model of the analog blocks and the bench that runs the logic on it |
| benches/ | ngspice decks, bench scripts and bench parts |
| serstep/ | Python measurements: linearity, trim search, edge counting, step errors, the planted array copy, the count-file reader and reconstruction, the model's block runs, ngspice runs |
| tests/ | pytest cases (tests/cases/) and planted faults (tests/faults/) |
| flow/ | OpenROAD flow configuration and script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossings, transient settings, plots and layout pictures |
| scripts/ | set-up, plots, the self-test report, layout pictures, crossings and the transient-settings study |
