Hutloc datasheet
================

Hutloc is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a low-power radio transceiver. An
NMOS cross-coupled pair with an NMOS tail drives a centre-tapped tank, fed at its tap from vdd.
A three-bit cap_cmim bank selects one of eight sub-bands, and an AC-coupled PMOS varactor pair
tunes within each. A bias mirror with enable and an RC noise filter sets the tail, 2.64 mA at typical, from a
100 uA reference, and a CML buffer, AC-coupled from the tank, drives a divider input of 25 fF
per side. The core (pair, tail, bank and varactors) is drawn. The spiral is not drawn: each
tank half is a lumped model generated from the reference paper's formulas.

.. code-block:: text

                 vdd (centre tap)
                       |
          +--[tank half]--+--[tank half]--+
          |                               |
        tankp                           tankn ----> AC coupling ---> buffer ---> outp, outn
          |                               |                                     (25 fF each)
          +------------- core ------------+
          |  cross-coupled pair, tail     |
          |  bank b2..b0, varactors       |<--- vtune, vref
          +---------------+---------------+
                          | tail gate
                  bias: mirror, enable, RC filter <--- iref, en

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Function
   * - vdd, vss
     - supply
     - Tank centre tap, bias and buffer
   * - en
     - CMOS input
     - High starts the oscillator. Low turns off the tail and the buffer, while the reference
       keeps the bias filter charged
   * - iref
     - current input
     - Reference current into the mirror diode
   * - vref
     - voltage input
     - Varactor gate bias through 13 kohm of rppd a gate
   * - vtune
     - voltage input
     - Source, drain and n-well of both varactors
   * - b2, b1, b0
     - CMOS inputs, static
     - Sub-band code, b2 the MSB. Code 0 is the highest band
   * - outp, outn
     - CML outputs
     - To the divider, 25 fF per side
   * - tankp, tankn
     - coil ports
     - TopMetal2 pads at the top edge for the two ends of the coil, whose centre tap goes to the
       vdd pad between them

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - iref
     - 100 uA from vdd
   * - vref
     - 1.34 V, the only value simulated, fed through 1 kohm (window 1.31 to 1.37 V, see the
       application notes)
   * - vtune
     - 0 to 1.2 V
   * - Process and passives
     - The sign-off corners and the crossings of the corner crossings page, except ff at 85 C
       with res and cap wcs, where the buffer swing at the band bottom misses 400 mVpp at 1.08 V
       (see Open items). Start-up alone was also run at 1.08 V and 85 C with wcs passives at ss,
       tt and ff, where it holds, and under mismatch at ss and tt
   * - b2 to b0, en
     - 0 or vdd, static while the oscillator runs
   * - Load
     - 25 fF per side on outp and outn

Characteristics
---------------

Every figure comes from ``signoff run signoff/hutloc.toml`` in the clean-clone CI run of commit
21012f1 (vref 1.34 V), unless its source says otherwise. Transistor figures simulate the whole
circuit with the drawn core, bias block and buffer extracted (capacitance only), the wire loads
between them from the drawn assembly, and the tank halves as their generated model, with the
coil at each corner's temperature. Model figures come from the
behavioural model, whose inputs are block simulations of the same netlists at the same corner.
The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and
fast_hot (ff, 1.32 V, 85 C, res and cap bcs). Mismatch figures are the range over 8 fixed-seed
samples at typical. The en-low current of the earlier datasheet was not rerun on these netlists
and is left out. The tank balance at the coil's ports is in the layout section.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Frequency at code 3, 0.6 V (GHz)
     - 2.36 to 2.52 typical, 2.2 to 2.7
     - 2.44869
     - 2.36962
     - 2.54119
     - transistors, extracted blocks
   * - Supply current, en high (mA)
     - at most 9 at 1.2 V, 27 C
     - 4.346
     - 4.302
     - 4.389
     - transistors, extracted blocks, each corner's process at 1.2 V and 27 C
   * - Tail current (mA)
     -
     - 2.64
     - 2.66
     - 2.63
     - operating point of the bias block and core, tank nodes at vdd, ngspice run outside CI
   * - Lowest frequency, code 7 at 0 V (GHz)
     - at most 2.36
     - 2.2228
     - 2.14378
     - 2.31469
     - transistors, extracted blocks
   * - Highest frequency, code 0 at 1.2 V (GHz)
     - at least 2.52
     - 2.64997
     - 2.56223
     - 2.75189
     - transistors, extracted blocks
   * - Smallest overlap of adjacent codes (%)
     - at least 20
     - 47.57
     - 43.28
     - 52.07
     - transistors, extracted blocks
   * - Tuning under mismatch
     - as above
     - low 2.22237 to 2.22325 GHz, high 2.64954 to 2.65052 GHz, overlap 47.38 to 47.71%
     -
     -
     - transistors, extracted blocks
   * - One-way tune span in 0.1 V steps, every code (V)
     - at least 1.2
     - 1.2
     - 1.2
     - 1.2
     - transistors, extracted blocks
   * - Start-up, 90% of final amplitude from the enable edge (ns)
     - at most 200
     - 23.36
     - 20.53
     - 48.3
     - transistors, extracted blocks, 1 mV seed
   * - Start-up under mismatch (ns)
     - at most 200
     - 22.44 to 23.55
     -
     -
     - transistors, extracted blocks
   * - Tail headroom (mV)
     - at least 0
     - 227.6
     - 93.82
     - 362.9
     - transistors, extracted blocks
   * - Largest voltage across two nets at 1.08 V and 1.32 V (V)
     - at most 1.6
     - 1.523, 1.534
     - 1.563, 1.578
     - 1.49, 1.498
     - transistors, extracted blocks
   * - Buffer swing into 25 fF, worst band end (mVpp)
     - at least 400
     - 708.2
     - 766.6
     - 501.2
     - transistors, extracted blocks
   * - Pushing at code 3, 0.6 V (MHz/V)
     - at most 30, typical
     - 5.663
     -
     -
     - transistors, extracted blocks
   * - Phase noise at 1 MHz, worst code and tune voltage (dBc/Hz)
     - at most -108 (stretch -115)
     - -113.61 (code 0, 0.45 V)
     - -116.07 (code 0, 0.4 V)
     - -109.41 (code 7, 0 V)
     - model, an estimate
   * - Model frequency error, worst code at 0.6 V (%)
     - at most 1
     - 0.0480
     - 0.0412
     - 0.0457
     - model against transistors
   * - Largest tuning slope at the judged points (MHz/V)
     -
     - 168.6
     - 166.1
     - 173.1
     - model
   * - Floor of the topology at the worst point: noiseless tail, 3 mA, current-limited swing (dBc/Hz)
     -
     - -118.00
     - -121.00
     - -115.82
     - model
   * - vref noise that costs 1 dB at 1 MHz at the worst point (nV/rtHz)
     -
     - 9.24
     - 7.16
     - 80.9
     - model
   * - iref noise that costs 1 dB at 1 MHz at the worst point (pA/rtHz)
     -
     - 16.3
     - 17.0
     - 24.4
     - model

Curves
------

Tuning
~~~~~~

.. image:: plot_tuning.png

Frequency rises with vtune in every code, because the varactors run on their accumulation side.
The curves come from the tuning-curve record (``make curves``, 0.05 V steps, see the tuning
curves page, commit 91f9ffb, drawn blocks extracted). Code 0's slope peaks near 0.5 V, at 180.7
MHz/V at typical, 175.4 MHz/V at slow_cold (0.45 V) and 189.2 MHz/V at fast_hot (0.55 V). Over
0.2 to 1.0 V the largest slope is 5.4 to 5.7 times the smallest at typical, 7.0 to 7.6 times at
slow_cold and 4.3 to 4.5 times at fast_hot, so a PLL that uses that range sees its loop gain
change by as much.

.. image:: plot_slope.png

Phase noise
~~~~~~~~~~~

.. image:: plot_phase_noise.png

The curve is the model's estimate at the worst corner and point (fast_hot, code 7 at 0 V), from
the model record (``make model-records``) of commit 91f9ffb. It is Leeson's expression with the noise factor of Rael and Abidi (*Physical
Processes of Phase Noise in Differential LC Oscillators*), whose device noise densities come
from ngspice .noise on the biased core with its tank nodes held at their bias, plus two
frequency-modulation terms stated apart: the thermal noise of the varactor gate-bias resistors
through the tuning slope, and the tail's low-frequency noise through the frequency's
sensitivity to the tail current, measured on the whole circuit by a current step. The pair's own flicker
noise is left out, because in a symmetric pair it shifts no zero crossing to first order. ngspice
has no periodic noise analysis, so no figure here is a simulated phase noise.

The noise budget at the worst point, fast_hot, code 7 at 0 V (the model bench of the clean-clone
CI run of commit 21012f1): -109.41 dBc/Hz at 1 MHz, of which Leeson's term is -109.5 dBc/Hz with
F 6.99 (tank 2.00, pair 4.19, tail 0.80), a loaded Q of 6.02, R 91.5 ohm a side and an amplitude
of 0.204 V; the gate-bias resistors add -132.7 dBc/Hz and the tail's AM-to-FM term -128.0 dBc/Hz.
The floor of the topology there, Leeson's term with a noiseless tail at 3 mA, the pair's gamma of
1.39 and the current-limited swing of 0.350 V, is -115.82 dBc/Hz. The gap is the pair's: its
transconductance times the hot tank's resistance is only 1.15 there, so the swing stays well
under the current-limited one. The stretch of -115 dBc/Hz is missed.

Start-up
~~~~~~~~

.. image:: plot_startup.png

The envelope of the differential tank voltage after the enable edge, from a 1 mV seed at
typical, code 3 and 0.6 V. The bias filter stays charged while en is low, and at the edge a
0.44 pF capacitor driven from the enable returns the charge that the tail gate takes from the
filter, so the tail current is back within a few nanoseconds. The amplitude first reaches 80% of
its final value about 14 ns after the edge and 90% about 15 ns after it (``make waveforms`` on
commit 5107e08, drawn blocks extracted). The startup row takes the later of the two band ends,
23.36 ns at typical.

Buffer output
~~~~~~~~~~~~~

.. image:: plot_buffer.png

Tank and buffer output differential voltages at both band ends at typical.

Layout
~~~~~~

.. image:: layout.png

The assembly is 177.1 um by 286.1 um. The core (131.7 um by 166.7 um, mirror-symmetric about a
vertical axis with tankp on the left) is on top, the buffer is turned over under it on the same
axis, and the bias block sits beside the buffer. The coil is not drawn. You connect it to the
TopMetal2 pads at the top edge: tankp and tankn 6 um wide at x = -23 um and +23 um from the
core's axis, and the centre tap (vdd) between them. The LEF abstract that `make layout` writes
into build/lef gives every pin.

Seen from the coil's ports, tankp and tankn load the coil alike: their capacitance to ground at
2.44 GHz, each with the other port held, differs by 0.0241% at typical, 0.0225% at slow_cold
and 0.0259% at fast_hot, worst of codes 0 and 7 (``signoff run signoff/hutloc_assembly.toml`` in
the clean-clone CI run of commit 21012f1, extracted assembly with the bias block enabled; at
most 1% allowed).

Application notes
-----------------

Varactor side and vref
~~~~~~~~~~~~~~~~~~~~~~

The varactors run on their accumulation side, with vref on their gates and vtune on source,
drain and well. On the inversion side, with vref near 0 V, the tuning reverses near both ends of
the tune range, and keeping it one-way would need vref below vss. vref has a window, which
``make varactor-window`` records on the extracted core at vref 1.34 V (commit e2ffd70, with the
bias block and buffer still schematic):

- Its lower bound keeps the gate-to-well voltage above the C-V curve's minimum over the whole
  swing, so the tuning cannot reverse. The minimum lies at -0.16 V at typical, -0.27 V at ss and
  -40 C, and -0.05 V at ff and 85 C (AC runs of one finger at 2.4 GHz). At fast_hot, code 0 and
  tune 1.2 V the gates swing 0.157 V under vref against their wells, down to -0.017 V, 33 mV
  above the minimum, so vref must exceed 1.31 V.
- Its upper bound keeps the gates under the kit's 1.6 V against every other net. At ss, -40 C
  and 1.32 V, code 0 and tune 1.2 V, where the tank swings most, the gates peak 0.229 V over
  vref, at 1.569 V, so vref must stay under 1.37 V.

vref is 1.34 V, the middle of that window, and above vdd by up to 0.26 V at 1.08 V. The
coupling ratio and the varactor's size were left as drawn: vref alone leaves 31 to 33 mV to
each bound, and a smaller gate swing would cost overlap and a redraw of the core. Within the
window vref trades the phase noise at the band bottom, where a deeper accumulation adds the
varactor's loss, against the tuning's margin to its minimum at the band top.

vref reaches both gates in common mode, so it moves the frequency exactly as vtune does with
the opposite sign, up to 166 MHz/V near 0.3 V (code 0). Its noise adds to the phase noise
one to one with that of vtune. The model states the vref noise density that would raise the
worst point's phase noise at 1 MHz by 1 dB, 7.14 nV/rtHz at slow_cold (code 0, 0.3 V), and the
iref noise density that would do the same, 15.4 pA/rtHz there. Keep vref's noise below about
7 nV/rtHz and iref's below about 15 pA/rtHz at 1 MHz, and filter vref as you would the tune
line. The bias filter removes iref's noise near twice the oscillation frequency, so only its
low-frequency part matters.

The coil
~~~~~~~~

Each tank half is the electrical model of a 1.5-turn TopMetal2 spiral: L 0.99 nH, R(f) = R0 +
k1 f^k2, the port capacitances C1 and C2 to a substrate resistance and C12 across the coil, with
a Q of 8.0 at 2.44 GHz and 27 C. The model's resistors carry the coil's temperature coefficients
(the metal's 3.53e-3 per kelvin on R0, half that on the skin-effect part, and an assumed
7.33e-3 per kelvin on the substrate resistance), so the half's Q at 2.44 GHz is 9.17 at -40 C and
7.10 at 85 C, and every corner simulates the coil at its own temperature. The spiral's turn width, 36 um, lies outside the 7 to 20 um of the
design guide of *Easy Simulation and Design of On-Chip Inductors in Standard CMOS Processes*,
so its inductance formula is extrapolated, and the current-sheet expressions of *Simple Accurate
Expressions for Planar Spiral Inductances* give only 0.43 to 0.61 nH for the outline in the
netlist's header. Size a drawn coil to the electrical target (L, R(f), C1, C2 and C12) by field
simulation, never to the header's outline.

Enable
~~~~~~

With en low the tail and the buffer are off, and vdd drew 100.7 uA at typical on commit 91a9f21, of which 100 uA
is the reference current, which keeps flowing to hold the bias filter charged. Stop iref too if
you need the block to draw nothing.

Open items
----------

These are not met, and each but the last is listed in ``signoff/pending`` or printed by sign-off:

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
   * - Phase-noise stretch of -115 dBc/Hz at 1 MHz, worst corner (printed, gates nothing)
     - -109.41 dBc/Hz at fast_hot, code 7, 0 V (model), against a floor of -115.82 dBc/Hz there
   * - Buffer swing at ff, 85 C, 1.08 V with res and cap wcs (a crossing)
     - 385.4 mVpp at the band bottom, with the tank at 0.131 V peak (drawn blocks extracted)
   * - Tuning slope spread of at most 5 over 0.2 to 1.0 V (an aim)
     - 5.4 to 5.7 at typical, 7.0 to 7.6 at slow_cold, 4.3 to 4.5 at fast_hot
   * - The tank ladder's inductance over 1 to 8 GHz, a listed miss of the generator's tests
     - 7.62% drift against a 1% aim, 0.68% over 2.2 to 2.7 GHz
   * - Start-up from a 10 mV seed against the 1 mV seed, at most 5 ns apart (*Design review of the
       Hutloc plan*, case R1)
     - 6.53 ns at typical (16.83 against 23.36 ns)
   * - Supply and ground drops in the drawn assembly, which the capacitance-only extraction does
       not simulate (design review case D1)
     - about 10 to 30 mV of ground return through the blocks' rings, read off the drawing
