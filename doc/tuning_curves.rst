Tuning curves
=============

Hutloc covers its band with eight sub-bands. The bank code b2 to b0 adds fixed capacitance in
steps, and within each code the varactor pair tunes the tank as vtune runs from 0 to 1.2 V. With
vref at 1.2 V the varactors run on their accumulation side, so frequency rises with vtune. The
sign-off benches see only the two ends of each curve and a one-way check in 0.1 V steps. This
record holds every code's whole curve in 0.05 V steps at the three sign-off corners, for loop
gain and range planning. It is too long for CI.

What was run
------------

Each code runs as its own bench, curve0 to curve7, in the configuration ``records/curves.toml``.
That configuration is of kind models and holds the sign-off corners typical (tt, 1.20 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast_hot (ff, 1.32 V, 85 C, res, cap and
hbt bcs). It has no rows, so nothing in it is judged. Every run simulates the whole circuit with
the drawn core extracted (capacitance only) and the tank halves, the bias block and the buffer
as schematic. Each of the 25 points of a curve is a 20 ns transient from its own operating point
with a 100 fC differential kick at 1 ns, as in the one-way span benches. Frequency and
differential peak amplitude are taken over the last 15 ns.

You can repeat the run with ``make curves``. It runs the 24 simulations four at a time, one
ngspice thread each, then collects them into ``doc/records/tuning_curves.csv`` with columns
corner, code, tune_v, f_ghz and amplitude_v. Once every point is there, the collector writes the
file and prints each corner's band ends, slopes and direction. A missing run or point stops it
with a non-zero exit, and nothing is written. Expect about 25 minutes of wall time and 100
minutes of CPU time.

The figures below come from one run on Fri 25 Dec 2026 between 13:53 and 14:18 UTC, on the
netlists, harness and measurement code of commit 1e091c5 and the layout built from it. The curve
decks, the configuration and the collector were not yet committed. All 24 simulations ran and
all 600 points oscillated. The run took 25 minutes 31 seconds of wall time on a machine shared
with other simulations, and 99 minutes of CPU time, about 0.50 s per nanosecond of transient.

Results
-------

Slopes are central differences of the 0.05 V points, (f(v + 0.05 V) - f(v - 0.05 V)) / 0.1 V.
The lowest frequency of every code is at 0 V. The highest is at 1.2 V, except at fast_hot for
codes 0 to 3, where it is at 1.15 V.

typical
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - Lowest (GHz)
     - Highest (GHz)
     - Slope at 0.3 V (MHz/V)
     - Slope at 0.6 V (MHz/V)
     - Slope at 0.9 V (MHz/V)
   * - 0
     - 2.5455
     - 2.6497
     - 170.9
     - 98.2
     - 29.5
   * - 1
     - 2.4914
     - 2.5890
     - 160.8
     - 91.7
     - 27.5
   * - 2
     - 2.4395
     - 2.5312
     - 152.1
     - 85.9
     - 25.7
   * - 3
     - 2.3931
     - 2.4798
     - 143.4
     - 80.8
     - 24.0
   * - 4
     - 2.3471
     - 2.4289
     - 135.6
     - 76.1
     - 22.6
   * - 5
     - 2.3043
     - 2.3817
     - 128.7
     - 71.7
     - 21.3
   * - 6
     - 2.2641
     - 2.3376
     - 122.4
     - 67.8
     - 20.0
   * - 7
     - 2.2268
     - 2.2967
     - 116.8
     - 64.3
     - 19.0

slow_cold
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - Lowest (GHz)
     - Highest (GHz)
     - Slope at 0.3 V (MHz/V)
     - Slope at 0.6 V (MHz/V)
     - Slope at 0.9 V (MHz/V)
   * - 0
     - 2.4576
     - 2.5535
     - 172.6
     - 72.4
     - 21.8
   * - 1
     - 2.4034
     - 2.4929
     - 162.3
     - 67.2
     - 20.2
   * - 2
     - 2.3516
     - 2.4355
     - 152.8
     - 62.3
     - 18.8
   * - 3
     - 2.3053
     - 2.3843
     - 144.6
     - 58.2
     - 17.6
   * - 4
     - 2.2597
     - 2.3340
     - 136.9
     - 54.4
     - 16.5
   * - 5
     - 2.2172
     - 2.2873
     - 129.8
     - 51.0
     - 15.5
   * - 6
     - 2.1772
     - 2.2438
     - 123.6
     - 48.1
     - 14.5
   * - 7
     - 2.1402
     - 2.2033
     - 117.8
     - 45.3
     - 13.7

fast_hot
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - Lowest (GHz)
     - Highest (GHz)
     - Slope at 0.3 V (MHz/V)
     - Slope at 0.6 V (MHz/V)
     - Slope at 0.9 V (MHz/V)
   * - 0
     - 2.6433
     - 2.7552
     - 166.0
     - 122.1
     - 38.9
   * - 1
     - 2.5895
     - 2.6949
     - 156.6
     - 115.0
     - 36.4
   * - 2
     - 2.5377
     - 2.6371
     - 147.7
     - 108.4
     - 34.2
   * - 3
     - 2.4915
     - 2.5857
     - 140.2
     - 102.6
     - 32.1
   * - 4
     - 2.4453
     - 2.5346
     - 132.9
     - 97.2
     - 30.3
   * - 5
     - 2.4023
     - 2.4872
     - 126.3
     - 93.2
     - 28.6
   * - 6
     - 2.3619
     - 2.4426
     - 120.3
     - 87.7
     - 27.0
   * - 7
     - 2.3243
     - 2.4014
     - 114.9
     - 83.6
     - 25.6

The bands run from 2.2268 to 2.6497 GHz at typical, 2.1402 to 2.5535 GHz at slow_cold and 2.3243
to 2.7552 GHz at fast_hot. The 0 V and 1.2 V points agree within 0.1 MHz with the tuning bench's
band ends in the Results section of the Hutloc README. The steepest 0.05 V step lies between
0.25 and 0.3 V at slow_cold, 0.3 and 0.35 V at typical and 0.35 and 0.4 V at fast_hot. The slope
at 0.9 V is about a quarter of that at 0.3 V at fast_hot, a sixth at typical and an eighth at
slow_cold, so a loop set up for mid-range sees far less gain near the top of the tune range. At
0.6 V the slope is lowest at slow_cold and highest at fast_hot in every code. The smallest
settled amplitude of each corner is at code 7 and 0 V, 0.3622 V at typical, 0.3725 V at
slow_cold and 0.3481 V at fast_hot.

Direction
---------

At typical and slow_cold every curve rises over its 24 steps. The last step, 1.15 to 1.2 V, is
the smallest, 0.38 to 0.55 MHz at typical and 0.29 to 0.47 MHz at slow_cold.

At fast_hot codes 0 to 3 do not move one way. Frequency peaks at 1.15 V and falls in the last
step by 0.24, 0.16, 0.08 and 0.04 MHz for codes 0, 1, 2 and 3. Codes 4 to 7 still rise in that
step, by 0.01, 0.04, 0.08 and 0.10 MHz. The 0.01 MHz of code 4 is the record's resolution (six
significant figures), so its direction there is not resolved. At fast_hot the amplitude of every
code is also largest at 1.15 V (tied with 1.1 V in codes 0 to 2) and smaller at 1.2 V. The
design failure notes (section Tuning reversed at the bottom of the tune range) place the
varactor's capacitance minimum near a gate-to-well voltage of 0 V at fast_hot, which vtune
reaches at 1.2 V. This record does not test that cause.

The fall is not an effect of the short runs. Kicked runs of code 0 at fast_hot lasting 40 ns,
outside ``make curves`` and on the same netlists, gave 2.75464, 2.75521 and 2.75496 GHz at 1.1,
1.15 and 1.2 V over their last 15 ns, a fall of 0.25 MHz in the last step. The sign-off
one-way rows step 0.1 V and compare 1.1 V with 1.2 V, where code 0 still rises by 0.33 MHz, so
they do not see the peak.

Failures
--------

None of the 24 simulations failed, and every point oscillated. The only departure from one-way
tuning is the fall above 1.15 V at fast_hot described above.
