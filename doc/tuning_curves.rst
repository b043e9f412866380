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
as schematic. Each of the 25 points of a curve is a short transient from its own operating point
with a differential kick at 0.2 ns, sized to land near the amplitude that the previous point
settled to, as in the one-way span benches. A point runs 9.2 ns (12.2 ns for the first), or 12 ns
more when its amplitude still creeps, and its frequency and differential peak amplitude are taken
over the last 4 ns, refused unless the two halves of that window agree.

You can repeat the run with ``make curves``. It runs the 24 simulations four at a time, one
ngspice thread each, then collects them into ``doc/records/tuning_curves.csv`` with columns
corner, code, tune_v, f_ghz and amplitude_v. Once every point is there, the collector writes the
file and prints each corner's band ends, slopes and direction. A missing run or point stops it
with a non-zero exit, and nothing is written.

The figures below come from one run on Sat 26 Dec 2026 between 00:25 and 01:58 UTC, on the
netlists of commit 191d3f2 (tail of 2.64 mA, coil at each corner's temperature) with the curve
deck of commit 789ac8e, stamped by the collector with the commit current at collection, 513552f,
whose files the runs read. All 24 simulations ran and all 600 points settled. The machine was
shared with a clean-clone CI run and other simulations, so the wall time says little.

Results
-------

Slopes are central differences of the 0.05 V points, (f(v + 0.05 V) - f(v - 0.05 V)) / 0.1 V.
The lowest frequency of every code is at 0 V and the highest at 1.2 V.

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
     - 2.5440
     - 2.6488
     - 174.9
     - 97.6
     - 28.8
   * - 1
     - 2.4900
     - 2.5882
     - 163.3
     - 91.1
     - 26.9
   * - 2
     - 2.4383
     - 2.5305
     - 154.1
     - 85.0
     - 25.2
   * - 3
     - 2.3921
     - 2.4791
     - 145.8
     - 80.1
     - 23.5
   * - 4
     - 2.3463
     - 2.4283
     - 137.6
     - 75.3
     - 22.1
   * - 5
     - 2.3037
     - 2.3813
     - 130.5
     - 71.1
     - 20.8
   * - 6
     - 2.2637
     - 2.3372
     - 123.9
     - 67.2
     - 19.7
   * - 7
     - 2.2265
     - 2.2965
     - 117.7
     - 63.7
     - 18.6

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
     - 2.4648
     - 2.5611
     - 175.7
     - 72.5
     - 21.7
   * - 1
     - 2.4106
     - 2.5006
     - 165.0
     - 66.5
     - 19.6
   * - 2
     - 2.3589
     - 2.4432
     - 155.3
     - 62.0
     - 18.7
   * - 3
     - 2.3127
     - 2.3919
     - 146.9
     - 57.8
     - 17.5
   * - 4
     - 2.2670
     - 2.3416
     - 138.1
     - 54.1
     - 16.4
   * - 5
     - 2.2245
     - 2.2950
     - 131.6
     - 50.8
     - 15.4
   * - 6
     - 2.1848
     - 2.2514
     - 125.0
     - 47.7
     - 14.6
   * - 7
     - 2.1478
     - 2.2111
     - 119.0
     - 45.2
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
     - 2.6358
     - 2.7503
     - 168.8
     - 126.0
     - 38.0
   * - 1
     - 2.5821
     - 2.6897
     - 158.7
     - 117.9
     - 35.4
   * - 2
     - 2.5305
     - 2.6318
     - 149.5
     - 110.8
     - 33.2
   * - 3
     - 2.4845
     - 2.5803
     - 141.2
     - 104.7
     - 31.3
   * - 4
     - 2.4385
     - 2.5292
     - 134.3
     - 98.6
     - 29.4
   * - 5
     - 2.3958
     - 2.4817
     - 127.0
     - 93.5
     - 27.7
   * - 6
     - 2.3556
     - 2.4372
     - 120.8
     - 88.8
     - 26.3
   * - 7
     - 2.3182
     - 2.3960
     - 115.1
     - 84.5
     - 25.0

The bands run from 2.2265 to 2.6488 GHz at typical, 2.1478 to 2.5611 GHz at slow_cold and
2.3182 to 2.7503 GHz at fast_hot. The smallest settled amplitude of each corner is at code 7
and 0 V, 0.2952 V at typical, 0.3552 V at slow_cold and 0.2146 V at fast_hot.

Direction
---------

Every curve rises over its 24 steps at every corner. The smallest step of any code is 0.29 MHz
(code 7 at slow_cold), and at fast_hot 0.34 to 0.39 MHz. The reversal of codes 0 to 3 above
1.15 V at fast_hot that the earlier record showed (up to 0.24 MHz with the 3.15 mA tail and the
coil at 27 C) is gone: the smaller swing of the 2.64 mA tail and the hot coil keeps the varactor
gates further from their capacitance minimum at 1.2 V. No change was made to the varactor for it,
so the margin to that minimum has not been measured.

Failures
--------

None of the 24 simulations failed, and every point settled and oscillated.
