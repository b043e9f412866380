# Hutloc

Hutloc is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a low-power radio transceiver. An
NMOS cross-coupled pair with an NMOS tail drives a centre-tapped tank, fed at its tap from vdd.
A three-bit cap_cmim bank selects one of eight sub-bands and an AC-coupled PMOS varactor pair
tunes within it. The varactors run on their accumulation side, so frequency rises with vtune.
A CML buffer, AC-coupled from the tank, drives a divider input of 25 fF per side. The bias
block mirrors a 100 uA reference into a tail of 2.64 mA (typical) through an RC noise filter that stays
charged while the block is disabled. At the enable edge a small capacitor on the filter, driven
from the enable, returns the charge that the tail gate takes, so the tail current is back within
a few nanoseconds.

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

The [datasheet](doc/datasheet.rst) gives the pins, the operating conditions, every figure at
each corner with its source, the main curves and the application notes.

## Results

The figures below come from `signoff run signoff/hutloc.toml` in the clean-clone CI run of
commit 21012f1 (Sat 26 Dec 2026) named below, with vref at 1.34 V. Every transistor bench
simulates the whole circuit with the drawn core, bias block and buffer extracted (capacitance
only), the wire loads between them from the drawn assembly, and the tank halves as their
generated model. Every device that carries tank current (pair, bank switches, varactors, the
buffer's pair) is in the kit's RF mode, one instance a drawn finger, and the tank halves carry the
coil's temperature coefficients, so each corner simulates the coil at its own temperature. The
corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V,
85 C), and the device limit is judged at both supply ends of each. Mismatch figures are the range
of 8 fixed-seed samples at typical. The phase noise is the model's estimate: Leeson's expression
with the noise factor of Rael and Abidi, fed by ngspice .noise of the biased core at the same
corner, judged at every code's 0 V, 0.6 V and predicted worst tune voltage.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Oscillation at code 3, 0.6 V (GHz) | 2.36 to 2.52 typical, 2.2 to 2.7 | 2.44869 | 2.36962 | 2.54119 | osc, transistors |
| Supply current at 1.2 V, 27 C (mA) | at most 9 | 4.346 | 4.302 | 4.389 | osc, transistors |
| Lowest frequency (GHz) | at most 2.36 | 2.2228 | 2.14378 | 2.31469 | tuning, transistors |
| Highest frequency (GHz) | at least 2.52 | 2.64997 | 2.56223 | 2.75189 | tuning, transistors |
| Smallest adjacent-code overlap (%) | at least 20 | 47.57 | 43.28 | 52.07 | tuning, transistors |
| Tuning, 8 mismatch samples | as above | low 2.22237 to 2.22325 GHz, high 2.64954 to 2.65052 GHz, overlap 47.38 to 47.71% | | | tuning, transistors |
| One-way tune span in 0.1 V steps, each code (V) | at least 1.2 | 1.2 every code | 1.2 every code | 1.2 every code | span0 to span7, transistors |
| Start-up t90 (ns) | at most 200 | 23.36 | 20.53 | 48.3 | startup, transistors |
| Start-up t90, 8 mismatch samples (ns) | at most 200 | 22.44 to 23.55 | | | startup, transistors |
| Tail headroom (mV) | at least 0 | 227.6 | 93.82 | 362.9 | headroom, transistors |
| Largest voltage across two nets at 1.08 V / 1.32 V (V) | at most 1.6 | 1.523 / 1.534 | 1.563 / 1.578 | 1.49 / 1.498 | headroom, transistors |
| Buffer swing, worst band end (mVpp) | at least 400 | 708.2 | 766.6 | 501.2 | buffer, transistors |
| Pushing at code 3, 0.6 V (MHz/V) | at most 30 | 5.663 | | | pushing, transistors |
| Phase noise at 1 MHz, worst code and tune voltage (dBc/Hz) | at most -108 | -113.61 (code 0, 0.45 V) | -116.07 (code 0, 0.4 V) | -109.41 (code 7, 0 V) | model, an estimate |
| Phase noise stretch (dBc/Hz) | at most -115, gates nothing | -113.61, missed | -116.07 | -109.41, missed | model, an estimate |
| Floor of the topology at the worst point, 3 mA (dBc/Hz) | | -118.00 | -121.00 | -115.82 | model |
| Model frequency error, worst code (%) | at most 1 | 0.0480 | 0.0412 | 0.0457 | model against transistors |

The tail runs at 2.64 mA at typical (2.66 mA at slow_cold and 2.63 mA at fast_hot, operating
points of the bias block and core with the tank nodes held at vdd, outside CI). That is the
current that keeps the tank nodes under the device limit at ss, -40 C and 1.32 V, where the cold
coil swings hardest. The supply current with the buffer and bias is 4.35 mA at typical. vref at
1.34 V keeps the varactor gates 33 mV above their C-V minimum at fast_hot and tune 1.2 V and
peaks them at 1.569 V at ss, -40 C and 1.32 V (`make varactor-window` on commit e2ffd70), and
costs 0.43 dB at the worst phase-noise point against vref at 1.2 V. At that point (fast_hot,
code 7, 0 V) the model gives a noise factor of 6.99 (tank 2.00, pair 4.19, tail 0.80), a loaded
Q of 6.02 and an amplitude of 0.204 V, with FM terms of -132.7 dBc/Hz (gate-bias resistors) and
-128.0 dBc/Hz (tail). The floor of the topology there, with a noiseless tail at 3 mA, is -115.82
dBc/Hz, so the stretch needs the worst point within 0.82 dB of it; three attempts and the reason
are in the design failure notes. A goal holds the phase_noise row at -109 dBc/Hz. The vref noise
density that costs 1 dB at each corner's worst point is 9.24, 7.16 and 80.9 nV/rtHz, and the
iref noise density 16.3, 17.0 and 24.4 pA/rtHz (typical, slow_cold, fast_hot).

CI's time. A clean clone's `.ci/run` of commit 924d49c took 1944 s on the 8-core machine of the
sessions before, and the same work has taken up to 1.6 times as long on another 8-core machine,
so the work since has cut CPU time: ngspice's KLU solver (16% on the tuning bench, with the same
readings), points judged by the ends of their window and carried on in the same run only where
they creep, start-up runs that end once their amplitude has stayed within 5% of its final value
for 20 ns, and the model bench's codes run four at a time. On that earlier machine, clean clones
of commits 446326d, fff4d3e and 723a69c ended with exit 0 in 1303 s, 1473 s and 1416 s. The
later runs were on an 8-core machine whose processor reads as AMD EPYC. There a clean clone of
commit 73a240c, with only the core drawn, took 761 s (626 s for the rows), and the model bench
alone at fast_hot (`signoff sim signoff/hutloc.toml model --corner fast_hot`, four codes at a
time, nothing else running) took 78 s of wall time and 262 s of CPU, 4.4 minutes of one core.
The drawn bias block and buffer cost 24% more CPU time on the tuning bench at typical (85 s
against 69 s, the band ends within 0.2 MHz). Clean clones' `.ci/run` of commits c526b07,
ca8ba8f and 40fcdf6 with an empty HOME ended with exit 0 in 1114 s, 1122 s and 1042 s there,
all five configurations at SIGNOFF PASS. The latest run was on a slower 8-core machine, whose processor also reads as
AMD EPYC: there the model bench alone at fast_hot took 149 s of wall time and 476 s of CPU on
commit 6d337a7, against 78 s and 262 s above. A clean clone's `.ci/run` of commit 6d337a7 with
an empty HOME ended with exit 0 in 1370 s (1110 s for the rows, 237 s for the faults). The
buffer and headroom benches now run on past 25 ns until their amplitude has settled. A clean
clone's `.ci/run` of commit bc7c4ad with an empty HOME (Sat 26 Dec 2026, started 22:33 UTC)
ended with exit 0 in 1463 s (1169 s for the rows, 264 s for the faults), and one of commit
21012f1, which gave the same figures, in 1625 s (1311 s for the rows, 284 s for the
faults, started 23:07 UTC), all five configurations at SIGNOFF PASS both times. At 27.1 minutes a
machine 1.6 times slower than this one would take about 43 minutes, past the 30 that CI aims at. hutloc passed 25 of 25 rows and both goals,
and both circuit faults were caught: buffer loads with a tenth of their squares gave 71.27 to
91.93 mVpp, and the mirror diode drawn 5.6 um wide gave -100.27 dBc/Hz at fast_hot (the row
fails at fast_hot only; -112.05 at typical and -115.05 at slow_cold). hutloc_core passed its
layout fault, and the other four configurations passed DRC, LVS, their rows and goals, the
assembly its LEF. The bias block's enable kick shortens the start-up runs: span0 and startup at
typical, run side by side on that machine, took 227 s of CPU on commit 6d337a7 against 262 s on
commit faac943. The commits after 21012f1 change the documents and add benches/settle.inc to the files that the waveforms record names in its header; a clean clone's `.ci/run` of commit 5389395 ended with exit 0 in 1633 s, all five configurations at SIGNOFF PASS.

The records were rerun with the drawn core, bias block and buffer extracted. `make crossings`
runs the tuning, startup, buffer and headroom benches at nine corner crossings (tuning on commit
c0029e1, startup on commit e8a870b, buffer and headroom and the ninth crossing on the tree of commit dde1667,
doc/crossings.rst): every crossing meets every row but the buffer swing at ff, 85 C, 1.08 V with
res and cap wcs, 385.4 mVpp at the band bottom. `make hot-start` runs start-up at
1.08 V and 85 C with wcs passives (commits 72aed48 and e8a870b, the same page): 102.4, 131.6 and
117.5 ns at ss, tt and ff, and 90.58 to 120.7 ns at ss and 111.2 to 167.5 ns at tt over 30
mismatch samples each. `make curves` (commit 91f9ffb, doc/tuning_curves.rst)
records every code's tuning curve in 0.05 V steps at the three corners: every code rises in
every step at every corner, and the slope spread over 0.2 to 1.0 V is 4.3 to 7.6. `make seed10`
on commit e8a870b gives 16.83 ns from a 10 mV seed against 23.36 ns from the 1 mV seed at
typical. `make model-records` (commit 91f9ffb, doc/phase_noise.rst) finds no tune voltage from
0 to 1.2 V worse than the judged ones, and the datasheet's phase-noise plot comes from it. `make
waveforms` records the start-up envelope and the buffer output that the datasheet plots. `make
varactor-window` was last run on commit e2ffd70, before the bias block and buffer were drawn.
The design review table (doc/design_review.rst) and the design failure notes
(doc/design_failures.rst) record how the design got here.

## Open items

| Item | Best figure |
|---|---|
| Buffer swing at ff, 85 C, 1.08 V with res and cap wcs, a corner crossing (project item in `signoff/pending`) | 385.4 mVpp at the band bottom against 400 (drawn blocks extracted, corner crossings page) |
| Phase-noise stretch of -115 dBc/Hz, worst corner (printed, gates nothing) | -109.41 dBc/Hz at fast_hot, code 7, 0 V (model), against a floor of -115.82 dBc/Hz there |
| The tank ladder's inductance over 1 to 8 GHz (listed miss of the generator's tests) | 7.62% drift against a 1% aim, 0.68% over 2.2 to 2.7 GHz |
| Tuning slope spread of at most 5 over 0.2 to 1.0 V (an aim) | 5.4 to 5.7 at typical, 7.0 to 7.6 at slow_cold, 4.3 to 4.5 at fast_hot |
| Start-up from a 10 mV seed against the 1 mV seed, at most 5 ns apart (*Design review of the Hutloc plan*, case R1; project item in `signoff/pending`) | 6.53 ns at typical (16.83 against 23.36 ns, drawn blocks extracted) |
| Supply and ground drops in the drawn assembly (design review case D1) | not simulated: the extraction holds capacitance only; about 10 to 30 mV of ground return through the blocks' rings, read off the drawing |

## Layout

![Drawn assembly](doc/layout.png)

Everything but the coil is drawn. Each block has its own script in `layout/`, built on the
shared helpers of `layout/drawing.py` with the kit's PCells, one device at a time, and `make
layout` writes the blocks, the assembly and its LEF abstract into `build/gds/` and `build/lef/`.

| Block | Script | Size (um) | Drawn as |
|---|---|---|---|
| hutloc_core | `layout/hutloc_core.py` | 131.7 by 166.7 | Mirror-symmetric about a vertical axis with tankp on the left. The pair and the split tail sit at the bottom of the axis, with the fixed capacitors beside them, the bank switches stand on the axis above them with each bit's capacitors on both sides, and the varactors and their coupling capacitors are at the top. Each tank node joins its capacitors' top plates on a TopMetal1 spine |
| hutloc_bias | `layout/hutloc_bias.py` | 77.2 by 84.5 | One row of devices under the filter capacitor (7.3 pF in two pieces). The kick capacitor, a 17.1 um square, sits in the corner above the enable and kick inverters. The mirror diode's two 2.4 um fingers lie between two dummies, with their gates running the same way as the core tail's |
| hutloc_buffer | `layout/hutloc_buffer.py` | 55.0 by 108.8 | Mirror-symmetric, the pair's eight fingers interdigitated A B B A, B A A B with dummies at both ends, the rsil loads side by side with a dummy outside each, and the tail below the pair |
| hutloc_assembly | `layout/hutloc_assembly.py` | 177.1 by 286.1 | The core on top with the buffer turned over under it on the same axis and the bias block beside the buffer. The coil's ports (tankp, tankn and the centre tap on vdd) are TopMetal2 pads at the top edge, and the tank routes to them and to the buffer are mirror images |

The bank switches' strips are strapped on Metal1 alone, and every other switch finger is
turned round, so that no two strips on opposite sides of the tank face each other across a
gap between fingers. Both keep the switches' off-state coupling, which lowers the band top,
near the transistors' own.

Each drawn block has a configuration of its own, which runs the kit's DRC decks and LVS,
extracts its capacitance and runs one row on that block alone. `signoff/hutloc_assembly.toml`
also judges the assembly's LEF abstract.

| Configuration | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| hutloc_core | Tank balance at codes 0 and 7, at most 1% | 0.0125% | 0.0116% | 0.0135% |
| hutloc_bias | Core tail's mirrored current at 100 uA of reference, 2.35 to 2.72 mA | 2.519 mA | 2.638 mA | 2.431 mA |
| hutloc_buffer | Swing into 25 fF a side from 0.187 V differential at 2.22 GHz, at least 400 mVpp | 496.8 | 483.2 | 461.6 |
| hutloc_assembly | Tank balance at the coil's ports, codes 0 and 7, at most 1% | 0.0241% | 0.0225% | 0.0259% |

These come from `signoff run` of each configuration in the clean-clone CI run of commit 21012f1,
extracted blocks. The whole-circuit configuration, `signoff/hutloc.toml`, lists core, bias
block and buffer as drawn leaves, so every whole-circuit bench simulates their three
extractions. The assembly is not listed there, because sign-off would then hide the blocks
inside it. The wire loads between the blocks in `cells/hutloc.spice` (6 fF a tank node, 4.9 fF
on tailg, 4.1 fF on bufbias and 8.4 and 9.3 fF on the outputs) are each net's wiring in the
assembly's extraction less what the blocks' own extractions hold, and a goal of 1030 fF on the
assembly's wiring (1028.9 fF in that run, 72.0 fF of it the bias block's own) holds them.

Each script also prints two of the kit's rules as margins of its block, which the DRC still
judges. At commit 4bbc823 `make layout` printed these for the core. The farthest N+ area
outside a well lies 9.00 um from a substrate tie (LU.b allows 20 um). The smallest space beside
a wide line is 0.35 um on Metal1 (0.22 um needed), 0.30 um on Metal2 to Metal4 (0.24 um) and
0.60 um on Metal5 (0.24 um), with 0.97 um beside the Metal5 plates over 10 um wide (0.6 um).

The current density of the drawn wiring was not checked, because the kit states its limits
only in its process specification, a PDF that no tool on this machine reads. The largest DC
current is the 2.6 mA tail, which reaches the core's ring through the pair's 0.8 um Metal1
ring and two 1 um Metal1 straps. The extraction holds capacitance only, so no supply or ground
drop is simulated.

## Ports

| Pin | Kind | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Tank centre tap, buffer, bias |
| en | CMOS input | 0 or vdd | High starts the oscillator. Low turns off the tail and the buffer, while the reference keeps the bias filter charged |
| iref | current input | 100 uA | Reference current into the mirror diode |
| vref | voltage input | 1.34 V | Varactor gate bias, which keeps the varactors' gates on their accumulation side of the capacitance minimum over the whole swing, so tuning never reverses, and under the device limit |
| vtune | voltage input | 0 to 1.2 V | Source, drain and n-well of both varactors |
| b2, b1, b0 | CMOS inputs, static | 0 or vdd | Sub-band code, b2 the MSB. Code 0 is the highest band. Code 3 at 0.6 V tune is mid-band |
| outp, outn | CML outputs | | To the divider, 25 fF per side |
| tankp, tankn | coil ports | | TopMetal2 pads at the assembly's top edge for the two ends of the coil, whose centre tap goes to the vdd pad between them |

## Using it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on this machine. `signoff`
judges every row of the specification on the project's benches. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Runs the osc bench at the typical corner and prints its figures |
| `make test` | Generates the tank, draws every block and the assembly, runs pytest, then `signoff run` on each configuration in `signoff/`, and ends with each verdict |
| `make tank` | Generates the tank half into `build/tank/` |
| `make layout` | Draws the core, the bias block, the buffer and the assembly into `build/gds/`, writes the assembly's LEF into `build/lef/`, and prints each block's LU.b and wide-line margins |
| `make plots` | Plots the drawn assembly into `doc/layout.png` |
| `make crossings` | Runs the shortest bench of each block at the nine corner crossings, four runs at a time, outside CI |
| `make hot-start` | Runs start-up at 1.08 V and 85 C at ss, tt and ff with wcs passives, and 30 mismatch samples at ss and tt there, outside CI |
| `make seed10` | Runs start-up from a 10 mV seed and from the 1 mV seed at typical, outside CI |
| `make curves` | Records every code's tuning curve in 0.05 V steps at the three corners, outside CI |
| `make varactor-window` | Records the varactor's C-V minimum and the gate swing at both bounds of vref's window (fast_hot at tune 1.2 V, ss at -40 C and 1.32 V at tune 0), and typical, outside CI |
| `make model-records` | Solves the model over every tune voltage at the three corners and records its phase noise from 10 kHz to 10 MHz, outside CI (about 14 minutes on 8 cores) |
| `make waveforms` | Records the start-up envelope and the buffer output at typical for the datasheet |
| `make datasheet-plots` | Plots the datasheet's curves from the records in `doc/records/` |

`.ci/run` installs the Python packages and runs `make test`. The five sign-off configurations run side by side, and their logs are printed once all have ended.

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a file. `hutloc_tank_half.spice` is generated, the others are hand-written |
| `benches/` | ngspice decks, their shared harness, `post.py`, which turns waveforms into figures, the command benches `headroom.py` and `model.py` with their decks, and `command.py`, which runs a deck at the bench's corner |
| `hutloc/` | `inductor.py` (the reference paper's formulas), `tank.py` (ladder fit and netlist writer), `measure.py` (waveform measurements), `model.py` (the behavioural model: describing-function solve, Leeson and Rael-Abidi) |
| `layout/` | One script a drawn block (`hutloc_core.py`, `hutloc_bias.py`, `hutloc_buffer.py`) and the assembly's (`hutloc_assembly.py`), their shared helpers and rule margins in `drawing.py`, `lef.py`, which writes a block's LEF abstract from its GDS, and `plot.py` |
| `signoff/` | `hutloc.toml` (every row, with the drawn core, bias block and buffer extracted), `hutloc_core.toml`, `hutloc_bias.toml`, `hutloc_buffer.toml` and `hutloc_assembly.toml` (DRC, LVS and one row of each drawn block, and the assembly's LEF), the locked copies `hutloc.limits.toml`, `hutloc_core.limits.toml` and `hutloc_drawn.limits.toml` (the corners of the other drawn blocks), and `pending` |
| `records/` | Configurations and scripts of the runs kept outside CI: the corner crossings, start-up at 85 C and 1.08 V, the 10 mV seed, the tuning curves, the model over the full grid, the datasheet's waveforms, and `plots.py`, which draws the datasheet's curves |
| `tests/` | pytest for the generator, the measurements, the model and the layout's rule margins, `cases/` with the model's test inputs, and `faults/`, the three planted faults |
| `doc/` | The datasheet, the design review table, the design failure notes, the record pages (corner crossings, tuning curves, phase noise), `records/` with the records' values, and the plots |
