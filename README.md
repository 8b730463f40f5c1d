# Serstep

Serstep is an analog macro for a microcontroller's peripheral set on SKY130 (sky130A). It is an 8-bit segmented current-steering DAC with 15 thermometer segments of 16 units and 4 binary segments of 1, 2, 4 and 8 units. One unit is 1 uA, so full scale is 255 uA into a 2 kOhm res_high_po load on each side. A 5-bit trim sets full scale within -15.5 % to +15.5 % in 1 % steps, and an on-chip self-test measures the size of every segment step.

The self-test measures steps, not levels. A switched-current memory device (M1) stores the current of code A. The code then steps to B, and only the difference flows through a second memory device (M2) into a current-controlled ring oscillator (ICO). An up/down counter in the logic counts the ICO down while A is stored and up while the difference flows, so the net count is the step. Both memory devices carry about one thermometer unit, so the DAC output moves by only a few millivolts between the two phases and the array's output impedance stays out of the measurement. The sequence is a zero-step baseline, the 4 binary bits and the 15 thermometer units, each over four 4 us gates. A 10-bit 5+5 version, serstep10, keeps the full scale, loads, trim, output stage and ICO, with 31 thermometer segments of 32 units of 0.25 uA, binary segments of 16 to 1 units, an output mirror of 1 to 4 in its sample-and-difference circuit and 37 measurements of 16 cycles each.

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

Every figure below comes from run U, `.ci/run` with an empty HOME in a clean clone of commit 9c37f46 with nothing else running on the machine, which ran `signoff run` on signoff/serstep.toml, signoff/serstep10.toml, signoff/serstep_array.toml, signoff/serstep_ico.toml and signoff/serstep_sd.toml. The 10-bit version's figures are in their own table. The three drawn blocks (the array, the sample-and-difference circuit and the ICO) are simulated from their extracted layouts (capacitance only) wherever they appear, the array and the sample-and-difference circuit with their parallel fingers merged, and the reference and the output stage from their schematics. "extracted" in the table means exactly that. Model figures come from the real-number model, whose parameters come from block runs on those same netlists. The logic figures come from Icarus and from the kit's stock OpenROAD flow. `build/signoff/NAME/` holds each run's report after `make check`.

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
| Self-test DNL estimate against the swept DNL | within 0.25 LSB | 0.127 LSB (seed 25), 0.035 to 0.127 | tt, 40 seeds | model |
| Self-test INL estimate against the swept INL | within 0.35 LSB | 0.198 LSB (seed 14), 0.053 to 0.198 | tt, 40 seeds | model |
| Self-test DNL estimate error (stretch) | at most 0.15 LSB | 0.127 LSB (seed 25) | tt, 40 seeds | model |
| Self-test estimate on the planted array, DNL and INL (project rows) | within 0.25 and 0.35 LSB | 0.129 LSB (seed 30) and 0.222 LSB (seed 4) | tt, 40 seeds | model |
| Model against transistors, counts per LSB | within 3 % | 0.010 % (tt), 0.260 % (ss), 0.239 % (ff) | tt, ss, ff | model and extracted |
| Memory settling after S1 closes (project row) | at most 1000 ns | 79 ns (ff), 60 to 79 ns | tt, ss, ff | extracted |
| Memory overshoot (project row) | at most 25 % | 0.0074 % | tt, ss, ff | extracted |
| Memory droop over the whole hold (project row) | at most 0.005 LSB | 0.00035 LSB (ss) | tt, ss, ff | extracted |
| Smallest up-gate count of a -3 LSB step (project row) | at least 8 counts | 11 counts (ss, seed 16), 11 to 17 | ss, 20 seeds | extracted |
| Per-unit current spread, no mismatch (project row) | at most 0.1 % | 0.0025 % | tt | extracted |
| Gradient INL of the drawn placement, worst of five cases (project row) | at most 0.05 LSB | 0.0033 LSB | tt | schematic copy with every unit a device |
| Settling, code 0 to 255 and back, 2 pF beside each load (project row) | at most 100 ns | 42.7 ns (ss), 27.9 to 42.7 ns | tt, ss, ff | extracted |
| Glitch at the carry 127 to 128 and back (project stretch row) | at most 5 pV s | **5.66 pV s (ff), missed**, 1.22 to 5.66 | tt, ss, ff | extracted |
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
| Setup and hold slack, 5 % derate | at least 0 | setup 4.455 ns (ss_n40C_1v60), hold 0.103 ns (ff_n40C_1v95); at ss_100C_1v60 5.417 and 0.238 ns | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 | routed, flow's own extraction |

One stretch row is missed, and it stands in `signoff/pending`; every other row is met, and serstep, serstep10 and the three drawn blocks' configurations end SIGNOFF PASS in run U. The smallest up-gate count of a -3 LSB step had read 7 counts at one of its 20 seeds in run N: with the drawn array in the netlist every fixed seed drew other mismatch values, and the row had held by about two counts. M2 and M3 are now four times their former area with W/L unchanged, which halves their mismatch, and run S reads 11 to 17 counts (doc/failures.rst). The carry glitch, a stretch row, rose from 2.3 pV s on the schematic to 15.5 pV s on the first drawn array, because the gate wires loaded the minimum drivers alike whatever the segment size. Drivers sized with each switch gate and its wire, whose gates cross low, bring it to 4.0 (tt), 3.9 (ss) and 5.7 pV s (ff) in run U. 

The planted faults were caught in run U: count_direction_stuck (the count direction follows S1 at the read, so a down gate after an up gate counts up) by the logic bench, ico_input_short_diode (the ICO's input diode drawn at 1 um in place of 2 um, so the tails carry about half the input current and counts per LSB fall to about 5.6) by selftest_inl on the model, memory_unit_gate (a memory unit of the common centroid wired to the difference node) by LVS, and in the array's configuration binary_segment_short (b3 netlisted with seven units, which the drawn array no longer matches) and unit_on_neighbour_track (one t0 unit's drain via on the t1 track, so t0 loses a unit to t1) by LVS. Before the array was drawn, binary_segment_short was caught by the unit_spread row, which simulated the schematic. The thermometer row reads at most 0.089 LSB, an error set by the counter's quantisation of the planted steps of up to 1.8 LSB, so it moves by a few hundredths of an LSB with any change that shifts the ICO's phase. The crossings of the specification's ranges are in doc/crossings.rst, run on the drawn blocks for both versions with the normal-mode benches. Every row holds there except the glitch stretch row at the slow transistors with low passives (5.23 pV s), and the 10-bit settling row holds by only 1 % at the fast transistors with the low supply and 85 C (98.9 ns).

Run U, on commit 9c37f46, with nothing else running on 8 cores, took 2817 s of wall time and 266.3 CPU-minutes (261.9 user, 4.4 system), over the project's budget of 200 CPU-minutes for both versions. On a 2-core machine that needs at least 133 minutes, beyond CI's limit of 120, so the budget stands in signoff/pending as ci_cpu, and doc/simulation.rst lists the cost of each bench in that run. serstep10 took 134.1 CPU-minutes and serstep 117.1. The largest costs are the 8-bit thermometer-step bench (38.3), the 10-bit thermometer-step bench (22.3), the 8-bit chain (19.7), the 10-bit mismatch bench (19.6), the 10-bit model bench (16.1), the 10-bit flow (15.2) and the 10-bit chain (13.7). Run W, the same on commit b5e31c8 (the 10-bit flow configuration reduced to its overrides, and the 10-bit chain bench's logic copied into its run folder), ended green in 2883 s of wall time and 273.0 CPU-minutes (268.3 user, 4.6 system); run V on commit b622d0a before it stopped at serstep10, whose chain bench lost its logic in a checkout path with capitals (doc/failures.rst). The figures here are run U's. Run T (commit 3e8444f), the last run of the 8-bit version alone, took 1565 s and 149.4 CPU-minutes before the DAC sweeps became operating-point sweeps. The open items are listed in `signoff/pending` with their reasons, and `.ci/run` prints them at its end.

### 10-bit version

The 10-bit 5+5 version (signoff/serstep10.toml) runs every row of its locked limits and its own project rows at every corner, and every row is met in run U. Its array, reference, output stage and sample-and-difference circuit are schematics with junction areas and estimated wire loads, and the ICO is the drawn one, so "schematic" in the table below means exactly that. The self-test makes 37 measurements of 16 cycles each, 63,059 clocks (6.31 ms at 10 MHz) from start to bist_done in the 10-bit logic bench. The datasheet's section on the 10-bit version gives its pins, sequence and design.

| Row | Limit | Figure, worst case | Corners | Source |
|---|---|---|---|---|
| DNL, after gain and offset removal | within 0.5 LSB | 0.186 LSB (ss, seed 6), 0.059 to 0.186 | tt, ss, ff, 20 seeds each | schematic |
| INL, after gain and offset removal | within 0.7 LSB | 0.365 LSB (ss, seed 11), 0.083 to 0.365 | tt, ss, ff, 20 seeds each | schematic |
| Full-scale error after trim | within 3 % | -0.46 to +0.54 % | tt, ss, ff at -40, 27, 85 C | schematic |
| Full-scale error after trim, reference at 8.8 and 11.2 uA (project row) | within 3 % | -0.39 to +0.57 % | tt, ss, ff at -40, 27, 85 C | schematic |
| Full-scale error before trim (reported) | none | +0.47 (ss) to +0.66 % (ff) at 27 C, +0.60 % at tt | tt, ss, ff | schematic |
| Compliance loss at the highest output voltage | at most 0.1 LSB | 0.0054 LSB (ss) | tt, ss, ff, load and memory input | schematic |
| Per-unit current spread, no mismatch (project row) | at most 0.1 % | 0.0017 % | tt | schematic |
| Counts per LSB in a 4 us gate | 8 to 20 | 11.19 (ss), 12.15 (tt), 13.64 (ff) | tt, ss, ff | schematic, ICO extracted |
| Thermometer step error against DC steps, eight planted steps | at most 0.15 LSB | 0.059 (tt), 0.114 (ss), 0.087 (ff) | tt, ss, ff | schematic, ICO extracted |
| ICO start-up from STEN | at most 1000 ns | 373 ns (ff), 214 to 373 ns | tt, ss, ff | schematic, ICO extracted |
| Whole circuit: b0 and t15 steps over the baseline, one gate each | 8 to 20 counts | tt 13 and 12, ss 11 and 11, ff 14 and 14 counts | tt, ss, ff | schematic, ICO extracted |
| Test-mode supply current | at most 1.3 mA | 0.525 mA (0.521 at ss, 0.539 at ff) | tt | schematic, ICO extracted |
| Self-test DNL estimate against the swept DNL | within 0.25 LSB | 0.070 LSB (seed 8), 0.025 to 0.070 | tt, 40 seeds | model |
| Self-test INL estimate against the swept INL | within 0.35 LSB | 0.142 LSB (seed 11), 0.042 to 0.142 | tt, 40 seeds | model |
| Self-test DNL estimate error (stretch) | at most 0.15 LSB | 0.070 LSB (seed 8) | tt, 40 seeds | model |
| Self-test estimate on the planted array, DNL and INL (project rows) | within 0.25 and 0.35 LSB | 0.119 LSB (seed 29) and 0.143 LSB (seed 23) | tt, 40 seeds | model |
| Model against transistors, counts per LSB | within 3 % | 0.171 % (tt), 0.231 % (ss), 0.215 % (ff) | tt, ss, ff | model and schematic |
| Memory settling after S1 closes (project row) | at most 1000 ns | 148 ns (ff), 118 to 148 ns | tt, ss, ff | schematic |
| Memory overshoot (project row) | at most 25 % | 0.013 % | tt, ss, ff | schematic |
| Memory droop over the whole hold (project row) | at most 0.005 LSB | 0.0025 LSB (ff) | tt, ss, ff | schematic |
| Smallest up-gate count of a -1 LSB step (project row) | at least 8 counts | 35 counts (ss, seed 1), 35 to 48 | ss, 20 seeds | schematic, ICO extracted |
| Held noise a cycle against the model's 0.009 uA, estimate from .noise (project row) | at most 0.009 uA | 0.0080 uA (ff), 0.0072 to 0.0080 | tt, ss, ff | schematic, estimate |
| Noise of one cycle with the counter's quantisation, estimate from .noise (reported) | none | 0.056 (tt), 0.054 to 0.057 LSB rms | tt, ss, ff | schematic, estimate |
| Settling, code 0 to 1023 and back, 2 pF beside each load (project row) | at most 100 ns | 71.2 ns (ss), 36.3 to 71.2 ns | tt, ss, ff | schematic |
| Glitch at the carry 511 to 512 and back (project stretch row) | at most 5 pV s | 0.14 pV s (ss), 0.0015 to 0.14 | tt, ss, ff | schematic |
| Wake-up from EN to full scale within 0.5 LSB (project row) | at most 10 us | 7.33 us (ss), 6.94 to 7.33 us | tt, ss, ff | schematic |
| Trim change 16 to 15 and back, full scale within 0.5 LSB (project row) | at most 10 us | 4.52 us (ss), 3.46 to 4.52 us | tt, ss, ff | schematic |
| Self-test blocks powered down (stretch) | at most 2 uA | 0.599 uA | ff | schematic |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | |
| Routing violations of the 10-bit logic | 0 | 0 | OpenROAD, sky130hd | |
| Setup and hold slack, 5 % derate | at least 0 | setup 3.503 ns (ss_n40C_1v60), hold 0.102 ns (ff_n40C_1v95); at ss_100C_1v60 4.934 and 0.243 ns | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 | routed, flow's own extraction |

The planted faults of the 10-bit version were caught in run U: wait_timer_narrow (the wait timer one bit narrower than its longest load) by the logic bench, and output_mirror_one_to_eight (each half of M3 drawn as the whole mirror) by counts_per_lsb at tt and ss.

## Blocks

| Block | File | Function |
|---|---|---|
| serstep_ref | cells/serstep_ref.spice | self-cascoded NMOS mirror on IREF with a base leg of 84.5 % and trim legs of 1 to 16 %, 40-unit PMOS master built as a copy of the array's source and cascode (VBP), replica cascode bias referred to VDD (VBC), power-down on EN |
| serstep_array | cells/serstep_array.spice, layout/serstep_array.tcl | 15 + 4 segments, each a source of n fingers, a low-threshold cascode, a low-threshold differential switch pair and a driver sized with its switch; the 256 units drawn as a 16 by 16 Latin square with a ring of dummies, the segment circuits in slices below it |
| serstep_out | cells/serstep_out.spice | 2 kOhm res_high_po loads, SL (IOP to OUTP) and S0 (IOP to IIN) with make-before-break from one TM pin |
| serstep_sd | cells/serstep_sd.spice, layout/serstep_sd.tcl | M1 with cascode, C1 (cap_mim_m3_1, four plates, 2.1 pF) and S1; M2 with cascode through S2; output mirror M3; M1, M2 and M3 as two units each in a common centroid with dummies, M2 and M3 at four times M1's gate area; bias sources IB0, IB1, IB2 and ISUB (no cascode) |
| serstep_ico | cells/serstep_ico.spice, layout/serstep_ico.tcl | PMOS input diode, four-stage differential ring with symmetric loads and replica bias, differential-to-CMOS converter; the four stages drawn alike at a 10 um pitch |
| serstep_core | cells/serstep_core.spice | analog top of the five blocks |
| serstep_logic | rtl/serstep_logic.sv, rtl/serstep_counter.sv | thermometer decoder, self-test sequencer, up/down counter in the CKO domain, result registers and a status register, with the segment counts, cycles, waits and counter width as parameters; the 8-bit instance has a 10-bit counter and 20 result registers |
| serstep10_ref | cells/serstep10_ref.spice | serstep_ref with its master (640 units, 160 uA) and VBC replica (16 uA) built of 10-bit array units |
| serstep10_array | cells/serstep10_array.spice | 31 thermometer segments of 32 units and binary segments of 16 to 1 units, 2.5/20 um units of 0.25 uA with 2.5/2.5 um low-threshold cascodes, substrate diodes on the source drains |
| serstep10_sd | cells/serstep10_sd.spice | memory devices near 8 uA, IB2 of 8 uA, output mirror 1 to 4, ISUB of 28 uA for a 4 uA standing current in the ICO, bias sources of 10-bit units |
| serstep10_core | cells/serstep10_core.spice | analog top of the 10-bit version, with serstep_out and the drawn serstep_ico |
| serstep10_logic | rtl/serstep10_logic.sv, rtl/serstep10_logic_cosim.sv | 10-bit instance of serstep_logic: 37 measurements, 16 cycles each, 13-bit counter, 60-clock waits, and a co-simulation wrapper with ports of 32 bits or fewer |

serstep_array, serstep_sd and serstep_ico are drawn by Magic scripts with the kit's device generators and wired at explicit coordinates. `make layout` builds their GDS into build/gds/, and the array's script also writes its placement table to build/serstep_array_placement.csv. Every whole-circuit bench simulates them from their extracted netlists (capacitance only), the array and serstep_sd with their parallel fingers merged into multi-finger devices as doc/simulation.rst describes, and each has its own analog configuration (signoff/serstep_array.toml, signoff/serstep_sd.toml, signoff/serstep_ico.toml) with DRC, LVS and a bench on the block alone. The reference and the output stage stay schematics with estimated wire loads.

| Block | Area | Source |
|---|---|---|
| serstep_array | 113 x 433 um, 49,039 um2 | drawn, signoff's area figure, run S |
| serstep_ref, serstep_out | not drawn | |
| serstep_sd | 184 x 117 um, 21,502 um2 | drawn, run S |
| serstep_ico | 97 x 31 um, 3,002 um2 | drawn, run S |
| serstep_logic | 18,072 um2 of cells on a 44,237 um2 die | flow bench, run U |
| serstep10_logic | 34,740 um2 of cells on an 86,642 um2 die | flow bench, run U |

The self-test (serstep_sd, serstep_ico and the logic's cells) takes 42,576 um2, 87 % of the drawn array. Ting, Chang and Huang ("A Design of Linearity Built-in Self-Test for Current-Steering DAC", section 3.5) report 2.4 % of the active area of their 10-bit DAC. Here the 8-bit array is small while the self-test keeps a 2.1 pF hold capacitor, a common-centroid memory and a sequencer with 20 result registers in standard cells, and the reference and output stage, which are not drawn yet, are not counted on the DAC side.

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

`.ci/run` calls `make check`, which runs signoff on both versions' configurations (signoff/serstep.toml and signoff/serstep10.toml) and on the drawn blocks' own. One bench at one corner runs with `signoff sim signoff/serstep.toml BENCH --corner tt` (or signoff/serstep10.toml). `make layout` builds the GDS of the drawn blocks, `make crossings` runs each block's shortest bench of both versions at the crossings of doc/crossings.rst, `make sweep-check` compares the operating-point DAC sweep of both versions with a sweep of every code, and `make plots` redraws the datasheet plots, all outside CI. `python3 scripts/bench_cpu.py sample ROOT TABLE` samples the CPU time of each signoff bench from /proc while a run goes on, until TABLE.stop appears. The model, its equations and the block runs behind its parameters are described in doc/datasheet.md.

## Benches

Every bench that counts ICO edges uses the transient settings of doc/simulation.rst. The CPU time of a run is the bench's total in run U, sampled by `scripts/bench_cpu.py`, divided by its runs. The whole-circuit figures include the extracted array, sample-and-difference circuit and ICO.

| Bench | Kind | Rows | Runs in CI | CPU a run |
|---|---|---|---|---|
| dac_sweep | deck, DC operating points at the segment boundaries into the load, every code rebuilt by superposition, DNL and INL by `benches/dac_sweep_post.py` | dnl, inl, unit_spread | 63 (3 corners, nominal and 20 seeds) | 3 s |
| trim | command `benches/trim.py`, successive-approximation search at 27 C through `serstep.trim` with the reference at 10, 8.8 and 11.2 uA, then full scale at the row's temperature | fs_error, fs_error_offref, fs_pretrim | 9 | 7 s |
| compliance | deck, full scale into the load and one segment into the memory input, against 0 V | compliance | 3 | 1 s |
| chain | deck, whole circuit with the logic in d_cosim and kit buffers, measurements 0 and 1, then 12, one cycle each | function_typ, function, test_current | 3 | 6.6 min |
| ico_gain | deck, core with bench controls, base and b0, counts from interpolated ICO edges by `serstep.edges` | counts_per_lsb | 3 | 2.1 min |
| thermo_steps | command `benches/thermo_steps.py`, base and t0 to t14 on the planted array copy, one cycle each, in four runs of four measurements, each on a copy that merges the segments the run never switches, against DC steps | thermo_step_error | 3 | 12.8 min |
| ico_startup | deck, STEN rising to a period within 1 % of its final value | ico_startup | 3 | 27 s |
| sd_settle | deck, M1 taking a 3 LSB step when S1 closes, then the whole hold | sd_settle, sd_overshoot, sd_droop | 3 | 58 s |
| sd_mismatch | deck, a -3 LSB step (code 7 to 4) through one cycle, ICO edges in the up gate | sd_mismatch_counts | 20 (ss) | 28 s |
| powerdown | deck, self-test blocks on their own supply with STEN low | powerdown | 1 | 4 s |
| code_steps | deck, normal mode with the code pins through kit buffers and 2 pF beside each load: code 0 to 255 and back, then 127 to 128 and back, settling time and glitch area by `benches/code_steps_post.py` | settling, glitch (stretch) | 3 | 28 s |
| wake | deck, normal mode at code 255 with 2 pF beside each load: EN rising from the off state, then the trim code 16 to 15 and back, settle times by `benches/wake_post.py` | wake_up, trim_settle | 3 | 24 s |
| test_exit | command `benches/test_exit.py`, core driven with the sequencer's timing and the exit wait read from the RTL: the last measurement and its exit at code 255, then a one-clock reset during a b0 up gate | test_exit | 3 | 41 s |
| logic | command `benches/logic.sh`, Icarus self-checking bench and reset test | logic_bench, logic_reset | 1 | under 1 min |
| flow | command `flow/run.sh`, stock OpenROAD flow on sky130hd at the slow corner at -40 C and 100 C and the fast corner, with a 5 % derate, each corner's slack checked | flow_violations, flow_setup, flow_hold | 1 | 7.8 min |
| selftest_model | command `benches/selftest_model.py`, block runs for the model's parameters, trim search on the model array, the whole sequence in Icarus on the model and on the same array with the planted errors, reconstruction against a direct sweep of each | selftest_dnl, selftest_inl, selftest_dnl_tight, selftest_planted_dnl, selftest_planted_inl | 40 (tt) | 11 s |
| model_agree | command `benches/model_agree.py`, the ico_gain deck on transistors beside the model's block runs and sequence at the reset trim code | model_agreement | 3 | 2.0 min |
| noise | command `benches/noise.py`, estimate from .noise of one measurement's repeatability | noise_repeatability, selftest_repeatability (project stretch rows) | 3 | 17 s |
| gradient | command `benches/gradient.py`, a copy of the array schematic with every unit a device of its own and its gate shifted by a gradient at its place in the drawn table: the full scale against a common shift for the scale, then 256-code sweeps of five cases on the drawn placement and of the largest row-by-row case, the other row-by-row cases from the linear model | gradient_inl | 1 (tt) | 31 s |
| array_alone | the dac_sweep deck in signoff/serstep_array.toml, the merged extraction of the drawn array with the reference at its reset trim and the output stage with its loads | array_dnl | 3 | 2 s |
| sd_alone | deck in signoff/serstep_sd.toml, the extracted block alone, input stepped from 15 units by 0.5 to 1.5 LSB | sd_step_error | 3 | 13 s |
| ico_alone | deck in signoff/serstep_ico.toml, the extracted ICO alone, 4 uA and 5 uA through a cascode mirror | ico_counts_per_lsb | 3 | 32 s |

The 10-bit configuration has benches of the same names with its own decks and commands (benches/serstep10/ and `--bits 10`), and the table gives their costs in run U.

| Bench | Differences from the 8-bit bench | Runs in CI | CPU a run |
|---|---|---|---|
| dac_sweep | 38 operating points, 1024 codes rebuilt | 63 | 9 s |
| trim, compliance, code_steps, wake | the 10-bit core, full scale 1023, carry 511 to 512 | 9, 3, 3, 3 | 10 s, 3 s, 39 s, 33 s |
| chain | `benches/serstep10/chain.py`, base, b0 and t15 through the 10-bit logic, 30 static segments merged | 3 | 4.6 min |
| ico_gain, ico_startup, sd_settle | the 10-bit sample-and-difference circuit | 3 each | 2.6 min, 29 s, 71 s |
| sd_mismatch | a -1 LSB step (code 1 to 0, IB0 on) with the standing current printed | 20 (ss) | 59 s |
| thermo_steps | base and eight planted steps of tests/cases/thermo_planted10.txt after the logic's warm-up | 3 | 7.4 min |
| powerdown | the 10-bit self-test blocks with STEN low | 1 (ff) | 10 s |
| selftest_model, model_agree, noise | the 10-bit model, 16 cycles a measurement, held noise and standing spread | 40, 3, 3 | 24 s, 2.6 min, 20 s |
| logic, flow | `benches/logic.sh 10` with a second setting of waits and cycles, `flow/run.sh flow/config10.mk` | 1, 1 | 18 s, 15 min |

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
