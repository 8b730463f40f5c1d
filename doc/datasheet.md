# Serstep datasheet

Serstep is an 8-bit segmented current-steering DAC macro on SKY130 with a 5-bit full-scale trim and an on-chip self-test that measures every segment step through a switched-current sample-and-difference circuit, a current-controlled ring oscillator (ICO) and an up/down counter. Fifteen thermometer segments of 16 units and four binary segments of 1, 2, 4 and 8 units give 255 uA full scale (1 uA a unit) into a 2 kOhm res_high_po load on each side. The sample-and-difference circuit and the ICO are drawn, and every whole-circuit figure simulates them from their extracted layouts. The reference, the array and the output stage are schematics with estimated wire loads.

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

Every figure below comes from run K, `.ci/run` with an empty HOME in a clean clone of commit bd767b2 with nothing else running on the machine, which ran `signoff run` on signoff/serstep.toml, signoff/serstep_sd.toml and signoff/serstep_ico.toml and ended SIGNOFF PASS on all three. The sample-and-difference circuit (its parallel fingers merged) and the ICO are simulated from their extracted layouts (capacitance only) wherever they appear, and the reference, array and output stage from their schematics with estimated wire loads. Model figures come from the real-number model, whose parameters come from block runs on those same netlists. The logic figures come from Icarus and from the kit's stock OpenROAD flow. The crossings of the supply, temperature and passive ranges are in doc/crossings.rst.

| Row | Limit | Figure, worst case | Corners | Source |
|---|---|---|---|---|
| DNL, after gain and offset removal | within 0.5 LSB | 0.227 LSB (ss, seed 9) | tt, ss, ff, 20 seeds each | schematic |
| INL, after gain and offset removal | within 0.7 LSB | 0.251 LSB (ss, seed 16) | tt, ss, ff, 20 seeds each | schematic |
| Full-scale error after trim | within 3 % | -0.47 to +0.49 % | tt, ss, ff at -40, 27, 85 C | schematic |
| Full-scale error after trim, reference at 8.8 and 11.2 uA (project row) | within 3 % | -0.49 to +0.60 % | tt, ss, ff at -40, 27, 85 C | schematic |
| Full-scale error before trim (reported) | none | +0.42 (ss) to +0.69 % (ff) at 27 C, +0.59 % at tt | tt, ss, ff | schematic |
| Compliance loss at the highest output voltage | at most 0.1 LSB | 0.0040 LSB (ss) | tt, ss, ff, load and memory input | schematic |
| Counts per LSB in a 4 us gate | 8 to 20 | 11.23 (ss), 12.19 (tt), 13.69 (ff) | tt, ss, ff | extracted |
| Thermometer step error against DC steps, planted array | at most 0.15 LSB | 0.048 (tt), 0.078 (ss), 0.077 (ff), worst of 15 | tt, ss, ff | extracted |
| ICO start-up from STEN | at most 1000 ns | 408 ns (tt), 376 to 408 ns | tt, ss, ff | extracted |
| Whole circuit: b0 and t7 steps over the baseline, one gate each | 8 to 20 counts | tt 12 and 12, ss 12 and 13, ff 14 and 14 counts | tt, ss, ff | extracted |
| Test-mode supply current | at most 1.3 mA | 0.376 mA | tt | extracted |
| Self-test DNL estimate against the swept DNL | within 0.25 LSB | 0.133 LSB (seed 4), 0.026 to 0.133 | tt, 40 seeds | model |
| Self-test INL estimate against the swept INL | within 0.35 LSB | 0.233 LSB (seed 3), 0.047 to 0.233 | tt, 40 seeds | model |
| Self-test DNL estimate error (stretch) | at most 0.15 LSB | 0.133 LSB (seed 4) | tt, 40 seeds | model |
| Self-test estimate on the planted array, DNL and INL (project rows) | within 0.25 and 0.35 LSB | 0.141 LSB (seed 9) and 0.239 LSB (seed 24) | tt, 40 seeds | model |
| Model against transistors, counts per LSB | within 3 % | 0.13 % (tt), 0.25 % (ss), 0.13 % (ff) | tt, ss, ff | model and extracted |
| Memory settling after S1 closes (project row) | at most 1000 ns | 76 ns (ff), 55 to 76 ns | tt, ss, ff | extracted |
| Memory overshoot (project row) | at most 25 % | 0.0074 % | tt, ss, ff | extracted |
| Memory droop over the whole hold (project row) | at most 0.005 LSB | 0.00086 LSB (tt) | tt, ss, ff | extracted |
| Smallest up-gate count of a -3 LSB step (project row) | at least 8 counts | 9 counts (seed 8), 9 to 21 | ss, 20 seeds | extracted |
| Per-unit current spread, no mismatch (project row) | at most 0.1 % | 0.0023 % | tt | schematic |
| Settling, code 0 to 255 and back, 2 pF beside each load (project row) | at most 100 ns | 45.4 ns (ss), 28.0 to 45.4 ns | tt, ss, ff | schematic, self-test blocks extracted |
| Glitch at the carry 127 to 128 and back (project stretch row) | at most 5 pV s | 2.32 pV s (ss), 0.69 to 2.32 on the rising carry | tt, ss, ff | schematic, self-test blocks extracted |
| Wake-up from EN to full scale within 0.5 LSB (project row) | at most 10 us | 2.56 us (ss), 2.53 to 2.56 us | tt, ss, ff | schematic, self-test blocks extracted |
| Trim change 16 to 15 and back, full scale within 0.5 LSB (project row) | at most 10 us | 1.22 us (ss), 1.08 to 1.22 us | tt, ss, ff | schematic, self-test blocks extracted |
| Self-test exit at bist_done, and 2 us after a reset in mid-sequence, code 255 (project row) | within 0.5 LSB | 0.0016 LSB (ff, reset), 0.0002 to 0.0016 | tt, ss, ff | schematic, self-test blocks extracted |
| Noise of one self-test measurement, estimate from .noise (project stretch row) | at most 0.02 LSB rms | 0.0100 (tt), 0.0097 (ss), 0.0106 (ff) | tt, ss, ff | extracted, estimate |
| Noise with the counter's quantisation, estimate from .noise (reported) | none | 0.035 (tt), 0.037 (ss), 0.032 (ff) LSB rms | tt, ss, ff | extracted, estimate |
| Sample-and-difference circuit alone, step error | at most 0.15 LSB | 0.00054 LSB | tt, ss, ff | extracted |
| ICO alone, counts per LSB | 8 to 20 | 11.18 (ss) to 13.70 (ff) | tt, ss, ff | extracted |
| DRC and LVS of the drawn blocks | no error, match | no error, match | | extracted |
| Self-test blocks powered down (stretch) | at most 2 uA | 0.315 uA | ff | extracted |
| Logic bench failures | 0 | 0 | Icarus | |
| Unknown outputs after reset | 0 | 0 | Icarus | |
| Routing violations of the logic | 0 | 0 | OpenROAD, sky130hd | |
| Setup and hold slack, 5 % derate | at least 0 | setup 4.872 ns (ss_n40C_1v60), hold 0.127 ns (ff_n40C_1v95); at ss_100C_1v60 5.675 and 0.299 ns | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 | routed, flow's own extraction |

## Normal mode

In normal mode (bist_busy low) the logic decodes code[7:0] into the 15 thermometer and 4 binary segment controls and registers them on every rising edge of clk, so OUTP follows a code change one clock edge later. The code is sampled with no synchroniser and must therefore be synchronous to clk and meet the logic's setup and hold. A stopped clock freezes the output at the last registered code. One update a clock (100 ns) is the fastest use. OUTP and OUTN are complementary, and each carries its on-chip 2 kOhm load, to which the figures below add an external 2 pF.

| Row | Case | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| settling | code 0 to 255 and back, OUTP within 0.5 LSB of its final value | at most 100 ns | 39.8 and 31.7 ns | 45.4 and 35.2 ns | 41.5 and 28.0 ns | schematic, self-test blocks extracted, code pins through kit buffers |
| glitch (stretch) | area of OUTP's departure from a clean step, 127 to 128 and back | at most 5 pV s | 1.06 and 0.002 pV s | 2.32 and 0.002 pV s | 0.69 and 0.003 pV s | schematic, self-test blocks extracted, code pins through kit buffers |
| wake_up | EN rising to full scale within 0.5 LSB of its final value | at most 10 us | 2.54 us | 2.56 us | 2.53 us | schematic, self-test blocks extracted |
| trim_settle | trim code 16 to 15 and back, full scale within 0.5 LSB | at most 10 us | 1.09 and 1.12 us | 1.08 and 1.22 us | 1.14 and 1.17 us | schematic, self-test blocks extracted |
| test_exit | OUTP against its final value at the rising edge of bist_done, and 2 us after a reset in mid-sequence, code 255 | within 0.5 LSB | 0.0004 and 0.0007 LSB | 0.0002 and 0.0002 LSB | 0.0011 and 0.0016 LSB | schematic, self-test blocks extracted |

The full-scale voltage is not trimmed. The trim sets the full-scale current, and the voltage follows the res_high_po load's corner:

| Corner | Full-scale voltage at code 255, trim code 16 | Against 0.51 V |
|---|---|---|
| tt | 0.513 V | +0.6 % |
| ss | 0.563 V | +10.4 % |
| ff | 0.456 V | -10.6 % |

The figures come from run K, `.ci/run` with an empty HOME on a clean clone of commit bd767b2 with nothing else running, with the sample-and-difference circuit and the ICO extracted and the reference, array and output stage from their schematics with estimated wire loads. The code-step bench drives the code pins through the kit's sky130_fd_sc_hd__buf_2 on VCCD, and the wake and exit benches drive every control from a source through 1 kOhm with 0.2 ns edges. Almost all of the glitch is in the rising carry (127 to 128). Its peak is 0.91 LSB below code 127 at ss, and the external 2 pF keeps most of its charge inside the band between the two levels. In the wake bench's waveforms a trim change first dips full scale by 34 to 43 LSB for about 0.2 us, because the leg that turns off stops at once while the gates of the legs that turn on still charge from IREF.

### Self-test entry and exit

While the self-test runs, TM holds SL open and S0 closed, so the array's IOP current flows into the memory input and OUTP sits at 0 V on its load. OUTN stays on the array's ION side and carries the complement of the test patterns, so it moves throughout the test and must not be used then. The user code has no effect until the exit.

After the last measurement's final read, STEN, TM, S2 and the bias enables fall and the user code returns on one clock edge, so SL carries the output at once. bist_done rises 20 clocks (2 us) later, after VBP and VBC have recovered from the bias sources turning off, and bist_busy falls with it. At that edge OUTP is within 0.002 LSB of its final value with code 255. Read 50, 200 and 500 ns after the exit clock, the error is about 12 to 14 LSB, 6.6 to 7.5 LSB and 1.1 to 1.6 LSB over the three corners, which is why done waits 20 clocks.

A reset (rst_n low) clears every analog control and every segment at once, so OUTP falls to 0 V while rst_n is low, and no bist_done follows. After rst_n rises, the user code returns on the third rising edge of clk. With a reset of one clock asserted during a measurement with both bias enables on, OUTP is within 0.002 LSB of its final value 2 us after rst_n fell. The results of an interrupted run are cleared.

![self-test exit](test_exit.png)

OUTP's error against its final value after the exit clock at code 255, from the exit case of the test_exit bench at each corner (run K, sample-and-difference circuit and ICO extracted), drawn by scripts/plots.py from run K's folders. `make plots` redraws it. The first 50 ns are the output settling from code B of the last measurement to 255, and the tail is VBP recovering from the bias sources turning off.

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
| ICO | f(Iico) a quadratic through three measured points; the phase advances by f dt, carried across every gate, CKO rises at each half-integer phase, and the ring starts a measured delay after STEN |
| counter | the project's RTL, counting CKO edges |

Every parameter comes from block runs that the model bench makes first, at the same corner and mismatch seed, through the sign-off header and netlists (sample-and-difference circuit and ICO extracted):

| Parameter | Block run |
|---|---|
| I0, the 19 segment currents, F0 and the five trim legs | ngspice session on the reference, array and output stage in normal mode: full scale at code 0 and at one code for each leg, then each segment alone at the reset code |
| Istand, g, p0, p1, IM1,ref | transient of the reference and the sample-and-difference circuit into a PMOS diode like the ICO's input, one short cycle of each kind of measurement (base, a 1 LSB step at 15 units, b0 to b3 with their bias), inputs from a source with 50 MOhm across it; g from the base and step cycles, p0 and p1 a straight-line fit of the rest against M1's current |
| f at three currents, start delay | transient of the ICO alone at 3, 4 and 5 uA into a cascoded NMOS sink like M3, frequency from interpolated edge times |

The selftest_model bench then runs the production trim search on the model array, the whole sequence at the code found, and a direct sweep of all 256 codes on the same model array, and compares the reconstruction from the count file with the swept DNL and INL. The model_agree bench runs the model at the reset code beside the transistor ico_gain deck (the whole core, sample-and-difference circuit and ICO extracted) and compares counts per LSB, the model's taken from its ICO phase at the gate edges so that neither figure is quantised.

## Trim

The trim scales the unit as 0.845 + 0.01 x TRIM (TRIM from 0 to 31), so full scale moves by 1 % a code around its reset value of 16. The reference mirror runs its input diode and every leg at equal drain voltages (a self-cascoded NMOS mirror), and its master copies the array's source and cascode, so the pre-trim error stays between 0.33 and 0.72 % over the corners and temperatures. The production procedure (`serstep.trim`) measures full scale at 27 C, sets the code one bit at a time from the MSB, keeping each bit while full scale stays at or below 255 uA, then keeps whichever of the result and the next code up lies nearer 255 uA. The trim bench logs every code it tried in `trim.log`. With the nominal 10 uA reference the search ends at code 15 or 16, and a reference 12 % off (8.8 or 11.2 uA) ends at code 29 or 5, two codes inside the range at each end. The model bench runs the same search on the model array before its sweep.

![full scale against trim code](trim.png)

Full scale of the model array against the trim code at each corner's own temperature (tt 27 C, ss -40 C, ff 85 C), no mismatch, from the selftest_model bench's block runs on the schematic reference, array and output stage. The gray lines mark 255 uA and the reset code. Drawn by `make plots` on the circuits and model of run K (commit bd767b2).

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

The figures are estimates from .noise (run I, sample-and-difference circuit and ICO extracted). Run K gave the same root-sum-square noise within 0.0004 LSB (0.0100, 0.0097 and 0.0106 LSB). The noise stays about a third of the quantisation at every corner, so the counter sets the self-test's repeatability. The model carries no noise term, and its estimate errors come from quantisation and the circuit terms above.

## Power

The test-mode supply current is 0.376 mA at tt, 0.372 mA at ss and 0.390 mA at ff (runs I and K, chain bench, extracted blocks), against 1.3 mA at tt. With STEN low the self-test blocks draw 0.315 uA at ff, 85 C (run I).

## Main curves

![DNL and INL](dnl_inl.png)

DNL and INL of one mismatch sample (tt, seed 1), from the dac_sweep bench on the schematic, drawn by `make plots` on the circuits of run K (commit bd767b2).

![self-test estimate against the swept DAC](selftest_model.png)

Self-test estimate from the model's count file against the DNL and INL swept directly on the same model array, one mismatch sample (tt, seed 1), from the selftest_model bench (model, parameters from the extracted sample-and-difference circuit and ICO and the schematic array), drawn by `make plots` on the circuits of run K (commit bd767b2). `make model` writes the same plot to build/.

![ICO frequency against current](ico_gain.png)

ICO frequency against input current at each corner, no mismatch, from the ICO block run of the selftest_model bench (ICO extracted, 0.75 ns step). The ticks on the axis mark the standing current of the sample-and-difference circuit, about 4 uA, and each measured step adds about one LSB to it. Drawn by `make plots` on the circuits of run K (commit bd767b2).

![ICO start-up](ico_startup.png)

ICO period after STEN rises, from the ico_startup bench at tt with the ICO and the sample-and-difference circuit extracted, drawn by `make plots` on the circuits of run K (commit bd767b2).

Every plot is generated by `scripts/plots.py` from the run folders that `make plots` leaves.

## Layout

![sample-and-difference layout](layout_sd.png)

serstep_sd, 184 x 117 um. M1, M2 and M3 with their cascodes are two units each in the order A B C C B A with a shorted dummy at each end, S1 and its dummy sit beside the memory units, and C1 is four MIM plates. The hold node g1 runs on the bottom track with only VSS beside it.

![ICO layout](layout_ico.png)

serstep_ico, 3002 um2. The four stages are drawn alike at a 10 um pitch and every ring node has the same track length and risers, so the extracted ring adds 15.6 to 16.4 fF to each node.

Both pictures are drawn by `scripts/layout_png.py` from the GDS that `make layout` builds, and `make plots` redraws them.
