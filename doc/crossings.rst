Corner crossings
================

The corners of the specification pair slow transistors with worst-case passives and fast
transistors with best-case passives. The specification's ranges (1.08 to 1.32 V, -40 to 85 C
and the kit's process and passive corners) also allow the other pairings, so before the corners
count as closed the shortest bench of each block is run once at these crossings, outside CI.

What was run
------------

The configuration ``records/crossings.toml`` is of kind models and holds the seven crossings
below in place of the specification's corners. It repeats the cells, the tuning, startup,
buffer and headroom benches and their rows from the sign-off configuration, with the drawn core
extracted as in sign-off (capacitance only) and the tank halves, bias block and buffer as
schematic. Each bench ran once at each crossing with fixed seeds and no mismatch sample. The
netlists are those of commit 4bbc823, in which every device that carries tank current is in the
kit's RF mode, one instance a drawn finger. The figures come from ``make crossings``, run on
Fri 25 Dec 2026 between 11:46 and 12:09 UTC.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap and hbt
   * - ss_cold_cap_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_cap_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ff_hot_low_supply
     - ff
     - 1.08
     - 85
     - bcs
   * - tt_cap_wcs
     - tt
     - 1.20
     - 27
     - wcs
   * - tt_cap_bcs
     - tt
     - 1.20
     - 27
     - bcs
   * - ss_cold_cap_typ
     - ss
     - 1.08
     - -40
     - typ
   * - ff_hot_cap_typ
     - ff
     - 1.32
     - 85
     - typ

You can repeat the run with ``make crossings``. It runs the 28 simulations one after another,
writes each one's output to ``build/crossings/BENCH.CROSSING.log`` with its run folder beside
it, and ends non-zero if any simulation failed once all of them have run. Split the runs by
bench if you run them in parallel, for example ``make crossings CROSSINGS_BENCHES=tuning``,
because two runs of one bench share a run folder. The figures below came from four such
slices, one a bench, which took 23 minutes of wall time side by side.

Results
-------

Each line was judged on the specification's rows for these figures (tuning_low, tuning_high,
tuning_overlap, startup, buffer_swing, tail_headroom and device_voltage). The design also keeps
its own band margins at two crossings: the bottom of the band at or below 2.34 GHz at
ss_cold_cap_bcs and the top at or above 2.54 GHz at ff_hot_cap_wcs. amplitude_min_v is the
smallest differential peak of the tuning bench's sixteen band-end runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_low_ghz
     - f_high_ghz
     - overlap_min_pct
     - amplitude_min_v
     - t90_ns
     - swing_min_mvpp
     - tail_margin_mv
     - vmax_v
     - Failed
   * - ss_cold_cap_bcs
     - 2.3349
     - 2.7673
     - 48.05
     - 0.4103
     - 39.48
     - 511.6
     - 80.16
     - 1.448
     - none
   * - ff_hot_cap_wcs
     - 2.1309
     - 2.5442
     - 38.78
     - 0.2886
     - 52.01
     - 760.4
     - 336.3
     - 1.557
     - none
   * - ff_hot_low_supply
     - 2.3238
     - 2.7524
     - 48.17
     - 0.3300
     - 47.62
     - 632.3
     - 116.7
     - 1.418
     - none
   * - tt_cap_wcs
     - 2.1360
     - 2.5498
     - 38.69
     - 0.3367
     - 46.60
     - 764.9
     - 206.0
     - 1.448
     - none
   * - tt_cap_bcs
     - 2.3302
     - 2.7625
     - 48.19
     - 0.3831
     - 40.73
     - 623.1
     - 206.8
     - 1.467
     - none
   * - ss_cold_cap_typ
     - 2.2312
     - 2.6538
     - 43.16
     - 0.3924
     - 41.78
     - 583.5
     - 79.69
     - 1.441
     - none
   * - ff_hot_cap_typ
     - 2.2214
     - 2.6432
     - 43.23
     - 0.3215
     - 49.66
     - 725.9
     - 336.7
     - 1.566
     - none

All 28 simulations ran and every row and margin was met. The band margins hold by 5.1 MHz at
ss_cold_cap_bcs and by 4.2 MHz at ff_hot_cap_wcs, after the fixed capacitor was trimmed for
them on the extracted core (see the design failure notes). Of the rows, tuning_low and
tuning_high come closest, 25.1 MHz and 24.2 MHz inside their limits at those two crossings,
and device_voltage is 34 mV under its limit at ff_hot_cap_typ.

The tuning bench reads a lower amplitude than the other benches at the same band end (0.2886 V
against 0.3274 V at ff_hot_cap_wcs, code 7 at 0 V). Its runs last 20 ns, so the last 15 ns over
which the amplitude is taken begin while the oscillation is still growing. The frequency reads
a little low there for the same reason. Two kicked runs of the same point on the schematic of
commit c4b3fff, outside signoff, gave 2.12511 GHz over the last 15 ns of 20 ns and 2.12686 GHz
over the last 15 ns of 40 ns, 1.8 MHz apart.

Start-up from a 10 mV seed
--------------------------

``make seed10`` runs the startup bench at typical twice, first from a 10 mV seed
(configuration ``records/seed10.toml``, seed charges of 19 fC and 26.8 fC at the top and
bottom of the band) and then from the 1 mV seed of the sign-off configuration. It was run on
Fri 25 Dec 2026 at 12:10 UTC, on the same netlists as the crossings.

.. list-table::
   :header-rows: 1

   * - Seed
     - t90_ns at typical
   * - 10 mV
     - 43.72
   * - 1 mV
     - 43.69

The larger seed moves t90 by 0.03 ns. The envelopes themselves were not compared in this run.
