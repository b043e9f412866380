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
     - The tuning slope K at 0.6 V from driven runs at 0.55 and 0.65 V, and the noise density S_g
       of one varactor gate from .noise
   * - Tail amplitude to frequency
     - (df0/dI)^2 S_tail / (2 df^2)
     - The tail's common-mode noise density at df, and df0/dI from the model's frequency against
       amplitude, taking the amplitude in proportion to the tail current

The pair's flicker noise is left out, because in a symmetric pair it shifts no zero crossing to
first order. Mismatch of the drawn pair is not modelled.

What was run
------------

``make model-records`` runs ``signoff sim records/model.toml model_full`` at the three
sign-off corners. That bench is the CI model bench with the driven runs extended to every tune
voltage from 0 to 1.2 V in 0.1 V steps, two codes at a time. ``records/model_records.py``
then collects ``doc/records/phase_noise.csv`` (every code, 31 offsets from 10 kHz to 10 MHz) and
``doc/records/model_tuning.csv`` (the model's amplitude and frequency at every tune voltage).
The run of 2026-12-25 used commit 91a9f21, with the core drawn and extracted (capacitance only)
and the tank half, the bias block and the buffer as schematic. It took 20 minutes of wall time
and 100 minutes of CPU time. Every code at every corner and tune voltage gave a solution, and
the worst phase noise at 1 MHz, -114.82 dBc/Hz at fast_hot, equals that of the CI model bench.

Results at 1 MHz
----------------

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
