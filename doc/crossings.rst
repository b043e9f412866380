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
buffer and headroom benches and their rows from the sign-off configuration. Each bench ran once
at each crossing with fixed seeds and no mismatch sample. The netlists are the schematic of
commit c4b3fff (tail of 108 um, 2.7 mA), in which every device that carries tank current is in
the kit's RF mode, one instance a drawn finger. Nothing was extracted. The figures come from
``make crossings``, run on Fri 25 Dec 2026 between 09:18 and 09:39 UTC.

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
because two runs of one bench share a run folder. The figures below came from three such
slices, which took 21 minutes (tuning), 18 minutes (startup) and 8 minutes (buffer and
headroom) of wall time side by side.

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
     - 2.32695
     - 2.77753
     - 48.04
     - 0.3931
     - 38.47
     - 504.2
     - 79.23
     - 1.436
     - none
   * - ff_hot_cap_wcs
     - 2.12476
     - 2.55479
     - 39.59
     - 0.2679
     - 52.27
     - 730.3
     - 335.7
     - 1.551
     - none
   * - ff_hot_low_supply
     - 2.31561
     - 2.76188
     - 48.19
     - 0.3092
     - 48.07
     - 609.2
     - 116.1
     - 1.407
     - none
   * - tt_cap_wcs
     - 2.13013
     - 2.56062
     - 39.38
     - 0.3199
     - 46.25
     - 745.4
     - 205.4
     - 1.442
     - none
   * - tt_cap_bcs
     - 2.32229
     - 2.77281
     - 48.03
     - 0.3648
     - 40.35
     - 608.4
     - 206.0
     - 1.459
     - none
   * - ss_cold_cap_typ
     - 2.22439
     - 2.66442
     - 43.57
     - 0.3766
     - 40.65
     - 574.4
     - 78.9
     - 1.431
     - none
   * - ff_hot_cap_typ
     - 2.21426
     - 2.65360
     - 43.73
     - 0.3006
     - 50.09
     - 699.7
     - 336.1
     - 1.559
     - none

All 28 simulations ran and every row and margin was met. The band margins hold by 13 MHz at
ss_cold_cap_bcs and by 15 MHz at ff_hot_cap_wcs. Of the rows, tuning_low and tuning_high come
closest, 33 MHz and 35 MHz inside their limits at those two crossings, and device_voltage is
41 mV under its limit at ff_hot_cap_typ. The smallest overlap is between codes 3 and 4 at
every crossing.

The tuning bench reads a lower amplitude than the other benches at the same band end (0.2679 V
against 0.3085 V at ff_hot_cap_wcs, code 7 at 0 V), although the two waveforms are the same
and both reach 0.314 V. Its runs last 20 ns, so the last 15 ns over which the amplitude is
taken begin while the oscillation is still growing. The frequency reads a little low there for
the same reason: two hand-run kicked runs of the same point, outside signoff, gave 2.12511 GHz
over the last 15 ns of 20 ns and 2.12686 GHz over the last 15 ns of 40 ns, 1.8 MHz apart,
against the 15 MHz margin at this crossing.

Start-up from a 10 mV seed
--------------------------

``make seed10`` runs the startup bench at typical twice, first from a 10 mV seed
(configuration ``records/seed10.toml``, seed charges of 19 fC and 26.8 fC at the top and
bottom of the band) and then from the 1 mV seed of the sign-off configuration. It was run on
Fri 25 Dec 2026 at 09:26 UTC, on the same schematic as the crossings.

.. list-table::
   :header-rows: 1

   * - Seed
     - t90_ns at typical
   * - 10 mV
     - 43.44
   * - 1 mV
     - 43.49

The larger seed moves t90 by 0.05 ns. It reaches the large-signal amplitude about 5 ns sooner
at the bottom of the band, but both envelopes agree within 2 mV from 30 ns on, and the last
crossing of 90% falls on the slow rise that follows.
