Design review
=============

The plan of Hutloc was read against the specification before design work began. Each
finding below was worked by hand on a concrete case, and the plan was changed as the table
says. No limit was eased. The last column names the test or run that covers the case in this
project. Cases D1 and D2 come from reading the drawn assembly once the bias block and the buffer
were drawn.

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
     - t90 is the last upward crossing of 90% of the settled amplitude, and a seeded run that
       ends below 30 times its seed fails the measure (see W2 below).
     - The t90 and start-up tests of the measurement library (dead and decaying waveforms must
       fail).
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
     - vdiff_pp_v printed by osc, and the amplitude of each code that the model bench solves and
       prints beside the phase_noise row.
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
     - The layout fault (one tankn-side bank capacitor drawn 10% narrow), a [[fault]] of
       signoff/hutloc_core.toml that LVS catches. The model-moving fault is the mirror diode
       drawn 7.2 um wide (1:15), a [[fault]] of signoff/hutloc.toml that phase_noise catches
       (see W3).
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
     - The core netlist (20 kohm limit), and the gate-bias term that the model bench prints for
       each code.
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
     - One span bench a code steps vtune by 0.1 V at every corner, and the project's rows
       tuning_monotonic_code0 to tuning_monotonic_code7 require each one-way span to be 1.2 V.
   * - S3
     - The planned coil of 2.5 turns at 2 um spacing breaks the TopMetal2 rule of 5 um between
       lines wider than 5 um that run together for over 50 um.
     - medium
     - The generator refuses a spacing below 5 um for turns wider than 5 um. The search, redone
       with that limit, gives 0.99 nH in 1.5 turns, 36 um wide at 5 um spacing, and the bank and
       core are sized on it.
     - The generator's bad-input tests and its known-answer tests.

Review of the first cut
-----------------------

The first cut was read as a designer would, with runs that switched the kit's RF mode on device
group by device group, and a second reading checked the revised plan for faults between its
parts. The table gives each case, its fix in this design, and the test or run that covers it.
Runs named here are listed with their figures in the README and in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The devices that carry tank current ran on the kit's plain model, which leaves out gate,
       well and junction resistance and non-quasi-static charge. The RF mode raised the bottom of
       the band past 2.36 GHz at fast_hot.
     - high
     - Pair, bank switches and varactors are RF-mode devices (rfmode=1), and the switched and
       varactor range was regrown and re-centred on that view.
     - Every row of signoff/hutloc.toml, run on the RF-mode schematic.
   * - V2
     - The tuning staircase read a varactor bias that was still moving, and waiting for it
       would not fit CI.
     - medium
     - Every tune point starts from its own operating point and runs 20 ns with a 15 ns window.
     - The tuning and span benches. The span bench of code 3 read 2.46512 GHz at 0.6 V against
       2.46511 GHz from osc, typical, schematic.
   * - V3
     - The seed left at tail turn-on was read from one sample, which can fall on a zero
       crossing.
     - low
     - The seed is read from the envelope around the turn-on time.
     - test_envelope_at_a_zero_crossing in the measurement tests, and the startup bench.
   * - V4
     - The tail knee was taken against the operating point, so the headroom row could not fail
       in triode.
     - high
     - The knee is 2% below a line fitted over the saturated top of the sweep.
     - test_knee_above_a_triode_operating_point (a negative margin) and the headroom bench.
   * - V5
     - The top of the band at slow_cold had no room for the drawn core's wiring.
     - high
     - The fixed cmim is 2.6 pF a side, so it can be trimmed by the extracted tank-node
       capacitance. On the drawn core the extraction adds wiring at the band top and drops the
       schematic's pre-layout estimates at the bottom, so the band narrows. Once the bank's
       switch strips were redrawn (see the design failure notes) the fixed cmim was trimmed from
       42.03 to 42.3 um square, 34 fF a side more, which centres the band between the crossing
       margins. A goal bounds hutloc_core.wiring_fF at 650 fF.
     - The tuning rows on the extracted core at every corner, and the wiring goal in
       signoff/hutloc_core.toml.
   * - V6
     - A fixed 0.3 V dead-start floor sat just under the lowest real amplitude.
     - medium
     - Replaced by W2.
     - The tests of W2.
   * - V7
     - The planned model-moving fault may not move the phase noise past its limit.
     - high
     - Replaced by W3.
     - The [[fault]] mirror_diode on phase_noise.
   * - V8
     - vref sits above vdd at 1.08 V, and the varactors run on their accumulation side.
     - medium
     - The datasheet states the operating region, the vref range and its noise requirement.
     - The vref sensitivity and the vref noise for 1 dB that the model bench prints, and the
       datasheet's application notes and tuning-slope curve.
   * - V9
     - The coil's inductance formula is used outside its width range.
     - medium
     - The datasheet states that a drawn coil must be sized to the electrical model.
     - The datasheet's application notes.
   * - V10
     - The specification's own rule measurements (LU.b and wide-line spacing) were dropped.
     - low
     - The layout script prints both as margins of the drawn core, and sign-off's DRC stays the
       check.
     - The output of `make layout`, and the known-answer tests of both measurements in
       tests/test_layout.py.
   * - V11
     - The RF model gives a many-finger instance a far lower Q than its fingers apart, and the
       side of the varactor was chosen on the plain model.
     - high
     - Every RF device is written one instance a finger. The side was compared again on that
       form, and the accumulation side was kept (see the design failure notes).
     - The varactor side comparison in the design failure notes.
   * - V12
     - RF fingers set the CPU time, and the extraction simulates every drawn finger.
     - high
     - 39 RF fingers in all (pair 8, switches 7, varactors 24), the tail in 12 fingers, and the
       kit's default integration settings. Extraction is capacitance only.
     - The CPU time of a nanosecond on the extracted core and the CI wall time in the README.
   * - W1
     - CI could not fit 30 minutes, and one tuning run alone passed its time-out.
     - high
     - The tuning bench runs the 16 sub-band ends, the one-way span runs one bench a code,
       start-up runs 120 ns, kicked benches 20 to 25 ns unless their amplitude still creeps, osc
       150 ns, and the knee sweep runs in its own deck.
     - The CI wall time in the README.
   * - W2
     - A floor at 30 times the seed would void every kicked bench.
     - high
     - Each run reads the seed or kick it delivered from the envelope after the pulse. A seeded
       run is dead below 30 times its seed, a kicked run below half its kick.
     - test_kicked_decaying_wave_fails, test_seeded_decaying_wave_fails,
       test_delivered_missing_seed_pulse_fails and test_kicked_live_wave_at_0_29_v_passes.
   * - W3
     - Neither planned mirror slip can be caught.
     - high
     - The slip is searched by the diode's width from 1:20 toward 1:15 by faulted model runs.
       Only 1:15 was caught (-105.07 dBc/Hz at fast_hot), with every code oscillating at every
       corner.
     - The sweep in the design failure notes and the [[fault]] mirror_diode on phase_noise.
   * - W4
     - The band-edge margin is smaller than the spread of the crossings.
     - medium
     - The band is set so that the top stays at or above 2.54 GHz at ff, 85 C, cap wcs and the
       bottom at or below 2.34 GHz at ss, -40 C, cap bcs.
     - make crossings, recorded in the corner crossings page.
   * - W5
     - The band-end benches hard-coded the accumulation side.
     - medium
     - vref and the tune voltages of the band top and bottom are set once in the bench harness,
       and every band-end bench takes them from there.
     - The startup, buffer and headroom benches.

Review of the landed specification
----------------------------------

A later review ran the sign-off on a clean clone on a second machine, read the netlists,
benches and model, and probed the model and the headroom bench outside the corners. Its cases
are X1 to X9. The plan's later steps were then read by a separate review for the cases Y1 to Y5,
which concern work that has not been built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - On a processor that takes other OpenBLAS and numpy kernels, the tank generator wrote other
       6th and 7th digits, so the rebuilt check failed.
     - high
     - The ladder and its temperature coefficients are fitted as minimax linear programs solved
       by scipy's HiGHS, and the netlist holds 5 significant digits. The generator refuses a
       value within 1e-9 of a rounding boundary.
     - test_rebuild_matches_committed_netlist, which builds the tank under every OpenBLAS kernel
       the processor runs and with numpy's optional features off, and the rebuilt check of
       sign-off.
   * - X2
     - The tank half had no temperature coefficient, so the corners simulated the coil of 27 C.
     - high
     - Every ladder resistor carries a tc1 fitted so that the ladder follows the metal's 3.53e-3
       per kelvin on R0 and half of it on the skin-effect part. The substrate resistance carries
       an assumed 7.33e-3 per kelvin. The half's Q at 2.44 GHz is 9.17, 8.00 and 7.10 at -40,
       27 and 85 C.
     - The known-answer tests of the heated resistance and the ladder at three temperatures, and
       the ngspice AC runs of the generated half at -40 and 85 C in tests/test_tank.py. Every row
       is run with the heated coil.
   * - X3
     - At ss, -40 C and 1.32 V the tank nodes reached 1.633 V with the cold coil.
     - high
     - The tail current was cut to 2.64 mA at typical (bias diode 4.8 um), and device_voltage is
       judged at 1.08 and 1.32 V at every corner. The crossing ss_cold_high_supply runs every
       block's shortest bench.
     - The device_voltage row with its supply ends, and make crossings.
   * - X4
     - Phase noise was judged only at tune 0.6 V, while the tuning slope peaks near 0.35 V.
     - high
     - The model judges every code at 0 V, 0.6 V and its own slope peak, found from a
       small-signal sweep of the tune voltage, and the row takes the worst. The model record
       solves every tune voltage from 0 to 1.2 V.
     - The phase_noise row, the worst-point tests in tests/test_model.py and make model-records.
   * - X5
     - The tail's AM-to-FM term took the amplitude as proportional to the tail current, and read
       3 to 14 times the measured sensitivity.
     - medium
     - The frequency's sensitivity to the tail current is measured on the whole circuit by a
       current step inside the model's own transients, with its sign.
     - The current-step tests in tests/test_model.py and the sensitivity that the model bench
       prints for every code.
   * - X6
     - The 20 ns tuning points read up to 0.78 MHz low where the oscillation settles slowest.
     - low
     - Every tuning, span and curve point is read over a settled window and refused when its two
       half windows differ by more than the stated amount. A point whose window's ends still
       differ is carried on in the same run in 4 ns steps, and a start-up bench's final value
       is refused while its halves still differ by 1%.
     - The settle tests in tests/test_measure.py and tests/test_post.py.
   * - X7
     - The tail carried 3.17 mA where the documents stated 2.7 mA, because the diode's 2 um
       fingers mirror more current per um into the tail's 9 um fingers.
     - low
     - The ratio is set from the measured current. The diode's fingers (2.4 um) now match the
       buffer tail's, and the core tail keeps its 9 um fingers, so the core's ratio is the
       measured one, 2.64 mA at typical. The documents state the measured current at each
       corner.
     - The supply current of the osc bench and the tail current that the model bench prints.
   * - X8
     - The varactor gate crosses its capacitance minimum at the top of the tune range, so codes
       0 to 3 reverse above 1.15 V at fast_hot.
     - medium
     - vref is set to 1.34 V, which keeps the gate-to-well voltage 33 mV above the C-V minimum
       over the whole swing at fast_hot and tune 1.2 V.
     - make varactor-window (gate_to_well_margin) and make curves.
   * - X9
     - The reference current's noise had no requirement.
     - low
     - The model computes the iref noise density that costs 1 dB at the worst point, beside the
       vref figure, and the datasheet states both.
     - The figures iref_noise_pa_rthz and vref_noise_nv_rthz of the model bench.
   * - Y1
     - Listing an assembly as the drawn cell would void the rows that name hutloc_core.
     - high
     - Core, bias block and buffer are the drawn leaves of the whole-circuit configuration, each
       with its own layout key, and the assembly has a configuration of its own. The wire loads
       between blocks come from the assembly's extraction, held by a goal on its wiring.
     - signoff/hutloc.toml (every whole-circuit row on the three extractions) and
       signoff/hutloc_assembly.toml (DRC, LVS, LEF, balance row, wiring goal).
   * - Y2
     - Worst-point phase noise would grow the model bench past CI's budget.
     - high
     - The model bench runs driven grids only where the worst can lie, and runs four codes at a
       time, so the mirror-diode fault's rerun takes a quarter of the wall time. On the earlier
       session machine it took 447 s of CPU at typical; on the AMD EPYC machine of the 761 s
       clean-clone CI run it took 262 s of CPU (78 s of wall time) at fast_hot, 4.4 minutes of
       one core.
     - The model bench's time and CI's wall time in the README.
   * - Y3
     - Faults moved into layout scripts stop being circuit faults, and the model fault sits on an
       edge.
     - high
     - The buffer-load and mirror-diode faults patch the block's netlist and its layout script
       together and are rebuilt by make layout, so LVS still matches and only their rows catch
       them. The mirror-diode search is rerun after every change of the core's current. The
       slip fails the row at fast_hot only: at 6.0 um and wider fast_hot stops while slow_cold
       has moved less than 2 dB, so no width fails it at every corner (design failure notes).
     - The mirror-diode search in the design failure notes.
   * - Y4
     - -116 dBc/Hz at the worst point lies past this topology's floor at 3 mA.
     - medium
     - The model prints the floor at the worst point, Leeson's term with a noiseless tail, the
       pair's own gamma and the current-limited swing at 3 mA. Three attempts and their
       figures are in the design failure notes; the stretch stays missed, and a goal holds the
       reached figure.
     - The floor tests in tests/test_model.py, the model bench's pn_floor_1mhz_dbc and the goal
       on spec.phase_noise.
   * - Y5
     - The varactor's window comes before the noise budget, and vref alone leaves about 40 mV.
     - medium
     - The window is measured at both bounds (1.31 to 1.37 V) and vref set in its middle, 1.34 V.
       The noise attempts were judged at vref 1.38 V, before the upper bound was measured at
       the band top.
     - make varactor-window.
   * - D1
     - The drawn blocks are extracted for capacitance only, so no supply or ground drop is
       simulated. The core's tail current returns to the assembly's vss pin through the blocks'
       1 um Metal1 rings, which the assembly's drawing puts at about 10 to 30 mV, an estimate
       read off the drawing and not simulated.
     - medium
     - not built yet. A resistance extraction of the assembly, or wider vss straps from the
       core's ring to the pin, would settle it.
     - not built yet
   * - D2
     - The core brings vtune and vref out at its top edge, under the coil's ports, so the
       assembly runs them about 110 um on Metal3 to its left edge, and vref's wiring grows from
       4.2 to 20.5 fF.
     - low
     - Left as drawn. vref and vtune are quiet DC inputs fed through 1 kohm in the benches, and
       their extra wiring only filters them. Bringing both out at the core's left edge beside
       b2 to b0 would shorten the routes.
     - The assembly's wiring goal in signoff/hutloc_assembly.toml.
   * - E1
     - At 85 C and 1.08 V with wcs passives, the filter's 40 ns droop recovery took start-up past
       200 ns.
     - high
     - A 0.44 pF capacitor kicked from the enable returns the tail gate's charge.
     - make hot-start.
   * - F1
     - The buffer and headroom benches read the hot band bottom 10 to 25 ns after the kick,
       before it settled, understating its swing.
     - medium
     - Runs go on until the window's ends agree within 0.5%.
     - post.py's 1% settled check.
