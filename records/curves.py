"""Hutloc tuning curves record."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from hutloc import measure  # noqa: E402

CONFIG = ROOT / "records" / "curves.toml"
CODES = range(8)

# Tune points as the curve decks name their files
TUNES = ("0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 "
         "1.0 1.05 1.1 1.15 1.2").split()
STEP_V = 0.05
SLOPE_POINTS_V = (0.3, 0.6, 0.9)

SIM_COMMAND = ("signoff sim records/curves.toml curve0 curve1 curve2 curve3 curve4 curve5 curve6 curve7 "
               "--corner typical,slow_cold,fast_hot --samples 0 -j 4 --out build/curves")
# Files whose uncommitted state would change the record
READ_PATHS = ("cells", "benches/harness.inc", "benches/curve*", "benches/post.py",
              "hutloc/measure.py", "layout", "records/curves.toml", "records/curves.py")
FIGURE_LINE = re.compile(r"^(f_ghz|amplitude_v)_(\d+)mv = (\S+)\s*$")
COLUMNS = ("corner", "code", "tune_v", "f_ghz", "amplitude_v")


# Name figures by the tune point in mV, because signoff reads no dot in a figure name
def millivolts(tune):
    return round(float(tune) * 1000)


def post_run(code):
    folder = post.run_folder()
    amplitudes, failed = {}, []

    # Measure past a dead point, so the log still holds every point that oscillated
    for tune in TUNES:
        point = f"code {code} at {tune} V"
        try:
            wave = measure.read_wrdata(folder / f"curve_tune{tune}.txt")
            frequency, amplitude = post.kicked_frequency(point, wave)
        except measure.MeasureError as error:
            print(f"{point}: no frequency: {error}", file=sys.stderr)
            failed.append(tune)
            continue
        post.figure(f"f_ghz_{millivolts(tune)}mv", frequency, 6)
        post.figure(f"amplitude_v_{millivolts(tune)}mv", amplitude)
        amplitudes[tune] = amplitude

    if amplitudes:
        post.figure("amplitude_min_v", min(amplitudes.values()))
    if failed:
        print(f"code {code}: {len(failed)} of {len(TUNES)} points failed, at {' '.join(failed)} V",
              file=sys.stderr)
        return 1
    return 0


def corner_names():
    with open(CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match[3]) if re.fullmatch(r"[-+0-9.eE]+", match[3]) else math.nan
            figures[(match[1], int(match[2]))] = value
    return figures


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    return done.stdout.rstrip()


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def collect(runs, out):
    if not (runs / "spec").is_dir():
        raise SystemExit(f"{runs} holds no run folders, {out} not written")

    rows, missing, starts, ends = [], [], [], []
    for corner in corner_names():
        for code in CODES:
            folder = runs / "spec" / f"curve{code}" / corner
            log = folder / "post.log"
            if not log.is_file():
                missing.append(f"curve{code} at {corner}: no post.log in {folder}")
                print(f"curve{code} at {corner}: run folder or post.log missing")
                continue
            starts.append((folder / "run.sp").stat().st_mtime)
            ends.append(log.stat().st_mtime)

            # Take each point's frequency and amplitude
            figures = read_figures(log)
            found = 0
            for tune in TUNES:
                frequency = figures.get(("f_ghz", millivolts(tune)), math.nan)
                amplitude = figures.get(("amplitude_v", millivolts(tune)), math.nan)
                if not (math.isfinite(frequency) and math.isfinite(amplitude)):
                    missing.append(f"curve{code} at {corner}: no point at {tune} V")
                    continue
                rows.append((corner, code, float(tune), frequency, amplitude))
                found += 1
            print(f"curve{code} at {corner}: {found} of {len(TUNES)} points")

    if missing:
        for line in missing:
            print(f"missing: {line}", file=sys.stderr)
        raise SystemExit(f"{len(missing)} runs or points missing, {out} not written")

    # Note any uncommitted file the run read
    changed = git("status", "--porcelain", "--untracked-files=all", "--", *READ_PATHS).splitlines()
    changed = sorted(line[3:] for line in changed)
    tree = ("Uncommitted files the run read: " + " ".join(changed)) if changed else \
        "The files the run read matched the commit."

    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.write("# Generated by records/curves.py collect, the last step of make curves. Do not edit.\n"
                     f"# Runs: {SIM_COMMAND}\n"
                     f"# Commit {git('rev-parse', '--short', 'HEAD')}, runs from {utc(min(starts))} "
                     f"to {utc(max(ends))}.\n"
                     f"# {tree}\n"
                     "# Whole circuit with the drawn core extracted (capacitance only) and the tank halves, "
                     "bias and buffer as schematic.\n"
                     "# Each point is a 20 ns kicked transient from its own operating point. Frequency and "
                     "differential peak amplitude are taken over its last 15 ns.\n")
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        for corner, code, tune, frequency, amplitude in rows:
            table.writerow([corner, code, f"{tune:.2f}", f"{frequency:.6g}", f"{amplitude:.4g}"])
    print(f"wrote {len(rows)} points to {out}")
    summary(out)
    return 0


def read_record(path):
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    curves = {}
    for row in csv.DictReader(lines):
        curve = curves.setdefault((row["corner"], int(row["code"])), ([], [], []))
        for values, column in zip(curve, ("tune_v", "f_ghz", "amplitude_v")):
            values.append(float(row[column]))
    return {key: tuple(np.array(values) for values in curve) for key, curve in curves.items()}


def slope_mhz_per_v(tunes, freqs, at):
    index = int(np.argmin(np.abs(tunes - at)))
    if not 0 < index < len(tunes) - 1 or abs(tunes[index] - at) > 1e-6:
        raise measure.MeasureError(f"no neighbours around {at} V")
    return (freqs[index + 1] - freqs[index - 1]) / (tunes[index + 1] - tunes[index - 1]) * 1e3


def summary(path):
    curves = read_record(path)
    labels = " ".join(f"{'slope ' + format(at, '.1f'):>9}" for at in SLOPE_POINTS_V)
    for corner in dict.fromkeys(corner for corner, _ in curves):
        print(f"\n{corner}: GHz, MHz/V, smallest step in MHz, smallest amplitude in V")
        print(f"code  f_low    f_high   {labels}  step_min  rises  amp_min")
        for code in CODES:
            tunes, freqs, amplitudes = curves[(corner, code)]

            # Check the grid before taking differences
            steps = np.diff(freqs) * 1e3
            if np.any(np.abs(np.diff(tunes) - STEP_V) > 1e-6):
                raise measure.MeasureError(f"{corner} code {code}: tune points are not {STEP_V} V apart")
            slopes = " ".join(f"{slope_mhz_per_v(tunes, freqs, at):9.1f}" for at in SLOPE_POINTS_V)
            rises = "yes" if np.all(steps > 0) else "no"
            print(f"{code:4d}  {freqs.min():.5f}  {freqs.max():.5f}  {slopes}  {steps.min():8.2f}  "
                  f"{rises:>5}  {amplitudes.min():.3f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="curves.py")
    commands = parser.add_subparsers(dest="command", required=True)
    post_parser = commands.add_parser("post", help="figures of one curve run, in $SIGNOFF_DIR")
    post_parser.add_argument("code", type=int, choices=list(CODES))
    collect_parser = commands.add_parser("collect", help="one CSV from the run folders")
    collect_parser.add_argument("runs", type=Path)
    collect_parser.add_argument("out", type=Path)
    summary_parser = commands.add_parser("summary", help="band, slopes and direction of a record")
    summary_parser.add_argument("record", type=Path)
    args = parser.parse_args(argv[1:])

    try:
        if args.command == "post":
            return post_run(args.code)
        if args.command == "collect":
            return collect(args.runs, args.out)
        summary(args.record)
        return 0
    except measure.MeasureError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
