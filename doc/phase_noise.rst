Phase noise
===========

Hutloc's phase noise is an estimate of its behavioural model, since ngspice has no periodic
noise analysis. For each bank code the model solves the amplitude and frequency of the
oscillator from block simulations at the corner: an AC run of the tank half and of the buffer
input, the 20 fF routing load of each tank node, and driven runs of the biased core with a
differential sinusoid on its tank nodes, whose fundamental current gives the core's conductance
and capacitance against amplitude. The amplitude is where the core's negative conductance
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

The record below is still that of ``make model-records`` on commit 91a9f21 (2026-12-25), made
with the earlier method at 0.6 V only, the 3.15 mA tail and the coil at 27 C. It was not rerun
on the present netlists. The CI model bench's figures at the judged points are in the README
and the datasheet.

Phase noise in dBc/Hz, model estimates, at 0.6 V tune.

.. list-table::
   :header-rows: 1

   * - Code
     - typical
     - slow_cold
     - fast_hot
     - Terms at fast_hot: Leeson, gate-bias resistors, tail
   * - 0
     - -116.11
     - -118.01
     - -114.82
     - -116.52, -120.98, -125.67
   * - 1
     - -115.94
     - -117.20
     - -114.94
     - -116.63, -121.52, -124.87
   * - 2
     - -116.24
     - -117.20
     - -115.18
     - -116.70, -122.04, -125.60
   * - 3
     - -116.52
     - -117.58
     - -115.39
     - -116.79, -122.52, -126.22
   * - 4
     - -116.75
     - -117.89
     - -115.56
     - -116.82, -123.00, -126.96
   * - 5
     - -116.97
     - -118.19
     - -115.73
     - -116.89, -123.46, -127.56
   * - 6
     - -117.16
     - -118.45
     - -115.87
     - -116.93, -123.89, -128.21
   * - 7
     - -117.33
     - -118.69
     - -116.01
     - -116.99, -124.32, -128.76

The limit of -108 dBc/Hz is met by 6.8 dB at the worst code and corner, and the stretch of -115
dBc/Hz is missed by 0.18 dB at fast_hot, codes 0 and 1. The gate-bias term is largest where the
tuning slope is (code 0 at fast_hot, 120 MHz/V). At slow_cold the tail term of codes 1 and 2
rises to -121.7 and -121.4 dBc/Hz, because df0/dI is larger there.

Over offset
-----------

At fast_hot, code 0, the estimate is -67.4 dBc/Hz at 10 kHz, -93.3 at 100 kHz, -114.8 at 1 MHz
and -136.1 at 10 MHz. Leeson's term is the largest from about 15 kHz up. Below that the tail
term, which falls 30 dB a decade with the tail's flicker noise, takes over, and that region rests
on the kit's flicker model alone. The whole record is in ``doc/records/phase_noise.csv``, and the datasheet plots it.

The model's tuning curves agree with the transistors' tuning-curve record within about 0.03%
at the band ends (code 0 at fast_hot: 2.6433 and 2.7546 GHz against 2.6433 and 2.7552 GHz).
