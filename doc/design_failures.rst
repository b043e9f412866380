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

The R-L ladder matches R(f) within 1.53% from 1 to 8 GHz, but its inductance drifts by up to
7.62% over the same span. A passive ladder whose resistance rises with frequency must shed
inductance as it does, so the two cannot both hold over three octaves. The fit holds L within
0.68% over 2.2 to 2.7 GHz, where the oscillator runs. The known-answer test for the full band is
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
and requirements.txt pinned numpy at 2.4.6. That did not hold on another machine (see the note
on the tank's rebuild below).

Device-voltage goal saw no figure
---------------------------------

The goal on headroom.vmax_v ended in an error, because the sign-off command records only the
figures of specification rows. vmax_v now has a project row of its own, device_voltage, and the
goal bounds spec.device_voltage at 1.6 V.

Bank pull devices in RF mode stopped the transient
--------------------------------------------------

With the bank's pull devices written in the kit's RF mode, because they share b0 to b2 with
the RF switches, the first whole-circuit run at typical stopped at 10 fs with "timestep too
small" at node b1. It stopped the same way with method=gear and reltol=1e-4. Each switch gate is
now fed from its bit through its own rppd of about 10 kohm (g0 to g2). The pull devices stay on
b0 to b2 as plain devices, which the extraction will keep, and the switch gate floats at RF,
which lowers the on-state loss.

Varactor Q on the RF model
--------------------------

On the RF model, written one instance a finger, the first cut's varactor (0.5 um long) had a Q
of 3.8 at its high-capacitance end in an AC run at 2.44 GHz at typical, 734 fF for 100 um. Its
well resistance sets the Q, and that falls with length: at 0.25 um the Q was 10.5 but the
capacitance ratio fell from 2.6 to 2.0. Wide fingers add gate resistance (10.5, 9.1, 8.3 and 4.7
for 4, 8, 10 and 20 um fingers at 0.25 um). The varactor is now 12 fingers of 14 um by 0.35 um
a side. With its 40 um coupling cmim the branch gives 588 fF at Q 6.1 at tune 0 and 297 fF at
Q 18.8 at 1.2 V (AC run of the branch, typical).

Sub-bands lost their overlap on the short varactor
--------------------------------------------------

The first band on the RF view used 8 fingers of 16 um by 0.25 um a side with a 37 um coupling
cmim. Its sub-bands were 38 to 58 MHz wide against steps of 41 to 59 MHz, so adjacent codes
left gaps of 7 to 11% at typical (16 sub-band ends, kicked runs, schematic). The varactor and
its coupling capacitor were enlarged to 168 um and 40 um, which gives sub-bands of 72 to 108 MHz
and overlaps of 43 to 45% at typical, and the fixed and bank capacitors were re-centred for the
crossings (ss at -40 C with cap bcs, ff at 85 C with cap wcs).

CPU time of the RF fingers
--------------------------

A whole-circuit nanosecond cost 0.26 s of CPU with plain devices and 1.35 s with 66 RF fingers
(pair 8, switches 28, varactors 30) under method=gear and reltol=1e-4, which the first RF runs
used. ngspice's default integration (trapezoidal, reltol 1e-3, 5 ps largest step) took 0.72 s
and moved the frequency at code 3, 0.6 V by 0.7 MHz against the tight settings. Gear at reltol
1e-3 and a 10 ps step moved it by 8.5 MHz, so it was not used. The switches now use 48 um
fingers (1, 2 and 4 for bits 0 to 2), the varactors 12 a side and the pair 4 a side. These 39 RF
fingers cost 0.40 to 0.69 s a nanosecond over the corners and crossings (kicked 25 ns runs at the band
ends, schematic).

Tank peak at the device limit at fast_hot
-----------------------------------------

The first full sign-off run on the RF view gave device_voltage 1.601 V at fast_hot, over the
1.6 V limit. At the top of the band (code 0, tune 1.2 V) the better varactor Q raised the
differential swing to 0.56 V peak, so the tank nodes reached 1.598 V above vss with vdd at
1.32 V, and the bank gates sat at -3 mV. The tail was cut from 30 to 27 times the reference
(108 um), so the core runs at 2.7 mA. A kicked run at fast_hot then gave 0.493 V peak at the
band top, about 1.57 V on the tank nodes (scratch run of the band ends, schematic).

Varactor side on the RF view
----------------------------

The specification names an inversion-mode varactor, so both sides were compared on the same
drawn varactor (12 fingers of 14 um by 0.35 um a side, RF mode, with its 40 um coupling cmim).
The inversion side runs with vref at 0 V, where frequency falls as vtune rises. The whole-circuit
runs were made with signoff sim on the schematic of the 3.0 mA tail (the commit before the tail
was cut to 2.7 mA), with the band ends of the harness set for each side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Accumulation, typical
     - Inversion, typical
     - Inversion, slow_cold
     - Inversion, fast_hot
   * - osc swing at code 3, 0.6 V (Vpp)
     - 1.023
     - 0.930
     - 0.944
     - 0.926
   * - Lowest and highest frequency (GHz)
     - 2.2213, 2.6608
     - 2.2132, 2.6608
     - 2.1278, 2.5656
     - 2.3093, 2.7636
   * - Smallest overlap (%)
     - 43.3
     - 49.9
     - 46.2
     - 53.0
   * - One-way span, every code (V)
     - 1.2
     - 1.1
     - 1.0
     - 1.1

The accumulation side gave 1.2 V of one-way span at every code and corner, 1.038 Vpp at
slow_cold and 1.010 Vpp at fast_hot in osc. On the inversion side the frequency rises again
from 1.1 to 1.2 V in every code and corner (40 to 80 kHz), because the capacitance peaks at a
tune voltage of 1.10 to 1.15 V, and at slow_cold it also rises from 0 to 0.1 V (0.4 to 0.6 MHz),
because the capacitance minimum lies at a gate-to-well voltage of -0.25 V. Keeping that side
one-way would need vref below vss. The inversion side also does 80% of its tuning between 0.2
and 0.6 V, at up to 334 MHz/V, and only a few MHz a step above 0.8 V. Its branch Q at the
high-capacitance end is 12.4 against 6.1, but its Q falls to 9.5 in the transition, where
code 3 at 0.6 V sits. The accumulation side is kept, with vref at 1.2 V, and no row was eased
for either side.

Band top fell on the first extraction
-------------------------------------

The first drawn core passed DRC and LVS, but on its extraction the tuning bench at typical
topped out at 2.5937 GHz against 2.6603 GHz on the schematic, while the bottom moved only from
2.2200 to 2.2347 GHz. Scaled by the schematic's corner spread, the top at slow_cold would have
fallen to about 2.50 GHz, under the 2.52 GHz limit. The loss sat in the bank's off state. Each
switch finger's source and drain strips were strapped from Metal1 to Metal3 over their 48 um,
and every finger had its sKp strip on the left, so the strips of two neighbouring fingers also
faced each other across the tank. The extraction gave 97 fF between s2p and s2n, 35 fF for bit
1, 17 fF for bit 0 and 9 to 14 fF between the bits, which the off switch puts in series with
each bank capacitor. Four changes were tried in turn (signoff sim on the extracted core, tuning
at typical unless named otherwise):

.. list-table::
   :header-rows: 1

   * - Attempt
     - s2p to s2n (fF)
     - Result
   * - Straps on Metal1 to Metal2
     - 64
     - top 2.6201 GHz
   * - Every other finger turned round, so that neighbouring strips lie on one side of the tank
     - 48
     - top 2.6403 GHz, bottom 2.2347 GHz. Every row met at the three corners, but at the
       crossings the bottom read 2.3430 GHz at ss_cold_cap_bcs and the top 2.5362 GHz at
       ff_hot_cap_wcs, 3 and 4 MHz past the design's own margins of 2.34 and 2.54 GHz
   * - Straps on Metal1 alone
     - 23
     - top 2.5570 GHz at ff_hot_cap_wcs, bottom still 2.3430 GHz at ss_cold_cap_bcs
   * - Fixed cmim trimmed from 42.03 to 42.3 um square, 34 fF a side
     - 23
     - bottom 2.3349 GHz at ss_cold_cap_bcs and top 2.5442 GHz at ff_hot_cap_wcs, inside both
       margins

The extraction is capacitance only, so it does not see the straps' resistance. Estimated from
Metal1's 0.11 ohm a square, a 0.6 um strip of 48 um fed at one end adds about 3 ohm to each
side of a finger, against about 20 ohm for the finger's channel (taking 1 kohm um), which
lowers the estimated Q of bit 2's branch from about 28 to 25 while the coil holds the tank's Q
near 8. No simulation covers this estimate.

Model drive files not found
---------------------------

The first run of the model bench stopped at code 0, because it looked for
``model_drive_tune0.6_amp0.1000.txt`` while ngspice had written ``..._amp0.1.txt``. ngspice
turns each word of a ``foreach`` list into a number and prints it back in its own format. The
bench now reads the tune voltage and amplitude from the names of the files that the run wrote
and refuses a run that lacks any point of its grid.

Mirror-diode slip searched for the phase-noise fault
----------------------------------------------------

The planted circuit fault that must move a figure of the model is a mirror-ratio slip in
hutloc_bias: the diode drawn wider than its 4 um, so the tail runs below its 1:27. A slip too
small leaves the phase noise inside its limit, and one too large stops the weakest code, which
leaves the model bench with an error that sign-off would not count as a catch. The diode's
width was therefore stepped from 1:20 toward 1:15 and never past it. Each step is one model run
(``signoff sim signoff/hutloc.toml model`` on a copy with the faulted diode, all three corners,
extracted core), and a step counts only if every code oscillates at every corner and the worst
corner reads above -108 dBc/Hz. Every step below solved an amplitude for every code at every
corner, and every whole-circuit transient of the bench (8 codes at 0.6 V) passed its alive
check.

.. list-table::
   :header-rows: 1

   * - Diode width
     - Ratio
     - Worst corner, worst code
     - Phase noise at 1 MHz (dBc/Hz, model estimate)
     - Smallest amplitude at fast_hot (V peak)
     - Caught
   * - 4 um (design)
     - 1:27
     - fast_hot, code 0
     - -114.82
     - 0.425
     - 
   * - 5.4 um
     - 1:20
     - fast_hot, code 0
     - -112.50
     - 0.284
     - no
   * - 6.0 um
     - 1:18
     - fast_hot, code 7
     - -111.27
     - 0.233
     - no
   * - 6.75 um
     - 1:16
     - fast_hot, code 7
     - -108.17
     - 0.169
     - no
   * - 7.2 um
     - 1:15
     - fast_hot, code 7
     - -105.07
     - 0.125
     - yes

Near 1:20 the phase noise rises by about 20 log of the current ratio, as the amplitude follows
the tail current. Past 1:18 it rises faster, because code 7 at fast_hot nears the point where its
loss exceeds the pair's conductance and its amplitude falls faster than the current. Only 1:15, the last step allowed, is caught, by 2.9 dB at fast_hot, so the planted fault
(``tests/faults/mirror_diode.patch``) draws the diode 7.2 um wide. The design was not changed.

Tuning reverses in the last 50 mV at fast_hot
---------------------------------------------

The tuning-curve record (``make curves``, 0.05 V steps) found that at fast_hot codes 0 to 3
reach their highest frequency at 1.15 V and fall by 0.24, 0.16, 0.08 and 0.04 MHz from there to
1.2 V. A rerun of code 0 with 40 ns points gave the same 0.25 MHz fall. The one-way rows step
0.1 V, and from 1.1 to 1.2 V code 0 still rises by 0.33 MHz, so they do not see it. The likely
cause is the varactor's capacitance minimum, which lies near 0 V gate-to-well at fast_hot (see
the varactor notes above), reached when vtune meets vref at 1.2 V. No run has tested that cause.
The design was not changed for it. It is listed in ``signoff/pending``, and the datasheet
tells you to keep vtune at or below 1.15 V at fast_hot.

Phase-noise stretch missed at fast_hot
--------------------------------------

The model puts the worst phase noise at 1 MHz at -114.82 dBc/Hz (fast_hot, code 0, extracted
core), 0.18 dB short of the -115 dBc/Hz stretch, while the limit of -108 dBc/Hz is met by 6.8 dB.
At that point the noise factor is 5.99, of which the tank gives 2.00, the pair 2.79 and the tail
1.20, and Leeson's term alone is -116.5 dBc/Hz. The varactor gate-bias resistors add -121.0
dBc/Hz through the 120 MHz/V slope of code 0 at fast_hot, and the tail's low-frequency noise
-125.7 dBc/Hz.

One change was studied and not landed. With both gate-bias rppd halved to 25 um (about 6.5
kohm), a model run of the schematic at fast_hot moved from -114.26 to -114.69 dBc/Hz: the gate
term fell by 2.8 dB, but the extra load on the tank cost Leeson's term 0.2 dB. The gain is too
small to carry the stretch once the core is drawn, and the change would move the drawn core, so
the design keeps 13 kohm. A larger step needs a tank of higher Q or a tail whose noise near
twice the oscillation frequency is filtered, and neither was attempted.

Tank netlist differed on another processor
------------------------------------------

A clean clone on a machine whose processor takes other OpenBLAS and numpy kernels wrote lmain
as 6.240972e-10 where the committed netlist held 6.240968e-10, so the rebuilt check failed and
the sign-off ended at FAIL there. The ladder fit stopped an iterative reweighting of a
least-squares solve after a fixed count and kept its best step, so a last-bit difference in the
linear algebra moved the 6th and 7th digits. The fit is now a minimax linear program solved by
scipy's HiGHS, whose optimum is unique, and the netlist holds 5 significant digits. The raw
values agree to the last bit under the Sandybridge, Nehalem and Haswell kernels, and with
numpy's optional processor features off only two tc1 values move, in the 15th digit. The
generator stops when a value lies within 1e-9 of a rounding boundary rather than write digits
that a processor could flip.

Tank peak over the device limit at cold and high supply
-------------------------------------------------------

With the coil at its corner temperature, ss at -40 C and 1.32 V gave device_voltage 1.633 V,
because the cold coil's Q of 9.17 and the high supply's tail current (3.34 mA at the operating
point) swing the tank nodes to 1.628 V above vss at the band top. One mirrored current serves
every corner, so the cut reaches every point. The headroom bench at slow_cold and 1.32 V
(signoff sim, extracted core, tank with its tc1) gave:

.. list-table::
   :header-rows: 1

   * - Bias diode (2 fingers)
     - Tail at typical, operating point (mA)
     - vmax at ss, -40 C, 1.32 V (V)
   * - 4.0 um
     - 3.15
     - 1.633
   * - 4.7 um
     - 2.70
     - 1.584
   * - 4.8 um
     - 2.64
     - 1.578
   * - 5.0 um
     - 2.54
     - 1.566

The diode is now 4.8 um, so the tail runs at 2.64 mA at typical, 2.66 mA at slow_cold and
2.63 mA at fast_hot (operating points with the tank nodes held at vdd), 22 mV under the limit
at its worst point. The buffer tail's fingers were widened to the diode's 2.4 um, so it keeps
its 1:16.

Weakest point lost swing at fast_hot after the tail cut
-------------------------------------------------------

At fast_hot, code 7 and tune 0 the pair's transconductance only just exceeds the hot tank's
loss, so the amplitude there is set by the pair's gain rather than by the current. Cutting the
tail by 16% cut that point's amplitude by 35 to 43%: the 20 ns tuning points at ff, 85 C and
1.08 V read 0.265 V with the 4 um diode and 0.152 V with the 4.8 um one, against 0.454 and 0.365 V
at ss, -40 C and 1.32 V. The buffer swing at ff, 85 C and 1.08 V fell to 376.5 mVpp, under the
400 mVpp row. The buffer loads were raised from 250 to 300 ohm (rsil 85 um long), which gave
427.2 mVpp there and 476.1 mVpp at fast_hot (signoff sim, extracted core). The model puts the
phase-noise cost of the cut at this point in the phase-noise record.

A tail current that rises with temperature would lift this point without raising the cold one.
A rppd shunt across the bias diode was tried for that on operating points, and it moves the
wrong way: at 100 uA the diode runs above its zero-temperature-coefficient point, its gate
voltage rises from 0.584 V at -40 C to 0.622 V at 85 C (tt), so the shunt takes more current
when hot. With a 3.6 um diode and a 19.8 kohm shunt the tail ran at 2.72 mA at ss, -40 C,
1.32 V and 2.45 mA at ff, 85 C, 1.32 V, against 2.79 and 2.63 mA without it. It was not used.

Tail current above its documented value
---------------------------------------

The operating point gave a tail current of 3.15 mA at typical where the documents stated 2.7
mA for a 1:27 mirror. The diode's 2 um fingers carry less current per um at a given gate
voltage than the tail's 9 um fingers, and the diode's drain sits higher than the tail's. The
diode now has 2.4 um fingers, matched to the buffer tail's, and the core's ratio is the measured
one. The tail's 9 um fingers were kept, because a tail of 2.4 um fingers needs 45 of them, which
adds 33 extracted devices to every whole-circuit run and a new drawing of the tail.

Mirror-diode slip searched again for the 2.64 mA tail
-----------------------------------------------------

The tail cut and the heated coil moved the phase-noise fault's edge, so the search was rerun on
the new netlists (``signoff sim signoff/hutloc.toml model`` on a copy with the faulted diode,
extracted core, worst over every code at 0 V, 0.6 V and its judged peak).

.. list-table::
   :header-rows: 1

   * - Diode width
     - Tail at typical, about (mA)
     - Worst estimate at fast_hot (dBc/Hz)
     - Other corners
     - Caught
   * - 4.8 um (design)
     - 2.64
     - -109.83, code 7 at 0 V
     - -113.67 typical, -116.09 slow_cold
     -
   * - 5.2 um
     - 2.44
     - -107.20
     - not run
     - yes, by 0.8 dB
   * - 5.6 um
     - 2.26
     - -102.40, code 7 at 0 V
     - -112.30 typical, -114.98 slow_cold
     - yes

Every code solved an amplitude at every judged tune voltage and every whole-circuit transient of
the bench passed its alive check in these runs, so neither slip stops the oscillator. The
smallest amplitude at fast_hot with the 5.6 um diode was 0.106 V, code 7 at 0 V. The planted
fault draws the diode 5.6 um wide, which the row catches by 5.6 dB rather than the 0.8 dB of
the smaller slip.

Tuning points read before they settled
--------------------------------------

The 20 ns kicked tuning runs read up to 0.78 MHz low where the oscillation settles slowest
(fast_hot, code 7 at 0 V, against the same point carried on to 60 ns). Every tuning, span and
curve point is now read over its last 4 ns and refused when the two halves of that window differ
by more than 0.1 MHz or 0.3% of the amplitude. The kick of each point is sized from the amplitude
that the previous point settled to, so a point runs 9.2 ns instead of 20 ns. With the 2.64 mA
tail the high codes at 0 V still crept at fast_hot and were refused, so a point whose rectified
level moves by more than 0.15% between the halves now reruns 12 ns longer before it is written.
A tune staircase in one transient was measured and not used: a 0.1 V step of vtune moves the
varactor gates about 21 mV through their coupling, which relaxes over about 41 ns, so the
frequency creeps by about 1.4 MHz after each step.

Two effects remain that the halves cannot see. The varactor gates and the tail's bias filter
recover over 30 to 40 ns after a fresh start, so a point read 5 to 9 ns after its kick stands up to
0.1 MHz above its settled frequency at the band ends and 0.4 MHz at mid-tune. The kit's integration
with the 5 ps maximum step reads about 1 MHz low at fast_hot, code 7 at 0 V, against a 2.5 ps
step, and a 10 ps step reads 3 MHz lower still, so the step was kept. Both are far inside the
band-end rows' margins of 17 MHz or more and were left as they are.

The creep check read the window's phase
---------------------------------------

The check that reran a creeping point compared the mean of ``|vdiff|`` over the two 2 ns halves of
its last 4 ns. Each half holds about 4.9 cycles, so where the half cuts the last cycle moved that
mean by up to 4% whether the amplitude crept or not, against a threshold of 0.15%. At typical 12
of the 16 tuning points reran 12 ns from the start, and the tuning bench took 270 s of one core
(a run of `signoff sim ... tuning --corner typical`, outside CI). Cause: a rectified mean over a
window that is not a whole number of cycles. A first fix compared the largest peaks of the two
halves, but the largest peak of a rising half is its last one, so it missed a rise that
post.py's mean of every cycle's peak saw: with 7.2 ns points a point passed it and post.py then
refused it at 0.31%. Fix: the first and the last nanosecond of the window are compared by their
peaks, which the 5 ps step samples within 0.07% of the true peak, against 0.2%, and a point that
still creeps is carried on in the same transient in 4 ns steps, up to 12 ns (ngspice's ``stop
when`` and ``resume``), instead of being run again from its start. The points keep their 9.2 ns.
At typical no point went on, and its halves stayed within 0.022 MHz and 0.127%.

The start-up time's final value was read before it settled
----------------------------------------------------------

The start-up bench takes the final amplitude from a 25 ns run with the bias settled and a kick,
and the start-up time is the last upward crossing of 90% of it. At fast_hot the band bottom
(code 7, 0 V), where the pair barely covers the hot tank's loss, was still growing at 25 ns: the
run from the enable edge ended 8% above that final value, so the start-up time read about 3 ns
early (88.56 ns against 91.86 ns once the final value settled, runs of `signoff sim ... startup
--corner fast_hot` outside CI, with vref at 1.38 V). Cause: a fixed run length where the growth is
slowest. Fix: the settled run goes on in 10 ns steps, up to 65 ns, while the peaks of the halves
of its last 15 ns differ by more than 0.5%, and post.py refuses a final value whose halves differ
by more than 1%.

Phase noise at fast_hot short of the stretch: the floor and three attempts
--------------------------------------------------------------------------

With vref at 1.34 V the worst point is fast_hot, code 7 at 0 V: -109.40 dBc/Hz on the extracted
core (the model bench of a `make signoff` run of commit e2ffd70, outside CI), against -109.83 with
vref at 1.2 V, so the varactor window costs 0.43 dB there. The model's breakdown: F 7.00 (tank
2.00, pair 4.19, tail 0.81), loaded Q 6.02, R 91.5 ohm a side, an amplitude of 0.204 V, and FM
terms of -132.8 dBc/Hz from the gate-bias resistors and -127.7 dBc/Hz from the tail. The floor of
this topology there, Leeson's term with a noiseless tail at 3 mA, the pair's own gamma of 1.39
and the current-limited swing of 0.350 V (under the 0.56 V that the device limit allows at
1.32 V), is -115.84 dBc/Hz with F 4.77. The stretch of -115 dBc/Hz therefore needs the worst
point within 0.84 dB of the floor.

Cause: the pair's small-signal transconductance, 12.55 mS, times the hot tank's 91.5 ohm is
only 1.15, so the worst point swings well under its current-limited amplitude and the pair's
share of F is 4.19 instead of about 2 gamma. The gate-bias resistors' FM term is 23 dB under
the estimate here, so a smaller resistor gains nothing at this point, although it is within 3 dB
of Leeson's term at the worst points of typical and slow_cold (code 0 near 0.4 V).

Three attempts, each a copy of the sign-off configuration with the core simulated from its
schematic and the change below, judged by the model bench at fast_hot with vref at 1.38 V, the
value of the window's first measurement (outside CI, the copies are not kept). The schematic
core alone gives -107.78 dBc/Hz there (code 7 at 0 V, R 88.7 ohm), and the extracted core
-109.29 dBc/Hz.

1. The pair widened from four to six 20 um fingers a side: pair gm 14.11 mS, -110.53 dBc/Hz, the
   worst point moving to code 0 at 0 V, 2.75 dB better.
2. The tail raised to 2.97 mA (bias diode 4.25 um): -110.77 dBc/Hz, 2.99 dB better. One mirrored
   current serves every corner, and 3.15 mA took the device limit at ss, -40 C and 1.32 V to
   1.633 V, so only a tail that follows temperature could use it.
3. Both: pair gm 15.32 mS, F 6.00, -112.14 dBc/Hz, 4.36 dB better, with the floor at that point
   -114.37 dBc/Hz.

The best figure, -112.14 dBc/Hz on the schematic core, misses the stretch by 2.9 dB, and none of
the three was drawn, so the sign-off figure stays the extracted core's, -109.40 dBc/Hz at
vref 1.34 V, which a goal on the phase_noise row holds at -109 dBc/Hz. What is
left is the pair's transconductance at the hot corner: a wider pair drawn into the core with a
tail that rises with temperature (the hot coil loses a third of its Q against -40 C) is the next
step, and it also lifts the start-up at ff, 85 C with res and cap wcs.

The varactor window's upper bound was taken at the wrong tune end
-----------------------------------------------------------------

vref was first set to 1.38 V from two whole-circuit runs: the gate-to-well voltage at fast_hot,
code 0 and tune 1.2 V, and the gate voltage at ss, -40 C and 1.32 V at tune 0, where the
gate-to-well voltage is largest. The sign-off's device-limit row then read 1.612 V at slow_cold
and 1.32 V (`make signoff`, outside CI), from the gates at the band top: the row judges every net
against every other, vss included, and the gates swing most where the tank does, at code 0 and
tune 1.2 V, 0.229 V over vref. Cause: the bound was judged on the device's own terminals only.
Fix: `make varactor-window` judges the gate voltage at code 0 and tune 1.2 V as well, and vref
is set to 1.34 V, in the middle of the window of 1.31 to 1.37 V that its two bounds leave.

The mirror-diode slip cannot fail the phase-noise row at every corner
---------------------------------------------------------------------

The planted mirror-diode fault (the diode drawn 5.6 um wide instead of 4.8 um) fails the
phase-noise row at fast_hot only: in the clean-clone CI run of commit 73a240c it gave -100.19
dBc/Hz at fast_hot (code 7 at 0 V, amplitude 0.088 V), -112.07 at typical and -115.05 at
slow_cold. A wider slip was searched for one that fails at every corner with every code still
oscillating (``signoff sim signoff/hutloc.toml model`` on a copy with the diode changed, all
three corners, extracted core, outside CI; the copies are not kept):

.. list-table::
   :header-rows: 1

   * - Diode width
     - fast_hot (dBc/Hz)
     - typical (dBc/Hz)
     - slow_cold (dBc/Hz)
   * - 5.6 um (planted)
     - -100.19
     - -112.07
     - -115.05
   * - 6.0 um
     - no oscillation (code 5 at 0 V, the loss 0.003 mS over the core's conductance)
     - -110.56
     - -114.57
   * - 6.4 um
     - no oscillation (code 1 at 0 V)
     - -108.54
     - -114.08

Cause: one mirrored current serves every corner, and at fast_hot's worst point the pair's
transconductance times the tank resistance is only about 1.15, so a current cut stops that corner
while slow_cold's figure has moved by less than 2 dB of the 7 dB that its row would need. No
width of this slip fails the row at every corner without stopping the oscillator, so the planted
width stays at 5.6 um, caught at fast_hot by 7.8 dB with every code at every corner solved to an
amplitude. A fault that moves every corner's figure would have to leave the current alone, for
example noise added in the bias path; the mirror-diode slip was kept, since a wrong mirror ratio
is a sizing slip of the bias block itself.

Mirror-diode slip searched on the drawn bias block
--------------------------------------------------

With the bias block drawn, the mirror-diode fault patches its netlist and its layout script
together. The search was rerun on the drawn block (``signoff sim signoff/hutloc.toml model`` at
the three corners on copies of commit aa7a7b2 with the diode and its drawn fingers changed, each
copy's bias block passing DRC and LVS; the planted width from the clean-clone CI run of commit
c526b07):

.. list-table::
   :header-rows: 1

   * - Diode width
     - fast_hot (dBc/Hz)
     - typical (dBc/Hz)
     - slow_cold (dBc/Hz)
   * - 4.8 um (design)
     - -109.41
     - -113.61
     - -116.08
   * - 5.2 um
     - -106.40
     - -113.01
     - -115.52
   * - 5.6 um (planted)
     - -100.27 (code 7 at 0 V, amplitude 0.088 V)
     - -112.07
     - -115.05
   * - 6.0 um
     - no solution (code 5 at 0 V, the drives never bracket an amplitude)
     - -110.58
     - -114.57

The drawn block mirrors as its schematic does (2.519 mA of tail at typical in both, the bias
block's own row). 5.2 um now fails the row by 1.6 dB (it gave -107.20 dBc/Hz at fast_hot in the
search on the schematic bias block, before the wire loads were set from the assembly), and the
planted 5.6 um fails it by 7.7 dB at fast_hot with every code at every corner solved to an
amplitude, while 6.0 um loses fast_hot's weakest codes.

Buffer swing short at two hot crossings once its pair ran in RF mode
--------------------------------------------------------------------

The buffer's pair was simulated as two ng=4 devices outside the kit's RF mode, although it
carries the tank's signal. Drawn one RF-mode instance a finger, as the core's devices are, it
gave 10 to 11 mVpp less on the whole circuit (685.1 to 674.3 mVpp at typical, 452.2 to 441.7 at
fast_hot, schematic buffer), and with the drawn bias block and buffer extracted `make crossings`
read 397.6 mVpp at ff, 85 C, 1.08 V and 398.8 mVpp at ff, 85 C, 1.32 V with res and cap typical
(commit c0029e1), both under 400. Cause: the pair's RF-mode model gives less swing than the plain
one (which of its terms costs it was not examined), and the hot crossings had kept only 3 mVpp
of margin. Fix: the rsil loads were lengthened from 85 um to 90 um (about 300 to 320 ohm), which
raised the two crossings to 411.8 and 409.8 mVpp (`make crossings CROSSINGS_BENCHES="buffer
headroom"` on commit abe5b68) and the buffer row to 705.1, 766.7 and 462.3 mVpp at the three
corners (`signoff sim signoff/hutloc.toml buffer` on a copy of commit aa7a7b2 with the longer
loads). The outputs' common mode falls by about 16 mV. The four crossing figures were read 10 to
25 ns after the bench's kick, before the band bottom had settled, so they understate the swing:
read once settled, on the tree of commit dde1667, the two crossings give 454 and 489.1 mVpp with
the 90 um loads (corner crossings page).

A fault build failed on the kit's PCell library
-----------------------------------------------

Once the buffer-load and mirror-diode faults were rebuilt by ``make layout``, a clean-clone CI
run of commit 30107f3 ended at SIGNOFF FAIL for hutloc: the buffer-load fault's build stopped
while the kit's PCell library loaded, with ``FileNotFoundError: /tmp/bondpad_code_pre.py``, and a
fault whose build fails is no catch. Every row and the other configurations passed. Cause: the
library writes each preprocessed module under a fixed name in the temporary folder and removes
it after loading, so the three fault builds, which sign-off runs at once, removed each other's
file. Fix: ``layout/drawing.py`` loads the library with a temporary folder of its own for each
process. Six block scripts started at once then all drew their blocks.

Start-up slow at 85 C and 1.08 V
--------------------------------

Start-up had been run at the three sign-off corners and the eight corner crossings, none of which
pairs 85 C with 1.08 V and worst-case passives. There, with the drawn blocks extracted,
``signoff sim records/hot_start.toml startup`` on commit a1b6d61 gave 174.2 ns at ss with res,
cap and hbt wcs, and at tt and ff with res and cap wcs the band bottom had not started by the end
of the bench's 200 ns run (16.9 mV at tt against 0.130 V settled, and 33% of the settled amplitude
at ff). Of 30 fixed-seed mismatch samples at ss, 28 gave 147.1 to 186.5 ns and two reached only
89% and 81% of their settled amplitude by 200 ns. Cause: while en is low the tail gate sits at
0 V, and joining it to the bias filter at the enable edge drew about 0.6 pC from the filter. The
filter drooped 50 to 65 mV and recovered with a time constant near 40 ns at 85 C, where the
filter resistor and the diode's 1/gm are both at their highest. At the band bottom the pair
only just covers the hot tank's loss, so the 1 mV seed decayed about 50-fold before the tail
current had come back, and grew slowly after it. Fix: a second enable inverter steps the bottom
plate of a 0.44 pF cap_cmim square on the filter from 0 to vdd at the same edge, which returns
about 0.5 pC. With the bias block as schematic, the tail gate then sits within -5 to +15 mV of
its final value 5 ns after the edge at each of the three sign-off corners, the three hot corners
and ss, -40 C, 1.32 V, against -50 to -125 mV before. The kick grows with vdd while the charge
that the gate takes does not, so a larger square was turned down: at 0.55 pF the band top's
amplitude overshot its settled value by 11.9% at ss, -40 C, 1.32 V, where the device limit binds,
against 4.0% at 0.44 pF. The square's bottom plate first lay in a 73 um strip beside the filter
capacitor, which put 24 fF of wiring on the kick net and took the assembly to 1048.5 fF against
its wiring goal of 1030 fF. The square, one bridge between top plates and a 1.0 um pitch for the
bias block's tracks bring it to 1028.88 fF. ``make hot-start`` on commit 72aed48, with the drawn
blocks extracted, then gave 102.4, 131.3 and 117.5 ns at ss, tt and ff, and 90.58 to 120.7 ns
over the 30 samples at ss. One sample at tt was refused because its settled run still grew at
65 ns, the end of that run. The settled run now goes on to 105 ns, and on the tree of commit e8a870b the 30
samples at tt gave 111.2 to 167.5 ns. In the clean-clone CI run of commit 6d337a7 the startup row
reads 23.36, 20.53 and 48.3 ns at typical, slow_cold and fast_hot, against 51.09, 46.49 and
91.45 ns before the kick.
