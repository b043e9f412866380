Design review
=============

The plan of Hutloc was read against the specification before design work began. Each
finding below was worked by hand on a concrete case, and the plan was changed as the table
says. No limit was eased. The last column names the test or run that covers the case in this
project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 mV seed decays in the tank long before a slowly rising tail gives the core gain, so
       start-up rests on round-off.
     - high
     - The bias filter stays charged while en is low and enable joins it to the tail gate. The
       seed is placed at the enable edge.
     - startup prints seed_mv and fails its measure when the tank holds less than 10 uV as the
       supply current passes 10% of its step.
   * - R2
     - A plain .ic holds the tank nodes apart through the operating point and leaves DC current
       in the coils, so the seed rings at about 15 mV.
     - medium
     - The seed is a 30 ps differential charge pulse at the enable edge.
     - seed_mv printed by osc and startup.
   * - R3
     - A dead start gives a final amplitude near zero, whose 90% is met at once.
     - high
     - t90 is the last upward crossing of 90% of the settled amplitude, and an amplitude below
       0.3 V differential peak fails the measure.
     - The t90 tests of the measurement library (dead and decaying waveforms must fail).
   * - R4
     - A 40 ns filter gives t90 of 200 to 216 ns at slow_cold.
     - high
     - The filter time constant stays below about 35 ns at slow_cold, with or without precharge.
     - The startup row at slow_cold.
   * - R5
     - The amplitude was taken as I times R instead of (2/pi) I R, so the phase-noise budget
       was 5 to 6 dB optimistic.
     - medium
     - Budgets use (2/pi) I R_diff, about 0.42 V differential peak.
     - vdiff_pp_v printed by osc, and the phase_noise row once the model exists.
   * - R6
     - A 1.2 V differential peak puts the drains at 1.92 V at fast_hot, past the 1.6 V device
       limit, and ngspice does not warn.
     - medium
     - The single-ended peak stays near 0.21 V.
     - vmax_v of the headroom bench, held to 1.6 V by a goal.
   * - R7
     - Figures read device internals that extraction renames.
     - high
     - Figures come from ports and labelled nets. The tail knee comes from a DC sweep of the core
       alone.
     - Every bench probes only ports and the nets tankp, tankn and tail.
   * - R8
     - Two planted faults could not fail any check.
     - high
     - The model-moving fault is a mirror diode with twice its fingers. The layout fault belongs
       to a configuration of kind analog.
     - Not built yet (listed as pending).
   * - R9
     - The planned tank half cannot come out of the reference paper's formulas.
     - high
     - The tank half is near 1 nH with the paper's constants, and the budgets are rebuilt on it.
       With the 5 um spacing rule of the second review it is 0.99 nH in 1.5 turns.
     - The generator's known-answer tests.
   * - R10
     - The band edges had no margin at the cap corners.
     - medium
     - The typical range is 2.22 to 2.66 GHz.
     - The tuning rows at every corner.
   * - R11
     - Code 4 is not mid-band.
     - medium
     - The mid setting is code 3 at 0.6 V.
     - oscillation_typical and pushing.
   * - R12
     - The varactor bias resistors' noise was left out of the model.
     - medium
     - The gate-bias rppd stays at or below 20 kohm, and the model adds it as a stated term.
     - The core netlist (20 kohm limit). The model term is not built yet.
   * - R13
     - The osc row said it started from 1 mV while its bench used a 50 mV kick.
     - low
     - osc starts from the enable edge with the 1 mV seed.
     - seed_mv printed by osc.

Second review
-------------

A second reading of the plan found three more cases. Each was checked by the shortest run that
shows it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a slow bias filter the amplitude reaches about 70% within a few nanoseconds and then
       recovers with the filter. Averaging the last 20 ns of a 300 ns run as the final value
       takes a figure that is still low, so t90 reads short and the row passes.
     - high
     - The final amplitude comes from a second run at the same corner and code with the bias
       settled. A start-up run that ends more than 10% from that amplitude fails its measure.
       A transient of the bias block alone at slow_cold, with the filter starting from 0 V, put
       the tail current at 90% after 131 ns, so the filter meets 150 ns even without precharge.
       That run was made outside CI while the bias block was sized and is not kept as a bench.
     - The startup bench (settled reference run per band end) and the t90 tests of the
       measurement library.
   * - S2
     - The PMOS varactor's capacitance is U-shaped in gate-to-well voltage. With the gate bias
       near 0.2 V the tuning curve reverses inside the tune range, and a bench that runs only
       0 and 1.2 V does not see it.
     - high
     - vref is 1.2 V, so the varactor runs from accumulation into depletion and never reaches
       its capacitance minimum (-0.25 V to 0 V gate-to-well over the corners). With vref at 0 V
       the schematic still reversed by 0.1 MHz at the bottom of the range.
     - The tuning bench steps vtune by 0.1 V at every corner, takes coverage and overlap from the
       one-way span only, and the project's tuning_monotonic row requires that span to be 1.2 V.
   * - S3
     - The planned coil of 2.5 turns at 2 um spacing breaks the TopMetal2 rule of 5 um between
       lines wider than 5 um that run together for over 50 um.
     - medium
     - The generator refuses a spacing below 5 um for turns wider than 5 um. The search, redone
       with that limit, gives 0.99 nH in 1.5 turns, 36 um wide at 5 um spacing, and the bank and
       core are sized on it.
     - The generator's bad-input tests and its known-answer tests.
