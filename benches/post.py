"""Figures of the Hutloc benches from their waveform files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hutloc import measure  # noqa: E402

# Enable edge of the start-up decks (t_enable)
EDGE = 1e-9

# Smallest seed that still counts as one, at the moment the tail turns on
SEED_FLOOR_V = 10e-6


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


def seed_of(time, vdiff):
    """Largest differential voltage just after the seed pulse."""
    chosen = (time >= EDGE) & (time <= EDGE + 0.4e-9)
    return float(np.abs(vdiff[chosen]).max())


def osc(folder):
    wave = measure.read_wrdata(folder / "osc.txt")
    time, vdiff, idd = wave["time"], wave["vdiff"], wave["idd"]
    stop = time[-1]

    amplitude = measure.settled_amplitude(time, vdiff)
    figure("f_ghz", measure.frequency(time, vdiff, stop - 50e-9) / 1e9, 6)
    figure("idd_ma", window_mean(time, idd, stop - 20e-9, stop) * 1e3)
    figure("vdiff_pp_v", 2 * amplitude)
    figure("seed_mv", seed_of(time, vdiff) * 1e3)


def startup(folder):
    t90s, seeds = {}, {}
    for code in (0, 7):
        settled = measure.read_wrdata(folder / f"settled_code{code}.txt")
        final = measure.settled_amplitude(settled["time"], settled["vdiff"])

        wave = measure.read_wrdata(folder / f"startup_code{code}.txt")
        time, vdiff, idd = wave["time"], wave["vdiff"], wave["idd"]
        t90s[code] = measure.t90(time, vdiff, EDGE, final)
        seeds[code] = seed_of(time, vdiff)

        # Check the seed is still there when the tail current turns on
        before = window_mean(time, idd, 0.2e-9, EDGE)
        after = window_mean(time, idd, time[-1] - 20e-9, time[-1])
        turn_on = np.nonzero(idd >= before + 0.1 * (after - before))[0]
        turn_on = turn_on[time[turn_on] > EDGE]
        if len(turn_on) == 0:
            raise measure.MeasureError(f"code {code}: supply current never steps up")
        at_turn_on = abs(vdiff[turn_on[0]])
        print(f"code {code}: final {final:.3f} V, t90 {t90s[code] * 1e9:.1f} ns, "
              f"seed {seeds[code] * 1e3:.3f} mV, {at_turn_on * 1e6:.2f} uV when the tail turns on "
              f"at {time[turn_on[0]] * 1e9:.2f} ns")
        if at_turn_on < SEED_FLOOR_V:
            raise measure.MeasureError(f"code {code}: seed below {SEED_FLOOR_V * 1e6:.0f} uV at tail turn-on")

    figure("t90_ns", measure.worst(t90s, "max")[1] * 1e9)
    figure("seed_mv", measure.worst(seeds, "min")[1] * 1e3)


def tuning(folder):
    bands, spans = {}, {}
    for code in range(8):
        wave = measure.read_wrdata(folder / f"tuning_code{code}.txt")
        time, vdiff = wave["time"], wave["vdiff"]
        tunes, freqs = [], []
        for level, _, stop in measure.plateaus(time, wave["tune_level"], 0.0, 10e-9):
            tunes.append(level)
            freqs.append(measure.frequency(time, vdiff, stop - 10e-9, stop) / 1e9)
        if len(tunes) != 13:
            raise measure.MeasureError(f"code {code}: {len(tunes)} tune plateaus, 13 expected")

        # Keep only the span where frequency moves one way
        first, last = measure.monotonic_span(tunes, freqs)
        spans[code] = tunes[last] - tunes[first]
        bands[code] = (min(freqs[first:last + 1]), max(freqs[first:last + 1]))
        print(f"code {code}: " + " ".join(f"{f:.4f}" for f in freqs)
              + f" GHz, one-way from {tunes[first]:.1f} to {tunes[last]:.1f} V")

    figure("f_low_ghz", min(low for low, _ in bands.values()), 6)
    figure("f_high_ghz", max(high for _, high in bands.values()), 6)
    pair, overlap = measure.adjacent_overlap_min(bands)
    print(f"smallest overlap between codes {pair}")
    figure("overlap_min_pct", overlap)
    figure("monotonic_span_v", measure.worst(spans, "min")[1], 3)


def buffer(folder):
    swings = {}
    for code in (0, 7):
        wave = measure.read_wrdata(folder / f"buffer_code{code}.txt")
        time = wave["time"]
        measure.settled_amplitude(time, wave["vdiff"], window=15e-9)
        swings[code] = 2 * measure.mean_amplitude(time, wave["vout"], time[-1] - 15e-9)
        print(f"code {code}: {swings[code] * 1e3:.0f} mVpp differential")
    figure("swing_min_mvpp", measure.worst(swings, "min")[1] * 1e3)


def pushing(folder):
    supplies = (1.08, 1.20, 1.32)
    freqs = []
    for supply in supplies:
        wave = measure.read_wrdata(folder / f"pushing_{supply:.2f}.txt")
        time, vdiff = wave["time"], wave["vdiff"]
        measure.settled_amplitude(time, vdiff, window=15e-9)
        freqs.append(measure.frequency(time, vdiff, time[-1] - 25e-9))
        print(f"vdd {supply:.2f} V: {freqs[-1] / 1e9:.5f} GHz")
    slopes = {f"{supplies[k]:.2f}-{supplies[k + 1]:.2f}":
              abs(freqs[k + 1] - freqs[k]) / (supplies[k + 1] - supplies[k]) / 1e6 for k in range(2)}
    figure("mhz_per_v", measure.worst(slopes, "max")[1])


def headroom(folder):
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    sweep = measure.read_wrdata(folder / "headroom_knee.txt", scale="v-sweep")
    knee = measure.knee_voltage(sweep["v-sweep"], sweep["tank_current"], sweep["tail_net"],
                                top=float(supply))
    print(f"tail knee at {knee * 1e3:.0f} mV on the tail net")

    margins, peaks = {}, {}
    for code in (0, 7):
        wave = measure.read_wrdata(folder / f"headroom_code{code}.txt")
        time = wave["time"]
        measure.settled_amplitude(time, wave["vdiff"], window=15e-9)
        steady = time >= time[-1] - 15e-9
        lowest = wave["tail_net"][steady].min()
        margins[code] = lowest - knee
        nets = np.vstack([wave[name][steady] for name in wave if name not in ("time", "vdiff")])
        peaks[code] = float((nets.max(axis=0) - np.minimum(nets.min(axis=0), 0.0)).max())
        print(f"code {code}: lowest tail net {lowest * 1e3:.0f} mV, largest span {peaks[code]:.3f} V")
    figure("tail_margin_mv", measure.worst(margins, "min")[1] * 1e3)
    figure("vmax_v", measure.worst(peaks, "max")[1])


BENCHES = {"osc": osc, "startup": startup, "tuning": tuning, "buffer": buffer,
           "pushing": pushing, "headroom": headroom}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]](run_folder())
    except measure.MeasureError as error:
        print(f"{argv[1]}: measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
