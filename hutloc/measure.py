"""Waveform measurements for the Hutloc benches."""

import math
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot give a trustworthy figure."""


# Smallest final amplitude that counts as alive, as a multiple of what the run delivered
# A 10 mV seed ('seeded_10mv') lies within 30 times of the weakest settled swing (0.289 V at
# typical), so it need grow only 10 times: a start that dies still decays below its seed.
ALIVE_RATIO = {"seeded": 30.0, "seeded_10mv": 10.0, "kicked": 0.5}

# Largest frequency step between the halves of a settled read
# 0.1 MHz sits between what settled and growing runs show over 2 ns halves. Zero crossings
# resolve a settled run to 0.01 MHz, but the slow recoveries of the varactor gates (13 kohm,
# about 35 ns) and of the tail bias filter (about 30 ns) still move a point by up to 0.05 MHz
# between halves, code 0 at slow_cold the most. The 20 ns kicked run of code 7 at 0 V and
# fast_hot, which read 0.78 MHz low while still growing, had halves 1.66 MHz apart.
# The halves cannot see what those slow recoveries leave: a point read 5 to 9 ns after its kick
# stands up to 0.1 MHz above its settled frequency at the band ends and 0.4 MHz at mid-tune.
SETTLED_STEP_HZ = 0.1e6

# Largest amplitude step between the halves, as a share of the amplitude
# Settled runs agree within 0.13% at slow_cold and 0.09% elsewhere, against 11% for the growing
# run, and 0.3% of amplitude moves code 7 at 0 V by about 0.05 MHz.
SETTLED_STEP_AMPLITUDE = 3e-3


class SettledReading(NamedTuple):
    frequency: float
    amplitude: float
    frequency_step: float
    amplitude_step: float


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error}") from error
    if not lines:
        raise MeasureError(f"waveform {path} is empty")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"waveform {path} has no '{scale}' header (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from error
    if len(rows) < 2:
        raise MeasureError(f"waveform {path} holds fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform {path} holds a non-finite value")
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"waveform {path} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_crossings(time, value, level=0.0):
    """Times of upward crossings of level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(value, dtype=float) - level
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop=None, min_cycles=20):
    """Mean frequency from upward zero crossings between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    crossings = rising_crossings(time[window], value[window])
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(
            f"only {max(cycles, 0)} cycles between {start:.3g} s and {stop:.3g} s, "
            f"{min_cycles} needed")
    return cycles / (crossings[-1] - crossings[0])


def envelope(time, value):
    """Half peak-to-peak of each cycle, placed at the cycle's end crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    shifted_sign = value >= 0
    edges = np.nonzero(~shifted_sign[:-1] & shifted_sign[1:])[0] + 1
    times, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = value[first:last + 1]
        times.append(time[last])
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(times), np.array(amplitudes)


def mean_amplitude(time, value, start, stop=None):
    """Mean envelope between start and stop, differential peak."""
    times, amplitudes = envelope(time, value)
    stop = times[-1] if len(times) and stop is None else stop
    chosen = amplitudes[(times >= start) & (times <= stop)]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than three cycles between {start:.3g} s and {stop:.3g} s")
    return float(chosen.mean())


def settled_reading(time, value, start, stop=None, *, frequency_tolerance=SETTLED_STEP_HZ,
                    amplitude_tolerance=SETTLED_STEP_AMPLITUDE, min_cycles=6):
    """Frequency and mean amplitude between start and stop, refused unless the two halves agree.

    frequency_tolerance is in Hz and amplitude_tolerance a share of the amplitude.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("a settled read needs one value for each of two or more times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a settled read needs finite times and values")
    stop = time[-1] if stop is None else stop
    if not stop > start:
        raise MeasureError(f"read window from {start:.3g} s to {stop:.3g} s is empty")

    # Read the whole window, then each half
    middle = 0.5 * (start + stop)
    whole = frequency(time, value, start, stop, min_cycles)
    amplitude = mean_amplitude(time, value, start, stop)
    halves = ((start, middle), (middle, stop))
    first, second = (frequency(time, value, low, high, min_cycles // 2) for low, high in halves)
    first_amplitude, second_amplitude = (mean_amplitude(time, value, low, high) for low, high in halves)
    reading = SettledReading(whole, amplitude, second - first,
                             (second_amplitude - first_amplitude) / amplitude)

    # Refuse a window whose halves still move
    span = f"between {start * 1e9:.3g} and {stop * 1e9:.3g} ns"
    if abs(reading.frequency_step) > frequency_tolerance:
        raise MeasureError(
            f"not settled {span}: the halves differ by {reading.frequency_step / 1e6:+.3f} MHz, "
            f"more than {frequency_tolerance / 1e6:.3f} MHz")
    if abs(reading.amplitude_step) > amplitude_tolerance:
        raise MeasureError(
            f"not settled {span}: the halves' amplitudes differ by {reading.amplitude_step * 100:+.2f}%, "
            f"more than {amplitude_tolerance * 100:.2f}%")
    return reading


def settled_amplitude(time, value, window=20e-9):
    """Final amplitude: mean envelope over the last window of a run."""
    time = np.asarray(time, dtype=float)
    return mean_amplitude(time, value, time[-1] - window)


def delivered(time, value, edge, pulse=30e-12, window=1e-9, *, least=1e-6):
    """Seed or kick a run delivered: largest |value| in the window after the charge pulse.

    The window spans a few cycles, so a sample on a zero crossing cannot hide the ring.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    chosen = (time >= edge + pulse) & (time <= edge + pulse + window)
    if chosen.sum() < 2:
        raise MeasureError(
            f"fewer than two samples between {(edge + pulse) * 1e9:.3g} ns and "
            f"{(edge + pulse + window) * 1e9:.3g} ns after the charge pulse")
    amplitude = float(np.abs(value[chosen]).max())
    if not amplitude >= least:
        raise MeasureError(
            f"{amplitude * 1e6:.3g} uV after the charge pulse is below {least * 1e6:.3g} uV, "
            "so no seed was delivered")
    return amplitude


def check_alive(final, delivered_amplitude, kind):
    """Return final, or raise when it is too small for what the run delivered.

    kind 'seeded' starts from a ~1 mV seed and must grow 30 times, 'seeded_10mv' from a ~10 mV
    seed and must grow 10 times; kind 'kicked' starts with the bias settled and a kick below the
    settled amplitude, and must keep half the kick.
    """
    if kind not in ALIVE_RATIO:
        raise ValueError(f"kind must be one of {sorted(ALIVE_RATIO)}, not {kind!r}")
    if final is None or not math.isfinite(final) or final < 0:
        raise MeasureError(f"final amplitude {final!r} is not a usable amplitude")
    if delivered_amplitude is None or not math.isfinite(delivered_amplitude) or delivered_amplitude <= 0:
        raise MeasureError(f"delivered amplitude {delivered_amplitude!r} gives nothing to compare against")
    floor = ALIVE_RATIO[kind] * delivered_amplitude
    if final < floor:
        raise MeasureError(
            f"final amplitude {final * 1e3:.3g} mV is below {floor * 1e3:.3g} mV "
            f"({ALIVE_RATIO[kind]:g} times the {delivered_amplitude * 1e3:.3g} mV delivered), "
            "so the oscillator did not start")
    return final


def envelope_at(time, value, at, span=1e-9):
    """Half peak-to-peak of value over span centred on at."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    chosen = value[(time >= at - span / 2) & (time <= at + span / 2)]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than three samples within {span * 1e9:.3g} ns of {at * 1e9:.3g} ns")
    return 0.5 * float(chosen.max() - chosen.min())


def t90(time, value, edge, final, window=20e-9, tolerance=0.1):
    """Time from edge to the last upward crossing of 90% of final.

    final comes from a separate run with the tail gate at its settled bias, because the
    end of a start-up run can still be recovering from a slow bias filter. The caller checks
    that reference with check_alive.
    """
    if final is None or not math.isfinite(final) or final <= 0:
        raise MeasureError(f"reference amplitude {final!r} is not a positive number")
    times, amplitudes = envelope(time, value)
    if len(times) < 3:
        raise MeasureError("no oscillation cycles in the start-up run")

    # Refuse a run that has not reached the settled amplitude by its end
    time = np.asarray(time, dtype=float)
    ending = amplitudes[times >= time[-1] - window]
    if len(ending) < 3:
        raise MeasureError("fewer than three cycles in the last window of the start-up run")
    ratio = ending.mean() / final
    if abs(ratio - 1.0) > tolerance:
        raise MeasureError(
            f"start-up run ends at {ratio * 100:.0f}% of the settled amplitude, "
            f"outside {tolerance * 100:.0f}%")

    # Find the last upward crossing of 90%
    level = 0.9 * final
    above = amplitudes >= level
    upward = np.nonzero(~above[:-1] & above[1:])[0] + 1
    if len(upward) == 0:
        if above[0]:
            raise MeasureError("amplitude is above 90% from the first cycle, so the seed was not small")
        raise MeasureError("amplitude never crosses 90% of its settled value")
    last = upward[-1]
    before, after = amplitudes[last - 1], amplitudes[last]
    crossing = times[last - 1] + (level - before) / (after - before) * (times[last] - times[last - 1])
    return crossing - edge


def worst(values, pick):
    """Worst of named values: pick is 'max' or 'min'. Returns (name, value)."""
    if not values:
        raise MeasureError("no values to choose the worst from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"value for {name} is missing or not finite")
    if pick == "max":
        name = max(values, key=values.get)
    elif pick == "min":
        name = min(values, key=values.get)
    else:
        raise ValueError(f"pick must be 'max' or 'min', not {pick!r}")
    return name, values[name]


def monotonic_span(tune, freq):
    """Longest run of tune points over which freq moves in one direction.

    Returns (first index, last index). A flat step ends a run, because a PLL sees no gain there.
    """
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or len(tune) != len(freq):
        raise MeasureError("a tuning sweep needs two or more points with one frequency each")
    steps = np.sign(np.diff(freq))
    best = (0, 0)
    start = 0
    for index in range(1, len(steps) + 1):
        if index == len(steps) or steps[index] != steps[start] or steps[index] == 0:
            if steps[start] != 0 and index - start > best[1] - best[0]:
                best = (start, index)
            start = index
    return best


def overlap_pct(lower_band, upper_band):
    """Shared span of two sub-bands as a share of the narrower one, in %.

    Bands are (low, high) pairs. A gap between the bands gives a negative figure.
    """
    for low, high in (lower_band, upper_band):
        if not high > low:
            raise MeasureError(f"sub-band ({low}, {high}) has no width")
    shared = min(lower_band[1], upper_band[1]) - max(lower_band[0], upper_band[0])
    narrower = min(lower_band[1] - lower_band[0], upper_band[1] - upper_band[0])
    return 100.0 * shared / narrower


def adjacent_overlap_min(bands):
    """Smallest overlap of adjacent codes. bands maps code to (low, high)."""
    codes = sorted(bands)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"codes {codes} are not a run of adjacent codes")
    overlaps = {f"{code}-{code + 1}": overlap_pct(bands[code], bands[code + 1]) for code in codes[:-1]}
    return worst(overlaps, "min")


def knee_voltage(sweep, current, net, top, drop=0.02, fit_span=0.15):
    """Net voltage at which current first falls drop below its saturated line.

    The sweep runs downward from above top, the operating point of the swept node. The line is
    fitted to current against net over the points within fit_span of the sweep's first point, so
    an operating point already in triode gives a knee above its own net voltage.
    """
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    net = np.asarray(net, dtype=float)
    if len(sweep) < 3 or np.any(np.diff(sweep) >= 0):
        raise MeasureError("the knee sweep must run downward with three or more points")
    if len(current) != len(sweep) or len(net) != len(sweep):
        raise MeasureError("the knee sweep needs one current and one net voltage per point")
    if not sweep[-1] < top <= sweep[0]:
        raise MeasureError(f"top {top} V lies outside the sweep")
    operating = np.interp(top, sweep[::-1], current[::-1])
    if operating <= 0:
        raise MeasureError(f"no current at the top of the sweep ({operating:.3g} A)")

    # Fit the saturated top of the sweep
    fitted = sweep >= sweep[0] - fit_span
    if fitted.sum() < 3:
        raise MeasureError(
            f"only {fitted.sum()} sweep points within {fit_span} V of {sweep[0]} V, "
            "three needed for the saturation fit")
    if np.ptp(net[fitted]) <= 0:
        raise MeasureError("the net voltage does not move over the saturation fit")
    slope, intercept = np.polyfit(net[fitted], current[fitted], 1)
    line = slope * net + intercept
    if np.any(line[fitted] <= 0):
        raise MeasureError("the saturation fit gives no current at the top of the sweep")

    # Walk down to the first point under the line by drop
    shortfall = current - (1 - drop) * line
    below = np.nonzero(shortfall < 0)[0]
    if len(below) == 0:
        raise MeasureError("the current never falls below its knee level in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the first sweep point already lies below its saturation fit")
    fraction = shortfall[index - 1] / (shortfall[index - 1] - shortfall[index])
    return net[index - 1] + fraction * (net[index] - net[index - 1])
