Corner crossings
================

The corners of the specification pair slow transistors with worst-case passives and fast
transistors with best-case passives. The specification's ranges (1.08 to 1.32 V, -40 to 85 C
and the kit's process and passive corners) also allow the other pairings, so before the corners
count as closed the shortest bench of each block is run once at these crossings, outside CI.

What was run
------------

The configuration ``records/crossings.toml`` is of kind models and holds the eight crossings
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
   * - ss_cold_high_supply
     - ss
     - 1.32
     - -40
     - wcs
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

You can repeat the run with ``make crossings``. For each bench it runs the eight crossings four
at a time into ``build/crossings/BENCH/`` with its log beside it, and ends non-zero if any run
failed once every bench has run. The figures below come from ``make crossings`` on Sat 26 Dec
2026 between 00:08 and 00:50 UTC, on the netlists of commit 191d3f2 (tail of 2.64 mA, the coil
at each crossing's temperature) with the tuning deck of commit 193fb78. That deck refused the
tuning point of code 4 at 1.2 V at ff_hot_cap_typ as unsettled, so the tuning figures of
ff_hot_cap_typ come from ``signoff sim records/crossings.toml tuning --corner ff_hot_cap_typ``
with the deck of commit 789ac8e, which reruns such a point for longer.

Results
-------

Each line was judged on the specification's rows for these figures (tuning_low, tuning_high,
tuning_overlap, startup, buffer_swing, tail_headroom and device_voltage). The design also keeps
its own band margins at two crossings: the bottom of the band at or below 2.34 GHz at
ss_cold_cap_bcs and the top at or above 2.54 GHz at ff_hot_cap_wcs. amplitude_min_v is the
smallest differential peak of the tuning bench's sixteen band-end points.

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
     - 2.3424
     - 2.7749
     - 48.36
     - 0.3854
     - 40.4
     - 591.3
     - 94.83
     - 1.436
     - none
   * - ff_hot_cap_wcs
     - 2.1261
     - 2.5391
     - 39.80
     - 0.1616
     - no start
     - 349.2
     - 362.0
     - 1.482
     - startup, buffer_swing
   * - ff_hot_low_supply
     - 2.3177
     - 2.7477
     - 49.29
     - 0.1968
     - 91.06
     - 427.2
     - 141.6
     - 1.351
     - none
   * - ss_cold_high_supply
     - 2.1483
     - 2.5632
     - 38.29
     - 0.3785
     - 40.98
     - 795.8
     - 314.0
     - 1.578
     - none
   * - tt_cap_wcs
     - 2.1362
     - 2.5490
     - 39.14
     - 0.2794
     - 51.29
     - 737.8
     - 227.0
     - 1.402
     - none
   * - tt_cap_bcs
     - 2.3296
     - 2.7616
     - 48.68
     - 0.3112
     - 44.06
     - 636.4
     - 228.0
     - 1.419
     - none
   * - ss_cold_cap_typ
     - 2.2386
     - 2.6615
     - 43.48
     - 0.3699
     - 42.83
     - 670.1
     - 94.33
     - 1.429
     - none
   * - ff_hot_cap_typ
     - 2.2158
     - 2.6382
     - 44.39
     - 0.1889
     - 104.5
     - 434.9
     - 362.1
     - 1.490
     - none

At ff_hot_cap_wcs the band bottom (code 7 at 0 V) does not start from the 1 mV seed: its
envelope is 9.35 mV at the end of the 120 ns run, and its kicked runs hold only 0.116 V peak, so
the buffer gives 349.2 mVpp. There the pair's transconductance only just covers the loss of the
hot tank at its largest capacitance. With the 3.15 mA tail of the 4 um diode the same crossing
started in 63.6 ns at 0.258 V, and with a 4.6 um diode it still ended at 88% of its settled
amplitude after 120 ns, while the device limit at ss_cold_high_supply allows at most the current
of the 4.7 um diode (see the design failure notes). Both misses are listed in
``signoff/pending``. Every other crossing met every row. The band margins hold at 2.3424 GHz
(2.34 GHz wanted) at ss_cold_cap_bcs, 2.4 MHz short, and at 2.5391 GHz (2.54 GHz wanted) at
ff_hot_cap_wcs, 0.9 MHz short, both inside the rows' limits by more than 17 MHz. device_voltage
is highest at ss_cold_high_supply, 22 mV under its limit.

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
