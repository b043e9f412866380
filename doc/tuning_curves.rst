Tuning curves
=============

Hutloc covers its band with eight sub-bands. The bank code b2 to b0 adds fixed capacitance in
steps, and within each code the varactor pair tunes the tank as vtune runs from 0 to 1.2 V. With
vref at 1.34 V the varactors run on their accumulation side, so frequency rises with vtune. The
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
settled to, as in the one-way span benches. A point runs 9.2 ns (12.2 ns for the first), carried
on in the same run in 4 ns steps, up to 12 ns, while the peaks at the ends of its last 4 ns still
differ, and its frequency and differential peak amplitude are taken over the last 4 ns, refused
unless the two halves of that window agree.

You can repeat the run with ``make curves``. It runs the 24 simulations four at a time, one
ngspice thread each, then collects them into ``doc/records/tuning_curves.csv`` with columns
corner, code, tune_v, f_ghz and amplitude_v. Once every point is there, the collector writes the
file and prints each corner's band ends, slopes and direction. A missing run or point stops it
with a non-zero exit, and nothing is written.

The figures below come from one run of commit e2ffd70 (vref 1.34 V) on Sat 26 Dec 2026 between
05:02 and 05:42 UTC, stamped by the collector. All 24 simulations ran and all 600 points settled.
The machine was shared with a `make signoff` run and the corner crossings, so the wall time says
little.

Results
-------

Slopes are central differences of the 0.05 V points, (f(v + 0.05 V) - f(v - 0.05 V)) / 0.1 V.
The slope spread is the largest over the smallest of these slopes at the points from 0.2 to
1.0 V; a PLL that uses that range sees its loop gain change by as much.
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
     - Slope spread, 0.2 to 1.0 V
   * - 0
     - 2.5358
     - 2.6469
     - 125.2
     - 157.9
     - 48.8
     - 5.43
   * - 1
     - 2.4823
     - 2.5864
     - 117.4
     - 148.2
     - 45.4
     - 5.47
   * - 2
     - 2.4311
     - 2.5288
     - 110.2
     - 139.5
     - 42.3
     - 5.52
   * - 3
     - 2.3853
     - 2.4775
     - 104.0
     - 131.9
     - 39.6
     - 5.57
   * - 4
     - 2.3399
     - 2.4269
     - 98.2
     - 124.8
     - 37.2
     - 5.60
   * - 5
     - 2.2976
     - 2.3799
     - 92.9
     - 118.2
     - 35.0
     - 5.65
   * - 6
     - 2.2578
     - 2.3359
     - 88.3
     - 112.3
     - 33.1
     - 5.70
   * - 7
     - 2.2210
     - 2.2952
     - 83.9
     - 107.0
     - 31.3
     - 5.74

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
     - Slope spread, 0.2 to 1.0 V
   * - 0
     - 2.4564
     - 2.5596
     - 143.4
     - 129.0
     - 35.5
     - 7.08
   * - 1
     - 2.4028
     - 2.4992
     - 134.7
     - 120.9
     - 32.9
     - 7.18
   * - 2
     - 2.3516
     - 2.4419
     - 125.6
     - 113.5
     - 30.6
     - 7.24
   * - 3
     - 2.3057
     - 2.3907
     - 118.3
     - 106.7
     - 28.6
     - 7.32
   * - 4
     - 2.2605
     - 2.3405
     - 110.9
     - 100.2
     - 26.7
     - 7.41
   * - 5
     - 2.2184
     - 2.2939
     - 105.0
     - 95.0
     - 25.1
     - 7.50
   * - 6
     - 2.1789
     - 2.2504
     - 99.1
     - 90.3
     - 23.7
     - 7.67
   * - 7
     - 2.1422
     - 2.2101
     - 94.0
     - 85.5
     - 22.3
     - 7.55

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
     - Slope spread, 0.2 to 1.0 V
   * - 0
     - 2.6275
     - 2.7483
     - 116.4
     - 181.6
     - 65.3
     - 4.30
   * - 1
     - 2.5743
     - 2.6879
     - 109.4
     - 171.0
     - 60.9
     - 4.32
   * - 2
     - 2.5231
     - 2.6300
     - 103.1
     - 161.2
     - 57.0
     - 4.36
   * - 3
     - 2.4775
     - 2.5787
     - 97.6
     - 152.8
     - 53.7
     - 4.39
   * - 4
     - 2.4320
     - 2.5276
     - 92.3
     - 144.9
     - 50.6
     - 4.43
   * - 5
     - 2.3895
     - 2.4801
     - 87.5
     - 137.6
     - 47.7
     - 4.45
   * - 6
     - 2.3496
     - 2.4358
     - 83.2
     - 131.1
     - 45.1
     - 4.48
   * - 7
     - 2.3125
     - 2.3946
     - 79.4
     - 125.1
     - 42.8
     - 4.49

The bands run from 2.2210 to 2.6469 GHz at typical, 2.1422 to 2.5596 GHz at slow_cold and
2.3126 to 2.7484 GHz at fast_hot. The smallest settled amplitude of each corner is at code 7
and 0 V, 0.2891 V at typical, 0.3492 V at slow_cold and 0.2059 V at fast_hot. With vref at 1.34 V
the slope peaks at a higher tune voltage than with vref at 1.2 V (near 0.6 V at fast_hot) and the slope spread is 5.5 to 5.7
at typical, 7.1 to 7.7 at slow_cold and 4.3 to 4.5 at fast_hot, against 8.7 to 9.2 at typical
with vref at 1.2 V. The aim of at most 5 is met at fast_hot only.

Direction
---------

Every curve rises over its 24 steps at every corner. The smallest step of any code is 0.43 MHz
(slow_cold), 0.60 MHz at typical and 0.78 MHz at fast_hot. The varactor window keeps the gates
33 mV above their capacitance minimum over the whole swing at fast_hot and tune 1.2 V (``make
varactor-window``), so the curves cannot turn back at the top of the range.

Failures
--------

None of the 24 simulations failed, and every point settled and oscillated.
