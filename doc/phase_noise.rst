Phase noise
===========

Hutloc's phase noise is an estimate of its behavioural model, since ngspice has no periodic
noise analysis. For each bank code the model solves the amplitude and frequency of the
oscillator from block simulations at the corner: an AC run of the tank half and of the buffer
input, the 6 fF routing load of each tank node (from the drawn assembly), and driven runs of the
biased core with a differential sinusoid on its tank nodes, whose fundamental current gives the
core's conductance and capacitance against amplitude. The amplitude is where the core's negative conductance
cancels the loss, and the frequency is where the total susceptance is zero.

The phase noise at an offset df is the sum of three terms:

.. list-table::
   :header-rows: 1

   * - Term
     - Expression
     - Inputs
   * - Leeson
     - 4 F k T R / V0^2 (1 + (f0 / (2 Q df))^2), with the noise factor of Rael and Abidi,
       *Physical Processes of Phase Noise in Differential LC Oscillators*,
       F = 2 + 8 gamma I R / (pi V0) + (8/9) gamma g_mbias R
     - R and Q of the loaded tank (the tank half, the buffer and the core with its tail off), the
       solved amplitude V0, and from .noise of the core held at its bias through 1 ohm sense
       resistors: the pair's gamma from the differential noise at f0 and the tail's
       gamma g_mbias from the common-mode noise at 2 f0
   * - Gate-bias resistors
     - 2 (K/2)^2 S_g / (2 df^2)
     - The tuning slope K at the judged tune voltage from driven runs a step either side, and
       the noise density S_g of one varactor gate from .noise
   * - Tail amplitude to frequency
     - (df0/dI)^2 S_tail / (2 df^2)
     - The tail's common-mode noise density at df, and df0/dI measured on the whole circuit: the
       model's own transient of each code at 0.6 V steps the tail current by +100 uA and then
       -100 uA, and df0/dI is the frequency shift over the step, with its sign. It is taken at
       0.6 V and used at every judged tune voltage of that code

The pair's flicker noise is left out, because in a symmetric pair it shifts no zero crossing to
first order. Mismatch of the drawn pair is not modelled.

Each code is judged at three tune voltages: 0 V, 0.6 V and the tune voltage where its estimate
should peak. A small-signal sweep of the held core from 0 to 1.2 V in 0.05 V steps gives each
code's tuning slope and its peak. The worst estimate lies a little below that peak, because the
driven slope peaks lower than the small-signal one and the tank's loss rises toward 0 V, so a
short driven scan of five points around the peak places it on a 0.05 V grid. The phase_noise row
takes the worst estimate over every code and its three judged tune voltages.

The model also states the vref and iref noise densities that would raise the worst point's
estimate by 1 dB at 1 MHz. vref reaches both varactor gates in common mode through its AC path,
and iref reaches the tail current through the mirror, whose RC filter removes it near twice the
oscillation frequency, so only its low-frequency part moves the frequency through df0/dI.

The floor of the topology
-------------------------

The model also prints the floor of this topology at the worst point (pn_floor_1mhz_dbc): Leeson's
term at that point's loaded Q and tank resistance R, with a noiseless tail, the pair's own gamma,
a tail current of 3 mA and the current-limited differential swing V0 = (4/pi) I R, or the swing
that keeps a tank node under the kit's 1.6 V at 1.32 V if that is smaller. There
F = 2 + 8 gamma I R / (pi V0), which is 2 + 2 gamma while the current limits. The gap between the
estimate and the floor is the part of the phase noise that the tail's noise, a swing under the
current-limited one and the FM terms cost.

What was run
------------

``make model-records`` runs ``signoff sim records/model.toml model_full`` at the three
sign-off corners. That bench is the CI model bench with the driven runs extended to every tune
voltage from 0 to 1.2 V in 0.1 V steps and each code's judged peak, four codes at a time.
``records/model_records.py`` then collects ``doc/records/phase_noise.csv`` (each code at its worst
tune voltage, 31 offsets from 10 kHz to 10 MHz) and ``doc/records/model_tuning.csv`` (the model's
amplitude, frequency, slope and phase noise at every tune voltage), and prints whether any tune
voltage of the full grid is worse than the judged ones.

Results at 1 MHz
----------------

``make model-records`` ran on commit 91f9ffb (vref 1.34 V, the drawn core, bias block and buffer
extracted) on Sat 26 Dec 2026 between 09:57 and 10:10 UTC, solving every code
at every tune voltage from 0 to 1.2 V in 0.1 V steps and at its judged points. The table gives each
code's worst estimate over all of them, with its tune voltage, and the terms of that point at
fast_hot, all in dBc/Hz and all model estimates.

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow_cold
     - fast_hot
     - Terms at fast_hot: Leeson, gate-bias resistors, tail
   * - 0
     - -113.61 (0.45 V)
     - -116.08 (0.4 V)
     - -109.85 (0 V)
     - -110.01, -129.67, -125.98
   * - 1
     - -113.85 (0.45 V)
     - -116.35 (0.4 V)
     - -109.88 (0 V)
     - -110.02, -130.16, -126.32
   * - 2
     - -114.07 (0.45 V)
     - -116.65 (0.4 V)
     - -109.84 (0 V)
     - -109.97, -130.64, -126.64
   * - 3
     - -114.26 (0.45 V)
     - -116.89 (0.4 V)
     - -109.83 (0 V)
     - -109.95, -131.09, -126.90
   * - 4
     - -114.40 (0.45 V)
     - -117.11 (0.4 V)
     - -109.69 (0 V)
     - -109.79, -131.52, -127.28
   * - 5
     - -114.59 (0.45 V)
     - -117.37 (0.4 V)
     - -109.62 (0 V)
     - -109.72, -131.95, -127.54
   * - 6
     - -114.68 (0 V)
     - -117.60 (0.4 V)
     - -109.50 (0 V)
     - -109.59, -132.36, -127.60
   * - 7
     - -114.78 (0 V)
     - -117.82 (0.4 V)
     - -109.41 (0 V)
     - -109.49, -132.74, -127.93

The worst point of every corner is a judged one: -113.61 dBc/Hz at typical (code 0, 0.45 V),
-116.08 dBc/Hz at slow_cold (code 0, 0.4 V) and -109.41 dBc/Hz at fast_hot (code 7, 0 V). Over
the whole grid no other tune voltage is worse than the worst judged point of its code: the
closest lie 0.04 dB below it at typical (code 4, 0.4 V), 0.27 dB at slow_cold (code 7, 0.5 V)
and 0.24 dB at fast_hot (code 0, 0.1 V). The limit of -108 dBc/Hz is met by 1.41 dB at the worst
corner, and the stretch of -115 dBc/Hz is missed at typical and fast_hot. The floor of the
topology at each corner's worst point is -118.00, -121.00 and -115.82 dBc/Hz in the CI model
bench of commit c526b07
(typical, slow_cold, fast_hot); the design failure notes give the attempts to close the gap.

Over offset
~~~~~~~~~~~

At fast_hot, code 7 at 0 V, the estimate is -67.04 dBc/Hz at 10 kHz, -89.13 at 100 kHz, -109.41
at 1 MHz and -129.46 at 10 MHz. Leeson's term is the largest at every offset of the record; the
tail's term, which falls 30 dB a decade with the tail's flicker noise, comes within 1.3 dB of it
at 10 kHz, and that region rests on the kit's flicker model alone. The whole record is in
``doc/records/phase_noise.csv``, and the datasheet plots it.
