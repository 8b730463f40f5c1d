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
