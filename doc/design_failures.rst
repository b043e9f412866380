Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from the schematic unless a
note says otherwise.

Core amplitude below the 0.3 V floor
------------------------------------

The stand-in core that first ran the benches used a pair of 20 um by 0.13 um devices and
oscillated at only 0.29 V differential peak, under the 0.3 V floor below which the start-up measure refuses a run. The
pair gave about 9 mS at 1.5 mA, so the small-signal loop gain gm R_diff / 2 was near 1 and the
pair never switched the tail current fully. At this length gm/I of sg13_lv_nmos tops out near
12 /V however wide the device is (a DC sweep at 1.5 mA gave 12.4 mS at 40 um and 17.7 mS at
120 um), so the plan's 23 mS cannot be reached. The pair is now 80 um wide, which gives about
16 mS and a loop gain near 1.8, and the osc bench at typical settles at 0.88 Vpp differential.

Tuning reversed at the bottom of the tune range
-----------------------------------------------

With vref at 0 V the varactors ran from depletion into inversion as vtune rose. Codes 4 to 7
at typical then rose by 0.1 MHz between 0 and 0.1 V before falling, so the one-way span was
1.1 V. A C-V sweep of one varactor finger group at 2.4 GHz puts its capacitance minimum at a
gate-to-well voltage of -0.1 V at typical, -0.25 V at slow_cold and 0 V at fast_hot. On the
inversion side the gate would need a negative vref to stay monotonic, which the pin's range
does not allow. vref is now 1.2 V, so the gate-to-well voltage runs from 1.2 V down to 0 V and
the varactor moves from accumulation into depletion without ever reaching the minimum. The
tuning bench at typical then falls monotonically over the full 1.2 V in every code, and
frequency rises with vtune.

Tank inductance drifts over the ladder's band
---------------------------------------------

The R-L ladder matches R(f) within 1.6% from 1 to 8 GHz, but its inductance drifts by up to 7.95%
over the same span. A passive ladder whose resistance rises with frequency must shed
inductance as it does, so the two cannot both hold over three octaves. The fit holds L within
0.8% over 2.2 to 2.7 GHz, where the oscillator runs. The known-answer test for the full band is
kept as a listed miss.

Bench output files were not numbered
------------------------------------

The first decks wrote `startup_code$end.txt`, which ngspice does not expand inside a word, so
both band ends wrote one file. The decks now use the `{$end}` form.

Committed tank netlist did not match a fresh build
--------------------------------------------------

The first full sign-off run failed its rebuilt check. The committed tank half differed from a
fresh `make tank` in the fifth significant digit of every ladder element, because it had been
written by an earlier state of the generator. The netlist was regenerated with `make tank`,
and requirements.txt pins numpy at 2.4.6 so that the least-squares fit rebuilds to the same
digits.

Device-voltage goal saw no figure
---------------------------------

The goal on headroom.vmax_v ended in an error, because the sign-off command records only the
figures of specification rows. vmax_v now has a project row of its own, device_voltage, and the
goal bounds spec.device_voltage at 1.6 V.
