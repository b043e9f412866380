# Hutloc

Hutloc is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a low-power radio transceiver. An
NMOS cross-coupled pair with an NMOS tail drives a centre-tapped tank, fed at its tap from vdd.
A three-bit cap_cmim bank selects one of eight sub-bands and an AC-coupled PMOS varactor pair
tunes within it. A CML buffer, AC-coupled from the tank, drives a divider input of 25 fF per
side. The bias block mirrors a 100 uA reference into the tail through an RC noise filter that
stays charged while the block is disabled, so the oscillator starts within a few nanoseconds
of the enable edge.

```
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
```

The spiral inductor is not drawn. Each tank half is a lumped, frequency-dependent model that
`hutloc/tank.py` generates from *Easy Simulation and Design of On-Chip Inductors in Standard
CMOS Processes* (Christensen and Jørgensen, Sections 3 to 5).

## Results

All figures below come from one run of `.ci/run` (`signoff run signoff/hutloc.toml`) on the schematic netlists
(every block as transistors, the core not yet drawn or extracted), at the corners of the
specification: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff,
1.32 V, 85 C). Mismatch figures are the worst of 8 fixed-seed samples at typical. The phase
noise and the model agreement need the behavioural model, which is not built yet.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Oscillation at code 3, 0.6 V (GHz) | 2.36 to 2.52 typical, 2.2 to 2.7 | 2.471 | 2.376 | 2.578 | osc bench, schematic |
| Differential swing at code 3, 0.6 V (Vpp) | | 0.880 | 0.821 | 0.932 | osc bench, schematic |
| Supply current at 1.2 V, 27 C (mA) | at most 9 | 4.68 | 4.59 | 4.76 | osc bench, schematic |
| Lowest frequency (GHz) | at most 2.36 | 2.218 | 2.129 | 2.319 | tuning bench, schematic |
| Highest frequency (GHz) | at least 2.52 | 2.680 | 2.576 | 2.793 | tuning bench, schematic |
| Smallest adjacent-code overlap (%) | at least 20 | 35.2 | 29.2 | 40.7 | tuning bench, schematic |
| Tuning, worst of 8 mismatch samples | as above | 2.219, 2.679 GHz, 34.9% | | | tuning bench, schematic |
| One-way tune span (V) | at least 1.2 | 1.2 | 1.2 | 1.2 | tuning bench, schematic |
| Start-up t90 (ns) | at most 200 | 45.7 | 47.8 | 46.0 | startup bench, schematic |
| Start-up t90, worst of 8 mismatch samples (ns) | at most 200 | 46.2 | | | startup bench, schematic |
| Tail headroom (mV) | at least 0 | 98.9 | 67.0 | 134.3 | headroom bench, schematic |
| Largest voltage across two nets (V) | at most 1.6 | 1.442 | 1.411 | 1.576 | headroom bench, schematic |
| Buffer swing, worst band end (mVpp) | at least 400 | 711 | 634 | 716 | buffer bench, schematic |
| Pushing at code 3, 0.6 V (MHz/V) | at most 30 | 4.7 | | | pushing bench, schematic |
| Phase noise at 1 MHz (dBc/Hz) | at most -108 | not built | | | model |
| Model frequency error (%) | at most 1 | not built | | | model |

Frequency falls as the code rises and rises with vtune in every code. The varactor gate bias
vref is 1.2 V. One nanosecond of whole-circuit transient takes about 0.095 s of CPU time
(a run of the osc deck at typical outside CI, 301 ns of transient, took 28.6 s of user time on one thread). The whole of
`.ci/run`, from a clean clone with an empty HOME, took 449 s of wall time on 8 cores.

## Ports

| Pin | Kind | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Tank centre tap, buffer, bias |
| en | CMOS input | 0 or vdd | High starts the oscillator. Low turns off the tail and the buffer, while the reference keeps the bias filter charged |
| iref | current input | 100 uA | Reference current into the mirror diode |
| vref | voltage input | 1.2 V | Varactor gate bias, which keeps the varactors out of inversion |
| vtune | voltage input | 0 to 1.2 V | Source, drain and n-well of both varactors |
| b2, b1, b0 | CMOS inputs, static | 0 or vdd | Sub-band code, b2 the MSB. Code 0 is the highest band. Code 3 at 0.6 V tune is mid-band |
| outp, outn | CML outputs | | To the divider, 25 fF per side |

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on this machine. `signoff`
judges every row of the specification on the project's benches. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Runs the osc bench at the typical corner and prints its figures |
| `make test` | Generates the tank, runs pytest, then `signoff run` on each configuration in `signoff/`, and ends with each verdict |
| `make tank` | Generates the tank half into `build/tank/` |

`.ci/run` installs the Python packages and runs `make test`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a file. `hutloc_tank_half.spice` is generated, the others are hand-written |
| `benches/` | ngspice decks, their shared harness and `post.py`, which turns waveforms into figures |
| `hutloc/` | `inductor.py` (the reference paper's formulas), `tank.py` (ladder fit and netlist writer), `measure.py` (waveform measurements) |
| `signoff/` | `hutloc.toml`, the locked limits copy `hutloc.limits.toml`, and `pending` |
| `tests/` | pytest for the generator and the measurements |
| `doc/` | Design review table and design failure notes |
