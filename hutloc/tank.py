# Tank half generator

import argparse
import math
import shutil
import subprocess
import sys
import tempfile
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from hutloc import inductor

# Design point
DESIGN_FREQUENCY_HZ = 2.44e9
DESIGN_Q = 8.0
PEAK_WINDOW_HZ = (1.46e9, 1.71e9)  # 30 to 40% below the design frequency
SPACING_UM = 5.0  # kit wide-line rule for TopMetal2 wider than 5 um
TURNS = 1.5  # middle of the 1.25 to 1.75 turns that reach Q = 8 near 1 nH at this spacing
INNER_RADIUS_UM = 46.0  # puts the peak near 1.58 GHz, mid-window
WIDTH_SEARCH_UM = (20.0, 80.0)  # bracket for the width that gives exactly Q = 8

# Ladder fit
FIT_BAND_HZ = (1e9, 8e9)
FIT_POINTS = 141
OPERATING_BAND_HZ = (2.2e9, 2.7e9)  # tuning range of 2.22 to 2.66 GHz
R_TOLERANCE = 0.02
L_TOLERANCE = 0.01
L_TOLERANCE_OUTSIDE = 0.10  # a passive R-L ladder cannot hold L flat while R rises as f^1.2
DESIGN_TOLERANCE = 0.0005  # keeps the netlist's Q at the design frequency on 8.0
CORNERS_HZ = np.logspace(8, 11, 10)  # candidate section corners, 0.1 to 100 GHz
L_MAIN_FLOOR = 0.5  # least share of L left in lmain
CHECK_FREQUENCIES_HZ = (1e9, 1.58e9, 2e9, 2.22e9, 2.44e9, 2.66e9, 4e9, 8e9)

# Temperature
NOMINAL_TEMPERATURE_C = 27.0  # ngspice tnom
CORNER_TEMPERATURES_C = (-40.0, 85.0)
METAL_TC1 = 3.53e-3  # TC1 of the kit's Rparasitic model, aluminium
SKIN_TC1 = METAL_TC1 / 2  # skin and crowding resistance goes as the root of resistivity
# Assume a lightly doped p substrate whose resistivity follows hole mobility, about T^2.2
# near room temperature. The kit gives no coefficient for it (ptap1 has none).
SUBSTRATE_TC1 = 2.2 / 300.15

# Netlist
DIGITS = 5
ROUNDING_MARGIN = 1e-9

DEFAULT_OUT = Path("cells") / "hutloc_tank_half.spice"


# Design search

def spiral_for_width(width):
    return inductor.Spiral.from_inner(width, SPACING_UM, TURNS, INNER_RADIUS_UM)


def design(stack):
    def excess_q(width):
        model = inductor.lumped_model(spiral_for_width(width), stack, warn=False)
        return float(model.q(DESIGN_FREQUENCY_HZ)) - DESIGN_Q

    # Bisect the width
    low, high = WIDTH_SEARCH_UM
    if excess_q(low) * excess_q(high) > 0:
        raise ValueError(f"no width in {low} to {high} um gives Q = {DESIGN_Q} at "
                         f"{DESIGN_FREQUENCY_HZ / 1e9} GHz")
    for _ in range(100):
        middle = (low + high) / 2
        if excess_q(low) * excess_q(middle) <= 0:
            high = middle
        else:
            low = middle
    spiral = spiral_for_width((low + high) / 2)
    model = inductor.lumped_model(spiral, stack)

    f_peak, _ = model.peak_q()
    if not PEAK_WINDOW_HZ[0] <= f_peak <= PEAK_WINDOW_HZ[1]:
        raise ValueError(f"Q peaks at {f_peak / 1e9:.3f} GHz, outside "
                         f"{PEAK_WINDOW_HZ[0] / 1e9} to {PEAK_WINDOW_HZ[1] / 1e9} GHz")
    return spiral, model


# Ladder

@dataclass(frozen=True)
class Ladder:
    """L_main and R_dc in series with R||L sections."""

    l_main: float
    r_dc: float
    sections: tuple  # (resistance, inductance) pairs
    tc1: tuple = ()  # per kelvin, r_dc first, then each section resistance

    def at(self, temperature):
        if not self.tc1:
            return self
        dt = temperature - NOMINAL_TEMPERATURE_C
        sections = tuple((resistance * (1 + tc1 * dt), inductance)
                         for (resistance, inductance), tc1 in zip(self.sections, self.tc1[1:]))
        return Ladder(self.l_main, self.r_dc * (1 + self.tc1[0] * dt), sections)

    def rounded(self):
        return Ladder(round_digits(self.l_main), round_digits(self.r_dc),
                      tuple((round_digits(r), round_digits(l)) for r, l in self.sections),
                      tuple(round_digits(tc1) for tc1 in self.tc1))

    def impedance(self, f_hz):
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        z = self.r_dc + s * self.l_main
        for resistance, inductance in self.sections:
            z = z + s * inductance * resistance / (resistance + s * inductance)
        return z


def minimax_fit(matrix, target, bounds):
    # Minimise t subject to |matrix @ x - target| <= t, as a linear program
    rows, columns = matrix.shape

    # Scale each column to a peak of 1
    scale = np.max(np.abs(matrix), axis=0)
    scaled = matrix / scale
    scaled_bounds = [(None if low is None else low * k, None if high is None else high * k)
                     for (low, high), k in zip(bounds, scale)]

    # Stack both signs of each row, with t as the last column
    ones = np.ones((rows, 1))
    constraints = np.vstack([np.hstack([scaled, -ones]), np.hstack([-scaled, -ones])])
    limits = np.concatenate([target, -target])
    cost = np.zeros(columns + 1)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=constraints, b_ub=limits, bounds=scaled_bounds + [(0, None)],
                     method="highs")
    if result.status != 0:
        raise RuntimeError(f"ladder fit failed: {result.message}")
    return result.x[:-1] / scale, float(result.x[-1])


def fit_frequencies():
    grid = np.linspace(*FIT_BAND_HZ, FIT_POINTS)
    return np.unique(np.append(grid, DESIGN_FREQUENCY_HZ))


def fit_tolerances(f):
    inside = (f >= OPERATING_BAND_HZ[0]) & (f <= OPERATING_BAND_HZ[1])
    design_point = np.isclose(f, DESIGN_FREQUENCY_HZ)
    r_tolerance = np.where(design_point, DESIGN_TOLERANCE, R_TOLERANCE)
    l_tolerance = np.where(inside, L_TOLERANCE, L_TOLERANCE_OUTSIDE)
    l_tolerance = np.where(design_point, DESIGN_TOLERANCE, l_tolerance)
    return r_tolerance, l_tolerance


def fit_ladder(model):
    f = fit_frequencies()
    omega = 2 * math.pi * f
    r_target = model.resistance(f)
    sigma = 2 * math.pi * CORNERS_HZ
    r_tolerance, l_tolerance = fit_tolerances(f)

    # Columns: r_dc, l_main, then one section resistance per corner
    x = omega[:, None] / sigma[None, :]
    r_columns = np.hstack([np.ones((len(f), 1)), np.zeros((len(f), 1)), x**2 / (1 + x**2)])
    l_columns = np.hstack([np.zeros((len(f), 1)), np.ones((len(f), 1)), 1 / sigma / (1 + x**2)])

    # Scale rows to their tolerance, so a residual of 1 is one tolerance
    r_scale = 1 / (r_tolerance * r_target)
    l_scale = 1 / (l_tolerance * model.inductance)
    matrix = np.vstack([r_columns * r_scale[:, None], l_columns * l_scale[:, None]])
    target = np.concatenate([r_target * r_scale, model.inductance * l_scale])

    # Bound lmain from below. The plain minimax empties lmain into the 100 GHz section,
    # which leaves the coil a resistor of some 500 ohm above 100 GHz.
    bounds = [(0.0, None), (L_MAIN_FLOOR * model.inductance, None)] + [(0.0, None)] * len(sigma)
    best, _ = minimax_fit(matrix, target, bounds)
    sections = tuple((float(r), float(r / s)) for r, s in zip(best[2:], sigma) if r > 1e-6)
    return Ladder(l_main=float(best[1]), r_dc=float(best[0]), sections=sections)


# Temperature

def heated_resistance(model, f_hz, temperature):
    dt = temperature - NOMINAL_TEMPERATURE_C
    ac = model.resistance(f_hz) - model.r_dc
    return model.r_dc * (1 + METAL_TC1 * dt) + ac * (1 + SKIN_TC1 * dt)


def fit_temperature_coefficients(ladder, model):
    f = fit_frequencies()
    omega = 2 * math.pi * f
    s = 1j * omega
    r_target = model.resistance(f)
    r_tolerance, l_tolerance = fit_tolerances(f)
    span = max(abs(t - NOMINAL_TEMPERATURE_C) for t in CORNER_TEMPERATURES_C)

    # Columns: dZ/dT per unit tc1 of r_dc, then of each section resistance
    columns = [np.full(len(f), ladder.r_dc, dtype=complex)]
    for resistance, inductance in ladder.sections:
        columns.append(resistance * (s * inductance) ** 2 / (resistance + s * inductance) ** 2)
    slope = np.stack(columns, axis=1)
    r_slope = heated_resistance(model, f, NOMINAL_TEMPERATURE_C + 1) - r_target

    # Scale rows to their tolerance at the farther corner, and hold L still
    r_scale = span / (r_tolerance * r_target)
    l_scale = span / (l_tolerance * model.inductance)
    matrix = np.vstack([slope.real * r_scale[:, None], slope.imag / omega[:, None] * l_scale[:, None]])
    target = np.concatenate([r_slope * r_scale, np.zeros(len(f))])

    # Bound each tc1 by the metal's. A section far above its corner must run cold to heat
    # the coil, and unbounded tc1 swing its resistor so far that the first-order fit fails.
    tc1, _ = minimax_fit(matrix, target, [(-METAL_TC1, METAL_TC1)] * matrix.shape[1])
    return Ladder(ladder.l_main, ladder.r_dc, ladder.sections, tuple(float(value) for value in tc1))


def tank_ladder(model):
    # Round the ladder before its tc1 fit, so the tc1 suit the values written
    ladder = fit_ladder(model).rounded()
    return fit_temperature_coefficients(ladder, model).rounded()


def half_y11(ladder, model, f_hz, temperature=NOMINAL_TEMPERATURE_C):
    # Y11 of the written half with p2 grounded, as ngspice sees it
    f = np.asarray(f_hz, dtype=float)
    z = ladder.at(temperature).impedance(f)
    r_sub = model.r_sub * (1 + round_digits(SUBSTRATE_TC1) * (temperature - NOMINAL_TEMPERATURE_C))
    return inductor.port1_admittance(f, z.imag / (2 * math.pi * f), z.real, model.c1, model.c12, r_sub)


def transient_impedance(ladder, f_hz, steps_per_period=400, periods=20):
    # Drive a cosine current and take the voltage's fundamental after settling
    sections = np.array(ladder.sections) if ladder.sections else np.zeros((0, 2))
    sigma = sections[:, 0] / sections[:, 1] if len(sections) else np.zeros(0)
    period = 1 / f_hz
    settle = max(10 / sigma.min() if len(sigma) else 0.0, 5 * period)
    settle_periods = math.ceil(settle / period)
    h = period / steps_per_period
    total = (settle_periods + periods) * steps_per_period
    omega = 2 * math.pi * f_hz

    time = np.arange(total + 1) * h
    current = np.cos(omega * time)
    derivative = -omega * np.sin(omega * time)
    coil_current = np.zeros(len(sigma))
    voltage = np.empty(total + 1)
    voltage[0] = ladder.r_dc * current[0] + ladder.l_main * derivative[0]
    # Trapezoidal update of each section's inductor current
    gain = h * sigma / 2
    for step in range(total):
        coil_current = (coil_current * (1 - gain) + gain * (current[step] + current[step + 1])) / (1 + gain)
        section_voltage = np.sum(sections[:, 0] * (current[step + 1] - coil_current)) if len(sigma) else 0.0
        voltage[step + 1] = (ladder.r_dc * current[step + 1] + ladder.l_main * derivative[step + 1]
                             + section_voltage)

    start = settle_periods * steps_per_period
    window = voltage[start:start + periods * steps_per_period]
    phase = np.exp(-1j * omega * time[start:start + periods * steps_per_period])
    return 2 * np.mean(window * phase)


def ladder_errors(ladder, model, f_hz, temperature=NOMINAL_TEMPERATURE_C):
    z = np.asarray(ladder.at(temperature).impedance(f_hz))
    omega = 2 * math.pi * np.asarray(f_hz)
    r_error = z.real / heated_resistance(model, f_hz, temperature) - 1
    l_error = z.imag / omega / model.inductance - 1
    return r_error, l_error


def inductance_drift(ladder, f_hz, temperature):
    return ladder.at(temperature).impedance(f_hz).imag / ladder.impedance(f_hz).imag - 1


# Netlist

def stable(value, spec):
    # Refuse digits that a last-bit change could flip. The fit's inputs come through
    # numpy's SIMD math, whose last bits follow the processor, and the netlist is
    # compared byte for byte after a rebuild.
    text = format(value, spec)
    for sign in (-1, 1):
        if format(value * (1 + sign * ROUNDING_MARGIN), spec) != text:
            raise ValueError(f"{value!r} lies within {ROUNDING_MARGIN:g} of a rounding boundary of "
                             f"'{spec}', so its printed digits depend on the processor")
    return text


def fmt(value):
    return stable(value, f".{DIGITS - 1}e")


def round_digits(value):
    return float(fmt(value))


def netlist_text(spiral, model, ladder, stack):
    # Print each value once, rounded, so the ladder the netlist holds is the one checked
    f_peak, q_peak = model.peak_q()
    coil = stack.conductor(inductor.COIL_LAYER)
    substrate_tc1 = fmt(SUBSTRATE_TC1)
    lines = [
        "* Hutloc tank half",
        "* Generated by python3 -m hutloc.tank. Do not edit, regenerate instead.",
        "* Lumped model of an octagonal TopMetal2 spiral, which is not drawn.",
        f"* Spiral: width {stable(spiral.width, '.3f')} um, spacing {stable(spiral.spacing, '.3f')} um, "
        f"{spiral.turns:g} turns, inner radius {stable(spiral.inner_radius, '.3f')} um, "
        f"outer diameter {stable(spiral.outer_diameter, '.2f')} um",
        f"* Stack: {stable(coil.sheet_resistance * 1000, '.3f')} mohm/sq, "
        f"T_OX {stable(stack.height(inductor.COIL_LAYER), '.3f')} um",
        f"* Model: L {stable(model.inductance * 1e9, '.4f')} nH, R0 {stable(model.r_dc, '.4f')} ohm, "
        f"k1 {model.k1:g} ohm, k2 {model.k2:g}, Q {stable(float(model.q(DESIGN_FREQUENCY_HZ)), '.3f')} "
        f"at {DESIGN_FREQUENCY_HZ / 1e9:g} GHz, peak Q {stable(q_peak, '.3f')} "
        f"at {stable(f_peak / 1e9, '.3f')} GHz",
        f"* tc1: R0 {METAL_TC1:g}/K (kit's Rparasitic TC1), k1*f^k2 half that (skin depth), "
        f"R_SUB {substrate_tc1}/K (assumed, p substrate); ladder tc1 fitted to them",
        "",
        ".subckt hutloc_tank_half p1 p2 vss",
        "",
        "* Coil, R(f) = R0 + k1*f^k2 as an R-L ladder",
        f"lmain p1 n1 {fmt(ladder.l_main)}",
        f"rdc n1 n2 {fmt(ladder.r_dc)} tc1={fmt(ladder.tc1[0])}",
    ]
    node = 2
    for index, ((resistance, inductance), tc1) in enumerate(zip(ladder.sections, ladder.tc1[1:]), start=1):
        next_node = f"n{node + 1}" if index < len(ladder.sections) else "p2"
        corner = resistance / inductance / (2 * math.pi)
        lines.append(f"* Section {index}, corner {stable(corner / 1e9, '.3f')} GHz")
        lines.append(f"r{index} n{node} {next_node} {fmt(resistance)} tc1={fmt(tc1)}")
        lines.append(f"l{index} n{node} {next_node} {fmt(inductance)}")
        node += 1
    if not ladder.sections:
        lines[-1] = lines[-1].replace(" n2 ", " p2 ")
    lines += [
        "",
        "* Substrate coupling, C1 and C2 by formulas (5) and (6), R_SUB by (9)",
        f"c1 p1 s1 {fmt(model.c1)}",
        f"rsub1 s1 vss {fmt(model.r_sub)} tc1={substrate_tc1}",
        f"c2 p2 s2 {fmt(model.c2)}",
        f"rsub2 s2 vss {fmt(model.r_sub)} tc1={substrate_tc1}",
        "",
        "* Winding and bridge coupling by formula (7)",
        f"c12 p1 p2 {fmt(model.c12)}",
        "",
        ".ends hutloc_tank_half",
    ]
    return "\n".join(lines) + "\n"


# ngspice check

def run_ngspice(deck, workdir, result_name):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    workdir = Path(workdir)
    result = workdir / result_name
    result.unlink(missing_ok=True)
    (workdir / "deck.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True)
    if run.returncode != 0 or not result.is_file():
        raise RuntimeError(f"ngspice failed:\n{run.stdout}\n{run.stderr}")
    return np.atleast_2d(np.loadtxt(result))


def ngspice_y11(netlist, frequencies_hz, workdir, temperature=NOMINAL_TEMPERATURE_C):
    deck = "\n".join([
        "* Tank half Y11",
        f".include {Path(netlist).resolve()}",
        f".options temp={temperature:g}",
        "xhalf p1 0 0 hutloc_tank_half",
        "vdrive p1 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac lin {len(frequencies_hz)} {frequencies_hz[0]:.12g} {frequencies_hz[-1]:.12g}",
        "let y11 = -i(vdrive)/v(p1)",
        "let y11re = real(y11)",
        "let y11im = imag(y11)",
        "wrdata y11.txt y11re y11im",
        ".endc",
        ".end",
        "",
    ])
    data = run_ngspice(deck, workdir, "y11.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def check_in_ngspice(netlist, model, workdir=None, points=701):
    frequencies = np.linspace(*FIT_BAND_HZ, points)
    with tempfile.TemporaryDirectory() as scratch:
        f, y11 = ngspice_y11(netlist, frequencies, workdir or scratch)
    q_spice = inductor.quality_factor(y11)
    l_spice = -1 / (2 * math.pi * f * y11.imag)
    y_model = model.y11(f)
    q_model = inductor.quality_factor(y_model)
    l_model = -1 / (2 * math.pi * f * y_model.imag)
    return f, q_spice, l_spice, q_model, l_model


# Command line

def temperatures():
    return sorted((*CORNER_TEMPERATURES_C, NOMINAL_TEMPERATURE_C))


def report_errors(label, f, r_error, l_error):
    inside = (f >= OPERATING_BAND_HZ[0]) & (f <= OPERATING_BAND_HZ[1])
    print(f"tank: {label} worst error from {FIT_BAND_HZ[0] / 1e9:g} to {FIT_BAND_HZ[1] / 1e9:g} GHz: "
          f"R {np.max(np.abs(r_error)) * 100:.2f}%, L {np.max(np.abs(l_error)) * 100:.2f}%; "
          f"from {OPERATING_BAND_HZ[0] / 1e9:g} to {OPERATING_BAND_HZ[1] / 1e9:g} GHz: "
          f"R {np.max(np.abs(r_error[inside])) * 100:.2f}%, L {np.max(np.abs(l_error[inside])) * 100:.2f}%")


def build(out, check=False, itf=None):
    # Read the stack
    print(f"tank: reading the layer stack from {itf or inductor.default_itf_path()}")
    stack = inductor.read_stack(itf)
    coil = stack.conductor(inductor.COIL_LAYER)
    t_ox = stack.height(inductor.COIL_LAYER)
    print(f"tank: {inductor.COIL_LAYER} {coil.sheet_resistance * 1000:.1f} mohm/sq, "
          f"{coil.thickness:g} um thick, T_OX {t_ox:.2f} um, "
          f"C_A {stack.area_capacitance(inductor.COIL_LAYER) * 1e18:.3f} aF/um2")

    # Solve the spiral
    print(f"tank: solving the width for Q = {DESIGN_Q} at {DESIGN_FREQUENCY_HZ / 1e9:g} GHz "
          f"({TURNS:g} turns, {SPACING_UM:g} um spacing, inner radius {INNER_RADIUS_UM:g} um)")
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        spiral, model = design(stack)
    for warning in caught:
        print(f"tank: warning: {warning.message}")
    f_peak, q_peak = model.peak_q()
    print(f"tank: width {spiral.width:.3f} um, length {model.length_um:.1f} um, "
          f"outer diameter {spiral.outer_diameter:.1f} um")
    print(f"tank: L {model.inductance * 1e9:.4f} nH, R0 {model.r_dc:.4f} ohm, C1 {model.c1 * 1e15:.2f} fF, "
          f"C2 {model.c2 * 1e15:.2f} fF, C12 {model.c12 * 1e15:.2f} fF")
    print(f"tank: Q {float(model.q(DESIGN_FREQUENCY_HZ)):.4f} at {DESIGN_FREQUENCY_HZ / 1e9:g} GHz, "
          f"peak Q {q_peak:.3f} at {f_peak / 1e9:.4f} GHz "
          f"({(1 - f_peak / DESIGN_FREQUENCY_HZ) * 100:.1f}% below)")

    # Compare with the area rule
    virtual_area = math.pi * ((spiral.outer_radius + inductor.FRINGE_WIDTH_UM) ** 2
                              - (spiral.inner_radius - inductor.FRINGE_WIDTH_UM) ** 2)
    area = inductor.area_for_peak_um2(f_peak / 1e9, t_ox)
    print(f"tank: area rule (11) puts the peak of this {virtual_area:.0f} um2 coil at "
          f"{inductor.peak_for_area_ghz(virtual_area, t_ox):.2f} GHz; a peak at {f_peak / 1e9:.2f} GHz "
          f"asks for {area:.0f} um2, an average outer radius of "
          f"{inductor.average_outer_radius(spiral.inner_radius, area):.1f} um by (12)")

    # Fit the ladder and its tc1
    print(f"tank: fitting the R-L ladder from {FIT_BAND_HZ[0] / 1e9:g} to {FIT_BAND_HZ[1] / 1e9:g} GHz "
          f"and its tc1 for {' and '.join(f'{t:g}' for t in CORNER_TEMPERATURES_C)} C")
    ladder = tank_ladder(model)
    print(f"tank: {len(ladder.sections)} sections, L_main {ladder.l_main * 1e9:.4f} nH, "
          f"R_dc {ladder.r_dc:.4f} ohm, tc1 {', '.join(f'{tc1:.3e}' for tc1 in ladder.tc1)}/K")
    f = fit_frequencies()
    report_errors("AC", f, *ladder_errors(ladder, model, f))

    # Check the heated ladder
    inside = (f >= OPERATING_BAND_HZ[0]) & (f <= OPERATING_BAND_HZ[1])
    for temperature in CORNER_TEMPERATURES_C:
        r_error, _ = ladder_errors(ladder, model, f, temperature)
        drift = inductance_drift(ladder, f, temperature)
        print(f"tank: {temperature:g} C from {OPERATING_BAND_HZ[0] / 1e9:g} to {OPERATING_BAND_HZ[1] / 1e9:g} GHz: "
              f"R {np.max(np.abs(r_error[inside])) * 100:.2f}% from the heated model, "
              f"L {np.max(np.abs(drift[inside])) * 100:.3f}% from its {NOMINAL_TEMPERATURE_C:g} C value")
    q_half = [float(inductor.quality_factor(half_y11(ladder, model, DESIGN_FREQUENCY_HZ, temperature)))
              for temperature in temperatures()]
    print(f"tank: half Q at {DESIGN_FREQUENCY_HZ / 1e9:g} GHz: "
          + ", ".join(f"{q:.3f} at {t:g} C" for q, t in zip(q_half, temperatures())))

    # Check the ladder in the time domain
    r_errors, l_errors = [], []
    for frequency in CHECK_FREQUENCIES_HZ:
        z = transient_impedance(ladder, frequency)
        r_errors.append(z.real / float(model.resistance(frequency)) - 1)
        l_errors.append(z.imag / (2 * math.pi * frequency) / model.inductance - 1)
        print(f"tank: transient at {frequency / 1e9:5.2f} GHz: R {z.real:.4f} ohm ({r_errors[-1] * 100:+.2f}%), "
              f"L {z.imag / (2 * math.pi * frequency) * 1e9:.4f} nH ({l_errors[-1] * 100:+.2f}%)")
    report_errors("transient", np.array(CHECK_FREQUENCIES_HZ), np.array(r_errors), np.array(l_errors))

    # Write the netlist
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist_text(spiral, model, ladder, stack))
    print(f"tank: wrote {out}")

    if check:
        print("tank: AC run of the netlist in ngspice with p2 grounded, Y11 against formula (10)")
        f, q_spice, l_spice, q_model, l_model = check_in_ngspice(out, model)
        for frequency in CHECK_FREQUENCIES_HZ:
            i = int(np.argmin(np.abs(f - frequency)))
            print(f"tank: {f[i] / 1e9:5.2f} GHz  Q ngspice {q_spice[i]:6.3f}  model {q_model[i]:6.3f}  "
                  f"L ngspice {l_spice[i] * 1e9:.4f} nH  model {l_model[i] * 1e9:.4f} nH")
        peak = int(np.argmax(q_spice))
        print(f"tank: ngspice peak Q {q_spice[peak]:.3f} at {f[peak] / 1e9:.2f} GHz "
              f"({(f[1] - f[0]) / 1e6:.0f} MHz steps), model {q_peak:.3f} at {f_peak / 1e9:.2f} GHz")
        with tempfile.TemporaryDirectory() as scratch:
            for temperature in temperatures():
                f, y11 = ngspice_y11(out, [DESIGN_FREQUENCY_HZ], scratch, temperature)
                print(f"tank: {temperature:g} C, {DESIGN_FREQUENCY_HZ / 1e9:g} GHz: "
                      f"Q ngspice {float(inductor.quality_factor(y11[0])):.4f}, "
                      f"ladder {float(inductor.quality_factor(half_y11(ladder, model, f[0], temperature))):.4f}")
    return spiral, model, ladder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hutloc.tank", description="Generate the Hutloc tank half.")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="netlist to write")
    parser.add_argument("--itf", default=None, help="layer stack (default: the kit's sg13g2_typ.itf)")
    parser.add_argument("--check", action="store_true", help="run the written netlist in ngspice")
    args = parser.parse_args(argv)
    try:
        build(args.out, check=args.check, itf=args.itf)
    except (ValueError, RuntimeError) as error:
        print(f"tank: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
