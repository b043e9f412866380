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
failed once every bench has run. The figures below come from ``make crossings`` on commit e2ffd70
(vref 1.34 V) on Sat 26 Dec 2026 between 05:13 and 05:45 UTC, beside a `make signoff` run and the
tuning-curve record. In that run the start-up runs still ended at 120 ns, and the band bottom at
ff_hot_cap_wcs and ff_hot_cap_typ had not settled by then. The start-up deck now runs up to the
row's 200 ns where a start is slow, and the t90 figures of those two crossings come from
``signoff sim records/crossings.toml startup --corner ff_hot_cap_typ,ff_hot_cap_wcs`` with it.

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
     - 2.3358
     - 2.7731
     - 52.20
     - 0.3781
     - 40.51
     - 586.4
     - 94.69
     - 1.575
     - none
   * - ff_hot_cap_wcs
     - 2.1212
     - 2.5374
     - 43.52
     - 0.1507
     - 172.4
     - 313.7
     - 362.0
     - 1.486
     - buffer_swing
   * - ff_hot_low_supply
     - 2.3120
     - 2.7457
     - 52.34
     - 0.1875
     - 102.4
     - 402.9
     - 141.5
     - 1.490
     - none
   * - ss_cold_high_supply
     - 2.1427
     - 2.5617
     - 43.04
     - 0.3718
     - 41.13
     - 789.0
     - 313.9
     - 1.577
     - none
   * - tt_cap_wcs
     - 2.1311
     - 2.5473
     - 43.19
     - 0.2737
     - 56.12
     - 724.2
     - 226.9
     - 1.522
     - none
   * - tt_cap_bcs
     - 2.3235
     - 2.7595
     - 51.98
     - 0.3047
     - 44.94
     - 627.1
     - 227.8
     - 1.532
     - none
   * - ss_cold_cap_typ
     - 2.2326
     - 2.6598
     - 47.75
     - 0.3630
     - 42.97
     - 664.2
     - 94.23
     - 1.569
     - none
   * - ff_hot_cap_typ
     - 2.2105
     - 2.6364
     - 47.82
     - 0.1789
     - 121.2
     - 403.4
     - 362.1
     - 1.491
     - none

At ff_hot_cap_wcs the band bottom (code 7 at 0 V) starts from the 1 mV seed only after 172.4 ns,
and its kicked runs hold only 0.104 V peak, so the buffer gives 313.7 mVpp. There the pair's
transconductance only just covers the loss of the hot tank at its largest capacitance, and vref
at 1.34 V, which the varactor window needs, deepens the varactors' accumulation at 0 V and adds
their loss: with vref at 1.2 V the same crossing gave 349.2 mVpp and did not start within 120 ns.
The buffer miss is listed in ``signoff/pending``. The same weak point sets the other hot
crossings' margins: the buffer gives 402.9 mVpp at ff_hot_low_supply and 403.4 mVpp at
ff_hot_cap_typ, where ff_hot_cap_typ also starts only after 121.2 ns. The design failure notes
give the floor and the attempts on the pair's transconductance that would lift all three. Every
other crossing met every row. The design's own band margins hold at 2.3358 GHz (2.34 GHz
wanted) at ss_cold_cap_bcs and miss at 2.5374 GHz (2.54 GHz wanted) at ff_hot_cap_wcs, 2.6 MHz
short, inside the rows' limits by 24 and 17 MHz. device_voltage is highest at
ss_cold_high_supply, 23 mV under its limit.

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

On commit e2ffd70 (vref 1.34 V) ``make seed10`` was run again on Sat 26 Dec 2026 at 05:47 UTC,
and the 10 mV run was refused: post.py takes a seeded run as dead below 30 times the seed it
delivered, 303 mV for 10.1 mV, and the band bottom settles at 0.289 V at typical. The floor was
set for the 1 mV seed of the rows, so this record has no figure on the present netlists; it is
listed in ``signoff/pending``.
