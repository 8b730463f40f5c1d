Transient settings
==================

Every bench that counts ICO edges runs the trapezoidal rule with a largest time step of 0.75 ns and ngspice's default tolerances. The step was chosen against a fine reference (largest step 0.1 ns) on the ico_gain deck at tt, holding counts per LSB within 0.5 % and every gate's whole count unchanged. Because the error of the trapezoidal rule on the ring grows with the square of the step, counts per LSB read low by a fixed fraction at a given step, and the fraction is well inside the 8 to 20 window of the rows.

.. list-table::
   :header-rows: 1

   * - Setting
     - Counts per LSB
     - Against the reference
     - Whole gate counts (base down, up; b0 down, up)
     - CPU seconds
   * - 0.1 ns largest step (reference)
     - 15.340
     - 0
     - 71, 71, 71, 87
     - 1519
   * - 0.5 ns (the earlier setting)
     - 15.317
     - -0.15 %
     - 71, 71, 71, 87
     - 372
   * - 0.75 ns (chosen)
     - 15.280
     - -0.39 %
     - 71, 71, 71, 87
     - 194
   * - 1 ns
     - 15.247
     - -0.61 %
     - 71, 71, 71, 87
     - 250
   * - 2 ns
     - 14.983
     - -2.33 %
     - 71, 71, 71, 86
     - 156
   * - 1 ns, Gear
     - 15.082
     - -1.68 %
     - 71, 71, 71, 86
     - 306
   * - 0.75 ns, KLU and device bypass
     - 15.569
     - +1.49 %
     - 71, 71, 71, 87
     - 199

The figures come from the schematic at tt (circuits of commit e9a1941), made by ``python3 scripts/timestep_study.py build/signoff/serstep.sim.ico_gain/spec/ico_gain/tt`` with the settings above, after ``signoff sim signoff/serstep.toml ico_gain --corner tt`` had written that folder. The CPU seconds were taken on a shared 8-core machine running other simulations, so they rank the settings only roughly. Gear damps the ring and device bypass skips evaluations that the ring needs, so both move the frequency more than the step does.

The transient costs about 3.3 Newton iterations a time point whatever the tolerances, and device evaluation takes three quarters of the time, so the cost of a bench follows its simulated time and the number of transistors in it. The whole-circuit bench keeps 1 ns, since it judges whole counts in a wide window and the study shows that 1 ns leaves every gate count unchanged.

The whole-circuit bench was studied as well, because it is the costliest bench of each version. ``python3 scripts/timestep_study.py --chain FOLDER`` reruns the chain deck of a ``signoff sim`` run folder with another largest step, two runs at once, and reads the counts and the supply current off each log. On the 8-bit chain at tt (commit ff146cb, extracted array, sample-and-difference circuit and ICO, the folder written by ``signoff sim signoff/serstep.toml chain --corner tt``), 1 ns gave 12 and 13 counts for b0 and t7 over the baseline in 323 CPU-s, and 2 ns gave 12 and 12 counts in 267 CPU-s, with the test-mode current 0.3763 mA in both. A 2 ns step saves only 17 % and already moves a whole count of the thermometer step, so the chain benches of both versions keep 1 ns. The CPU seconds come from ``os.wait4`` on the ngspice process while other simulations shared the machine.

Merged extraction of the sample-and-difference circuit
-------------------------------------------------------

Magic extracts every gate finger of serstep_sd as a device of its own, so its netlist holds 120 MOS devices and 4 MIM plates where the schematic has 45 devices. The whole-circuit benches of signoff/serstep.toml simulate build/extracted/merged/serstep_sd.spice instead, which ``make build`` writes through the ``merged`` target of mk/layout.mk. The target runs ``signoff extract signoff/serstep_sd.toml serstep_sd`` on the built GDS and then ``python3 scripts/merge_fingers.py build/extracted/serstep_sd.spice build/extracted/merged/serstep_sd.spice``. The extraction goes through the block's own configuration because signoff/serstep.toml, once it names the merged file, gives that file back from ``signoff extract`` (and fails while it does not exist).

The script replaces every group of fingers with the same model, gate, bulk, length, finger width and drain and source nets by one device with nf set to the finger count and w, ad, as, pd and ps summed, as the schematic writes its multi-finger devices. Junction areas follow the net, so a finger drawn with drain and source exchanged adds its source area to the merged drain. The 8 dummies with every terminal on vss are dropped. The merged netlist holds 34 MOS devices, the 4 MIM plates and all 312 wiring capacitors of Magic's netlist, with its port order and net names. signoff matches it against the schematic and requires at least half of Magic's capacitance, of which it keeps all. The block's own configuration (signoff/serstep_sd.toml) still simulates and matches Magic's netlist, so its LVS judges the drawn block.

ngspice runs with ngbehavior=hsa, in which one device of nf fingers carries the current of nf single fingers. Note that ngspice puts its gmin (1e-12 S) across every junction, so the merged netlist has fewer of these conductances, and that the kit's threshold shift at the ss and ff corners depends on the whole width of a device, so a merged device takes the shift of its total width as the schematic's multi-finger devices do. The shift is zero at tt. At the same bias, a merged memory device (four fingers of 7.5/3) carries 0.6 % more current than its four fingers at ss and 0.5 % less at ff, and a two-finger bias source 0.3 % more and less. M1, M2 and M3 shift alike, so the steps keep their ratios, and counts per LSB at ff moved by 0.015 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Magic's netlist
     - Merged netlist
     - CPU seconds, Magic's and merged
   * - sd_settle
     - settle_ns
     - 71.001
     - 71.002
     - 101.9 and 80.1
   * - sd_settle
     - overshoot_pct
     - 0.0055698
     - 0.0055698
     -
   * - sd_settle
     - droop_lsb
     - 0.00087725
     - 0.00085636
     -
   * - sd_settle
     - isub_margin_v
     - 0.35808
     - 0.35798
     -
   * - ico_gain
     - counts_per_lsb
     - 12.183
     - 12.169
     - 226.1 and 170.3
   * - ico_gain
     - step_net_counts
     - 12.095
     - 12.092
     -
   * - ico_gain at ff
     - counts_per_lsb
     - 13.681
     - 13.683
     - 168.4 and 130.6

The figures come from the extracted layouts at tt unless the table says ff (circuits of commit 13ca379), made by ``signoff sim signoff/serstep.toml sd_settle --corner tt`` and ``signoff sim signoff/serstep.toml ico_gain --corner tt`` (and ``--corner ff``) with and without the ``extracted`` key, and the CPU seconds (user and system) from ``/usr/bin/time`` on the shared 8-core machine. The merged netlist saves 21 % of the CPU time of sd_settle and 22 to 25 % of that of ico_gain. The droop differs by 2.4 % because it is a drift of about 4 uV on a memory gate at 0.518 V, far below ngspice's default tolerance (reltol 1e-3), so it moves with the time points that the solver takes. Run from the same decks with reltol 1e-6, vntol 0.1 nV and abstol 1e-14, the two netlists give 0.000856361 and 0.000856355 LSB.

Merged extraction of the array
------------------------------

The drawn array extracts as 1263 MOS devices, one for every unit, dummy, finger and single-finger pull-down, and 856 wiring capacitors. The same ``merged`` target extracts it through signoff/serstep_array.toml, with ``-D extraction=`` so that the configuration's own ``extracted`` key is emptied for that run, and merges it into build/extracted/merged/serstep_array.spice: one source, cascode, switch pair and driver a segment, the dummies on the row poly as one device, and the 36 dummies of the top and bottom rows, every terminal on vdd, dropped. That leaves 153 devices, as many as the schematic, with all of Magic's capacitors. signoff/serstep.toml and the array's own DC sweep simulate the merged file, so the whole-circuit benches cost what they did on the schematic. With capacitance-only extraction and one device a segment, the DC solution is the schematic's, so the DC rows check the drawn array's wiring and devices and the gradient bench alone judges the placement.

Segments that a run never switches
----------------------------------

Each run of the thermometer bench switches four thermometer segments and the binary ones. The bench's copy of the array for that run (serstep.planted) merges the unplanted segments that the run holds off into one segment of their summed fingers. On the extracted array it renames the nodes of those segments to the first one's and merges the devices that become parallel, and their wiring capacitors stay on the renamed nodes. Those segments sit at the same node voltages and carry no mismatch in the nominal bench, so the merge leaves the circuit unchanged apart from their drivers, which never switch and become one inverter pair. The planted segments keep their own instances. The DC steps come from the whole copy, unmerged.

On the second run (t3 to t6, eight segments merged) at tt, simulated for 13.5 us on the extracted blocks by ngspice directly from the bench's own decks, the merge cut the CPU time from 159 s to 138 s. Both gates of the first measurement counted 58 and 70 edges in either netlist, and the edge times agreed within 0.4 ns.

DC sweep
--------

The DAC sweep deck solves only the operating points at the segment boundaries: code 0, each binary weight alone, every multiple of the thermometer step and full scale, which is 21 points at 8 bits and 38 at 10 bits. ``serstep.superposition`` then rebuilds every code's array current as the thermometer level below it plus the steps of its binary bits, each measured alone from code 0, and reads the output voltage off the load's own current and voltage at the solved codes (a quadratic through the three nearest), which keeps the resistor's voltage coefficient. This stands for a sweep because the array's output resistance moves a segment's current by only picoamperes over the output range (the compliance row reads 0.003 LSB of loss at full scale at 8 bits and 0.005 LSB at 10 bits). The post script prints the solved full-scale current's departure from the superposed one and refuses a run where it exceeds 0.05 LSB.

``make sweep-check`` compares both versions with a sweep of every code (benches/studies/dac_sweep_full.sp and benches/studies/dac_sweep10_full.sp) at tt, ss and ff, one mismatch sample a corner. scripts/sweep_check.py runs the operating-point bench through ``signoff sim``, then runs ngspice on the deck of that run's first mismatch sample with its analysis replaced by the sweep, so both curves come from the same models, seed and cells. It refuses a sweep deck whose circuit differs from the operating-point deck's, and a difference in DNL or INL above 0.01 LSB at any code. The largest differences were as follows, for the 8-bit version on the drawn array's merged extraction (commit 40d8678) and for the 10-bit version on the schematic (commit 329193e).

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - DNL difference (LSB)
     - INL difference (LSB)
     - Sweep of every code (CPU-s)
   * - 8-bit
     - tt
     - 0.00050
     - 0.00065
     - 19.1
   * - 8-bit
     - ss
     - 0.00056
     - 0.00105
     - 42.1
   * - 8-bit
     - ff
     - 0.00059
     - 0.00067
     - 18.0
   * - 10-bit
     - tt
     - 0.00047
     - 0.00054
     - 178.6
   * - 10-bit
     - ss
     - 0.00066
     - 0.00106
     - 207.9
   * - 10-bit
     - ff
     - 0.00048
     - 0.00050
     - 196.3

With two simulations at a time, the whole target took 704 CPU-s and 7.4 minutes on commit 40d8678, and the 10-bit half (``python3 scripts/sweep_check.py --version serstep10``) took 664 CPU-s and 7.1 minutes on commit 329193e. At 10 bits, ngspice on the ss sample's operating-point deck took 11.4 CPU-s against the 207.9 CPU-s of the sweep of every code on the same sample, and about 7 s of either is the loading of the kit's models. At 8 bits a nominal run at ss took 13.5 CPU-s against 55 CPU-s (commit cff6de6). These CPU times were taken while other simulations shared the machine. The gradient bench rebuilds its six curves the same way, and took 46 CPU-s at tt in place of about 5.5 minutes.

Under ngbehavior=hsa, which the kit and signoff set, ngspice solves every point of a DC sweep from its initial guess instead of from the point before, and the direct Newton attempt fails at nearly every code of the DAC sweep, which then falls back to gmin stepping. The sweep sets ``noopiter`` to skip the attempt and KLU as its solver. At tt on the schematic, that took the deck from 34 s to 23 s of CPU time, with the output levels unchanged within 4 nV and the currents within 2 pA (ngspice run directly on the deck, 256 codes, against the deck without the options). A sweep in which the codes ramp smoothly (0.1 code a point) does not help, since every point still starts cold, and a transient sweep is not an option, because the bias lines take far longer than a DC point to settle after each code (at 40 ns a code the per-unit spread read 0.26 % against 0.002 %).

Model block runs
----------------

The model bench keeps its three block runs short, because it runs once for each of 40 seeds. The sample-and-difference run gives each cycle a 1 us settle and a 1 us averaging window in each phase, in place of the sequencer's 4 us gates, since the memory settles within 76 ns and drifts by less than 0.001 LSB over the whole hold (sd_settle). The ICO run holds each of its three input currents for 0.2 us before a 1.2 us window, which keeps at least three edges in a window at the slowest point of the planted ICO fault, and takes the frequency from interpolated edge times at the 0.75 ns step above. The array is solved in one ngspice session with ``noopiter`` and KLU, 27 operating points in all, because the trim legs sum into the master mirror, so full scale at code 0 and at one code for each leg gives every code.

The ICO model is a quadratic through the three measured points. Against a cubic through four points, with the same block runs at tt, counts per LSB moved from 12.135 to 12.172, against 12.169 from the transistor deck (model_agree at tt, extracted blocks; the cubic from a run made while the model was written, with 0.8 us ICO windows, the quadratic from run I). In the model, the frequency is worked out again only when a control or the held current changes. The ring keeps its phase in cycles and the time it was last brought up to date, and each edge is scheduled where the phase reaches the next half cycle at the present frequency, and scheduled again when a control changes the frequency first. An earlier form advanced the phase on a 1 ns tick. On the same inputs the edge computation gave the same counts, and the Icarus run of the 8-bit sequence took 0.12 CPU-s against 1.14 CPU-s; the 10-bit sequence of 16 cycles takes 2.5 CPU-s. The 8-bit model's figures moved by a count in a few seeds when the tick went, because the tick placed an edge up to 1 ns late after a control changed (selftest_model at tt over 40 seeds: DNL estimate error 0.1326 to 0.1271 LSB, INL 0.2238 to 0.1981 LSB, commits ff146cb and b12bdbe).

The 10-bit model also draws the memory cell's held noise, a normal current of 0.009 uA rms each time S1 opens, and one standing-current offset of 0.4 uA rms a run, both from the sample's seed. The noise figure is the 10-bit noise bench's estimate from .noise at its worst corner (0.0080 uA at ff) with margin, and a project row holds the bench below it. The offset is the design limit of the standing current's sigma, against 0.225 uA over the 20 seeds of the 10-bit mismatch bench at ss.

Normal-mode benches
-------------------

The normal-mode benches count no ICO edges, so each takes the step its own waveform needs. The code-step bench runs at reltol 1e-4 with a largest step of 0.5 ns, because under the default tolerance the glitch area moved by up to 10 % with the time points. At ss its glitch area is within 1 % of a 0.05 ns reference (2.319 against 2.301 pV s). The wake bench takes a largest step of 10 ns over its 61 us, and a 2 ns step moved its three figures by under 0.3 % at ss. The exit bench takes 2 ns, which follows the bias recovery and the output pole of about 4 ns. At ss it gave the same exit and reset errors, to the printed digit, as a 0.2 ns reference at a seventh of the CPU time. Its sequence before the exit keeps S1 closed for 30 clocks and the up gate for 5, which changed the exit figure by 0.0001 LSB against the full 70 and 44 clocks, since the bias goes on settling for about 5 us after the test mode begins.

These figures come from single ``signoff sim`` runs of the benches at ss while the circuits were brought up, and the study decks stay outside the repository.

The code-step benches of both versions hold every code for 500 ns and take its level as the mean of the last 100 ns, in which OUTP must move by less than 0.01 LSB or the bench gives no figure. A full-scale step kicks VBC, which recovers with a time constant near 110 ns, and at ss and 85 C the earlier 300 ns holds left the window moving by half of that limit (see the failure note "Rising code step slower when hot"). With 500 ns holds the window moves by at most 1.2 uV at every corner below, against 5.1 uV at 10 bits and 20 uV at 8 bits. The 10-bit deck is the 8-bit one with the 10-bit core, 1023 as full scale and 511 to 512 as the carry, and costs about the same, 35 to 41 CPU-s a run.

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - Settling, rising and falling (ns)
     - Carry glitch, up and down (pV s)
   * - 8-bit
     - tt
     - 38.6, 31.0
     - 1.23, 3.98
   * - 8-bit
     - ss
     - 42.7, 34.2
     - 2.14, 3.87
   * - 8-bit
     - ff
     - 40.7, 27.9
     - 1.22, 5.66
   * - 8-bit
     - ss, 1.62 V, 85 C
     - 50.9, 32.3
     - 1.68, 2.98
   * - 10-bit
     - tt
     - 58.5, 41.0
     - 0.078, 0.003
   * - 10-bit
     - ss
     - 71.1, 45.6
     - 0.138, 0.0004
   * - 10-bit
     - ff
     - 61.1, 36.3
     - 0.099, 0.012
   * - 10-bit
     - ss, 1.62 V, 85 C
     - 84.2, 42.7
     - 0.137, 0.013

The figures come from ``signoff sim signoff/serstep.toml code_steps --corner tt`` (and ss, ff) on commit 40d8678, and from the same command on signoff/serstep10.toml on commit 329193e. The 8-bit runs simulate the drawn array, sample-and-difference circuit and ICO from their extractions, and the 10-bit runs simulate schematics apart from the drawn ICO. The row at ss, 1.62 V and 85 C was run through a copy of each configuration with that corner added, as scripts/crossings.py writes it. The rising step is the slowest everywhere, because the switch of the on side runs in triode and loads the output with the cascode drains.

The DAC sweep runs at reltol 1e-4. Under the default tolerance a sweep point can stop early on VBP, which carries the gates of the whole array, and a level read up to 0.7 LSB off at ss with one version of the switch drivers. The tighter tolerance cost nothing measurable with the minimum drivers (31 s a seed at ss either way).

Cost of the CI run
------------------

Run U, ``.ci/run`` with an empty HOME in a clean clone of commit 9c37f46 with nothing else running on 8 cores, took 2817 s of wall time and 266.3 CPU-minutes (261.9 user, 4.4 system, from ``/usr/bin/time``), against the budget of 200 CPU-minutes. On a machine of 2 cores that is at least 133 minutes, beyond CI's limit of 120, so the budget is missed and stands in signoff/pending as ci_cpu. ``python3 scripts/bench_cpu.py sample`` ran beside it and charged 254.1 CPU-minutes to the benches below by their run folders. The other 12.2 CPU-minutes are the build, the tests, the sign-off command itself and processes that ended between two of its one-second samples. serstep10 took 134.1 CPU-minutes, serstep 117.1 and the three drawn blocks' configurations 2.9 together. Run W, ``.ci/run`` in the same way on commit b5e31c8, ended green in 2883 s and 273.0 CPU-minutes (268.3 user, 4.6 system); no bench costs were sampled in it.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench or planted fault
     - CPU-minutes
   * - serstep
     - thermo_steps
     - 38.3
   * - serstep10
     - thermo_steps
     - 22.3
   * - serstep
     - chain
     - 19.7
   * - serstep10
     - sd_mismatch
     - 19.6
   * - serstep10
     - selftest_model
     - 16.1
   * - serstep10
     - flow
     - 15.2
   * - serstep10
     - chain
     - 13.7
   * - serstep10
     - output_mirror_one_to_eight
     - 10.5
   * - serstep10
     - dac_sweep
     - 9.4
   * - serstep
     - sd_mismatch
     - 9.3
   * - serstep
     - flow
     - 7.8
   * - serstep10
     - ico_gain
     - 7.7
   * - serstep10
     - model_agree
     - 7.7
   * - serstep
     - ico_input_short_diode
     - 7.7
   * - serstep
     - selftest_model
     - 7.3
   * - serstep
     - ico_gain
     - 6.3
   * - serstep
     - model_agree
     - 6.0
   * - serstep10
     - sd_settle
     - 3.6
   * - serstep
     - dac_sweep
     - 3.1
   * - serstep
     - sd_settle
     - 2.9
   * - serstep
     - test_exit
     - 2.0
   * - serstep10
     - code_steps
     - 1.9
   * - serstep10
     - wake
     - 1.6
   * - serstep_ico
     - ico_alone
     - 1.6
   * - serstep10
     - trim
     - 1.5
   * - serstep10
     - ico_startup
     - 1.4
   * - serstep
     - code_steps
     - 1.4
   * - serstep
     - ico_startup
     - 1.4
   * - serstep
     - wake
     - 1.2
   * - serstep
     - trim
     - 1.1
   * - serstep10
     - noise
     - 1.0
   * - all
     - every other bench and fault, each under one CPU-minute
     - 3.8

The 8-bit thermometer bench, the two chain benches, the 10-bit mismatch bench (20 seeds of a whole -1 LSB cycle at ss), the 10-bit model bench over 40 seeds and the 10-bit flow take 123 of the 266 CPU-minutes. The 10-bit flow costs twice the 8-bit one, and its logic has about twice the cell area. The planted mirror fault of the 10-bit version reruns ico_gain at every corner, at about 210 CPU-s a run against 154 CPU-s for the bench without the fault, with about 36 uA of standing current in the ICO. The 10-bit chain simulates 67 us of circuit a corner with the 60-clock waits, in about 4.6 CPU-minutes.
