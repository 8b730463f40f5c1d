# Serstep datasheet

Serstep is an 8-bit segmented current-steering DAC macro on SKY130 with a 5-bit full-scale trim and an on-chip self-test that measures every segment step through a switched-current sample-and-difference circuit, a current-controlled ring oscillator (ICO) and an up/down counter. Fifteen thermometer segments of 16 units and four binary segments of 1, 2, 4 and 8 units give 255 uA full scale (1 uA a unit) into a 2 kOhm res_high_po load on each side. The array, the sample-and-difference circuit and the ICO are drawn, and every whole-circuit figure simulates them from their extracted layouts. The reference and the output stage are schematics with estimated wire loads. A 10-bit 5+5 version with the same full scale, loads, trim, output stage and ICO is described in its own section.

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one ground for the analog blocks and the logic |
| IREF | in | 10 uA reference current into the macro |
| TRIM[4:0] | in | static full-scale trim code, 16 at reset |
| EN | in | reference and array enable |
| OUTP, OUTN | out | differential output, each into its on-chip 2 kOhm load |
| clk, rst_n | in | 10 MHz clock, asynchronous active-low reset |
| code[7:0] | in | DAC code in normal mode |
| bist_start | in | a rising edge starts the self-test (ignored while busy) |
| bist_first, bist_last | in | static range of measurements to run, 0 and 19 in production |
| bist_cycles | in | static, 0 for two sample-and-difference cycles a measurement (production), 1 for one |
| bist_busy, bist_done, bist_error | out | status; done rises 20 clocks after the user code returns, and done and the results hold until the next rising edge of bist_start |
| result_sel[4:0], result[9:0] | in, out | register select and read-out (see the register map) |

The logic drives the analog controls (T[14:0], B[3:0], TM, S1, S2, BE0, BE1, STEN) and takes the ICO clock CKO inside the macro.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD (analog and logic) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current IREF | | 10 | | uA |
| Clock | | 10 | | MHz |
| Load, each output (res_high_po, on chip) | | 2 | | kOhm |
| Full scale | | 255 | | uA |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low).

## Results

Every figure below comes from run U, `.ci/run` with an empty HOME in a clean clone of commit 9c37f46 with nothing else running on the machine, which ran `signoff run` on signoff/serstep.toml, signoff/serstep10.toml, signoff/serstep_array.toml, signoff/serstep_ico.toml and signoff/serstep_sd.toml. The 10-bit version's figures are in its own section. The array, the sample-and-difference circuit (both with their parallel fingers merged) and the ICO are simulated from their extracted layouts (capacitance only) wherever they appear, and the reference and output stage from their schematics. "extracted" in the table means exactly that. Model figures come from the real-number model, whose parameters come from block runs on those same netlists. The logic figures come from Icarus and from the kit's stock OpenROAD flow. The crossings of the supply, temperature and passive ranges are in doc/crossings.rst, run on the drawn blocks. The one missed row, the glitch stretch row, stands in signoff/pending, and doc/failures.rst gives its analysis.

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

## Normal mode

In normal mode (bist_busy low) the logic decodes code[7:0] into the 15 thermometer and 4 binary segment controls and registers them on every rising edge of clk, so OUTP follows a code change one clock edge later. The code is sampled with no synchroniser and must therefore be synchronous to clk and meet the logic's setup and hold. A stopped clock freezes the output at the last registered code. One update a clock (100 ns) is the fastest use. OUTP and OUTN are complementary, and each carries its on-chip 2 kOhm load, to which the figures below add an external 2 pF.

| Row | Case | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| settling | code 0 to 255 and back, OUTP within 0.5 LSB of its final value | at most 100 ns | 38.6 and 31.0 ns | 42.7 and 34.2 ns | 40.7 and 27.9 ns | extracted, code pins through kit buffers |
| glitch (stretch) | area of OUTP's departure from a clean step, 127 to 128 and back | at most 5 pV s | 1.23 and 3.98 pV s | 2.14 and 3.87 pV s | 1.22 and 5.66 pV s (missed) | extracted, code pins through kit buffers |
| wake_up | EN rising to full scale within 0.5 LSB of its final value | at most 10 us | 2.80 us | 2.82 us | 2.79 us | extracted |
| trim_settle | trim code 16 to 15 and back, full scale within 0.5 LSB | at most 10 us | 1.18 and 1.21 us | 1.16 and 1.30 us | 1.23 and 1.26 us | extracted |
| test_exit | OUTP against its final value at the rising edge of bist_done, and 2 us after a reset in mid-sequence, code 255 | within 0.5 LSB | 0.0004 and 0.0001 LSB | 0.0000 and 0.0001 LSB | 0.0005 and 0.0002 LSB | extracted |

The full-scale voltage is not trimmed. The trim sets the full-scale current, and the voltage follows the res_high_po load's corner:

| Corner | Full-scale voltage at code 255, trim code 16 | Against 0.51 V |
|---|---|---|
| tt | 0.513 V | +0.6 % |
| ss | 0.563 V | +10.4 % |
| ff | 0.456 V | -10.6 % |

The figures come from run U, `.ci/run` with an empty HOME on a clean clone of commit 9c37f46 with nothing else running, with the code-step bench holding every code for 500 ns, with the array, the sample-and-difference circuit and the ICO extracted and the reference and output stage from their schematics. The code-step bench drives the code pins through the kit's sky130_fd_sc_hd__buf_2 on VCCD, and the wake and exit benches drive every control from a source through 1 kOhm with 0.2 ns edges. Most of the glitch is now in the falling carry (128 to 127), where OUTP undershoots the new level by about 1 LSB and recovers with the output's own time constant (2 kOhm and the 2 pF). Each segment's driver is two inverters in series, sized with its switch gate and that gate's wire, with a pull-down eight times the pull-up, so both switch gates cross low and each pair makes before it breaks in either direction. On the first drawn array, with the minimum drivers of the schematic, the glitch read 15.5 pV s at ss. In the wake bench's waveforms a trim change first dips full scale by 34 to 43 LSB for about 0.2 us, because the leg that turns off stops at once while the gates of the legs that turn on still charge from IREF. Wake-up reads about 0.25 us longer than on the schematic. The 33 dummies on the unit rows' gate poly add about 9 pF to the 70 pF of unit gates on VBP.

### Self-test entry and exit

While the self-test runs, TM holds SL open and S0 closed, so the array's IOP current flows into the memory input and OUTP sits at 0 V on its load. OUTN stays on the array's ION side and carries the complement of the test patterns, so it moves throughout the test and must not be used then. The user code has no effect until the exit.

After the last measurement's final read, STEN, TM, S2 and the bias enables fall and the user code returns on one clock edge, so SL carries the output at once. bist_done rises 20 clocks (2 us) later, after VBP and VBC have recovered from the bias sources turning off, and bist_busy falls with it. At that edge OUTP is within 0.001 LSB of its final value with code 255. Read 50, 200 and 500 ns after the exit clock, the error is about 11 to 13 LSB, 6.6 to 7.4 LSB and 1.3 to 1.8 LSB over the three corners, which is why done waits 20 clocks.

A reset (rst_n low) clears every analog control and every segment at once, so OUTP falls to 0 V while rst_n is low, and no bist_done follows. After rst_n rises, the user code returns on the third rising edge of clk. With a reset of one clock asserted during a measurement with both bias enables on, OUTP is within 0.001 LSB of its final value 2 us after rst_n fell. The results of an interrupted run are cleared.

![self-test exit](test_exit.png)

OUTP's error against its final value after the exit clock at code 255, from the exit case of the test_exit bench at each corner (array, sample-and-difference circuit and ICO extracted), drawn by `scripts/plots.py exit` from `signoff sim -j 2 signoff/serstep.toml test_exit --corner tt,ss,ff` on commit f851e26, with the larger M2 and M3. The first 50 ns are the output settling from code B of the last measurement to 255, and the tail is VBP recovering from the bias sources turning off.

### What the self-test covers

The self-test measures every segment's step through the IOP side of its switch pair, S0 and the memory input, so it sees each segment's source, cascode and IOP switch, the bias that VBP and VBC give them, and the trim code in use as a common gain, which the reconstruction removes. It does not exercise the ION switches, OUTN, SL or either load, so a stuck ION switch, an open load or a fault in SL passes the self-test. The full-scale value is not measured either, since DNL and INL take the mean step as the LSB.

## Self-test

The self-test makes 20 measurements of one step each. For every measurement, S1 closes with code A and M1 stores its current while the counter counts the ICO down for a 4 us gate. S1 then opens, S2 closes one clock later, the code steps to B one clock after that, and after a 1 us settle the counter counts up for 4 us while only the difference B - A flows through M2 into the ICO. Two such cycles make one production measurement, so the result is twice the step in counts. The sequence waits 2 us after STEN rises before the first cycle and takes about 428.5 us at 10 MHz (model runs at tt, where the read after each gate waits for the returned enable), and bist_done follows 2 us after the last read.

| Result | Name | Code A | Code B | Bias on | M1 current (units) |
|---|---|---|---|---|---|
| 0 | base | 15 | 15 | none | 15 |
| 1 | b0 | 0 | 1 | IB0, IB1 | 12 |
| 2 | b1 | 1 | 2 | IB0, IB1 | 13 |
| 3 | b2 | 3 | 4 | IB0, IB1 | 15 |
| 4 | b3 | 7 | 8 | IB0 | 15 |
| 5 to 19 | t0 to t14 | 15 | segment Ti alone | none | 15 |

The counter is read only after its gate enable has come back from the CKO domain. A gate under 8 counts, or a return that is missing 2 us after the gate closed, sets bist_error.

### Register map

| result_sel | Content of result[9:0] |
|---|---|
| 0 to 19 | net count of measurement 0 to 19 (table above), signed, two's complement |
| 20 | status: bit 9 bist_error, bits 8:0 the smallest gate count of the run (511 and above read 511) |
| 21 to 31 | zero |

### Count file and reconstruction

A tester writes the results into a count file, which `serstep.reconstruction` reads:

```
# serstep self-test counts
# model, corner tt, seed 3, trim code 16
cycles 2
status bist_error 0 min_gate_count 61
base -1
b0 26
...
t14 23
end 20
```

The reader refuses a file that is cut anywhere, a missing, repeated, extra, out-of-order or garbled line, a count outside -512 to 511, a set bist_error and a mean step outside 4 to 40 counts a cycle. The segments follow from the segmented step equations of Ting, Chang and Huang ("A Design of Linearity Built-in Self-Test for Current-Steering DAC", section 2.2): each step less the baseline gives B0 = b0, B1 = b1 + B0, B2 = b2 + B1 + B0, B3 = b3 + B2 + B1 + B0 and Ti = ti + B0 + B1 + B2 + B3. The levels follow the decoder, and DNL and INL take the mean step as the LSB after gain and offset removal, as the DC sweep does. `python3 -m serstep.reconstruction FILE [--levels SWEPT]` prints them.

## Real-number model

A real-number SystemVerilog model (model/serstep_analog_model.sv) stands in for the array, the sample-and-difference circuit and the ICO, and the project's own logic RTL runs the whole sequence on it in Icarus (model/serstep_model_bench.sv). Currents are in uA.

| Block | Equation |
|---|---|
| array | I(code) = s(TRIM) (I0 + sum of the thermometer segments below code/16 + sum of the binary segments set in code), s(TRIM) = F(TRIM) / F(16), F(TRIM) = F0 + sum of the trim legs set in TRIM |
| memory | when S1 opens, Iheld = I(code A) and IM1 = Iheld + (8 BE0 + 4 BE1) Iunit |
| difference | with S2 closed, Iico = s (Istand + p0) + g (I(code) - Iheld) + p1 (IM1 - s IM1,ref); otherwise Iico = s Istand |
| ICO | f(Iico) a quadratic through three measured points; the phase advances by f dt, carried across every gate, and CKO rises at each half-integer phase, each edge scheduled from the phase and the present frequency; the ring starts a measured delay after STEN |
| counter | the project's RTL, counting CKO edges |

Every parameter comes from block runs that the model bench makes first, at the same corner and mismatch seed, through the sign-off header and netlists (sample-and-difference circuit and ICO extracted):

| Parameter | Block run |
|---|---|
| I0, the 19 segment currents, F0 and the five trim legs | ngspice session on the reference, array and output stage in normal mode: full scale at code 0 and at one code for each leg, then each segment alone at the reset code |
| Istand, g, p0, p1, IM1,ref | transient of the reference and the sample-and-difference circuit into a PMOS diode like the ICO's input, one short cycle of each kind of measurement (base, a 1 LSB step at 15 units, b0 to b3 with their bias), inputs from a source with 50 MOhm across it; g from the base and step cycles, p0 and p1 a straight-line fit of the rest against M1's current |
| f at three currents, start delay | transient of the ICO alone at 3, 4 and 5 uA into a cascoded NMOS sink like M3, frequency from interpolated edge times |

The 10-bit model takes the 31 thermometer and 5 binary segment currents, the sample-and-difference parameters from the same kinds of cycles at the 10-bit codes (base and a one-LSB step at code 31, b0 to b4 with their bias, through the 1 to 4 mirror), and two further draws from the sample's seed: a held noise current of 0.009 uA rms each time S1 opens (Iheld gains the draw) and a standing-current offset of 0.4 uA rms a run (added to Istand). The noise is the 10-bit noise bench's estimate from .noise at its worst corner with margin, and the offset the design limit of the standing spread, against 0.225 uA measured over 20 seeds at ss.

The selftest_model bench then runs the production trim search on the model array, the whole sequence at the code found, and a direct sweep of all 256 codes on the same model array, and compares the reconstruction from the count file with the swept DNL and INL. The model_agree bench runs the model at the reset code beside the transistor ico_gain deck (the whole core, sample-and-difference circuit and ICO extracted) and compares counts per LSB, the model's taken from its ICO phase at the gate edges so that neither figure is quantised.

## Trim

The trim scales the unit as 0.845 + 0.01 x TRIM (TRIM from 0 to 31), so full scale moves by 1 % a code around its reset value of 16. The reference mirror runs its input diode and every leg at equal drain voltages (a self-cascoded NMOS mirror), and its master copies the array's source and cascode, so the pre-trim error stays between 0.33 and 0.72 % over the corners and temperatures. The production procedure (`serstep.trim`) measures full scale at 27 C, sets the code one bit at a time from the MSB, keeping each bit while full scale stays at or below 255 uA, then keeps whichever of the result and the next code up lies nearer 255 uA. The trim bench logs every code it tried in `trim.log`. With the nominal 10 uA reference the search ends at code 15 or 16, and a reference 12 % off (8.8 or 11.2 uA) ends at code 29 or 5, two codes inside the range at each end. The model bench runs the same search on the model array before its sweep.

![full scale against trim code](trim.png)

Full scale of the model array against the trim code at each corner's own temperature (tt 27 C, ss -40 C, ff 85 C), no mismatch, from the selftest_model bench's block runs on the schematic reference and output stage and the extracted array. The gray lines mark 255 uA and the reset code. Drawn by `make plots` on the circuits and model of run N (commit 54f6267).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the self-test's repeatability is an estimate from .noise (the noise bench, benches/noise.py). It adds the noise held on C1 when S1 opens (kT/C with M1's own channel noise, the array's and the reference's), the current noise reaching the ICO during the gates weighted by the up-less-down gate window, and the ring's own white jitter over a gate (a stage's output noise over its slew rate at each transition). Flicker upconversion in the ring, the converter's jitter at the gate edges and the reference current's own noise are not covered, and the operating points of the analysis hold M1's gate and the first ring stage's inputs with bench sources. Only the thermometer measurement is modelled.

| Term, LSB rms a measurement | tt | ss | ff |
|---|---|---|---|
| held on C1 (kT/C, M1, array, reference, S1) | 0.0097 | 0.0094 | 0.0103 |
| current noise in the gates | 0.0028 | 0.0034 | 0.0028 |
| ring jitter over the gates | 0.0002 | 0.0002 | 0.0003 |
| noise, root-sum-square | 0.0101 | 0.0100 | 0.0107 |
| counter quantisation, eight gate edges | 0.0335 | 0.0359 | 0.0301 |
| repeatability, noise and quantisation | 0.0350 | 0.0373 | 0.0319 |

The figures are estimates from .noise (run I, sample-and-difference circuit and ICO extracted). Runs K and N gave the same root-sum-square noise within 0.0004 LSB (run N: 0.0101, 0.0098 and 0.0107 LSB). The noise stays about a third of the quantisation at every corner, so the counter sets the self-test's repeatability. The model carries no noise term, and its estimate errors come from quantisation and the circuit terms above.

## Power

The test-mode supply current is 0.376 mA at tt, 0.372 mA at ss and 0.390 mA at ff (runs I and K, chain bench, extracted blocks, and 0.376 mA at tt in run N with the array extracted too), against 1.3 mA at tt. With STEN low the self-test blocks draw 0.315 uA at ff, 85 C (run I). The 10-bit version draws 0.525 mA in test mode at tt (0.521 mA at ss, 0.539 mA at ff, chain bench, run U), mostly the 132 uA more of its four-times master and VBC replica, and 0.599 uA with STEN low at ff, 85 C (run U).

## 10-bit version

serstep10 is the 10-bit 5+5 version of the macro. It keeps the 8-bit macro's full scale, loads, supply, reference current, trim, output stage and ICO. Its array has 31 thermometer segments of 32 units and binary segments of 16, 8, 4, 2 and 1 units, 1023 units of 0.25 uA, so full scale is 255.75 uA and the 10-bit LSB is a quarter of the 8-bit one. Each segment is one multi-finger device of 2.5/20 um units with a 2.5/2.5 um low-threshold cascode. The reference builds its master (640 units, 160 uA) and its VBC replica (16 uA) of the same units, so the array copies the master at every temperature. The master runs at four times the 8-bit current so that VBP recovers from a bias kick within about 1 us under the array's nine-times larger gate load, and the reference draws 132 uA more than the 8-bit one in both modes.

The sample-and-difference circuit, serstep10_sd, runs its memory devices near one thermometer unit (8 uA) at the 8-bit current density. IB2 is 8 uA, the output mirror M3 is four M2 units (1 to 4) and ISUB of 28 uA leaves the ICO its 4 uA standing current, so each 0.25 uA step moves the ICO by 1 uA and a 4 us gate gives 11 to 14 counts per LSB, as in the 8-bit version. The bias sources are 10-bit array units. The measurable range is -1 to +8 LSB. The 10-bit array, reference and sample-and-difference circuit are schematics with junction areas and estimated wire loads, and the ICO is the drawn one.

### Pins

The pins are those of the 8-bit macro except for the following.

| Pin | Dir | Width | Function |
|---|---|---|---|
| code | in | 10 | DAC code in normal mode |
| bist_first, bist_last | in | 6, 6 | static range of measurements to run, 0 and 36 in production |
| bist_cycles | in | 1 | static, 0 for 16 cycles a measurement (production), 1 for one |
| result_sel, result | in, out | 6, 13 | result select (0 to 36, 37 for the status register, 38 to 63 read zero), signed count |

Inside the macro the logic drives T[30:0] and B[4:0]. The co-simulation wrapper splits the 35 input bits and 42 control bits into ports of 32 bits or fewer, since ngspice's Icarus shim hangs on a wider port.

### Choice of the master current

The master's current sets how fast VBP and VBC recover, which sets both the wake-up in normal mode and the waits of the self-test, against the supply current in both modes and the cost of the whole-circuit bench. The figures below are schematic runs of the wake and chain benches at tt unless a corner is named, and the CPU times of the first two rows were taken while other simulations shared the machine.

| Master, VBC replica | Wake-up over tt, ss and ff | Self-test waits | Test-mode current at tt | Chain bench, CPU a corner |
|---|---|---|---|---|
| 40 uA, 4 uA | 15.5 to 16.0 us, over the 10 us row | 100 clocks (10 us) | 0.391 mA | 310 s (tt, commit ac028eb) |
| 160 uA, 16 uA, 100-clock waits | 6.97 to 7.36 us | 100 clocks | 0.525 mA | 320 to 352 s (commit 7e32300) |
| 160 uA, 16 uA (chosen) | 6.94 to 7.33 us (run U) | 60 clocks (6 us) | 0.525 mA (run U) | 274 s on average (run U) |

Only the larger master meets the wake_up row, and it lets the waits fall to 60 clocks, about six time constants of VBP's recovery from a bias kick (0.8 to 0.95 us in a study copy of the reference), which shortens the chain bench by about 18 % and the production sequence to 6.31 ms. It costs 132 uA more in both modes.

### Self-test sequence

The 10-bit self-test makes 37 measurements in the order below. Each has 16 cycles of a 4 us down gate and a 4 us up gate with the 1 us settle between them, as in the 8-bit version. The logic waits 60 clocks (6 us) after STEN rises and after every change of the bias sources, and bist_done rises 60 clocks after the exit. The production sequence takes 63,059 clocks, 6.31 ms at 10 MHz (10-bit logic bench), about 14.8 times the 8-bit one. The counter has 13 bits and the status register holds bist_error in bit 12 and the smallest gate count in bits 11:0.

| Result | Name | Code A | Code B | Bias on | M1 current (uA) |
|---|---|---|---|---|---|
| 0 | base | 31 | 31 | none | 7.75 |
| 1 | b0 | 0 | 1 | IB0 | 8 |
| 2 | b1 | 1 | 2 | IB0 | 8.25 |
| 3 | b2 | 3 | 4 | IB0 | 8.75 |
| 4 | b3 | 7 | 8 | IB0 | 9.75 |
| 5 | b4 | 15 | 16 | IB1 | 7.75 |
| 6 to 36 | t0 to t30 | 31 | segment Ti alone | none | 7.75 |

The count file of the 10-bit version gives `bits 10` and `cycles 16` in its header, holds 37 result lines and ends with `end 37`. The reconstruction refuses a file of the other version, and its segmented equations carry the fifth binary bit: B4 = b4 + B3 + B2 + B1 + B0 and Ti = ti + B0 + B1 + B2 + B3 + B4. The number of cycles was chosen on the model (doc/cycles.rst): 16 cycles keep the worst INL estimate error over 40 seeds at 0.186 LSB, where 8 cycles left one seed at 0.262 LSB.

### Results

Every figure below comes from run U, `.ci/run` in a clean clone of commit 9c37f46 with nothing else running, which ran `signoff run signoff/serstep10.toml`. The 10-bit array, reference, output stage and sample-and-difference circuit are simulated from their schematics with junction areas and estimated wire loads, and the ICO from its extracted layout. Model figures come from the real-number model with its parameters from block runs on the same netlists, and the logic figures from Icarus and the kit's stock OpenROAD flow. Every row is met.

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

The planted faults of the 10-bit version were caught in run U: wait_timer_narrow (the sequencer's wait timer one bit narrower than its longest load, so the 70-clock settle after a bias change lasts 6 clocks) by the logic bench with 73 failures, and output_mirror_one_to_eight (each half of M3 drawn as the whole mirror, which makes it 1 to 8) by counts_per_lsb, 3.6 counts at ss and 6.2 at tt, though 8.35 at ff is inside the row. The 10-bit logic holds 34,740 um2 of cells on an 86,642 um2 die in the flow. The test-mode current is 0.149 mA above the 8-bit one, mostly the four-times master and VBC replica of the reference (132 uA).

## Main curves

![DNL and INL](dnl_inl.png)

DNL and INL of one mismatch sample (tt, seed 1), from the dac_sweep bench on the extracted array, drawn by `make plots` on the circuits of run N (commit 54f6267).

![self-test estimate against the swept DAC](selftest_model.png)

Self-test estimate from the model's count file against the DNL and INL swept directly on the same model array, one mismatch sample (tt, seed 1), from the selftest_model bench (model, parameters from the extracted array, sample-and-difference circuit and ICO), drawn by `scripts/selftest_report.py` from `signoff sim -j 2 signoff/serstep.toml selftest_model --corner tt --samples 2` on commit 3811d2d, with the larger M2 and M3 and the model's edge computation. `make model` writes the same plot to build/.

![ICO frequency against current](ico_gain.png)

ICO frequency against input current at each corner, no mismatch, from the ICO block run of the selftest_model bench (ICO extracted, 0.75 ns step). The ticks on the axis mark the standing current of the sample-and-difference circuit, about 4 uA, and each measured step adds about one LSB to it. Drawn by `make plots` on the circuits of run N (commit 54f6267).

![ICO start-up](ico_startup.png)

ICO period after STEN rises, from the ico_startup bench at tt with the ICO and the sample-and-difference circuit extracted, drawn by `scripts/plots.py` from `signoff sim signoff/serstep.toml ico_startup --corner tt` on commit f851e26, with the larger M2 and M3 (start-up 469 ns).

Every plot is generated by `scripts/plots.py` from the run folders that `make plots` leaves.

## Layout

![array layout](layout_array.png)

serstep_array, 113 x 433 um (49,039 um2, run S). The 256 unit sources form a 16 by 16 matrix at a pitch of 5.0 by 9.5 um inside a ring of 68 dummies. Each unit is turned so that its 8 um length runs across the row, with its drain strip above and its source strip on a VDD rail that runs along the row. The gate poly runs unbroken along each row and is contacted once, at the left end, to VBP, so the dummies at the ends of the unit rows share it, while the dummy rows at the top and bottom are tied off to VDD. Sixteen metal2 tracks cross every row at a 0.5 um pitch, one for each group, and each unit's drain drops onto its group's track through a metal1 stub. Nineteen metal3 buses over the matrix collect each segment's tracks and run down and along the left side to the segment's slice. An n-tap strip between every two rows, joined to the ring, keeps every unit within one row pitch of a tap.

Below the matrix each segment has a slice 12.5 um tall with its cascode, switch pair and driver in one row under a channel of its own nets, and its select input as a port at the right edge. VBC, IOP, ION, VDD and VSS run on metal4 lanes down through every slice, so IOP and ION have the same length from every segment to the bottom edge, where serstep_out will connect. The IOP lane runs left of the switches, clear of every gate, and the ION lane between them, over both gate tracks.

The 15 thermometer groups and the binary group (b3 8 units, b2 4, b1 2, b0 1 and one spare unit whose drain is tied to VDD) form a Latin square, so every group has exactly one unit in every row and every column, and every group is symmetric about the centre (b0 and the spare mirror each other). Any gradient that is a sum of a function of x and a function of y then moves every thermometer segment alike, and the gain removal takes it out. The square was chosen by a search over squares of the form sigma(r) XOR tau(c), the split of the binary group and the thermometer switching order, scored in the linear model by the worst INL over the saddle, hot spots at each of the four corners, linear gradients along three directions and the bowl. Only the saddle and the hot spots tell Latin squares apart. The placement, row 15 at the top and column 0 at the left:

```
15     t7   t12   t14    t2    t0   t11    b2    t5   t13    t6   t10    t3    t8    t1    t4    t9
14     t4    t9    t3   t10    t1    t8   t13    t6    b1    t5    t2   t14   t11    t0    t7   t12
13     t6   t13   t11    t0    t2   t14    t9    t4   t12    t7    t1    t8    t3   t10    t5    b3
12     t5    b3    t8    t1   t10    t3   t12    t7    t9    t4    t0   t11   t14    t2    t6   t13
11     t1    t3    t9    t5    t4    b3   t11    t2    t8   t10    t6   t12   t13    t7    t0   t14
10     t0   t14   t12    t6    t7   t13    t8   t10   t11    t2    t5    t9    b0    t4    t1    t3
 9     t8   t10    t5    t9    b3    t4    t0   t14    t1    t3   t12    t6    t7   t13   t11    t2
 8    t11    t2    t6   t12   t13    t7    t1    t3    t0   t14    t9    t5    t4    b2    t8   t10
 7    t10    t8    b2    t4    t5    t9   t14    t0    t3    t1    t7   t13   t12    t6    t2   t11
 6     t2   t11   t13    t7    t6   t12    t3    t1   t14    t0    t4    b3    t9    t5   t10    t8
 5     t3    t1    t4 spare    t9    t5    t2   t11   t10    t8   t13    t7    t6   t12   t14    t0
 4    t14    t0    t7   t13   t12    t6   t10    t8    t2   t11    b3    t4    t5    t9    t3    t1
 3    t13    t6    t2   t14   t11    t0    t4    t9    t7   t12    t3   t10    t1    t8    b3    t5
 2     b3    t5   t10    t3    t8    t1    t7   t12    t4    t9   t14    t2    t0   t11   t13    t6
 1    t12    t7    t0   t11   t14    t2    t5    b1    t6   t13    t8    t1   t10    t3    t9    t4
 0     t9    t4    t1    t8    t3   t10    t6   t13    t5    b2   t11    t0    t2   t14   t12    t7
```

The gradient bench shifts each unit's threshold by a gradient at its drawn position, each case moving the unit current by 1 % across the matrix, and sweeps all 256 codes at tt on a copy of the array schematic with every unit a device of its own. Row-by-row is the same matrix with segment k in row k and the binary group in row 15.

| Case | Drawn placement | Row-by-row |
|---|---|---|
| saddle, x times y, corner to corner | 0.0037 LSB | 0.005 LSB in the linear model, not run |
| hot spot at a corner, falling off as the square of (1 - d/D) | 0.0037 LSB | 0.158 LSB (linear model) |
| linear across the rows | 0.0020 LSB | 0.337 LSB (simulated) |
| linear at 45 degrees | 0.0024 LSB | 0.167 LSB (linear model) |
| bowl, centre to corner | 0.0033 LSB | 0.137 LSB (linear model) |

The figures come from run N. The simulated row-by-row case agrees with the linear model within 1 %, which checks the bench's scale of 1.30 mV of gate shift a percent. The DC rows simulate the merged extraction, one device a segment with capacitance only, whose DC solution is the schematic's whatever the placement, so they check the drawn array's wiring and devices, and the gradient row alone judges the placement.

### Area

| Block | Area | Source |
|---|---|---|
| serstep_array | 49,039 um2 | drawn, run S |
| serstep_ref, serstep_out | not drawn | |
| serstep_sd | 21,502 um2 | drawn, run S |
| serstep_ico | 3,002 um2 | drawn, run S |
| serstep_logic | 18,072 um2 of standard cells (44,237 um2 die) | stock OpenROAD flow, run U |
| serstep10_logic | 34,740 um2 of standard cells (86,642 um2 die) | stock OpenROAD flow, run U |

The self-test (serstep_sd, serstep_ico and the logic's cells) takes 42,576 um2, 87 % of the drawn array. Ting, Chang and Huang ("A Design of Linearity Built-in Self-Test for Current-Steering DAC", section 3.5) report 2.4 % of the active area of their 10-bit DAC. The 8-bit array here is small, while the self-test keeps a 2.1 pF hold capacitor, a common-centroid memory and a sequencer with 20 result registers in standard cells, and the reference and output stage, which are not drawn yet, are not counted on the DAC side.

![sample-and-difference layout](layout_sd.png)

serstep_sd, 184 x 117 um. M1, M2 and M3 with their cascodes are two units each in the order A B C C B A with a shorted dummy at each end; M1's units are two 7.5 um fingers of 3 um, and M2's and M3's two 15 um fingers of 6 um (four times the area, same W/L), in wider columns with their cascodes at the same place from the column's centre, S1 and its dummy sit beside the memory units, and C1 is four MIM plates. The hold node g1 runs on the bottom track with only VSS beside it.

![ICO layout](layout_ico.png)

serstep_ico, 3002 um2. The four stages are drawn alike at a 10 um pitch and every ring node has the same track length and risers, so the extracted ring adds 15.6 to 16.4 fF to each node.

The pictures are drawn by `scripts/layout_png.py` from the GDS that `make layout` builds, and `make plots` redraws them.
