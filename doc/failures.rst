Design failures
===============

Each entry is a design failure met while the first transistor cut was brought up, with its symptom, cause and fix.

Merged segments carried 4 % less per unit
-----------------------------------------

Symptom: a thermometer segment drawn as one device of 16 fingers gave about 4 % less current per unit than a single unit.

Cause: without the kit's compatibility setting ngspice picks the model bin from the total width of a multi-finger device, so the merged segment falls in another bin. With ``ngbehavior=hsa``, which the kit's own init file and the sign-off runs set, the bin follows the finger width.

Fix: every bench runs with ``ngbehavior=hsa``, and segments stay one device of n fingers. The per-unit spread is held to 0.1 % at tt by the ``unit_spread`` row.

Fatal "Vsat not positive" on low-threshold NMOS
-----------------------------------------------

Symptom: ngspice stopped with "Vsat not positive" on nfet_01v8_lvt devices of 3 to 5 um total width at long L.

Cause: a parameter combination of the kit's model in that width range.

Fix: the reference legs keep out of that range by being repeated instances of one narrow size.

Trim legs short of their ratio
------------------------------

Symptom: the narrow trim legs of serstep_ref carried about 20 % less than their width ratio.

Cause: narrow-width effect of the 0.8 um legs against the wide diode fingers.

Fix: leg lengths were set against simulated currents, and each leg carries a comment with its ratio.

Unit source close to triode at ss
---------------------------------

Symptom: with a standard-threshold cascode the unit source sat only about 80 mV above its saturation voltage at ss, -40 C, 1.62 V.

Cause: the cascode's own source-gate voltage at cold, on top of the switch's.

Fix: low-threshold cascode (pfet_01v8_lvt, L = 1 um) with VBC from a replica stack in serstep_ref. The source now sits 0.23 to 0.35 V above saturation.

DC sweep stalled at every code
------------------------------

Symptom: the 256-code sweep needed gmin stepping at nearly every point.

Cause: a metal-1 wire resistor of a few milliohms, a weak inverter on a model bin boundary, and NAND and NOR gates whose stack node floated.

Fix: metal-2 wire resistor, inverter moved off the boundary, make-before-break built from skewed inverters. Some stalls at code changes remain and cost run time.

Self-test bias sources short of current
---------------------------------------

Symptom: IB2 gave 8.5 to 10.7 uA in place of 15 uA when driven from the first VBC generator.

Cause: the first VBC left the unit sources at 0.08 to 0.12 V of Vsd, in triode.

Fix: the replica VBC generator above, and the self-test bias cells use the array's unit source and cascode.

ICO too fast, then too spread
-----------------------------

Symptom: the ring ran at 90 MHz at 4 uA with its own device capacitance alone. With MIM timing capacitors the counts per LSB were 14.6, 11.0 and 18.9 at tt, ss and ff.

Cause: the MIM high corner adds to the slow devices at ss.

Fix: low-threshold PMOS gate capacitors, whose thicker oxide at ss works against the slow devices.

ICO start-up drifted for over a microsecond
-------------------------------------------

Symptom: on the whole core the ICO period crept by 3 % over 2 us after STEN rose, and ico_startup read 1063 to 1268 ns against its 1000 ns limit. The memory settling read 1050 ns.

Cause: turning on the self-test bias sources kicked VBP by 11 mV and VBC by 150 mV. VBP, on about 90 pF of source gates, recovered through the 10 uA master diode with a time constant near 1 us, and VBC through its 1 uA replica.

Fix: the master diode carries 40 units (40 uA) and the VBC replica 4 uA. Start-up is now 342 ns at tt and memory settling 56 ns.

DAC output left without a sink in test mode
-------------------------------------------

Symptom: at test-mode entry, and between measurements, the memory input floated towards VDD and dragged the array's cascodes with it.

Cause: the sequencer closed S1 only 2 us after test mode began, and opened S2 at the end of every up gate, so for up to 2 us neither memory device was diode-connected.

Fix: S1 closes together with TM and STEN, and S2 stays closed until S1 closes again. The logic bench checks that the output is never without a sink for more than one clock. The memory input is also held at VSS while STEN is low.

Unneeded damping resistor in the memory loop
--------------------------------------------

Symptom: a 10 kOhm resistor in series with C1, added after a hand analysis that predicted ringing, slowed settling to 142 ns.

Cause: the analysis left S1's current out of the node equation at the memory input.

Fix: the resistor was removed. The loop settles in 56 ns with no overshoot at tt.

d_cosim port wider than 32 bits hangs ngspice
---------------------------------------------

Symptom: a cosimulated module with a 38-bit output vector stopped with no message.

Cause: the Icarus shim keeps each port in one 32-bit word.

Fix: the wrapper has a 28-bit input and two output vectors of 25 and 13 bits, listed together as the outputs of one d_cosim instance.

Reset held from time zero resets nothing
----------------------------------------

Symptom: every logic output stayed unknown in the first cosimulation.

Cause: a reset that is low from time zero gives the flip-flops no falling edge, and the shim starts every input at 0 with no event.

Fix: the benches drive rst_n high, then low, then high.

Operators in ngspice control scripts
------------------------------------

Symptom: measures failed and a stray file appeared in the run folder.

Cause: ``{vdd/2}`` is not evaluated in a ``.control`` block, and ``>`` inside ``let`` or ``if`` is a file redirect.

Fix: levels come in through ``.csparam``, and comparisons use ``gt`` and ``lt``.

ICO gain fell by a third on the first drawn ring
-------------------------------------------------

Symptom: after extraction the ICO alone gave 8.4 counts per LSB at ss and 10.3 at ff, against 12.6 and 14.5 on the schematic.

Cause: about 30 fF of wiring on each ring node, from eight 90 um tracks at 0.4 um spacing beside the IICO track.

Fix: stage pitch cut from 20 to 10 um, side nets moved off the ring's span, ring tracks at 1.2 um pitch (16 fF a node), and the timing capacitors shortened to L = 1.8 um, so the extracted block reads 11.2 (ss) to 13.7 (ff). The schematic alone now reads high (19.2 at ff through ico_gain), which is why the whole-circuit benches simulate the extracted ring.

Wiring widens the ICO's process spread
--------------------------------------

Symptom: the extracted ff to ss ratio of counts per LSB is 1.29, against 1.23 on the schematic.

Cause: wire capacitance does not follow the gate oxide as the gate-capacitor loads do.

Fix: none yet. Longer loads (L = 3 um) took the schematic spread from 1.21 to 1.15, and a more compact ring would take back part of the wiring.

ICO bench mirror short of current
---------------------------------

Symptom: a plain NMOS mirror in the ico_alone bench sank 3.54 uA for 4 uA.

Cause: its output sat at 0.14 V of Vds against the diode's 0.5 V.

Fix: a low-voltage cascode mirror with both legs cascoded.

Risers of the ICO layout shorted and under-enclosed
---------------------------------------------------

Symptom: LVS merged VCN with IICO, and Magic reported 918 via.5a errors.

Cause: PMOS and NMOS risers at the same x with overlapping spans, and 0.26 um square via pads.

Fix: the layout script checks every pair of risers and stops on a clash, the NMOS tile is shifted by 0.45 um, and metal1 and metal2 are extended 0.04 um along each strip.

Reference mirrors ran at unequal drain voltages
-----------------------------------------------

Symptom: pre-trim full-scale error of -3.2 to +2.1 % over the corners, and at ss a reference 12 % low could not be trimmed back.

Cause: the NMOS legs sat at VBP (0.27 to 0.79 V) against the input diode's 0.55 V, and the PMOS master diode sat at its own Vsg (1.27 V at tt) against the units' Vsd of 0.43 to 0.59 V.

Fix: a self-cascoded NMOS mirror (standard-threshold lower devices of whole 2 um fingers, low-threshold cascodes with their gates on IREF), and a master that copies the array's source and cascode stack with its cascode on VBC. The drains of each mirror now agree within a few millivolts and the pre-trim error is 0.33 to 0.72 % at every corner and temperature.

Trim legs short once the drains matched
---------------------------------------

Symptom: -3.3 % at tt and a 4 % spread over the corners after the first cascoded mirror.

Cause: the 0.8 um legs had lengths set against the old drain offset, and their narrow-width effect moves with the corner.

Fix: every leg is made of whole fingers of the input diode's size.

Low-threshold self-cascode left the mirror in triode
----------------------------------------------------

Symptom: -1.5 % at ss, -40 C and +0.5 % at ff.

Cause: low-threshold lower devices in moderate inversion sat at 57 to 100 mV of drain voltage, where the few millivolts between the leg and diode cascodes matter.

Fix: standard-threshold lower devices under the low-threshold cascodes, which puts the drains at 0.12 to 0.16 V.

ISUB cascode in triode at the hot corners
-----------------------------------------

Symptom: the cascode of ISUB had 41 to 48 mV of Vsd against a saturation voltage of 180 to 190 mV at ff, 85 C.

Cause: the whole ISUB stack must fit inside one Vsg of the ICO's input diode.

Fix: the cascode was dropped. ISUB's exact value cancels between the down and up gates, and its source now keeps 0.24 to 0.36 V of margin at the standing current at every corner.

M3 to M2 mismatch could stop the ICO
------------------------------------

Symptom: sigma(M3/M2) was 4.2 % at ss, so a -3 LSB step could leave the ICO with no current at three sigma.

Cause: M1, M2 and M3 were 10 um2 of gate each.

Fix: each is two units of W = 15 um, L = 3 um (90 um2 a device) with W/L unchanged, so the memory input stays at 0.585 V at ss, -40 C, 1.62 V. The sd_mismatch_counts row holds the smallest up-gate count of a -3 LSB step over 20 seeds at ss.

Extracted hold node drooped
---------------------------

Symptom: the first drawn sample-and-difference circuit read 0.038 LSB of droop over the hold, and 0.027 LSB after a first repair, against 0.005.

Cause: about 0.2 fF from the S2 gate wire to g1, extra coupling from the S1 dummy's gate wire to g1 that spoiled the charge cancellation of S1, and the g1 track beside the VCASC track.

Fix: g1 runs on the bottom track with only VSS beside it, S2 sits at the far end of the row, and the risers of S1 and its dummy are placed so that their gate couplings to g1 balance.

Schematic fault hidden by the extracted ICO
-------------------------------------------

Symptom: the planted fault that drew the ICO timing capacitors at the pair length patched cells/serstep_ico.spice, which no whole-circuit bench simulates once the ICO is taken from its layout.

Cause: with a layout key, the schematic of a drawn block serves only LVS.

Fix: the circuit fault moved to the array, which stays a schematic (b3 netlisted with seven units, caught by unit_spread), and the layout fault patches the layout script of serstep_sd (caught by LVS).

DAC sweep solved every code from scratch
----------------------------------------

Symptom: the DAC sweep took about 200 Newton iterations a code and started gmin stepping at 203 of its 256 codes, even at points where no input changed.

Cause: under ngbehavior=hsa, which the kit needs for its multi-finger devices, ngspice solves each DC sweep point as a new operating point from its initial guess, and the direct Newton attempt from that guess fails on the array.

Fix: the sweep sets noopiter and KLU, so each point goes straight to gmin stepping. The sweep takes about two thirds of its former CPU time, with the same levels.

Merged netlist could not be made through the whole-circuit configuration
-------------------------------------------------------------------------

Symptom: in a clean clone, ``signoff extract signoff/serstep.toml serstep_sd`` failed with "there is no file build/extracted/merged/serstep_sd.spice", and where the merged file existed it returned that file instead of an extraction.

Cause: once a cell has an ``extracted`` key, signoff takes the named file as the cell's extraction.

Fix: the merged target extracts through signoff/serstep_sd.toml, whose netlist is the same as the whole-circuit configuration's extraction was before the key was set.

Model crashed Icarus when it read its parameters
-------------------------------------------------

Symptom: vvp ended with a segmentation fault before time zero had passed, with no message, as soon as the bench called the model's parameter loader.

Cause: Icarus 13 crashes on an automatic task that passes a module-level array element to another automatic task's output argument, here the reader of one parameter line.

Fix: the line reader is a function that returns the value, and the loader assigns it.

Model ran for 40 seconds a sequence
-----------------------------------

Symptom: one run of the whole sequence in the model took 40 s of Icarus time, so 40 seeds would have cost half an hour.

Cause: the ICO phase advances every nanosecond, and each step worked out the array current, the sample-and-difference output and the ICO frequency afresh through loops over the segments.

Fix: the frequency is worked out only when a control or the held current changes, and each step reads it. The sequence takes 1.8 s with the same counts.

Gate phase log began with a closing gate
----------------------------------------

Symptom: the model's counts-per-LSB figure failed with "gate closes before it opens" on the first line of the phase log.

Cause: the sequencer's gate enable goes from unknown to low at the first clock after reset, which is a falling edge in Verilog.

Fix: the bench logs a closing gate only after it has logged an opening one.

Output several LSB off when bist_done rose
------------------------------------------

Symptom: with code 255 at the end of the self-test, OUTP read -8.6 LSB 50 ns after bist_done at ss, -40 C, 1.62 V, and -0.53 LSB after 500 ns.

Cause: STEN fell one clock before TM and bist_done rose with TM. Opening the drains of the self-test bias sources drops their sources into triode, which kicks VBP by 6.3 mV and VBC by 45 mV, and the output was still recovering from that kick when done was reported.

Fix: STEN, TM, S2 and the bias enables fall and the user code returns on one clock, and bist_done rises 20 clocks (2 us) later. The kick is unchanged, but at bist_done OUTP is within 0.002 LSB in run K. The test_exit row holds it at every corner.

Whole-circuit bench read done too early
---------------------------------------

Symptom: after the exit wait was added, an Icarus run of the logic with the chain bench's stimulus put the second run's bist_done at 42.95 us, after the bench's read at 42.3 us, and the first run's 50 ns before its read.

Cause: the chain bench's read times had been set for done rising on the exit clock, with a few hundred nanoseconds to spare.

Fix: the second run starts 2 us later and every read moves with it, so each read follows done by at least 1.3 us. The bench runs 4 us longer, with the ICO stopped for most of it.

Logic bench hung on a wrong exit
--------------------------------

Symptom: run against the logic of the old exit, the new logic bench never finished.

Cause: a scenario waited for bist_busy high with TM low, which the old exit never produced, and the wait had no bound.

Fix: the bench's own waits in the new scenarios count clocks up to the run limit and report a failure when they run out. The old exit now gives 98 failures.

Slow base-leg gate at ss
------------------------

Symptom: at ss the wake-up from EN took 6.0 us and a trim change 4.2 us, against 2.6 and 1.2 us at tt, with one time constant of about 0.9 us on every bias node.

Cause: the gates of the base leg and the cascode-bias leg charge from IREF through the pass gate that EN closes, a minimum device with little overdrive at 1.62 V and -40 C and its source near 0.65 V.

Fix: the pass gate is 4.2 um wide. Wake-up at ss is 2.6 us and a trim change 1.1 to 1.2 us, and the trim figures did not move.

Cross-coupled switch drivers broke the DAC sweep at ss
-------------------------------------------------------

Symptom: with each segment's driver scaled with its switch and the switch gates cross-coupled so that they cross low, the carry glitch fell from 2.3 to 0.21 pV s at ss, but the DNL row failed at ss with mismatch (0.71 LSB, 10 of 20 seeds over 0.5 LSB), and each ss sweep took about 3 minutes of CPU against 31 s.

Cause: the failing codes were single levels off by up to 0.7 LSB, and an operating point at the same code gave the same wrong level. Newton's steps on VBP, which carries the gates of the whole array, became smaller than the default relative tolerance long before its error did, so the point stopped early. The cross-coupled gate pairs made every point at ss need many more iterations, which raised both the cost and the chance of stopping early. A first version, in which each gate had a skewed inverter of its own, stalled the sweep altogether, since both gates of a pair could sit high together during gmin stepping and leave the cascode drain with no path.

Fix: the sweep runs at reltol 1e-4, which gives the right level at every code for the same CPU time with the minimum drivers, and the minimum drivers stay. The cross-coupled driver is not used, because its sweep at reltol 1e-4 took 248 s a seed at ss, and the glitch it removes is a stretch row that the minimum drivers meet at 2 pF.

Carry glitch grew with slow pull-ups
------------------------------------

Symptom: in the cross-coupled driver, switch gates with long-L pull-ups gave 4 to 21 pV s at the carry, more than the minimum drivers.

Cause: the long overlap with both switches on let the cascode drain dip by 150 to 250 mV, and its recovery moved charge into the outputs.

Fix: the overlap was bounded by the cross-coupling. A thermometer code pin of that driver carried about 13 fF, because an input stage of one finger for each switch finger (26 fF) delayed its buffer edge by about 100 ps against the binary pins at ss.

Glitch area moved with the time step
------------------------------------

Symptom: the carry glitch area changed by up to 10 % with the largest time step.

Cause: under the default relative tolerance the solver's time points follow the large code edges and leave the small excursion coarsely sampled.

Fix: the code-step bench runs at reltol 1e-4 with a 0.5 ns largest step, within 1 % of a 0.05 ns reference at ss.

Array units beyond the latch-up distance
----------------------------------------

Symptom: the first drawn array failed Magic's full rules at 420 places with LU.3 (p-diffusion more than 15 um from an n-tap), while Magic's interactive check and the KLayout deck passed.

Cause: the only n-taps were the ring around the dummies, up to 85 um from the middle rows.

Fix: a tap strip runs in the gap between every two rows, joined to the ring, so no unit is more than one row pitch (9.5 um) from a tap.

Shared lanes of the array edge left apart
-----------------------------------------

Symptom: the first LVS of the array found vss split into three nets, one of them the untied substrate of every driver NMOS.

Cause: each shared net of the edge runs on its own metal4 lanes, one for each source column and body rail, and the vss lanes met nothing but their own devices. The vdd lanes were joined only because they rise into the tap ring.

Fix: a metal3 strap below the last slice joins the lanes of every shared net.

Finger merge refused magic's areas
----------------------------------

Symptom: scripts/merge_fingers.py stopped on the array's extraction with "'3.45782k' is not a plain number".

Cause: magic writes large areas and perimeters with a scale suffix. The array's dummy carries the whole vdd diffusion (ps of 3458 um).

Fix: the script reads the SPICE scale suffixes, and a test holds a merged device with a suffixed perimeter.

Staggered gate contacts of short fingers
----------------------------------------

Symptom: with the driver pull-downs drawn as 4-finger NMOS at L = 0.15 um, LVS found the drivers' gates on vss.

Cause: at that length the kit generator puts the gate contacts of alternate fingers at the bottom, where the layout script's source bar runs.

Fix: the pull-downs are single fingers side by side, which LVS merges into the schematic's multi-finger device.

Carry glitch grew on the drawn array
------------------------------------

Symptom: on the extracted array with the minimum drivers, the carry glitch read 15.5 pV s at ss (one signoff sim run of code_steps), against 2.32 pV s on the schematic, with OUTP dipping about 1 LSB for 2 ns at 128 to 127.

Cause: each switch gate carries 15 to 19 fF of wire, part of it coupling between gp and gn, whatever the segment's size. The minimum drivers lost most of their speed to it, the binary segments lost their lead over the 16-finger thermometer switch, and the segment leaving IOP left before the ones arriving had come. In study runs at ss on copies of the extracted netlist, removing the gate wires' capacitance to every net but IOP and ION brought the glitch to about 3 and 0.1 pV s, and removing their couplings to IOP and ION alone changed it by under 0.4 pV s.

Fix: every driver is sized with its switch gate and wire (pull-down widths 15, 8.7, 5.7, 4.2 and 3.36 um for the thermometer segments and b3 to b0), and its pull-down is eight times the width of its pull-up, so both switch gates cross low and each pair makes before it breaks in either direction. The IOP lane also moved off the switch gates. The glitch is now 4.0 (tt), 3.9 (ss) and 5.7 pV s (ff) in run N, so the stretch row is missed at ff. The remaining charge at ff comes from a tail of about 2 uA over 2 ns after the gates have switched. The inverters are in series, so gp and gn can never both be high in a DC solution, the failure that stalled the sweep of the earlier skewed driver.

Up-gate count of a -3 LSB step short at one seed
------------------------------------------------

Symptom: with the drawn array in the netlist, the sd_mismatch row read 7 counts at ss for mismatch sample 1 (20 samples from 7 to 19, nominal 14), against at least 8. With the schematic array the same row read 9 to 21.

Cause: the netlist changed, so every fixed seed draws other mismatch values, and the row had held by about two counts. The count of a -3 LSB step rests on the ICO's standing current less three units, about 1 uA, and the M2 to M3 mirror error on some 18 units moves it by several tenths of a microampere.

Attempts: three study runs of sample 1 at ss, with the merged extraction of the sample-and-difference circuit edited, gave 8 counts with M2 and M3 at twice their area, 8 with M1, M2 and M3 at twice their area, and 10 (nominal 15) with M2 and M3 at four times their area. Raising the standing current would move the ICO off the four-unit bias that its own row is written for.

Fix: M2 and M3 are redrawn at four times their area with W/L unchanged, two units each of W = 30 um, L = 6 um (two 15 um fingers a unit, 360 um2 a device), so the mirror error falls by half and the difference node stays where it was. M1 is unchanged: its own error is stored and cancels. The wider columns keep the order A B C C B A, and the block's outline is unchanged. Run S reads 11 to 17 counts over the 20 samples at ss (extracted), against at least 8.

CI over its CPU budget
----------------------

Symptom: run S took 160.7 CPU-minutes against the budget of 150 (1667 s of wall time), where runs Q and R of the checks before the larger M2 and M3 had taken 141.

Cause: the same checks spread from 141 to 161 CPU-minutes between runs on this machine, and the budget has had under 10 % of margin since the array was drawn. The larger M2 and M3 are not the cause: timed alone, one run at a time at ss, the DAC sweep took 46.5 s with either sample-and-difference circuit and the mismatch bench 35 and 33 s.

Attempts: three study runs of the DAC sweep at ss. ngspice's DC sweep first takes up to ITL2 Newton steps from the previous code and solves the code afresh by gmin stepping only when they fail, and they fail at most codes. Against 39 s at the default ITL2 of 50, ITL2 of 100 took 38 s, 300 took 82 s, 1000 took 232 s and 15 took 48 s, and ITL2 of 2 and 5 had not ended after 10 minutes; 1, 3 and 5 gmin steps took 42, 229 and 238 s. A transient stepping the code every 500 ns agreed with the sweep within 0.0003 LSB but took 59 s.

Fix: none in the circuits or benches. Run T, the next run of the same checks (3e8444f), took 149.4 CPU-minutes, within the budget by 0.6, so the budget is met with almost no margin; a faster DAC sweep is the saving still to find.

10-bit unit longer than the kit's models
----------------------------------------

Symptom: a 10-bit unit source of W = 2.8 um and L = 22.6 um stopped ngspice with "could not find a valid modelname".

Cause: the pfet_01v8 bins of the kit on this machine end at L = 20.2 um.

Fix: the unit is W = 2.5 um and L = 20 um, a quarter of the 8-bit unit's W/L at its overdrive and 50 um2 of gate. With the kit's threshold mismatch (5.86 mV um over the root of the area, 0.83 mV) and gm/I of 7.0 to 8.7 per volt from the operating point, the unit's current error is 0.64 to 0.72 % (one sigma) at the three corners. The cascode is a low-threshold 2.5/2.5 device, a quarter of the 8-bit cascode's W/L, so the replica in serstep10_ref keeps the unit source at a Vsd of 0.44 to 0.58 V.

Wake-up of the 10-bit array slower than 10 us
---------------------------------------------

Symptom: with the 40 uA master of serstep10_ref, full scale came within 0.5 LSB 15.5 to 16.0 us after EN rose (wake bench, tt, ss and ff), against the 10 us of the wake_up row. A trim change settled in 5.4 to 6.4 us.

Cause: VBP starts at VDD and the master's 40 uA pulls it through some 5 us before the units conduct, then VBP settles with a time constant of 1.3 to 1.4 us on the array's gate load, so the last 0.5 LSB of the 10-bit code takes about 7.6 time constants.

Attempts: a study copy of the reference with the master, its cascode and every NMOS leg four times wider (160 uA) woke in 8.8 (ff), 9.6 (tt) and 10.9 us (ss), and settled after a trim change in 3.4 to 4.5 us. The VBP time constant fell to 0.8 to 0.95 us, not a quarter, and VBC, whose 4 uA replica now drives 1023 cascode gates, recovered with 1.4 to 1.7 us.

Fix: a master of four times the current with a VBC replica of four times the current (see "Wake-up of the 10-bit array limited by VBC").

Unit drains below ground while VBP falls
----------------------------------------

Symptom: in the wake bench, the master's source node in serstep10_ref fell to -1.84 V (tt), -2.05 V (ss) and -1.51 V (ff) about 5 us after EN rose, and the drain node of a thermometer segment's source to -0.78, -0.98 and -0.76 V. The 8-bit master's node stays above 0.55 V.

Cause: while VBP falls from VDD, the long, wide source devices turn on with their drains on high-impedance nodes (the cascodes are off, since VBC falls with VBP). The model's channel charge, which it shares between source and drain, draws the drain node down faster than the weak channel current can hold it. A single 20 um finger carries its normal current in a DC sweep down to a drain at -2 V, so the model itself is sound there, and the node recovers once the master conducts.

Fix: substrate diodes on the master's and the segments' source drains (see "Unit drains further below ground with the larger master"). Without them the node saw up to 3.7 V of Vsd for about a microsecond in simulation.

Wake-up of the 10-bit array limited by VBC
------------------------------------------

Symptom: with the master of serstep10_ref at four times its current in a study copy, the 10-bit array still woke in 10.9 us at ss against the 10 us of the wake_up row (see "Wake-up of the 10-bit array slower than 10 us").

Cause: VBC, whose replica still carried 4 uA, drives the gates of 1023 cascode units and recovered with a time constant of 1.4 to 1.7 us, which then set the wake-up.

Fix: serstep10_ref has a master of 640 units at 160 uA with its base and trim legs and their cascode four times wider, a VBC replica of 64 cascode units at 16 uA with its triode device four times wider, and a base pass gate four times wider for the larger gate load. The wake bench reads 6.97 us (tt), 7.36 us (ss) and 6.97 us (ff) from EN to full scale within 0.5 LSB, and a trim change settles within 3.58, 4.54 and 3.76 us. These are schematic figures of ``signoff sim signoff/serstep10.toml wake --corner tt`` (and ss, ff) on commit dbd140e. The reference draws 132 uA more in both modes.

Rising code step slower when hot
--------------------------------

Symptom: at ss, 1.62 V and 85 C the 8-bit code step 0 to 255 entered the 0.5 LSB band 50.9 ns after the edge, against 42.7 ns at ss and -40 C. In the last 100 ns of the 300 ns hold after it, OUTP still moved by 10.8 uV, half of the bench's stillness limit (0.01 LSB, 20.5 uV). The 10-bit step 0 to 1023 took 84.2 ns there against 71.1 ns at ss. Only a rising output is slower. Near the band its time constant is 10.0 ns hot and 7.8 ns cold (13.5 and 11.7 ns at 10 bits), while a falling output keeps about 5.5 ns, the 2 kOhm load with its 2 pF and the stage's own capacitance.

Cause: the switch of the on side leaves saturation when hot. Its source, the cascode drain, sits at the switch's source-gate voltage, which falls with the threshold from 0.73 V at -40 C to 0.59 V at 85 C (ss, 8-bit), so at full scale only 36 mV is left across the switch, against 92 mV when cold. In triode the switch ties the cascode drains of every arriving segment to the rising output, whose junction and overlap capacitance then adds to the 2 pF. The switching edge also pulls each cascode drain down by about 100 mV (42 mV when cold), which pulls VBC down by 3.3 mV through the cascodes' gate-drain capacitance (1.1 mV when cold). VBC then overshoots by 1.2 mV (0.56 mV when cold) and recovers with a time constant near 110 ns, the unit sources' drains follow it, and OUTP keeps a tail of about 20 uV at 150 ns and 9 uV at 200 ns, which the 300 ns hold did not outlast. VBP moves by only 30 uV and IIN, behind the open S0, by under 0.1 uV, so neither the reference nor leakage into the memory input plays a part. These figures come from copies of the run decks of ``signoff sim`` at ss and at ss, 85 C on commit ff146cb (schematic, with the drawn array's merged extraction), with the array's inner nodes saved.

Fix: both code-step benches hold every code for 500 ns, with the stillness check and its limit unchanged. At ss, 85 C the last 100 ns of the first hold then move by 0.64 uV at 8 bits and 1.18 uV at 10 bits (limit 5.1 uV). The circuits are unchanged, since the settling row holds there with 49 % (8-bit) and 16 % (10-bit) of margin. Keeping the switch saturated when hot would need a larger switch source-gate voltage, which takes headroom from the source and cascode at ss and -40 C, where the compliance budget is set. A study copy of the 10-bit run deck at ss, 85 C with every cascode in serstep10_array and serstep10_ref at half its width and length (1.25/1.25 um a unit, the same W/L) settled in 75.4 ns against 84.2 ns, which confirms that the cascode drains load the rising output. It is not adopted, since it halves the cascode's output resistance and the row is met without it.

Unit drains further below ground with the larger master
-------------------------------------------------------

Symptom: with the 160 uA master, the master's drain node in serstep10_ref fell to -4.43 V and the drain node of a thermometer segment's source to -2.01 V at ss, about 4.8 us after EN rose, against -2.05 and -0.98 V with the 40 uA master (see "Unit drains below ground while VBP falls"). The master's gate-drain voltage reached 4.9 V, and its drain stayed below -0.5 V for 0.66 us.

Cause: as VBP passes the threshold, the channels of the long, wide sources form within a few hundred nanoseconds, and part of their charge is drawn from the drains, whose nodes carry only their junction and wire capacitance. VBP now falls four times faster, which leaves the channel current less time to hold the nodes up. A study copy with the kit's pfet_01v8 switched to BSIM4's transient non-quasi-static model (trnqsmod = 1) for the master and the unit sources still took the master drain to -3.0 V and the segment drain to -1.1 V, so the dip is not only an artefact of the quasi-static charge partition.

Fix: a kit substrate diode (sky130_fd_pr__diode_pw2nd_05v5, 0.5 by 0.5 um) from VSS to the master drain and to the source drain of every segment holds them at -0.87 and -0.79 V at ss (-0.77 and -0.67 V at tt, -0.65 and -0.53 V at ff), and the wake-up is unchanged (7.38 us against 7.36 us). The master's gate-drain voltage then stays below 1.5 V. In operation the diode is reverse biased by about 1.2 V, and the compliance, trim, wake and code-step figures of the 10-bit configuration moved by under 1 % at every corner. The DNL and INL of the mismatch samples changed more (for example 0.158 and 0.246 LSB at ss, sample 1, against 0.117 and 0.206 LSB), because the added devices change what each fixed seed draws. The clamp figures come from copies of the run decks of ``signoff sim signoff/serstep10.toml wake --corner ss`` (and tt, ff) with the nodes saved, and the rows from the same command for each bench on commit 329193e.

10-bit bias sources 11 % above the master
-----------------------------------------

Symptom: the ICO's standing current in serstep10_sd read 4.37 to 4.41 uA at tt against the 4 uA that IB2 of 8 units, the 1 to 4 output mirror and ISUB of 28 units should leave (sd_mismatch deck of signoff/serstep10.toml, two seeds, bias sources of commit 5074af6).

Cause: IB0, IB1, IB2, ISUB, the cascode-bias source and the kick-cancel device were built of 2.8/20 um units with 1 um cascodes, while the master in serstep10_ref is made of the 10-bit array's 2.5/20 um unit with its 2.5/2.5 um low-threshold cascode. At the master's VBP each source carried about its width ratio (2.8 to 2.5) more than its share.

Fix: every bias source, and the kick-cancel device, is now a multi-finger device of 10-bit array units with array cascodes, so each copies the master at every temperature. The same deck read 4.00 to 4.05 uA at tt (signoff sim signoff/serstep10.toml sd_mismatch --corner tt --samples 2, commit ac028eb, schematic). ISUB keeps no cascode because its stack must fit inside one Vsg of the ICO's input diode, and its unit replica in the sd_settle deck carries 0.2513 uA at ISUB's own Vsd of 0.673 V at tt, within 1 % of a unit's 0.25 uA.

CI over its CPU budget with both versions
-----------------------------------------

Symptom: run U, the first CI run with the 10-bit configuration, took 266.3 CPU-minutes against the budget of 200 (2817 s of wall time on 8 cores, commit 9c37f46). serstep10 took 134.1 CPU-minutes of it and serstep 117.1.

Cause: every row of the 10-bit version runs at its corners, and its costliest benches simulate whole self-test cycles on transistors: the thermometer-step bench (22.3 CPU-minutes), the mismatch bench's 20 seeds of a -1 LSB cycle (19.6) and the chain (13.7). The model bench runs 40 seeds of a sequence of 37 measurements and 16 cycles (16.1), and the 10-bit flow (15.2) has twice the cells of the 8-bit one. The 8-bit thermometer bench (38.3) and chain (19.7) are the largest single costs.

Attempts: the DAC sweeps of both versions solve only the operating points at the segment boundaries (9.4 CPU-minutes for the 63 sweeps of the 10-bit version, where sweeps of every code would take about 200). The 10-bit master of four times the current allows waits of 60 clocks, so the 10-bit chain simulates 67 us a corner. The model's ICO computes its next edge in place of a 1 ns tick. The chain's largest time step of 2 ns saved only 17 % and moved a whole count, so 1 ns stays.

Fix: none yet. The budget stands in signoff/pending as ci_cpu with the cost of each bench. Run W (commit b5e31c8) took 273.0 CPU-minutes.


10-bit chain bench lost its logic in a checkout path with capitals
------------------------------------------------------------------

Symptom: run V, CI on a clean clone of commit b622d0a in /tmp/ciV.2UGU, stopped with SIGNOFF FAIL serstep10: the chain bench at tt read no count ("self-test not done before the read"), so function_typ, function and test_current gave no value. Its log reads "/tmp/civ.2ugu/serstep/build/logic/serstep10_logic_cosim.vvp: Unable to open input file" and the d_cosim instance had no ports. Run U had passed because its checkout path held no capital letter.

Cause: the bench passed d_cosim the absolute path of the compiled logic, and ngspice lowercases the quoted sim_args string. The 8-bit chain deck names its logic through $ROOT, which the sign-off command resolves to a lower-case copy in the run folder, so only the 10-bit bench, the project's own command, was hit.

Fix: the bench copies the compiled logic into its run folder as logic10.vvp and names it by that relative, lower-case name (serstep/chain.py, local_logic, with a test). `signoff sim signoff/serstep10.toml chain --corner tt` in a clone under /tmp/CapsCheck read 12 and 13 counts and 0.5248 mA, as run U did.
