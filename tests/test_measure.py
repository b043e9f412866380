"""Tests of the waveform measurements."""

import numpy as np
import pytest

from hutloc import measure


def ring(frequency=2.44e9, amplitude=0.4, stop=60e-9, step=2e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def startup_wave(tau_rise, final=0.42, seed=1e-3, frequency=2.44e9, stop=300e-9, step=5e-12):
    """Amplitude grows from seed and settles at final with a first-order rise."""
    time = np.arange(0.0, stop, step)
    envelope = final / (1 + (final / seed - 1) * np.exp(-time / tau_rise))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


EDGE = 1e-9


def edge_ring(envelope_of, frequency=2.44e9, stop=40e-9, step=5e-12, edge=EDGE):
    """Ring from the edge with the envelope given as a function of time since the edge."""
    time = np.arange(0.0, stop, step)
    since = np.maximum(time - edge, 0.0)
    value = envelope_of(since) * np.sin(2 * np.pi * frequency * since)
    return time, np.where(time >= edge, value, 0.0)


# frequency

def test_frequency_known_answer():
    print("frequency of a 2.44 GHz sine")
    time, value = ring()
    assert measure.frequency(time, value, 10e-9) == pytest.approx(2.44e9, rel=1e-4)


def test_frequency_of_a_tenth_of_a_ghz_apart():
    time, value = ring(frequency=2.34e9)
    assert measure.frequency(time, value, 10e-9) == pytest.approx(2.34e9, rel=1e-4)


def test_frequency_needs_twenty_cycles():
    time, value = ring(stop=12e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.frequency(time, value, 5e-9)


def test_frequency_of_dead_signal_fails():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 1e-3), 0)


# settled reads

def drifting_ring(frequency=2.3251e9, drift=0.0, amplitude=0.367, growth=0.0, stop=9.2e-9, step=5e-12):
    """Ring whose frequency moves by drift (Hz/s) and whose amplitude by growth (share per s)."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (frequency * time + 0.5 * drift * time ** 2) + 0.3
    return time, amplitude * (1 + growth * time) * np.sin(phase)


def test_settled_reading_known_answer():
    print("a settled 2.3251 GHz, 0.367 V ring read over its last 4 ns")
    time, value = drifting_ring()
    reading = measure.settled_reading(time, value, time[-1] - 4e-9)
    assert reading.frequency == pytest.approx(2.3251e9, abs=2e3)
    assert reading.amplitude == pytest.approx(0.367, rel=2e-3)
    assert abs(reading.frequency_step) < 2e3
    assert abs(reading.amplitude_step) < 2e-4


@pytest.mark.parametrize("drift_mhz_per_ns, settled", [(0.04, True), (0.06, False)])
def test_settled_reading_frequency_drift(drift_mhz_per_ns, settled):
    # Hand answer: the halves of a 4 ns window are 2 ns apart, so a drift of 0.04 MHz/ns puts them
    # 0.08 MHz apart, under the 0.1 MHz limit, and 0.06 MHz/ns puts them 0.12 MHz apart
    print(f"a ring drifting {drift_mhz_per_ns} MHz/ns is {'settled' if settled else 'refused'}")
    time, value = drifting_ring(drift=drift_mhz_per_ns * 1e15)
    start = time[-1] - 4e-9
    if settled:
        reading = measure.settled_reading(time, value, start)
        assert reading.frequency_step == pytest.approx(2e-9 * drift_mhz_per_ns * 1e15, abs=3e3)
    else:
        with pytest.raises(measure.MeasureError, match="not settled.*MHz"):
            measure.settled_reading(time, value, start)


@pytest.mark.parametrize("growth_per_ns, settled", [(0.001, True), (0.002, False)])
def test_settled_reading_amplitude_drift(growth_per_ns, settled):
    # Hand answer: 0.1%/ns moves the halves 0.2% apart, under the 0.3% limit, and 0.2%/ns 0.4%
    print(f"a ring growing {growth_per_ns * 100}%/ns at a steady frequency is "
          f"{'settled' if settled else 'refused'}")
    time, value = drifting_ring(growth=growth_per_ns * 1e9)
    start = time[-1] - 4e-9
    if settled:
        assert measure.settled_reading(time, value, start).amplitude_step == pytest.approx(
            2 * growth_per_ns, rel=0.2)
    else:
        with pytest.raises(measure.MeasureError, match="amplitudes differ"):
            measure.settled_reading(time, value, start)


def test_settled_reading_refuses_a_growing_kick():
    print("a 66 mV kick still growing to 0.367 V, read over 5 to 20 ns like the old tuning points")
    tau = 1.3e-9
    final = 0.367
    time = np.arange(0.0, 20e-9, 5e-12)
    envelope = final / (1 + (final / 0.066 - 1) * np.exp(-np.maximum(time - 1e-9, 0.0) / tau))

    # Let frequency follow amplitude at 0.15 MHz per % below the final amplitude
    frequency = 2.3251e9 - 15e6 * (1 - envelope / final)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
    value = envelope * np.sin(phase)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_reading(time, value, 5e-9)


def test_settled_reading_of_a_dead_kick_fails():
    print("a kick that decays leaves nothing to read")
    time, value = edge_ring(lambda since: 0.4 * np.exp(-since / 1.3e-9), stop=9.2e-9, edge=0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_reading(time, value, time[-1] - 4e-9)


def test_settled_reading_bad_input_fails():
    print("mismatched, non-finite, empty or flat input to a settled read must raise")
    time, value = drifting_ring()
    with pytest.raises(measure.MeasureError, match="one value for each"):
        measure.settled_reading(time, value[:-1], 5e-9)
    garbled = value.copy()
    garbled[1000] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.settled_reading(time, garbled, 5e-9)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.settled_reading(time, value, 9.2e-9, 5e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.settled_reading(time, np.full_like(time, 1e-3), 5e-9)


def test_settled_reading_of_a_cut_waveform_file_fails(tmp_path):
    print("a waveform file cut off in its last row must not be read")
    time, value = drifting_ring()
    path = tmp_path / "span_tune0.5.txt"
    rows = "".join(f" {moment:.6e} {sample:.6e}\n" for moment, sample in zip(time, value))
    path.write_text(" time vdiff\n" + rows[:-20])
    with pytest.raises(measure.MeasureError, match="columns"):
        wave = measure.read_wrdata(path)
        measure.settled_reading(wave["time"], wave["vdiff"], wave["time"][-1] - 4e-9)


def test_settled_reading_of_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "span_tune0.5.txt")


# envelope and amplitude

def test_amplitude_known_answer():
    time, value = ring(amplitude=0.42)
    assert measure.mean_amplitude(time, value, 20e-9) == pytest.approx(0.42, rel=2e-3)


def test_amplitude_of_offset_signal_ignores_offset():
    time, value = ring(amplitude=0.42)
    assert measure.mean_amplitude(time, value + 0.05, 20e-9) == pytest.approx(0.42, rel=2e-3)


def test_settled_amplitude_applies_no_floor():
    print("settled amplitude of a 50 mV ring is 50 mV, with no fixed floor")
    time, value = ring(amplitude=0.05)
    assert measure.settled_amplitude(time, value) == pytest.approx(0.05, rel=2e-3)


def test_dead_start_fails():
    print("a seeded run left at its 1 mV seed did not start")
    time, value = edge_ring(lambda since: np.full_like(since, 1e-3), stop=300e-9)
    seed = measure.delivered(time, value, EDGE)
    assert seed == pytest.approx(1e-3, rel=2e-2)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.check_alive(measure.settled_amplitude(time, value), seed, "seeded")


# delivered seed or kick

def test_delivered_known_answer_on_a_zero_crossing():
    print("1 mV ring whose sample at the end of the charge pulse is a zero crossing")
    step = 5e-12
    time = np.arange(0, 12000) * step
    pulse_end = 206
    assert time[pulse_end] == pytest.approx(EDGE + 30e-12, abs=1e-15)
    value = 1e-3 * np.sin(2 * np.pi * 2.44e9 * (np.arange(12000) - pulse_end) * step)
    value[time < EDGE] = 0.0
    # Grow later, past the window, which must not count
    value[time > 5e-9] *= 400
    assert value[pulse_end] == 0.0
    assert measure.delivered(time, value, EDGE) == pytest.approx(1e-3, rel=2e-2)


def test_delivered_missing_seed_pulse_fails():
    print("a run with no seed pulse stays at zero after the edge")
    time = np.arange(0.0, 300e-9, 5e-12)
    value = np.where(time > EDGE, 1e-9 * np.sin(2 * np.pi * 2.44e9 * time), 0.0)
    with pytest.raises(measure.MeasureError, match="no seed"):
        measure.delivered(time, value, EDGE)


def test_delivered_without_samples_fails():
    print("a run that ends before the charge pulse has nothing to read")
    time = np.arange(0.0, EDGE, 5e-12)
    with pytest.raises(measure.MeasureError, match="fewer than two samples"):
        measure.delivered(time, np.full_like(time, 1e-3), EDGE)


# start check

def test_kicked_decaying_wave_fails():
    print("a 50 mV kick that decays did not start")
    time, value = edge_ring(lambda since: 0.05 * np.exp(-since / 20e-9))
    kick = measure.delivered(time, value, EDGE)
    assert kick == pytest.approx(0.05, rel=2e-2)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.check_alive(measure.settled_amplitude(time, value), kick, "kicked")


def test_seeded_decaying_wave_fails():
    print("a 1 mV seed that decays did not start")
    time, value = edge_ring(lambda since: 1e-3 * np.exp(-since / 50e-9), stop=300e-9)
    seed = measure.delivered(time, value, EDGE)
    assert seed == pytest.approx(1e-3, rel=2e-2)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.check_alive(measure.settled_amplitude(time, value), seed, "seeded")


def test_kicked_live_wave_at_0_29_v_passes():
    print("a 50 mV kick that settles at 0.29 V differential peak is alive")
    final = 0.29

    # Hold the kick for 2 ns, so the delivered window sees no growth yet
    def rise(since):
        growing = np.maximum(since - 2e-9, 0.0)
        return final / (1 + (final / 0.05 - 1) * np.exp(-growing / 2e-9))

    time, value = edge_ring(rise)
    kick = measure.delivered(time, value, EDGE)
    assert kick == pytest.approx(0.05, rel=2e-2)
    amplitude = measure.settled_amplitude(time, value)
    assert measure.check_alive(amplitude, kick, "kicked") == amplitude
    assert amplitude == pytest.approx(final, rel=2e-3)


def test_seeded_live_wave_passes():
    print("a 1 mV seed that settles at 0.42 V is alive")
    time, value = startup_wave(5e-9)
    seed = measure.delivered(time, value, 0.0)
    amplitude = measure.settled_amplitude(time, value)
    assert measure.check_alive(amplitude, seed, "seeded") == pytest.approx(0.42, rel=2e-3)


@pytest.mark.parametrize("kind, given, dead, alive", [
    ("seeded", 1e-3, 0.029, 0.031),
    ("seeded_10mv", 10e-3, 0.099, 0.101),
    ("kicked", 0.05, 0.024, 0.026),
])
def test_alive_threshold(kind, given, dead, alive):
    print(f"{kind}: {dead} V is dead and {alive} V alive after {given * 1e3:g} mV")
    assert measure.check_alive(alive, given, kind) == alive
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.check_alive(dead, given, kind)


def test_alive_bad_input_fails():
    print("a start check with nothing delivered, no final value or an unknown kind must raise")
    with pytest.raises(measure.MeasureError):
        measure.check_alive(0.42, 0.0, "seeded")
    with pytest.raises(measure.MeasureError):
        measure.check_alive(float("nan"), 1e-3, "seeded")
    with pytest.raises(measure.MeasureError):
        measure.check_alive(0.42, None, "kicked")
    with pytest.raises(ValueError, match="kind"):
        measure.check_alive(0.42, 1e-3, "started")


# envelope at one moment

def test_envelope_at_a_zero_crossing():
    print("96 uV ring read at a sample that is exactly a zero crossing")
    step = 5e-12
    index = np.arange(20000)
    time = index * step
    at_index = 8000
    value = 96e-6 * np.sin(2 * np.pi * 2.44e9 * (index - at_index) * step)
    # Grow well away from the moment, which must not count
    value[time > time[at_index] + 5e-9] *= 4000
    at = time[at_index]
    one_sample = abs(value[np.argmin(np.abs(time - at))])
    assert one_sample < 1e-9
    assert measure.envelope_at(time, value, at) == pytest.approx(96e-6, rel=2e-2)


def test_envelope_at_outside_the_run_fails():
    print("an envelope read where the run has no samples must raise")
    time, value = ring(stop=10e-9)
    with pytest.raises(measure.MeasureError, match="fewer than three samples"):
        measure.envelope_at(time, value, 20e-9)


# t90

def test_t90_known_answer():
    print("t90 of a logistic start-up with a 5 ns time constant")
    tau = 5e-9
    final = 0.42
    seed = 1e-3
    time, value = startup_wave(tau, final, seed)
    # Hand answer: final / (1 + (final/seed - 1) exp(-t/tau)) = 0.9 final
    expected = tau * np.log((final / seed - 1) * 9)
    assert expected == pytest.approx(41.18e-9, rel=1e-3)
    measured = measure.t90(time, value, 0.0, final)
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_t90_counts_from_the_edge():
    time, value = startup_wave(5e-9)
    assert measure.t90(time, value, 10e-9, 0.42) == pytest.approx(31.18e-9, abs=0.5e-9)


def test_t90_takes_the_last_upward_crossing():
    print("t90 with an overshoot that dips below 90% and recovers")
    time = np.arange(0.0, 300e-9, 5e-12)
    envelope = np.where(time < 20e-9, 0.001, 0.42)
    envelope = np.where((time > 50e-9) & (time < 100e-9), 0.30, envelope)
    value = envelope * np.sin(2 * np.pi * 2.44e9 * time)
    assert measure.t90(time, value, 0.0, 0.42) == pytest.approx(100e-9, abs=1e-9)


def test_t90_uses_reference_not_its_own_end():
    print("a run still recovering at its end must not set its own final value")
    time = np.arange(0.0, 300e-9, 5e-12)
    envelope = 0.42 * (1 - 0.3 * np.exp(-np.maximum(time - 5e-9, 0) / 1e-6))
    envelope = np.where(time < 5e-9, 0.001, envelope)
    value = envelope * np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(measure.MeasureError, match="settled amplitude"):
        measure.t90(time, value, 0.0, 0.42)


def test_t90_decaying_wave_fails():
    time = np.arange(0.0, 300e-9, 5e-12)
    value = 0.42 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.t90(time, value, 0.0, 0.42)


def test_t90_dead_wave_fails():
    time = np.arange(0.0, 300e-9, 5e-12)
    value = 1e-3 * np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.t90(time, value, 0.0, 0.42)


def test_t90_dead_reference_fails():
    print("a reference run whose kick decays must not set the t90 level")
    time, value = edge_ring(lambda since: 0.05 * np.exp(-since / 5e-9), stop=60e-9)
    final = measure.settled_amplitude(time, value)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.check_alive(final, measure.delivered(time, value, EDGE), "kicked")
    time, value = startup_wave(5e-9)
    with pytest.raises(measure.MeasureError, match="settled amplitude"):
        measure.t90(time, value, 0.0, final)


def test_t90_missing_reference_fails():
    time, value = startup_wave(5e-9)
    for final in (0.0, -0.42, float("nan"), None):
        with pytest.raises(measure.MeasureError, match="reference amplitude"):
            measure.t90(time, value, 0.0, final)


# worst-of

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}])
def test_worst_max_in_both_orders(values):
    assert measure.worst(values, "max") == ("b", 3.0)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}])
def test_worst_min_in_both_orders(values):
    assert measure.worst(values, "min") == ("a", 1.0)


def test_worst_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": 1.0, "b": float("nan")}, "max")
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "max")


# overlap

def test_overlap_known_answer():
    # shared 2.40..2.42 = 20 MHz, narrower band 2.40..2.48 = 80 MHz
    assert measure.overlap_pct((2.35, 2.45), (2.40, 2.48)) == pytest.approx(
        100 * 0.05 / 0.08)
    assert measure.overlap_pct((2.38, 2.42), (2.40, 2.50)) == pytest.approx(50.0)


def test_overlap_is_the_same_in_both_orders():
    assert measure.overlap_pct((2.38, 2.42), (2.40, 2.50)) == pytest.approx(
        measure.overlap_pct((2.40, 2.50), (2.38, 2.42)))


def test_overlap_gap_is_negative():
    assert measure.overlap_pct((2.30, 2.35), (2.40, 2.50)) == pytest.approx(-100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_adjacent_overlap_picks_smallest_in_both_orders(order):
    bands = {0: (2.50, 2.60), 1: (2.45, 2.55), 2: (2.42, 2.46)}
    if order < 0:
        bands = {0: (2.42, 2.46), 1: (2.45, 2.55), 2: (2.50, 2.60)}
    name, value = measure.adjacent_overlap_min(bands)
    assert value == pytest.approx(25.0)
    assert name == ("1-2" if order > 0 else "0-1")


def test_adjacent_overlap_needs_adjacent_codes():
    with pytest.raises(measure.MeasureError):
        measure.adjacent_overlap_min({0: (1, 2), 2: (1.5, 2.5)})


# monotonic span

def test_monotonic_span_whole_sweep():
    tune = np.arange(0, 1.25, 0.1)
    assert measure.monotonic_span(tune, 2.4 + 0.05 * tune) == (0, 12)


def test_monotonic_span_cuts_a_reversal():
    tune = np.arange(0, 1.25, 0.1)
    freq = 2.4 + 0.05 * (tune - 0.4) ** 2
    first, last = measure.monotonic_span(tune, freq)
    assert (first, last) == (4, 12)


def test_monotonic_span_reversal_in_other_direction():
    tune = np.arange(0, 1.25, 0.1)
    freq = 2.4 - 0.05 * (tune - 0.9) ** 2
    assert measure.monotonic_span(tune, freq) == (0, 9)


def test_monotonic_span_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.monotonic_span([0.0, 0.1], [2.4])


# reading waveforms

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdiff)\n 0.0 1.0\n 1e-12 2.0\n")
    data = measure.read_wrdata(path)
    assert list(data["v(vdiff)"]) == [1.0, 2.0]


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdiff)\n 0.0 1.0\n 1e-12 garbage\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path)


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdiff)\n 0.0 1.0\n 1e-12\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path)


def test_read_wrdata_without_header_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-12 2.0\n")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_wrdata(path)


# tail knee

def knee_sweep(top_slope=0.0, step=0.005):
    sweep = np.arange(1.4, 0.19, -step)
    net = np.clip(sweep - 0.5, 0.0, None)
    current = 3e-3 * np.minimum(1.0, net / 0.3) * (1 + top_slope * net)
    return sweep, current, net


def test_knee_known_answer():
    print("knee of a flat plateau")
    # Hand answer: current = 3 mA * min(1, net / 0.3), so 2% below plateau at net = 0.294 V
    sweep, current, net = knee_sweep()
    assert measure.knee_voltage(sweep, current, net, top=1.2) == pytest.approx(0.294, abs=1e-3)


def test_knee_of_a_sloped_saturation():
    print("knee of a saturated region that rises 10% per volt")
    # Hand answer: the fit over net 0.75 to 0.9 V is the line 3 mA * (1 + 0.1 net) exactly. Below
    # net 0.3 V current / line = net / 0.3, which is 0.98 at net = 0.294 V. A level 2% under the
    # 3.21 mA at top = 1.2 V (net 0.7 V) would instead be met in saturation, at net 0.486 V.
    sweep, current, net = knee_sweep(top_slope=0.1)
    assert measure.knee_voltage(sweep, current, net, top=1.2) == pytest.approx(0.294, abs=1e-3)


def test_knee_above_a_triode_operating_point():
    print("operating point at sweep 0.75 V, tail net 0.25 V, inside the knee")
    sweep, current, net = knee_sweep()
    top = 0.75
    operating_net = top - 0.5
    margin = operating_net - measure.knee_voltage(sweep, current, net, top=top)
    # Hand answer: 0.25 V - 0.294 V = -44 mV
    assert margin == pytest.approx(-0.044, abs=1e-3)


def test_knee_fit_window_too_short_fails():
    print("a sweep with two points in its saturation fit window must raise")
    sweep, current, net = knee_sweep(step=0.1)
    with pytest.raises(measure.MeasureError, match="saturation fit"):
        measure.knee_voltage(sweep, current, net, top=1.2)


def test_knee_sweep_upward_fails():
    sweep, current, net = knee_sweep()
    with pytest.raises(measure.MeasureError, match="downward"):
        measure.knee_voltage(sweep[::-1], current[::-1], net[::-1], top=1.2)


def test_knee_top_outside_the_sweep_fails():
    sweep, current, net = knee_sweep()
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.knee_voltage(sweep, current, net, top=1.5)


def test_knee_never_reached_fails():
    sweep, current, net = knee_sweep()
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.knee_voltage(sweep, np.full_like(sweep, 3e-3), net, top=1.2)


def test_read_wrdata_dc_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i\n 1.4 1.0\n 1.3 2.0\n")
    assert list(measure.read_wrdata(path, scale="v-sweep")["i"]) == [1.0, 2.0]
