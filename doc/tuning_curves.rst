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
the drawn core, bias block and buffer extracted (capacitance only) and the tank halves as their
generated model. Each of the 25 points of a curve is a short transient from its own operating point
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

The figures below come from one run on commit 91f9ffb (vref 1.34 V, the drawn core, bias block and
buffer extracted) on Sat 26 Dec 2026 between 09:39 and 09:57 UTC, stamped by the collector. All 24
simulations ran and all 600 points settled. No other simulation ran on the machine meanwhile.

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
     - 2.5385
     - 2.6500
     - 125.5
     - 158.3
     - 48.9
     - 5.43
   * - 1
     - 2.4849
     - 2.5893
     - 117.8
     - 148.6
     - 45.5
     - 5.48
   * - 2
     - 2.4335
     - 2.5315
     - 110.5
     - 139.8
     - 42.5
     - 5.54
   * - 3
     - 2.3876
     - 2.4801
     - 104.4
     - 132.2
     - 39.8
     - 5.57
   * - 4
     - 2.3420
     - 2.4293
     - 98.3
     - 125.0
     - 37.3
     - 5.62
   * - 5
     - 2.2996
     - 2.3821
     - 93.1
     - 118.5
     - 35.2
     - 5.66
   * - 6
     - 2.2598
     - 2.3381
     - 88.4
     - 112.6
     - 33.1
     - 5.69
   * - 7
     - 2.2228
     - 2.2973
     - 84.1
     - 107.3
     - 31.4
     - 5.73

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
     - 2.4588
     - 2.5622
     - 143.7
     - 129.4
     - 35.6
     - 6.99
   * - 1
     - 2.4050
     - 2.5016
     - 134.7
     - 121.2
     - 33.0
     - 7.17
   * - 2
     - 2.3537
     - 2.4442
     - 125.5
     - 113.5
     - 30.7
     - 7.25
   * - 3
     - 2.3077
     - 2.3929
     - 118.1
     - 107.0
     - 28.7
     - 7.30
   * - 4
     - 2.2623
     - 2.3425
     - 111.1
     - 100.5
     - 26.6
     - 7.31
   * - 5
     - 2.2201
     - 2.2959
     - 104.9
     - 95.2
     - 25.2
     - 7.45
   * - 6
     - 2.1806
     - 2.2523
     - 99.6
     - 89.9
     - 23.7
     - 7.51
   * - 7
     - 2.1438
     - 2.2119
     - 94.6
     - 85.7
     - 22.4
     - 7.58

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
     - 2.6307
     - 2.7519
     - 116.7
     - 182.1
     - 65.5
     - 4.29
   * - 1
     - 2.5773
     - 2.6912
     - 109.8
     - 171.5
     - 61.1
     - 4.33
   * - 2
     - 2.5259
     - 2.6331
     - 103.3
     - 161.8
     - 57.2
     - 4.35
   * - 3
     - 2.4802
     - 2.5816
     - 97.9
     - 153.3
     - 53.9
     - 4.39
   * - 4
     - 2.4345
     - 2.5303
     - 92.6
     - 145.3
     - 50.6
     - 4.42
   * - 5
     - 2.3919
     - 2.4827
     - 87.8
     - 138.0
     - 47.8
     - 4.45
   * - 6
     - 2.3519
     - 2.4382
     - 83.5
     - 131.4
     - 45.3
     - 4.49
   * - 7
     - 2.3147
     - 2.3970
     - 79.6
     - 125.4
     - 42.9
     - 4.51

The bands run from 2.2228 to 2.6500 GHz at typical, 2.1438 to 2.5622 GHz at slow_cold and
2.3147 to 2.7519 GHz at fast_hot. The smallest settled amplitude of each corner is at code 7
and 0 V, 0.2894 V at typical, 0.3493 V at slow_cold and 0.2062 V at fast_hot. With vref at 1.34 V
the slope peaks at a higher tune voltage than with vref at 1.2 V (near 0.6 V at fast_hot), and the
slope spread is 5.4 to 5.7 at typical, 7.0 to 7.6 at slow_cold and 4.3 to 4.5 at fast_hot, against
8.7 to 9.2 at typical with vref at 1.2 V. The aim of at most 5 is met at fast_hot only.

Direction
---------

Every curve rises over its 24 steps at every corner. The smallest step of any code is 0.46 MHz
(slow_cold), 0.60 MHz at typical and 0.79 MHz at fast_hot. The varactor window keeps the gates
33 mV above their capacitance minimum over the whole swing at fast_hot and tune 1.2 V (``make
varactor-window``), so the curves cannot turn back at the top of the range.

Failures
--------

None of the 24 simulations failed, and every point settled and oscillated.
