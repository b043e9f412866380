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


def test_garbled_tune_sweep_fails(tmp_path):
    (tmp_path / "model_sweep_code0_point1.txt").write_text((CASES / "model_sweep_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        bench.read_tune_sweep(tmp_path, 0, rlc_network(125.0, 1e-9, 0.5e-12))


def test_missing_tune_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_tune_sweep(tmp_path, 0, rlc_network(125.0, 1e-9, 0.5e-12))


def test_transfer_path_refuses_bad_output(tmp_path):
    path = tmp_path / "model_iref_code0.txt"
    path.write_text(" frequency mag(tail) mag(gate)\n 1e4 27.0 0.9\n 1e5 27.0 0.9\n")
    with pytest.raises(MeasureError):
        bench.read_path(path)
    path.write_text(" frequency mag(tail)\n 1e4 27.0\n 1e8 0.0\n")
    with pytest.raises(MeasureError):
        bench.path_at(bench.read_path(path), 1e6)
    with pytest.raises(MeasureError):
        bench.read_path(tmp_path / "absent.txt")


def test_step_run_without_its_waveform_fails(tmp_path):
    path = tmp_path / "model_osc_code0.txt"
    path.write_text(" time v(x1.tankp)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(MeasureError):
        bench.read_step_run(path)


# Tuning slope, worst point and the frequency-modulation terms

SWEEP = np.round(np.arange(25) * 0.05, 2)


def test_slope_peak_of_either_sign():
    # tanh steepest at 0.35 V; the central difference over 0.1 V gives 30 MHz (tanh(0.25) - tanh(-0.25)) / 0.1 V
    rising = 2.5e9 + 30e6 * np.tanh((SWEEP - 0.35) / 0.2)
    expected = 30e6 * 2 * math.tanh(0.25) / 0.1
    assert model.slope_peak(SWEEP, rising) == (pytest.approx(0.35), pytest.approx(expected, rel=1e-9))
    assert model.slope_peak(SWEEP, 5e9 - rising) == (pytest.approx(0.35), pytest.approx(-expected, rel=1e-9))


def test_slope_peak_at_an_end_of_the_range():
    tune, slope = model.slope_peak(SWEEP, 2.5e9 + 40e6 * SWEEP ** 2)
    assert tune == pytest.approx(1.2)
    assert slope == pytest.approx(96e6, rel=1e-9)


def test_slope_peak_refuses_bad_sweeps():
    with pytest.raises(model.ModelError):
        model.slope_peak([0.0, 0.05], [2.5e9, 2.51e9])
    with pytest.raises(model.ModelError):
        model.slope_peak(SWEEP, np.full(SWEEP.size - 1, 2.5e9))
    with pytest.raises(model.ModelError):
        model.slope_peak(SWEEP[::-1], np.linspace(2.5e9, 2.6e9, SWEEP.size))
    garbled = np.linspace(2.5e9, 2.6e9, SWEEP.size)
    garbled[7] = float("nan")
    with pytest.raises(model.ModelError):
        model.slope_peak(SWEEP, garbled)


def test_worst_point_in_either_order():
    # fast_hot, code 0, before the judged points covered the slope peak
    estimates = {(0, 0.0): -114.12, (0, 0.2): -113.72, (0, 0.35): -113.28, (0, 0.6): -114.82, (1, 0.35): -113.5}
    forward = bench.worst_point(estimates)
    backward = bench.worst_point(dict(reversed(list(estimates.items()))))
    assert forward == backward == ((0, 0.35), -113.28)


def test_worst_point_refuses_missing_estimates():
    with pytest.raises(MeasureError):
        bench.worst_point({})
    with pytest.raises(MeasureError):
        bench.worst_point({(0, 0.35): float("nan"), (0, 0.6): -114.8})


def test_fm_terms_square_the_slopes():
    # gate: 2 (87.5 MHz/V)^2 1e-16 V^2/Hz / (2 (1 MHz)^2) = 7.65625e-13
    # tail: (1.34 MHz/mA)^2 1e-22 A^2/Hz / (2 (1 MHz)^2) = 8.978e-14
    positive = bench.fm_terms(1e6, 175e6, 1e-16, 1.34e9, 1e-22)
    negative = bench.fm_terms(1e6, -175e6, 1e-16, -1.34e9, 1e-22)
    assert positive == pytest.approx((7.65625e-13, 8.978e-14), rel=1e-9)
    assert negative == pytest.approx(positive, rel=1e-12)


def report_inputs():
    solution = {"tune": 0.35, "frequency": 2.6e9, "amplitude": 0.45, "slope": -175e6}
    noise = {"current": 3.1e-3, "resistance": 125.0, "q": 7.2, "pair_gm": 14e-3, "pair_gamma": 1.3,
             "tail_gm": 12e-3, "tail_gamma": 0.8, "factor": 6.0,
             "parts": {"tank": 2.0, "pair": 2.8, "tail": 1.2},
             "terms": {"leeson": [2e-12], "gate_fm": [5e-13], "tail_am_fm": [1e-14]}, "total": [2.51e-12]}
    return solution, noise


def test_report_keeps_the_signs():
    solution, noise = report_inputs()
    text = "\n".join(bench.point_lines(0, solution, noise, -1.34e9))
    assert "tuning slope -175.0 MHz/V" in text
    assert "df/dI -1.340 MHz/mA" in text
    solution["slope"] = 175e6
    text = "\n".join(bench.point_lines(0, solution, noise, 1.34e9))
    assert "tuning slope +175.0 MHz/V" in text
    assert "df/dI +1.340 MHz/mA" in text


def test_iref_density_costs_one_decibel():
    phase_noise = 4e-12
    allowed = model.density_allowed(1e6, -1.34e9, 27.0, phase_noise)
    added = model.frequency_modulation(1e6, -1.34e9 * 27.0, allowed)
    assert model.dbc(phase_noise + added) - model.dbc(phase_noise) == pytest.approx(1.0, abs=1e-9)


def test_current_limited_amplitude_known_answer():
    # (4 / pi) 3.165 mA 123.9 ohm
    assert model.current_limited_amplitude(3.165e-3, 123.9) == pytest.approx(0.499293, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.current_limited_amplitude(0.0, 123.9)


# Frequency sensitivity to a tail current step

STEP = dict(current=100e-6, up=25e-9, down=31e-9, settle=3e-9, window=3e-9, baseline=10e-9)


def stepped_wave(sensitivity, curvature=0.0, drift=-4e12, stop=37e-9):
    """A sinusoid whose frequency drifts and follows a current of 0, +100 uA from 25 ns and -100 uA
    from 31 ns, with f = 2.4 GHz + drift t + sensitivity I + curvature I^2."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    current = np.where(time < STEP["up"], 0.0, np.where(time < STEP["down"], STEP["current"], -STEP["current"]))
    frequency = 2.4e9 + drift * time + sensitivity * current + curvature * current ** 2
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return time, np.sin(phase - 0.3)


@pytest.mark.parametrize("sensitivity", [1.4e9, -0.95e9])
def test_step_sensitivity_of_a_known_step(sensitivity):
    # The curvature of 3.75 MHz/mA^2 is the size seen at fast_hot, and the central difference removes it
    time, value = stepped_wave(sensitivity, curvature=-3.75e15)
    found, rise, fall = model.step_sensitivity(time, value, **STEP)
    assert found == pytest.approx(sensitivity, rel=0.005)
    assert rise == pytest.approx(sensitivity * 100e-6 - 3.75e15 * 1e-8, rel=0.01)
    assert fall == pytest.approx(-sensitivity * 100e-6 - 3.75e15 * 1e-8, rel=0.01)


def test_step_sensitivity_refuses_a_short_run():
    time, value = stepped_wave(1.4e9, stop=33e-9)
    with pytest.raises(model.ModelError):
        model.step_sensitivity(time, value, **STEP)


def test_step_sensitivity_refuses_steps_out_of_order():
    time, value = stepped_wave(1.4e9)
    with pytest.raises(model.ModelError):
        model.step_sensitivity(time, value, **dict(STEP, down=27e-9))


def test_fundamental_refuses_a_window_of_part_samples():
    # 2 ps does not divide the 416.7 ps period of 2.4 GHz
    time = np.arange(0.0, 8 / FREQUENCY, 2e-12)
    with pytest.raises(model.ModelError, match="whole number"):
        model.fundamental(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 4)


# Choice of the judged peak

def test_scan_stays_inside_the_tune_range():
    assert bench.scan_tunes(0.4) == (0.25, 0.3, 0.35, 0.4, 0.45)
    assert bench.scan_tunes(0.05) == (0.0, 0.05, 0.1, 0.15, 0.2)
    assert bench.scan_tunes(1.2) == (1.0, 1.05, 1.1, 1.15, 1.2)


def test_expected_worst_follows_the_slope_and_the_loss():
    # A slope peaking at 0.35 V; with a flat Leeson term the estimate peaks there too, and a Leeson
    # term that rises toward 0 V moves the estimate's peak lower
    tunes = (0.25, 0.3, 0.35, 0.4, 0.45)
    frequencies = 2.5e9 + 30e6 * np.tanh((np.array(tunes) - 0.35) / 0.2)
    flat = {0.0: {"leeson_db": -117.0, "gate_density": 1e-16}, 0.6: {"leeson_db": -117.0, "gate_density": 1e-16}}
    worst, peak, slope = bench.expected_worst(tunes, frequencies, flat)
    assert peak == pytest.approx(0.35, abs=0.006)
    assert worst == pytest.approx(0.35, abs=0.006)
    assert slope == pytest.approx(150e6, rel=0.03)
    rising = {**flat, 0.0: {"leeson_db": -115.5, "gate_density": 1e-16}}
    assert bench.expected_worst(tunes, frequencies, rising)[0] < worst - 0.01


def test_slope_peak_between_sweep_points():
    tunes = np.round(np.arange(13) * 0.1, 1)
    tune, slope = model.slope_peak(tunes, 2.5e9 + 30e6 * np.tanh((tunes - 0.37) / 0.2))
    assert tune == pytest.approx(0.37, abs=0.01)
    assert bench.scan_tunes(tune) == (0.2, 0.25, 0.3, 0.35, 0.4)


def test_floor_is_current_limited_with_f_two_plus_two_gamma():
    # 3 mA into 100 ohm a side swings (4/pi) 0.3 V = 0.382 V, under a 0.56 V device limit
    kt = model.thermal_energy(85.0)
    floor, amplitude, factor = model.topology_floor(1e6, 2.5e9, 6.0, kt, 100.0, 3e-3, 1.0, 0.56)
    assert amplitude == pytest.approx(4 / math.pi * 0.3)
    assert factor == pytest.approx(4.0)
    assert floor == pytest.approx(model.leeson(1e6, 2.5e9, 6.0, 4.0, kt, 100.0, amplitude))


def test_floor_takes_the_device_limit_when_the_current_would_swing_more():
    # 3 mA into 200 ohm would swing 0.764 V; the limit holds it at 0.56 V, and the pair term grows
    kt = model.thermal_energy(85.0)
    _, amplitude, factor = model.topology_floor(1e6, 2.5e9, 6.0, kt, 200.0, 3e-3, 1.0, 0.56)
    assert amplitude == pytest.approx(0.56)
    assert factor == pytest.approx(2 + 8 * 3e-3 * 200 / (math.pi * 0.56))
