"""Figures of the Hutloc benches from their waveform files."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hutloc import measure  # noqa: E402

# Enable edge and seed pulse of the harness (t_enable, 10 ps rise, 20 ps top, 10 ps fall)
EDGE = 1e-9
SEED_PULSE = 40e-12

# Smallest seed that still counts as one, at the moment the tail turns on
SEED_FLOOR_V = 10e-6

# Settled window of the short kicked runs
KICKED_WINDOW = 15e-9

# Largest amplitude step between the halves of a settled run's read window, as a share
# 1% of the final value moves the start-up time by about 2 ns at typical.
FINAL_STEP = 0.01

# Kick of the tuning, span and curve decks, which start from the settled bias
TUNING_KICK = 0.2e-9

# Read window of the tuning, span and curve points, which the decks end on
TUNING_WINDOW = 4e-9

BAND_ENDS = ("top", "bottom")
# Tune points as the span decks name their files
SPAN_TUNES = "0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2".split()


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def window_mean(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 2:
        raise measure.MeasureError(f"no samples between {start:.3g} s and {stop:.3g} s")
    return np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])


def delivered(time, vdiff, edge=EDGE):
    return measure.delivered(time, vdiff, edge, pulse=SEED_PULSE)


def kicked_amplitude(time, vdiff, window=KICKED_WINDOW):
    """Settled amplitude of a kicked run, refused when it died."""
    final = measure.settled_amplitude(time, vdiff, window=window)
    return measure.check_alive(final, delivered(time, vdiff), "kicked")


def settled_final(name, time, vdiff, window=KICKED_WINDOW, tolerance=FINAL_STEP):
    """Final amplitude of a kicked run, refused while its amplitude still moves.

    Only the amplitude's halves are judged: neither the start-up time nor the swing reads a
    frequency.
    """
    final = kicked_amplitude(time, vdiff, window)
    try:
        measure.settled_reading(time, vdiff, time[-1] - window, frequency_tolerance=math.inf,
                                amplitude_tolerance=tolerance)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: the settled run is {error}") from error
    return final


def kicked_frequency(name, wave):
    """Frequency over the settled window of a kicked run, and its amplitude."""
    time, vdiff = wave["time"], wave["vdiff"]
    amplitude = kicked_amplitude(time, vdiff)
    frequency = measure.frequency(time, vdiff, time[-1] - KICKED_WINDOW) / 1e9
    print(f"{name}: {frequency:.5f} GHz, {amplitude:.3f} V")
    return frequency, amplitude


def tuning_point(name, wave):
    """Frequency in GHz and amplitude of a tuning point, refused unless it is alive and settled."""
    time, vdiff = wave["time"], wave["vdiff"]
    reading = measure.settled_reading(time, vdiff, time[-1] - TUNING_WINDOW)
    measure.check_alive(reading.amplitude, delivered(time, vdiff, TUNING_KICK), "kicked")
    print(f"{name}: {reading.frequency / 1e9:.6f} GHz, {reading.amplitude:.4f} V, halves "
          f"{reading.frequency_step / 1e6:+.4f} MHz and {reading.amplitude_step * 100:+.3f}% apart")
    return reading.frequency / 1e9, reading.amplitude


def osc(folder):
    wave = measure.read_wrdata(folder / "osc.txt")
    time, vdiff, idd = wave["time"], wave["vdiff"], wave["idd"]
    stop = time[-1]

    seed = delivered(time, vdiff)
    amplitude = measure.check_alive(measure.settled_amplitude(time, vdiff), seed, "seeded")
    figure("f_ghz", measure.frequency(time, vdiff, stop - 50e-9) / 1e9, 6)
    figure("idd_ma", window_mean(time, idd, stop - 20e-9, stop) * 1e3)
    figure("vdiff_pp_v", 2 * amplitude)
    figure("seed_mv", seed * 1e3)


def startup(folder, seed_kind="seeded"):
    t90s, seeds, finals = {}, {}, {}
    for end in BAND_ENDS:
        settled = measure.read_wrdata(folder / f"settled_{end}.txt")
        finals[end] = settled_final(end, settled["time"], settled["vdiff"])

        wave = measure.read_wrdata(folder / f"startup_{end}.txt")
        time, vdiff, idd = wave["time"], wave["vdiff"], wave["idd"]
        seeds[end] = delivered(time, vdiff)
        measure.check_alive(measure.settled_amplitude(time, vdiff), seeds[end], seed_kind)
        t90s[end] = measure.t90(time, vdiff, EDGE, finals[end])

        # Check the seed is still there when the tail current turns on
        before = window_mean(time, idd, 0.2e-9, EDGE)
        after = window_mean(time, idd, time[-1] - 20e-9, time[-1])
        turn_on = np.nonzero(idd >= before + 0.1 * (after - before))[0]
        turn_on = turn_on[time[turn_on] > EDGE]
        if len(turn_on) == 0:
            raise measure.MeasureError(f"{end}: supply current never steps up")
        on_time = time[turn_on[0]]
        at_turn_on = measure.envelope_at(time, vdiff, on_time)
        print(f"{end}: settled {finals[end]:.3f} V, t90 {t90s[end] * 1e9:.1f} ns, "
              f"seed {seeds[end] * 1e3:.3f} mV, {at_turn_on * 1e6:.2f} uV when the tail turns on "
              f"at {on_time * 1e9:.2f} ns")
        if at_turn_on < SEED_FLOOR_V:
            raise measure.MeasureError(f"{end}: seed below {SEED_FLOOR_V * 1e6:.0f} uV at tail turn-on")

    figure("t90_ns", measure.worst(t90s, "max")[1] * 1e9)
    figure("seed_mv", measure.worst(seeds, "min")[1] * 1e3)
    figure("amplitude_min_v", measure.worst(finals, "min")[1])


def tuning(folder):
    bands, amplitudes = {}, {}
    for code in range(8):
        ends = []
        for tune in ("0", "1.2"):
            wave = measure.read_wrdata(folder / f"tuning_code{code}_tune{tune}.txt")
            frequency, amplitudes[(code, tune)] = tuning_point(f"code {code} at {tune} V", wave)
            ends.append(frequency)
        bands[code] = (min(ends), max(ends))

    figure("f_low_ghz", min(low for low, _ in bands.values()), 6)
    figure("f_high_ghz", max(high for _, high in bands.values()), 6)
    pair, overlap = measure.adjacent_overlap_min(bands)
    print(f"smallest overlap between codes {pair}")
    figure("overlap_min_pct", overlap)
    figure("amplitude_min_v", measure.worst(amplitudes, "min")[1])


def span(folder, code):
    tunes, freqs = [], []
    for tune in SPAN_TUNES:
        wave = measure.read_wrdata(folder / f"span_tune{tune}.txt")
        tunes.append(float(tune))
        freqs.append(tuning_point(f"code {code} at {tune} V", wave)[0])

    # Keep only the span where frequency moves one way
    first, last = measure.monotonic_span(tunes, freqs)
    print(f"code {code}: one-way from {tunes[first]:.1f} to {tunes[last]:.1f} V")
    figure("monotonic_span_v", tunes[last] - tunes[first], 3)


def buffer(folder):
    swings, finals = {}, {}
    for end in BAND_ENDS:
        wave = measure.read_wrdata(folder / f"buffer_{end}.txt")
        time = wave["time"]
        finals[end] = settled_final(end, time, wave["vdiff"])
        swings[end] = 2 * measure.mean_amplitude(time, wave["vout"], time[-1] - KICKED_WINDOW)
        print(f"{end}: tank {finals[end]:.3f} V, {swings[end] * 1e3:.0f} mVpp differential out")
    figure("swing_min_mvpp", measure.worst(swings, "min")[1] * 1e3)
    figure("amplitude_min_v", measure.worst(finals, "min")[1])


def pushing(folder):
    supplies = (1.08, 1.20, 1.32)
    freqs = []
    for supply in supplies:
        wave = measure.read_wrdata(folder / f"pushing_{supply:.2f}.txt")
        freqs.append(kicked_frequency(f"vdd {supply:.2f} V", wave)[0])
    slopes = {f"{supplies[k]:.2f}-{supplies[k + 1]:.2f}":
              abs(freqs[k + 1] - freqs[k]) / (supplies[k + 1] - supplies[k]) * 1e3 for k in range(2)}
    figure("mhz_per_v", measure.worst(slopes, "max")[1])


def headroom(folder):
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    sweep = measure.read_wrdata(folder / "headroom_knee.txt", scale="v-sweep")
    knee = measure.knee_voltage(sweep["v-sweep"], sweep["tank_current"], sweep["tail_net"],
                                top=float(supply))
    print(f"tail knee at {knee * 1e3:.0f} mV on the tail net")

    margins, peaks, finals = {}, {}, {}
    for end in BAND_ENDS:
        wave = measure.read_wrdata(folder / f"headroom_{end}.txt")
        time = wave["time"]
        finals[end] = settled_final(end, time, wave["vdiff"])
        steady = time >= time[-1] - KICKED_WINDOW
        lowest = wave["tail_net"][steady].min()
        margins[end] = lowest - knee
        nets = np.vstack([wave[name][steady] for name in wave if name not in ("time", "vdiff")])
        peaks[end] = float((nets.max(axis=0) - np.minimum(nets.min(axis=0), 0.0)).max())
        print(f"{end}: lowest tail net {lowest * 1e3:.0f} mV, largest span {peaks[end]:.3f} V")
    figure("tail_margin_mv", measure.worst(margins, "min")[1] * 1e3)
    figure("vmax_v", measure.worst(peaks, "max")[1])
    figure("amplitude_min_v", measure.worst(finals, "min")[1])


def startup10(folder):
    """Start-up from the 10 mV seed of the seed10 record."""
    startup(folder, "seeded_10mv")


BENCHES = {"osc": osc, "startup": startup, "startup10": startup10, "tuning": tuning, "buffer": buffer,
           "pushing": pushing, "headroom": headroom}


def main(argv):
    if len(argv) == 3 and argv[1] == "span" and argv[2] in [str(code) for code in range(8)]:
        bench, arguments = span, (int(argv[2]),)
    elif len(argv) == 2 and argv[1] in BENCHES:
        bench, arguments = BENCHES[argv[1]], ()
    else:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}} | post.py span CODE")
    try:
        bench(run_folder(), *arguments)
    except measure.MeasureError as error:
        print(f"{' '.join(argv[1:])}: measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
