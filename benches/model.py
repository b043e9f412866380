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
SLOPE_STEP = 0.05
FULL_TUNES = tuple(round(0.1 * step, 1) for step in range(13))
OFFSET = 1e6
RECORD_OFFSETS = np.logspace(4, 7, 31)

# Drive runs keep the last four of eight cycles
DRIVE_CYCLES = 8
KEPT_CYCLES = 4
DRIVE_LINES = {
    "param": ".param code=3 tune=0.6 fdrive=2.45e9 amp=0.4 vref_set=1.2",
    "stop": "set stop_time = 3.27e-9",
    "tunes": "set tunes = ( 0.6 )",
    "amplitudes": "set amplitudes = ( 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 )",
}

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


# Readers

def read_sweep(path):
    wave = measure.read_wrdata(path, scale="frequency")
    names = [name for name in wave if name != "frequency"]
    if len(names) != 2:
        raise measure.MeasureError(f"{path} should hold a real and an imaginary column")
    return model.Sweep(wave["frequency"], wave[names[0]] + 1j * wave[names[1]])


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


# Simulations

def drive(folder, header, netlist, code, frequency, tunes, amplitudes):
    """Drive the core of one code at one frequency over a grid, and return its admittances."""
    tune_list = " ".join(f"{tune:g}" for tune in tunes)
    amplitude_list = " ".join(f"{amplitude:.4f}" for amplitude in amplitudes)
    run_deck("model_drive.sp", folder, header, netlist, replace={
        DRIVE_LINES["param"]: f".param code={code} tune=0.6 fdrive={frequency:.6e} amp=0.4 vref_set=1.2",
        DRIVE_LINES["stop"]: f"set stop_time = {DRIVE_CYCLES / frequency:.6e}",
        DRIVE_LINES["tunes"]: f"set tunes = ( {tune_list} )",
        DRIVE_LINES["amplitudes"]: f"set amplitudes = ( {amplitude_list} )",
    })

    # ngspice writes the numbers of the file names in its own format
    written = {}
    for path in folder.glob("model_drive_tune*_amp*.txt"):
        match = re.fullmatch(r"model_drive_tune([-0-9.e+]+)_amp([-0-9.e+]+)\.txt", path.name)
        if match:
            written[(round(float(match.group(1)), 4), round(float(match.group(2)), 4))] = path
    grid = {}
    for tune in tunes:
        for amplitude in amplitudes:
            key = (round(tune, 4), round(amplitude, 4))
            if key not in written:
                raise measure.MeasureError(f"the drive run wrote no file for {tune:g} V at {amplitude:.4f} V")
            grid[(tune, amplitude)] = read_drive(written[key], frequency)
    return grid


class Code:
    """The model of one bank code at one corner."""

    def __init__(self, folder, code, network, kt):
        self.code = code
        self.network = network
        self.kt = kt
        self.core_small = read_sweep(folder / f"model_core_code{code}.txt")
        self.passive = read_sweep(folder / f"model_passive_code{code}.txt")
        self.points = read_operating_points(folder / f"model_op_code{code}.txt")
        self.pair_noise = read_spectrum(folder / f"model_noise_pair_code{code}.txt")
        self.tail_noise = read_spectrum(folder / f"model_noise_tail_code{code}.txt")
        self.gate_noise = read_spectrum(folder / f"model_noise_gate_code{code}.txt")
        vref = measure.read_wrdata(folder / f"model_vref_code{code}.txt", scale="frequency")
        self.vref_path = (vref["frequency"], vref[[name for name in vref if name != "frequency"][0]])

    def small_signal_frequency(self):
        return model.resonance(lambda f: self.network(f).imag + self.core_small(f).imag, SOLVE_BAND)

    def oscillator(self, frequency, grid):
        """Describing function over amplitude at one tune voltage, the small-signal point first."""
        small = self.core_small(frequency)
        amplitudes = [0.0] + [amplitude for _, amplitude in grid]
        admittances = [small] + list(grid.values())
        return model.Oscillator(self.network, amplitudes, [y.real for y in admittances],
                                [y.imag / (2 * math.pi * frequency) for y in admittances], SOLVE_BAND)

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


def phase_noise(code, oscillator, amplitude, frequency, slope, offsets):
    """Phase noise of one code at its solution, with every term apart."""
    kt = code.kt
    current, tail_gm, pair_gm = code.bias()
    loss = oscillator.loss(amplitude, code.passive)
    resistance = 1.0 / loss
    q = model.loaded_q(frequency, loss, oscillator.susceptance_slope(amplitude))

    # Device noise from the held core, 1 ohm sense resistors
    pair_density = density_at(code.pair_noise, frequency) / SENSE_OHMS ** 2
    tail_density = density_at(code.tail_noise, 2 * frequency) / SENSE_OHMS ** 2
    pair_gamma = pair_density / (8 * kt * pair_gm)
    factor, parts = model.rael_abidi_factor(kt, resistance, amplitude, current, pair_gamma, tail_density)

    # Amplitude follows the tail current, and the amplitude moves the frequency
    step = 0.02 * amplitude
    frequency_per_amplitude = (oscillator.frequency(amplitude + step) - oscillator.frequency(amplitude - step)) / (2 * step)
    frequency_per_current = frequency_per_amplitude * amplitude / current

    terms = {"leeson": [], "gate_fm": [], "tail_am_fm": []}
    for offset in offsets:
        terms["leeson"].append(model.leeson(offset, frequency, q, factor, kt, resistance, amplitude))
        # Each gate moves half the varactor capacitance, and the two resistors are independent
        gate = density_at(code.gate_noise, offset)
        terms["gate_fm"].append(2 * model.frequency_modulation(offset, slope / 2, gate))
        tail_low = density_at(code.tail_noise, offset) / SENSE_OHMS ** 2
        terms["tail_am_fm"].append(model.frequency_modulation(offset, frequency_per_current, tail_low))
    total = [sum(values) for values in zip(*terms.values())]
    return {"current": current, "tail_gm": tail_gm, "pair_gm": pair_gm, "pair_gamma": pair_gamma,
            "tail_gamma": tail_density / (4 * kt * tail_gm), "resistance": resistance, "q": q,
            "factor": factor, "parts": parts, "terms": terms, "total": total,
            "frequency_per_current": frequency_per_current}


def vref_tolerance(code, slope, phase_noise_at_offset):
    frequencies, magnitude = code.vref_path
    transfer = float(np.interp(math.log(OFFSET), np.log(frequencies), magnitude))
    return model.density_allowed(OFFSET, slope, transfer, phase_noise_at_offset)


def whole_circuit(folder, header, netlist):
    run_deck("model_osc.sp", folder, header, netlist)
    frequencies = {}
    for code in CODES:
        wave = measure.read_wrdata(folder / f"model_osc_code{code}.txt")
        frequencies[code] = post.kicked_frequency(f"transistors, code {code}", wave)[0] * 1e9
    return frequencies


def solve_code(folder, header, netlist, code, tunes, amplitudes):
    """Solve one code at every tune voltage, then refine the solution at 0.6 V."""
    run_folder = folder / f"code{code.code}"
    small = code.small_signal_frequency()
    grid = drive(run_folder, header, netlist, code.code, small, tunes, amplitudes)
    oscillators = {tune: code.oscillator(small, {key: value for key, value in grid.items() if key[0] == tune})
                   for tune in tunes}
    curve = {tune: oscillator.solve() for tune, oscillator in oscillators.items()}
    amplitude, coarse = curve[TUNE]

    # Drive again at the solution, at 0.6 V and a step either side for the tuning slope
    points = (TUNE - SLOPE_STEP, TUNE, TUNE + SLOPE_STEP)
    amplitude = round(amplitude, 4)
    refined = drive(run_folder / "solution", header, netlist, code.code, coarse, points, (amplitude,))
    frequencies = {}
    for tune in points:
        capacitance = refined[(tune, amplitude)].imag / (2 * math.pi * coarse)
        frequencies[tune] = model.loaded_frequency(code.network, capacitance, SOLVE_BAND)
    slope = (frequencies[points[2]] - frequencies[points[0]]) / (2 * SLOPE_STEP)
    curve[TUNE] = (amplitude, frequencies[TUNE])
    return {"amplitude": amplitude, "frequency": frequencies[TUNE], "slope": slope,
            "oscillator": oscillators[TUNE], "curve": curve}


def main():
    parser = argparse.ArgumentParser(description="Hutloc model bench")
    parser.add_argument("--full", action="store_true", help="solve every tune voltage from 0 to 1.2 V")
    parser.add_argument("--jobs", type=int, default=1, help="codes simulated at once, one ngspice thread each")
    arguments = parser.parse_args()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        kt = model.thermal_energy(float(environment("SIGNOFF_TEMP")))
        tunes = FULL_TUNES if arguments.full else (TUNE,)
        amplitudes = tuple(float(value) for value in DRIVE_LINES["amplitudes"].split("(")[1].split(")")[0].split())

        # Sweep the linear blocks and read the held core's bias and noise
        run_deck("model_small.sp", folder, header, netlist)
        tank = read_sweep(folder / "model_tank.txt")
        buffer = read_sweep(folder / "model_buffer.txt")
        routing = routing_capacitance()

        def network(frequency):
            return tank(frequency) + buffer(frequency) + 2j * math.pi * frequency * routing

        def model_code(number):
            code = Code(folder, number, network, kt)
            solution = solve_code(folder, header, netlist, code, tunes, amplitudes)
            noise = phase_noise(code, solution["oscillator"], solution["amplitude"], solution["frequency"],
                                solution["slope"], [OFFSET, *RECORD_OFFSETS])
            return code, solution, noise

        # Codes run in separate folders, so the records may run several at once
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(zip(CODES, pool.map(model_code, CODES)))

        transistors = whole_circuit(folder, header, netlist)
        report(folder, results, transistors)
    except (measure.MeasureError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def report(folder, results, transistors):
    print("Every phase-noise figure below is an estimate: Leeson's expression with the noise factor "
          "of Rael and Abidi, plus the frequency modulation terms stated apart.")
    noise_at_offset, errors, vref_allowed, slopes = {}, {}, {}, {}
    for number, (code, solution, noise) in results.items():
        frequency = solution["frequency"]
        total = noise["total"][0]
        noise_at_offset[number] = model.dbc(total)
        errors[number] = abs(frequency - transistors[number]) / transistors[number] * 100
        slopes[number] = abs(solution["slope"])
        vref_allowed[number] = vref_tolerance(code, solution["slope"], total)
        parts = noise["parts"]
        print(f"code {number}: model {frequency / 1e9:.5f} GHz at {solution['amplitude']:.3f} V, "
              f"transistors {transistors[number] / 1e9:.5f} GHz, error {errors[number]:.3f}%")
        print(f"code {number}: I {noise['current'] * 1e3:.3f} mA, R {noise['resistance']:.1f} ohm, "
              f"Q {noise['q']:.2f}, pair gm {noise['pair_gm'] * 1e3:.2f} mS gamma {noise['pair_gamma']:.2f}, "
              f"tail gm {noise['tail_gm'] * 1e3:.2f} mS gamma {noise['tail_gamma']:.2f} at 2f0")
        print(f"code {number}: F {noise['factor']:.2f} (tank {parts['tank']:.2f}, pair {parts['pair']:.2f}, "
              f"tail {parts['tail']:.2f}), estimate at 1 MHz {noise_at_offset[number]:.1f} dBc/Hz "
              f"(Leeson {model.dbc(noise['terms']['leeson'][0]):.1f}, "
              f"gate-bias resistors {model.dbc(noise['terms']['gate_fm'][0]):.1f}, "
              f"tail AM to FM {model.dbc(noise['terms']['tail_am_fm'][0]):.1f})")
        print(f"code {number}: tuning slope and vref sensitivity {solution['slope'] / 1e6:.1f} MHz/V, "
              f"vref noise for 1 dB {math.sqrt(vref_allowed[number]) * 1e9:.1f} nV/rtHz")
        print(f"amplitude_code{number}_v = {solution['amplitude']:.4f}")
        print(f"f_model_code{number}_ghz = {frequency / 1e9:.6f}")
        print(f"pn_code{number}_dbc = {noise_at_offset[number]:.2f}")

    write_record(folder, results, transistors)
    worst = measure.worst(noise_at_offset, "max")
    print(f"worst phase noise at code {worst[0]}, largest error at code {measure.worst(errors, 'max')[0]}")
    print(f"pn_1mhz_dbc = {worst[1]:.2f}")
    print(f"freq_error_pct = {measure.worst(errors, 'max')[1]:.4f}")
    print(f"vref_slope_mhz_per_v = {measure.worst(slopes, 'max')[1] / 1e6:.2f}")
    print(f"vref_noise_nv_rthz = {math.sqrt(measure.worst(vref_allowed, 'min')[1]) * 1e9:.2f}")


def write_record(folder, results, transistors):
    """Leave the spectra and the solutions in the run folder for the records."""
    with open(folder / "model_phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_hz", "total_dbc", "leeson_dbc", "gate_fm_dbc", "tail_am_fm_dbc"])
        for number, (_, _, noise) in results.items():
            for k, offset in enumerate(RECORD_OFFSETS, start=1):
                writer.writerow([number, f"{offset:.6g}", f"{model.dbc(noise['total'][k]):.2f}",
                                 *(f"{model.dbc(noise['terms'][name][k]):.2f}"
                                   for name in ("leeson", "gate_fm", "tail_am_fm"))])
    with open(folder / "model_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "tune_v", "f_model_ghz", "amplitude_v", "f_transistors_ghz"])
        for number, (_, solution, _) in results.items():
            for tune, (amplitude, frequency) in solution["curve"].items():
                measured = f"{transistors[number] / 1e9:.6f}" if tune == TUNE else ""
                writer.writerow([number, f"{tune:g}", f"{frequency / 1e9:.6f}", f"{amplitude:.4f}", measured])


if __name__ == "__main__":
    sys.exit(main())
