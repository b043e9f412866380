"""Tests of the behavioural model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from hutloc import model
from hutloc.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402

FREQUENCY = 2.4e9


def uniform(cycles=8, points=200, frequency=FREQUENCY):
    return np.arange(cycles * points + 1) / (points * frequency)


# Leeson's expression and the noise factor, worked by hand

def test_leeson_known_answer():
    # 4 F k T R / V0^2 = 4 * 2 * 4e-21 * 100 / 0.25 = 1.28e-17
    # (f0 / (2 Q df))^2 = (2.4e9 / 16e6)^2 = 22500, so L = 1.28e-17 * 22501
    value = model.leeson(1e6, 2.4e9, 8.0, 2.0, 4e-21, 100.0, 0.5)
    assert value == pytest.approx(2.880128e-13, rel=1e-6)
    assert model.dbc(value) == pytest.approx(-125.4059, abs=1e-3)


def test_leeson_falls_20_db_a_decade():
    near = model.leeson(1e5, 2.4e9, 8.0, 2.0, 4e-21, 100.0, 0.5)
    far = model.leeson(1e6, 2.4e9, 8.0, 2.0, 4e-21, 100.0, 0.5)
    assert model.dbc(near) - model.dbc(far) == pytest.approx(20.0, abs=0.01)


def test_rael_abidi_factor_known_answer():
    kt = 4e-21
    tail_density = 4 * kt * 0.02
    factor, parts = model.rael_abidi_factor(kt, 100.0, 0.5, 3e-3, 1.5, tail_density)
    # 8 * 1.5 * 3e-3 * 100 / (pi * 0.5) = 2.291831, (8 / 9) * 0.02 * 100 = 1.777778
    assert parts["tank"] == 2.0
    assert parts["pair"] == pytest.approx(2.291831, rel=1e-6)
    assert parts["tail"] == pytest.approx(1.777778, rel=1e-6)
    assert factor == pytest.approx(6.069609, rel=1e-6)


def test_rael_abidi_pair_term_falls_with_amplitude():
    small = model.rael_abidi_factor(4e-21, 100.0, 0.25, 3e-3, 1.5, 0.0)[1]["pair"]
    large = model.rael_abidi_factor(4e-21, 100.0, 0.5, 3e-3, 1.5, 0.0)[1]["pair"]
    assert small == pytest.approx(2 * large, rel=1e-9)


def test_rael_abidi_refuses_zero_amplitude():
    with pytest.raises(model.ModelError):
        model.rael_abidi_factor(4e-21, 100.0, 0.0, 3e-3, 1.5, 0.0)


def test_frequency_modulation_known_answer():
    # (1e7 Hz/V)^2 * 1e-16 V^2/Hz / (2 * (1e6 Hz)^2) = 5e-15
    assert model.frequency_modulation(1e6, 1e7, 1e-16) == pytest.approx(5e-15, rel=1e-9)
    assert model.frequency_modulation(1e6, -1e7, 1e-16) == pytest.approx(5e-15, rel=1e-9)


def test_reference_density_costs_one_decibel():
    phase_noise = 1e-12
    allowed = model.density_allowed(1e6, 3e7, 0.8, phase_noise)
    added = model.frequency_modulation(1e6, 3e7 * 0.8, allowed)
    assert model.dbc(phase_noise + added) - model.dbc(phase_noise) == pytest.approx(1.0, abs=1e-9)


def test_dbc_refuses_non_positive():
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(model.ModelError):
            model.dbc(value)


# Fourier fundamental

def test_fundamental_of_known_sinusoid():
    time = uniform()
    omega = 2 * math.pi * FREQUENCY
    value = 1.2 + 0.3 * np.cos(omega * time) + 0.2 * np.sin(omega * time) + 0.1 * np.cos(2 * omega * time + 0.4)
    phasor = model.fundamental(time, value, FREQUENCY, 4)
    # Re(X exp(jwt)) with X = 0.3 - 0.2j gives 0.3 cos + 0.2 sin
    assert phasor.real == pytest.approx(0.3, abs=1e-9)
    assert phasor.imag == pytest.approx(-0.2, abs=1e-9)


def test_fundamental_refuses_short_or_uneven_runs():
    time = uniform(cycles=2)
    with pytest.raises(model.ModelError):
        model.fundamental(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 4)
    time = np.sort(np.random.default_rng(1).uniform(0, 8 / FREQUENCY, 1600))
    with pytest.raises(model.ModelError):
        model.fundamental(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 4)


def test_side_admittance_of_a_resistor_and_capacitor():
    time = uniform()
    omega = 2 * math.pi * FREQUENCY
    conductance, capacitance, amplitude = -5e-3, 4e-12, 0.4
    v_p = 1.2 + amplitude / 2 * np.sin(omega * time)
    v_n = 1.2 - amplitude / 2 * np.sin(omega * time)

    swing = amplitude / 2 * np.sin(omega * time)
    i_p = conductance * swing + capacitance * omega * amplitude / 2 * np.cos(omega * time)
    i_n = -i_p
    admittance = model.side_admittance(time, v_p, v_n, i_p, i_n, FREQUENCY, 4)
    assert admittance.real == pytest.approx(conductance, rel=1e-6)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=1e-6)


# Amplitude and frequency solve

def rlc_network(resistance, inductance, capacitance):
    def network(frequency):
        omega = 2 * math.pi * np.asarray(frequency)
        return 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return network


def test_solve_on_a_known_tank():
    # A core whose conductance rises linearly, -g0 + k A, meets the 1/R loss at A0 = (g0 - 1/R) / k
    resistance, inductance, capacitance, core_capacitance = 125.0, 1e-9, 0.5e-12, 3.8e-12
    g0, slope = 20e-3, 25e-3
    amplitudes = np.linspace(0.0, 0.8, 9)
    oscillator = model.Oscillator(rlc_network(resistance, inductance, capacitance), amplitudes,
                                  -g0 + slope * amplitudes, np.full(9, core_capacitance),
                                  np.linspace(2.0e9, 3.0e9, 20001))
    amplitude, frequency = oscillator.solve()
    assert amplitude == pytest.approx((g0 - 1 / resistance) / slope, rel=1e-4)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * (capacitance + core_capacitance))),
                                      rel=1e-6)


def test_loaded_q_of_a_known_tank():
    resistance, inductance, capacitance = 125.0, 1e-9, 4.3e-12
    network = rlc_network(resistance, inductance, capacitance)
    oscillator = model.Oscillator(network, [0.0, 1.0], [0.0, 0.0], [0.0, 0.0], np.linspace(2e9, 3e9, 20001))
    frequency = oscillator.frequency(0.5)
    q = model.loaded_q(frequency, 1 / resistance, oscillator.susceptance_slope(0.5))
    # Q = R / (w0 L) = w0 R C for a parallel RLC
    assert q == pytest.approx(2 * math.pi * frequency * resistance * capacitance, rel=1e-4)


@pytest.mark.parametrize("conductance, message", [(-4e-3, "no oscillation"), (-20e-3, "above the grid")])
def test_solve_refuses_an_amplitude_off_the_grid(conductance, message):
    # -4 mS never beats the 8 mS loss, and -20 mS beats it at every amplitude of the grid
    amplitudes = np.linspace(0.0, 0.8, 9)
    oscillator = model.Oscillator(rlc_network(125.0, 1e-9, 0.5e-12), amplitudes, np.full(9, conductance),
                                  np.full(9, 3.8e-12), np.linspace(2e9, 3e9, 2001))
    with pytest.raises(model.ModelError, match=message):
        oscillator.solve()


def test_resonance_refuses_a_band_without_crossing():
    with pytest.raises(model.ModelError):
        model.resonance(lambda f: np.ones_like(f), np.linspace(2e9, 3e9, 11))


# Simulation outputs

CASES = Path(__file__).resolve().parent / "cases"


def test_operating_points_read(tmp_path):
    points = bench.read_operating_points(CASES / "model_op_good.txt")
    assert points[0]["i(vdp)"] == pytest.approx(1.582453e-03)
    assert points[2]["v(tankn)"] == pytest.approx(1.197792)


@pytest.mark.parametrize("case", ["model_op_garbled.txt", "model_op_short.txt", "model_op_swapped.txt"])
def test_operating_points_refuse_bad_output(case):
    with pytest.raises(MeasureError):
        bench.read_operating_points(CASES / case)


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_operating_points(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        bench.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        bench.read_spectrum(tmp_path / "absent.txt")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "model_tank.txt"
    path.write_text(" frequency real(tank) imag(tank)\n 1.8e9 1e-2 -8e-2\n 1.9e9 1e-2 nonsense\n")
    with pytest.raises(MeasureError):
        bench.read_sweep(path)


def test_spectrum_without_noise_column_fails(tmp_path):
    path = tmp_path / "model_noise.txt"
    path.write_text(" frequency v(out)\n 1e4 1e-9\n 1e5 1e-9\n")
    with pytest.raises(MeasureError):
        bench.read_spectrum(path)


def test_spice_numbers():
    assert bench.spice_number("20f") == pytest.approx(20e-15)
    assert bench.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert bench.spice_number("1k") == pytest.approx(1e3)
    with pytest.raises(MeasureError):
        bench.spice_number("twenty")
