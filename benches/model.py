"""Hutloc model bench."""

import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from command import environment, run_deck  # noqa: E402
from hutloc import measure, model  # noqa: E402

CODES = tuple(range(8))
TUNE = 0.6
SWEEP_TUNES = tuple(round(0.1 * step, 1) for step in range(13))
RANGE_ENDS = (0.0, 1.2)
SLOPE_STEP = 0.05
# The full solve of the records uses the sweep's own grid
FULL_TUNES = SWEEP_TUNES
OFFSET = 1e6
RECORD_OFFSETS = np.logspace(4, 7, 31)

# Drive runs keep their last cycle, 200 samples a cycle
# Four cycles settle the conductance to about 0.2%. The slope and the scan need only differences
# of capacitance between tune voltages, which three and two cycles give within 0.4% and 1.5%.
DRIVE_CYCLES = 4
SLOPE_CYCLES = 3
SCAN_CYCLES = 2
KEPT_CYCLES = 1
CYCLE_SAMPLES = 200
DRIVE_LINES = {
    "param": ".param code=3 tune=0.6 fdrive=2.45e9 amp=0.4",
    "points": "set points = ( 1 )",
    "tunes": "set tunes = ( 0.6 )",
    "amplitudes": "set amplitudes = ( 0.4 )",
    "frequencies": "set frequencies = ( 2.45e9 )",
    "steps": "set steps = ( 2.040816e-12 )",
    "stops": "set stops = ( 2.040816e-09 )",
}

# First drives either side of the current-limited amplitude, widened while they miss the solution
# The solved amplitude lay between 0.94 and 1.04 times the guess at the three corners.
BRACKET = (0.9, 1.06)
WIDEN = 1.5
WIDEN_ROUNDS = 4

# Driven scan about the small-signal slope peak, at one amplitude
# The swing moves the driven slope's peak up to 0.06 V below the small-signal one, and the tank
# loss, which rises toward 0 V, moves the estimate's peak about 0.02 V lower still.
SCAN_GRID = 0.05
SCAN_OFFSETS = (-0.15, -0.1, -0.05, 0.0, 0.05)

SMALL_LINES = {
    "first": "set first = 1",
    "codes": "set codes = ( 0 1 2 3 4 5 6 7 )",
    "tunes": "set tunes = ( 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 )",
    "points": "set points = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 )",
}

# Tail current steps of the whole-circuit runs, after the settled window that the agreement reads
# Up and then down about the bias, so that the curvature of f(I) cancels: at fast_hot, code 0, a
# one-sided step of 200 uA gave 1.3 times the slope of a 100 uA step, while steps of 50 and 100 uA
# either way agree within 0.07 MHz/mA. Each step rings for about 5 ns, and reading 1 ns later
# moved df/dI by at most 3%.
TAIL_STEP = 100e-6
STEP_UP = 25e-9
STEP_SETTLE = 5e-9
STEP_WINDOW = 3e-9
STEP_DOWN = STEP_UP + STEP_SETTLE + STEP_WINDOW
OSC_STOP = STEP_DOWN + STEP_SETTLE + STEP_WINDOW
DRIFT_WINDOW = 10e-9
OSC_LINES = {
    "param": ".param tail_step=100u t_up=25n t_down=33n",
    "stop": "set stop_time = 41n",
    "codes": "set codes = ( 0 1 2 3 4 5 6 7 )",
}

# Floor of the topology at the worst point: a noiseless tail at about 3 mA, and the largest
# differential amplitude that keeps a tank node under the kit's 1.6 V at the highest supply
FLOOR_CURRENT = 3e-3
DEVICE_LIMIT_V = 1.6
HIGHEST_SUPPLY_V = 1.32

# Solve between these frequencies, inside the AC sweeps of model_small.sp
SOLVE_BAND = np.linspace(1.85e9, 2.95e9, 2201)
SENSE_OHMS = 1.0
TAIL_STEP_V = 5e-3


def spice_number(text):
    """A SPICE value with an engineering suffix, such as 20f or 1.2meg."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE value: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def routing_capacitance():
    """The top level's wire load on a tank node, which lies in no block."""
    text = (ROOT / "cells" / "hutloc.spice").read_text()
    match = re.search(r"^cwire_tankp\s+tankp\s+vss\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise measure.MeasureError("cells/hutloc.spice has no cwire_tankp load")
    return spice_number(match.group(1))


def spice_list(values, form):
    return "( " + " ".join(format(value, form) for value in values) + " )"


# Readers

def read_sweep(path):
    wave = measure.read_wrdata(path, scale="frequency")
    names = [name for name in wave if name != "frequency"]
    if len(names) != 2:
        raise measure.MeasureError(f"{path} should hold a real and an imaginary column")
    return model.Sweep(wave["frequency"], wave[names[0]] + 1j * wave[names[1]])


def read_path(path):
    """A transfer magnitude against frequency, such as the reference's path to a varactor gate."""
    wave = measure.read_wrdata(path, scale="frequency")
    names = [name for name in wave if name != "frequency"]
    if len(names) != 1:
        raise measure.MeasureError(f"{path} should hold one magnitude column")
    return wave["frequency"], wave[names[0]]


def path_at(path, frequency):
    """A transfer magnitude at a frequency, interpolated on log axes."""
    frequencies, magnitude = path
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise measure.MeasureError(f"{frequency:.4g} Hz lies outside the transfer sweep")
    if np.any(magnitude <= 0):
        raise measure.MeasureError("a transfer sweep holds a magnitude that is not positive")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(magnitude))))


def read_spectrum(path):
    wave = measure.read_wrdata(path, scale="frequency")
    if "onoise_spectrum" not in wave:
        raise measure.MeasureError(f"{path} holds no onoise_spectrum")
    return wave["frequency"], wave["onoise_spectrum"]


def density_at(spectrum, frequency):
    """Noise density in unit^2/Hz at a frequency, interpolated on log axes."""
    frequencies, amplitude = spectrum
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise measure.MeasureError(f"{frequency:.4g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(amplitude ** 2))))


def read_operating_points(path):
    """The three operating points of model_small.sp: bias, tail-gate step and pair step."""
    names = ("i(vdp)", "i(vdn)", "v(tankp)", "v(tankn)")
    values = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise measure.MeasureError(f"{path}:{number}: not a printed value: {line!r}")
        expected = names[len(values) % len(names)]
        if match.group(1) != expected:
            raise measure.MeasureError(f"{path}:{number}: {match.group(1)} where {expected} belongs")
        try:
            values.append(float(match.group(2)))
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: not a number: {line!r}") from error
    if len(values) != 3 * len(names):
        raise measure.MeasureError(f"{path} holds {len(values)} values, three operating points need 12")
    return [dict(zip(names, values[k:k + 4])) for k in range(0, 12, 4)]


def read_drive(path, frequency):
    wave = measure.read_wrdata(path)
    for name in ("tankp", "tankn", "ip", "in"):
        if name not in wave:
            raise measure.MeasureError(f"{path} holds no {name}")
    return model.side_admittance(wave["time"], wave["tankp"], wave["tankn"], wave["ip"], wave["in"],
                                 frequency, KEPT_CYCLES)


def read_tune_sweep(folder, code, network):
    """Small-signal frequency of one code at every tune voltage of the first small-signal run."""
    frequencies = []
    for point, tune in enumerate(SWEEP_TUNES, start=1):
        core = read_sweep(Path(folder) / f"model_sweep_code{code}_point{point}.txt")
        try:
            frequencies.append(model.resonance(lambda f: network(f).imag + core(f).imag, SOLVE_BAND))
        except model.ModelError as error:
            raise model.ModelError(f"code {code} at {tune:g} V: {error}") from error
    return np.array(frequencies)


def read_step_run(path):
    wave = measure.read_wrdata(path)
    if "vdiff" not in wave:
        raise measure.MeasureError(f"{path} holds no vdiff")
    return wave


# Simulations

def drive(folder, header, netlist, code, runs):
    """Drive the core of one code at each (tune, amplitude, frequency, cycles) of runs, and return
    the admittances in the same order."""
    frequencies = [float(f"{frequency:.9e}") for _, _, frequency, _ in runs]
    run_deck("model_drive.sp", folder, header, netlist, replace={
        DRIVE_LINES["param"]: f".param code={code} tune=0.6 fdrive=2.45e9 amp=0.4",
        DRIVE_LINES["points"]: "set points = " + spice_list(range(1, len(runs) + 1), "d"),
        DRIVE_LINES["tunes"]: "set tunes = " + spice_list([run[0] for run in runs], "g"),
        DRIVE_LINES["amplitudes"]: "set amplitudes = " + spice_list([run[1] for run in runs], ".4f"),
        DRIVE_LINES["frequencies"]: "set frequencies = " + spice_list(frequencies, ".9e"),
        DRIVE_LINES["steps"]: "set steps = " + spice_list([1 / (f * CYCLE_SAMPLES) for f in frequencies], ".9e"),
        DRIVE_LINES["stops"]: "set stops = " + spice_list([run[3] / f for run, f in zip(runs, frequencies)], ".9e"),
    })
    return [read_drive(Path(folder) / f"model_drive_point{point}.txt", frequency)
            for point, frequency in enumerate(frequencies, start=1)]


class Code:
    """The bias, tail noise and tune sweep of one bank code at one corner."""

    def __init__(self, folder, code, network, kt):
        self.code = code
        self.network = network
        self.kt = kt
        self.points = read_operating_points(folder / "model_op.txt")
        self.tail_noise = read_spectrum(folder / "model_noise_tail.txt")
        self.iref_path = read_path(folder / "model_iref.txt")
        self.sweep = read_tune_sweep(folder, code, network)
        self.peak_tune, self.peak_slope = model.slope_peak(SWEEP_TUNES, self.sweep)
        self.judged = ()

    def sweep_frequency(self, tune):
        """Small-signal frequency between the sweep's points, for the first drive frequency of a scan."""
        return float(np.interp(tune, SWEEP_TUNES, self.sweep))

    def bias(self):
        """Tail current, tail and pair transconductance from the three operating points."""
        rest, tail_step, pair_step = self.points
        current = rest["i(vdp)"] + rest["i(vdn)"]
        tail_gm = (tail_step["i(vdp)"] + tail_step["i(vdn)"] - current) / TAIL_STEP_V
        differential_current = pair_step["i(vdp)"] - pair_step["i(vdn)"] - (rest["i(vdp)"] - rest["i(vdn)"])
        differential_voltage = pair_step["v(tankp)"] - pair_step["v(tankn)"] - (rest["v(tankp)"] - rest["v(tankn)"])
        pair_gm = -differential_current / differential_voltage
        if current <= 0 or tail_gm <= 0 or pair_gm <= 0:
            raise measure.MeasureError(f"code {self.code}: bias gives I {current:.3g} A, tail gm {tail_gm:.3g} S, "
                                       f"pair gm {pair_gm:.3g} S")
        return current, tail_gm, pair_gm


class Point:
    """The held core of one code at one tune voltage."""

    def __init__(self, folder, point, tune, code):
        self.tune = tune
        self.code = code
        self.core_small = read_sweep(folder / f"model_core_point{point}.txt")
        self.passive = read_sweep(folder / f"model_passive_point{point}.txt")
        self.pair_noise = read_spectrum(folder / f"model_noise_pair_point{point}.txt")
        self.gate_noise = read_spectrum(folder / f"model_noise_gate_point{point}.txt")
        self.vref_path = read_path(folder / f"model_vref_point{point}.txt")

    def small_signal_frequency(self):
        return model.resonance(lambda f: self.code.network(f).imag + self.core_small(f).imag, SOLVE_BAND)

    def amplitude_guess(self, frequency):
        loss = self.code.network(frequency).real + self.passive(frequency).real
        return model.current_limited_amplitude(self.code.bias()[0], 1.0 / loss)

    def oscillator(self, frequency, grid):
        """Describing function over amplitude, the small-signal point at frequency first.

        grid maps each driven amplitude to its admittance and drive frequency.
        """
        amplitudes = sorted(amplitude for amplitude, driven in grid.items() if driven is not None)
        admittances = [(self.core_small(frequency), frequency)] + [grid[amplitude] for amplitude in amplitudes]
        return model.Oscillator(self.code.network, [0.0, *amplitudes], [y.real for y, _ in admittances],
                                [y.imag / (2 * math.pi * f) for y, f in admittances], SOLVE_BAND)


def next_amplitude(oscillator):
    """The amplitude to drive next when every driven amplitude lies on one side of the solution, else None."""
    driven = oscillator.amplitudes[1:]
    if oscillator.net_conductance(0.0) >= 0:
        return None
    if oscillator.net_conductance(driven[0]) >= 0:
        return driven[0] / WIDEN
    if oscillator.net_conductance(driven[-1]) < 0:
        return driven[-1] * WIDEN
    return None


def bracket(folder, header, netlist, code, points, small, grids, extra=()):
    """Drive the grids' new amplitudes, and the extra runs alongside, then widen each grid until it
    brackets its amplitude. Returns the oscillators and the extra runs' admittances."""
    runs = list(extra)
    for round_number in range(WIDEN_ROUNDS + 1):
        runs += [(tune, amplitude, small[tune], DRIVE_CYCLES) for tune, grid in grids.items()
                 for amplitude, driven in grid.items() if driven is None]
        name = folder.name if round_number == 0 else f"{folder.name}_widen{round_number}"
        admittances = drive(folder.parent / name, header, netlist, code.code, runs)
        if round_number == 0:
            extra_admittances, admittances = admittances[:len(extra)], admittances[len(extra):]
            runs = runs[len(extra):]
        for (tune, amplitude, frequency, _), admittance in zip(runs, admittances):
            grids[tune][amplitude] = (admittance, frequency)
        oscillators = {tune: points[tune].oscillator(small[tune], grid) for tune, grid in grids.items()}
        missing = {tune: next_amplitude(oscillator) for tune, oscillator in oscillators.items()}
        missing = {tune: amplitude for tune, amplitude in missing.items() if amplitude is not None}
        if not missing:
            return oscillators, extra_admittances
        if round_number == WIDEN_ROUNDS:
            raise model.ModelError(f"code {code.code}: the drives never bracket the amplitude at "
                                   + ", ".join(f"{tune:g} V" for tune in missing))
        runs = []
        for tune, amplitude in missing.items():
            print(f"code {code.code} at {tune:g} V: the drives miss the amplitude, adding {amplitude:.4f} V", flush=True)
            grids[tune][round(amplitude, 4)] = None


def solved(tune, point, oscillator):
    try:
        amplitude = round(oscillator.solve()[0], 4)
    except model.ModelError as error:
        raise model.ModelError(f"code {point.code.code} at {tune:g} V: {error}") from error
    return {"tune": tune, "amplitude": amplitude, "frequency": oscillator.frequency(amplitude),
            "oscillator": oscillator, "point": point}


def slope_runs(solution):
    return [(solution["tune"] + side * SLOPE_STEP, solution["amplitude"], solution["frequency"], SLOPE_CYCLES)
            for side in (-1, 1)]


def set_slope(solution, admittances):
    """Tuning slope from the drives a step either side of the solution, at its amplitude."""
    network, frequency = solution["point"].code.network, solution["frequency"]
    sides = [model.loaded_frequency(network, admittance.imag / (2 * math.pi * frequency), SOLVE_BAND)
             for admittance in admittances]
    solution["slope"] = (sides[1] - sides[0]) / (2 * SLOPE_STEP)


def read_points(folder, header, netlist, code, tunes):
    """Run the held core of one code at each tune voltage, and read it."""
    run_deck("model_small.sp", folder, header, netlist, replace={
        SMALL_LINES["first"]: "set first = 0",
        SMALL_LINES["codes"]: f"set codes = ( {code.code} )",
        SMALL_LINES["tunes"]: "set tunes = " + spice_list(tunes, "g"),
        SMALL_LINES["points"]: "set points = " + spice_list(range(1, len(tunes) + 1), "d"),
    })
    return {tune: Point(folder, index, tune, code) for index, tune in enumerate(tunes, start=1)}


def scan_tunes(peak):
    """Scan tune voltages on a 0.05 V grid about the small-signal slope peak, inside the tune range."""
    span = SCAN_OFFSETS[-1] - SCAN_OFFSETS[0]
    start = min(max(round(peak / SCAN_GRID) * SCAN_GRID + SCAN_OFFSETS[0], RANGE_ENDS[0]), RANGE_ENDS[1] - span)
    return tuple(round(start + offset - SCAN_OFFSETS[0], 2) for offset in SCAN_OFFSETS)


def expected_worst(tunes, frequencies, anchors):
    """Tune voltage where the estimate should peak, and the driven slope's own peak and value.

    The driven slope between the scan's tune voltages is fitted by a parabola and feeds the
    gate-bias resistors' term. Leeson's term and the gate noise are interpolated between the
    solved anchors (0 and 0.6 V), since both change slowly with the tune voltage.
    """
    tunes = np.asarray(tunes)
    middles = 0.5 * (tunes[1:] + tunes[:-1])
    slopes = np.abs(np.diff(frequencies) / np.diff(tunes))
    fit = np.polyfit(middles, slopes, 2)
    fine = np.arange(middles[0], middles[-1] + 1e-9, 0.005)
    slope = np.polyval(fit, fine)
    known = sorted(anchors)
    leeson = 10 ** (np.interp(fine, known, [anchors[tune]["leeson_db"] for tune in known]) / 10)
    gate = np.exp(np.interp(fine, known, [math.log(anchors[tune]["gate_density"]) for tune in known]))
    total = leeson + 2 * model.frequency_modulation(OFFSET, slope / 2, gate)
    peak = fine[int(np.argmax(slope))]
    return float(fine[int(np.argmax(total))]), float(peak), float(np.max(slope))


def solve_code(folder, header, netlist, code, full):
    """Solve one code at 0 V, 0.6 V and the tune voltage where its estimate should peak."""
    run_folder = folder / f"code{code.code}"
    fixed = tuple(sorted({RANGE_ENDS[0], TUNE} | (set(FULL_TUNES) if full else set())))

    # Read the held core at the fixed tune voltages and guess each amplitude
    points = read_points(run_folder / "points", header, netlist, code, fixed)
    small = {tune: point.small_signal_frequency() for tune, point in points.items()}
    guesses = {tune: point.amplitude_guess(small[tune]) for tune, point in points.items()}
    grids = {tune: {round(factor * guesses[tune], 4): None for factor in BRACKET} for tune in fixed}

    # Bracket their amplitudes, and scan the tune voltage at one amplitude about the slope peak
    scan = scan_tunes(code.peak_tune)
    scan_amplitude = round(float(np.interp(np.mean(scan), [RANGE_ENDS[0], TUNE],
                                           [guesses[RANGE_ENDS[0]], guesses[TUNE]])), 4)
    scan_runs = [(tune, scan_amplitude, code.sweep_frequency(tune), SCAN_CYCLES) for tune in scan]
    oscillators, scanned = bracket(run_folder / "first", header, netlist, code, points, small, grids, scan_runs)
    solutions = {tune: solved(tune, points[tune], oscillator) for tune, oscillator in oscillators.items()}

    # Choose the tune voltage where the estimate should peak
    anchors = {tune: {"leeson_db": model.dbc(leeson(solutions[tune], OFFSET)),
                      "gate_density": density_at(points[tune].gate_noise, OFFSET)} for tune in (RANGE_ENDS[0], TUNE)}
    scan_frequencies = [model.loaded_frequency(code.network, admittance.imag / (2 * math.pi * frequency), SOLVE_BAND)
                        for (_, _, frequency, _), admittance in zip(scan_runs, scanned)]
    worst, code.driven_peak, code.driven_slope = expected_worst(scan, scan_frequencies, anchors)
    code.expected_worst = worst
    peak = min(scan, key=lambda tune: abs(tune - worst))
    code.judged = tuple(sorted({RANGE_ENDS[0], peak, TUNE}))

    # Bracket the peak's amplitude alongside the slope drives of the others
    slope_drives = [run for solution in solutions.values() for run in slope_runs(solution)]
    if peak in solutions:
        slopes = drive(run_folder / "slope", header, netlist, code.code, slope_drives)
    else:
        points.update(read_points(run_folder / "peak", header, netlist, code, (peak,)))
        small[peak] = points[peak].small_signal_frequency()
        guess = points[peak].amplitude_guess(small[peak])
        grid = {round(factor * guess, 4): None for factor in BRACKET}
        oscillators, slopes = bracket(run_folder / "second", header, netlist, code, points, small, {peak: grid},
                                      slope_drives)
        solutions[peak] = solved(peak, points[peak], oscillators[peak])
        set_slope(solutions[peak], drive(run_folder / "slope_peak", header, netlist, code.code,
                                         slope_runs(solutions[peak])))
    slopes = iter(slopes)
    for solution in solutions.values():
        if "slope" not in solution:
            set_slope(solution, [next(slopes), next(slopes)])
    return dict(sorted(solutions.items()))


def whole_circuit(folder, header, netlist, code):
    """Frequency of one code at 0.6 V on the whole circuit, and its sensitivity to the tail current."""
    run_folder = folder / f"code{code}" / "osc"
    run_deck("model_osc.sp", run_folder, header, netlist, replace={
        OSC_LINES["param"]: f".param tail_step={TAIL_STEP:.6e} t_up={STEP_UP:.6e} t_down={STEP_DOWN:.6e}",
        OSC_LINES["stop"]: f"set stop_time = {OSC_STOP:.6e}",
        OSC_LINES["codes"]: f"set codes = ( {code} )",
    })
    wave = read_step_run(run_folder / f"model_osc_code{code}.txt")
    settled = {name: values[wave["time"] <= STEP_UP + 1e-15] for name, values in wave.items()}
    frequency = post.kicked_frequency(f"transistors, code {code}", settled)[0] * 1e9
    sensitivity, rise, fall = model.step_sensitivity(wave["time"], wave["vdiff"], TAIL_STEP, STEP_UP, STEP_DOWN,
                                                     STEP_SETTLE, STEP_WINDOW, DRIFT_WINDOW)
    print(f"transistors, code {code}: tail current +{TAIL_STEP * 1e6:.0f} uA moves the frequency "
          f"{rise / 1e3:+.1f} kHz, -{TAIL_STEP * 1e6:.0f} uA {fall / 1e3:+.1f} kHz, "
          f"df/dI {sensitivity / 1e9:+.3f} MHz/mA", flush=True)
    return frequency, sensitivity


# Phase noise

def fm_terms(offset, slope, gate_density, sensitivity, tail_density):
    """The two frequency-modulation terms: the gate-bias resistors through the tuning slope and the
    tail's low-frequency noise through df/dI. Each gate moves half the varactor capacitance, and
    the two resistors are independent."""
    gate = 2 * model.frequency_modulation(offset, slope / 2, gate_density)
    tail = model.frequency_modulation(offset, sensitivity, tail_density)
    return gate, tail


def resonator_noise(solution):
    """Loaded tank and device noise of one code at one tune voltage, for Leeson's term."""
    point = solution["point"]
    code = point.code
    kt = code.kt
    oscillator, amplitude, frequency = solution["oscillator"], solution["amplitude"], solution["frequency"]
    current, tail_gm, pair_gm = code.bias()
    loss = oscillator.loss(amplitude, point.passive)
    resistance = 1.0 / loss
    q = model.loaded_q(frequency, loss, oscillator.susceptance_slope(amplitude))

    # Device noise from the held core, 1 ohm sense resistors
    pair_density = density_at(point.pair_noise, frequency) / SENSE_OHMS ** 2
    tail_density = density_at(code.tail_noise, 2 * frequency) / SENSE_OHMS ** 2
    pair_gamma = pair_density / (8 * kt * pair_gm)
    factor, parts = model.rael_abidi_factor(kt, resistance, amplitude, current, pair_gamma, tail_density)
    return {"current": current, "tail_gm": tail_gm, "pair_gm": pair_gm, "pair_gamma": pair_gamma,
            "tail_gamma": tail_density / (4 * kt * tail_gm), "resistance": resistance, "q": q,
            "factor": factor, "parts": parts}


def leeson(solution, offset, resonator=None):
    resonator = resonator or resonator_noise(solution)
    return model.leeson(offset, solution["frequency"], resonator["q"], resonator["factor"], solution["point"].code.kt,
                        resonator["resistance"], solution["amplitude"])


def phase_noise(solution, sensitivity, offsets):
    """Phase noise of one code at one tune voltage, with every term apart."""
    point = solution["point"]
    code = point.code
    resonator = resonator_noise(solution)
    terms = {"leeson": [], "gate_fm": [], "tail_am_fm": []}
    for offset in offsets:
        terms["leeson"].append(leeson(solution, offset, resonator))
        gate, tail = fm_terms(offset, solution["slope"], density_at(point.gate_noise, offset), sensitivity,
                              density_at(code.tail_noise, offset) / SENSE_OHMS ** 2)
        terms["gate_fm"].append(gate)
        terms["tail_am_fm"].append(tail)
    total = [sum(values) for values in zip(*terms.values())]
    return dict(resonator, terms=terms, total=total)


def describing_function_sensitivity(solution, current):
    """df/dI of the describing function with the amplitude in proportion to the tail current."""
    oscillator, amplitude = solution["oscillator"], solution["amplitude"]
    step = 0.02 * amplitude
    slope = (oscillator.frequency(amplitude + step) - oscillator.frequency(amplitude - step)) / (2 * step)
    return slope * amplitude / current


def worst_point(estimates):
    """(code, tune) of the highest phase noise, and its value; ties go to the lowest code and tune."""
    return measure.worst(dict(sorted(estimates.items())), "max")


def point_lines(number, solution, noise, sensitivity):
    """The report of one code at one tune voltage, with the signs of both slopes."""
    tune, parts, terms = solution["tune"], noise["parts"], noise["terms"]
    where = f"code {number} at {tune:g} V"
    return [
        f"{where}: model {solution['frequency'] / 1e9:.5f} GHz at {solution['amplitude']:.3f} V, "
        f"tuning slope {solution['slope'] / 1e6:+.1f} MHz/V",
        f"{where}: I {noise['current'] * 1e3:.3f} mA, R {noise['resistance']:.1f} ohm, Q {noise['q']:.2f}, "
        f"pair gm {noise['pair_gm'] * 1e3:.2f} mS gamma {noise['pair_gamma']:.2f}, "
        f"tail gm {noise['tail_gm'] * 1e3:.2f} mS gamma {noise['tail_gamma']:.2f} at 2f0",
        f"{where}: F {noise['factor']:.2f} (tank {parts['tank']:.2f}, pair {parts['pair']:.2f}, "
        f"tail {parts['tail']:.2f}), estimate at 1 MHz {model.dbc(noise['total'][0]):.2f} dBc/Hz "
        f"(Leeson {model.dbc(terms['leeson'][0]):.1f}, gate-bias resistors {model.dbc(terms['gate_fm'][0]):.1f}, "
        f"tail AM to FM {model.dbc(terms['tail_am_fm'][0]):.1f} at df/dI {sensitivity / 1e9:+.3f} MHz/mA)",
    ]


def main():
    parser = argparse.ArgumentParser(description="Hutloc model bench")
    parser.add_argument("--full", action="store_true", help="solve every tune voltage from 0 to 1.2 V as well")
    parser.add_argument("--jobs", type=int, default=1, help="codes simulated at once, one ngspice thread each")
    arguments = parser.parse_args()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        kt = model.thermal_energy(float(environment("SIGNOFF_TEMP")))

        # Sweep the linear blocks, the held core's bias and noise, and every code over the tune voltage
        run_deck("model_small.sp", folder, header, netlist, replace={
            SMALL_LINES["tunes"]: "set tunes = " + spice_list(SWEEP_TUNES, "g"),
            SMALL_LINES["points"]: "set points = " + spice_list(range(1, len(SWEEP_TUNES) + 1), "d"),
        })
        tank = read_sweep(folder / "model_tank.txt")
        buffer = read_sweep(folder / "model_buffer.txt")
        routing = routing_capacitance()

        def network(frequency):
            return tank(frequency) + buffer(frequency) + 2j * math.pi * frequency * routing

        def model_code(number):
            code = Code(folder, number, network, kt)
            return code, solve_code(folder, header, netlist, code, arguments.full)

        # Codes run in separate folders, so several may run at once, each deck in its own ngspice
        # The whole-circuit runs are queued first, since each is one long transient.
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            circuits = [pool.submit(whole_circuit, folder, header, netlist, number) for number in CODES]
            solves = [pool.submit(model_code, number) for number in CODES]
            results = dict(zip(CODES, (solve.result() for solve in solves)))
            measured = dict(zip(CODES, (circuit.result() for circuit in circuits)))
        transistors = {number: frequency for number, (frequency, _) in measured.items()}
        sensitivities = {number: sensitivity for number, (_, sensitivity) in measured.items()}
        report(folder, results, transistors, sensitivities, arguments.full)
    except (measure.MeasureError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def report(folder, results, transistors, sensitivities, full):
    print("Every phase-noise figure below is an estimate: Leeson's expression with the noise factor "
          "of Rael and Abidi, plus the frequency modulation terms stated apart.")
    print(f"df/dI of the tail AM-to-FM term is measured on the whole circuit at {TUNE:g} V only, by steps of "
          f"the tail current of {TAIL_STEP * 1e6:.0f} uA either way, and used at every tune voltage.")
    noise, estimates, errors, slopes = {}, {}, {}, {}
    for number, (code, solutions) in results.items():
        sensitivity = sensitivities[number]
        print(f"code {number}: the small-signal tuning slope peaks at {code.peak_tune:.3f} V "
              f"({code.peak_slope / 1e6:+.1f} MHz/V), the driven slope at {code.driven_peak:.3f} V "
              f"({code.driven_slope / 1e6:.1f} MHz/V), and the estimate should peak at {code.expected_worst:.3f} V; "
              f"judged at " + ", ".join(f"{tune:g}" for tune in code.judged) + " V")
        for tune, solution in solutions.items():
            noise[(number, tune)] = phase_noise(solution, sensitivity, [OFFSET, *RECORD_OFFSETS])
            estimates[(number, tune)] = model.dbc(noise[(number, tune)]["total"][0])
            for line in point_lines(number, solution, noise[(number, tune)], sensitivity):
                print(line)

        solution = solutions[TUNE]
        errors[number] = abs(solution["frequency"] - transistors[number]) / transistors[number] * 100
        slopes[number] = abs(solution["slope"])
        current = noise[(number, TUNE)]["current"]
        print(f"code {number} at {TUNE:g} V: transistors {transistors[number] / 1e9:.5f} GHz, "
              f"model {solution['frequency'] / 1e9:.5f} GHz, error {errors[number]:.3f}%")
        print(f"code {number}: df/dI {sensitivity / 1e9:+.3f} MHz/mA on the whole circuit, where the describing "
              f"function with the amplitude in proportion to the current gives "
              f"{describing_function_sensitivity(solution, current) / 1e9:+.3f} MHz/mA")
        (_, code_worst_tune), code_worst = worst_point({key: value for key, value in estimates.items()
                                                        if key[0] == number})
        print(f"amplitude_code{number}_v = {solution['amplitude']:.4f}")
        print(f"f_model_code{number}_ghz = {solution['frequency'] / 1e9:.6f}")
        print(f"pn_code{number}_dbc = {code_worst:.2f}")
        print(f"pn_code{number}_tune_v = {code_worst_tune:g}")
        print(f"slope_peak_code{number}_v = {code.peak_tune:.3f}")
        print(f"dfdi_code{number}_mhz_per_ma = {sensitivity / 1e9:.4f}")

    (worst_code, worst_tune), worst_value = worst_point(estimates)
    code, solutions = results[worst_code]
    solution = solutions[worst_tune]
    total = noise[(worst_code, worst_tune)]["total"][0]
    sensitivity = sensitivities[worst_code]

    # Inputs that cost 1 dB at the worst point
    vref_transfer = path_at(solution["point"].vref_path, OFFSET)
    vref_allowed = model.density_allowed(OFFSET, solution["slope"], vref_transfer, total)
    iref_transfer = path_at(code.iref_path, OFFSET)
    iref_allowed = model.density_allowed(OFFSET, sensitivity, iref_transfer, total)
    iref_at_2f0 = path_at(code.iref_path, 2 * solution["frequency"])
    judged = {(number, tune): estimate for (number, tune), estimate in estimates.items()
              if tune in results[number][0].judged}
    largest = max(((key, abs(results[key[0]][1][key[1]]["slope"])) for key in judged), key=lambda item: item[1])

    # Floor of this topology at the worst point's Q and tank resistance
    resonator = noise[(worst_code, worst_tune)]
    floor, floor_amplitude, floor_factor = model.topology_floor(
        OFFSET, solution["frequency"], resonator["q"], code.kt, resonator["resistance"], FLOOR_CURRENT,
        resonator["pair_gamma"], 2 * (DEVICE_LIMIT_V - HIGHEST_SUPPLY_V))

    write_record(folder, results, transistors, noise, estimates)
    print(f"worst phase noise at code {worst_code}, tune {worst_tune:g} V, largest error at code "
          f"{measure.worst(errors, 'max')[0]}")
    print(f"vref at code {worst_code}, {worst_tune:g} V: {vref_transfer:.3f} of it reaches a varactor gate at 1 MHz, "
          f"tuning slope {solution['slope'] / 1e6:+.1f} MHz/V")
    print(f"iref at code {worst_code}, {worst_tune:g} V: the mirror passes {iref_transfer:.2f} A/A to the tail "
          f"at 1 MHz and {iref_at_2f0:.2g} A/A at 2f0, where its RC filter removes it; "
          f"df/dI {sensitivity / 1e9:+.3f} MHz/mA, measured at {TUNE:g} V")
    print(f"largest tuning slope at the judged points: code {largest[0][0]} at {largest[0][1]:g} V")
    print(f"floor at code {worst_code}, {worst_tune:g} V: Leeson's term with a noiseless tail at "
          f"{FLOOR_CURRENT * 1e3:g} mA and the pair's gamma {resonator['pair_gamma']:.2f}, at Q {resonator['q']:.2f} "
          f"and R {resonator['resistance']:.1f} ohm, swings {floor_amplitude:.3f} V with F {floor_factor:.2f}: "
          f"{model.dbc(floor):.2f} dBc/Hz, {worst_value - model.dbc(floor):.2f} dB under the estimate")
    if full:
        (judged_code, judged_tune), judged_value = worst_point(judged)
        others = {key: value for key, value in estimates.items() if key not in judged}
        (other_code, other_tune), other_value = worst_point(others)
        print(f"worst judged point: code {judged_code} at {judged_tune:g} V, {judged_value:.2f} dBc/Hz; worst other "
              f"tune voltage: code {other_code} at {other_tune:g} V, {other_value:.2f} dBc/Hz")
        print(f"pn_judged_1mhz_dbc = {judged_value:.2f}")
        print(f"pn_other_1mhz_dbc = {other_value:.2f}")
    print(f"pn_1mhz_dbc = {worst_value:.2f}")
    print(f"pn_worst_code = {worst_code}")
    print(f"pn_worst_tune_v = {worst_tune:g}")
    print(f"pn_floor_1mhz_dbc = {model.dbc(floor):.2f}")
    print(f"freq_error_pct = {measure.worst(errors, 'max')[1]:.4f}")
    print(f"vref_slope_mhz_per_v = {measure.worst(slopes, 'max')[1] / 1e6:.2f}")
    print(f"slope_max_mhz_per_v = {largest[1] / 1e6:.2f}")
    print(f"vref_noise_nv_rthz = {math.sqrt(vref_allowed) * 1e9:.2f}")
    print(f"iref_noise_pa_rthz = {math.sqrt(iref_allowed) * 1e12:.2f}")


def write_record(folder, results, transistors, noise, estimates):
    """Leave the spectra and the solutions in the run folder for the records."""
    with open(folder / "model_phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "tune_v", "offset_hz", "total_dbc", "leeson_dbc", "gate_fm_dbc", "tail_am_fm_dbc"])
        for number in results:
            (_, tune), _ = worst_point({key: value for key, value in estimates.items() if key[0] == number})
            terms, total = noise[(number, tune)]["terms"], noise[(number, tune)]["total"]
            for k, offset in enumerate(RECORD_OFFSETS, start=1):
                writer.writerow([number, f"{tune:g}", f"{offset:.6g}", f"{model.dbc(total[k]):.2f}",
                                 *(f"{model.dbc(terms[name][k]):.2f}" for name in ("leeson", "gate_fm", "tail_am_fm"))])
    with open(folder / "model_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "tune_v", "judged", "f_model_ghz", "amplitude_v", "slope_mhz_per_v", "pn_1mhz_dbc",
                         "f_transistors_ghz"])
        for number, (code, solutions) in results.items():
            for tune, solution in solutions.items():
                measured = f"{transistors[number] / 1e9:.6f}" if tune == TUNE else ""
                writer.writerow([number, f"{tune:g}", int(tune in code.judged), f"{solution['frequency'] / 1e9:.6f}",
                                 f"{solution['amplitude']:.4f}", f"{solution['slope'] / 1e6:.2f}",
                                 f"{estimates[(number, tune)]:.2f}", measured])


if __name__ == "__main__":
    sys.exit(main())
