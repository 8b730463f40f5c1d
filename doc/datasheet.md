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
| bist_busy, bist_done, bist_error | out | status; done and the results hold until the next rising edge of bist_start |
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

@@RESULTS@@

## Self-test

The self-test makes 20 measurements of one step each. For every measurement, S1 closes with code A and M1 stores its current while the counter counts the ICO down for a 4 us gate. S1 then opens, S2 closes one clock later, the code steps to B one clock after that, and after a 1 us settle the counter counts up for 4 us while only the difference B - A flows through M2 into the ICO. Two such cycles make one production measurement, so the result is twice the step in counts. The sequence waits 2 us after STEN rises before the first cycle and takes 428.5 us at 10 MHz (model run).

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

@@TRIM_CAPTION@@

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the self-test's repeatability is an estimate from .noise (the noise bench, benches/noise.py). It adds the noise held on C1 when S1 opens (kT/C with M1's own channel noise, the array's and the reference's), the current noise reaching the ICO during the gates weighted by the up-less-down gate window, and the ring's own white jitter over a gate (a stage's output noise over its slew rate at each transition). Flicker upconversion in the ring, the converter's jitter at the gate edges and the reference current's own noise are not covered, and the operating points of the analysis hold M1's gate and the first ring stage's inputs with bench sources. Only the thermometer measurement is modelled.

@@NOISE@@

## Power

@@POWER@@

## Main curves

![DNL and INL](dnl_inl.png)

@@DNL_CAPTION@@

![self-test estimate against the swept DAC](selftest_model.png)

@@SELFTEST_CAPTION@@

![ICO frequency against current](ico_gain.png)

@@ICO_CAPTION@@

![ICO start-up](ico_startup.png)

@@STARTUP_CAPTION@@

Every plot is generated by `scripts/plots.py` from the run folders that `make plots` leaves.

## Layout

![sample-and-difference layout](layout_sd.png)

serstep_sd, 184 x 117 um. M1, M2 and M3 with their cascodes are two units each in the order A B C C B A with a shorted dummy at each end, S1 and its dummy sit beside the memory units, and C1 is four MIM plates. The hold node g1 runs on the bottom track with only VSS beside it.

![ICO layout](layout_ico.png)

serstep_ico, 3002 um2. The four stages are drawn alike at a 10 um pitch and every ring node has the same track length and risers, so the extracted ring adds 15.6 to 16.4 fF to each node.

Both pictures are drawn by `scripts/layout_png.py` from the GDS that `make layout` builds, and `make plots` redraws them.
