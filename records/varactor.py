"""Hutloc varactor window record: the post of benches/window.sp."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from hutloc import measure  # noqa: E402


def read_cv(path):
    """Gate voltages and capacitances of the C-V rows: frequency, gate voltage, capacitance."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the C-V rows of {path}: {error}") from error
    if rows.shape[1] != 3:
        raise measure.MeasureError(f"{path}: {rows.shape[1]} columns, not frequency, gate voltage and capacitance")
    return rows[:, 1], rows[:, 2]


def steady(wave):
    """The last read window of a kicked point, as the tuning points read it."""
    return wave["time"] >= wave["time"][-1] - post.TUNING_WINDOW


def main():
    try:
        folder = post.run_folder()
        gate, capacitance = read_cv(folder / "window_cv.txt")
        if not (len(gate) > 2 and np.all(capacitance > 0)):
            raise measure.MeasureError("the C-V sweep gave no positive capacitance")
        lowest = int(np.argmin(capacitance))
        if lowest in (0, len(gate) - 1):
            raise measure.MeasureError(f"the C-V minimum sits at the sweep's end, {gate[lowest]:.2f} V")
        minimum = gate[lowest]
        print(f"C-V minimum {capacitance[lowest] * 1e15:.2f} fF at a gate-to-well voltage of {minimum:+.2f} V")

        top = measure.read_wrdata(folder / "window_top.txt")
        chosen = steady(top)
        swing_low = min(top["gwp"][chosen].min(), top["gwn"][chosen].min())
        print(f"code 0 at 1.2 V: lowest gate-to-well voltage {swing_low:+.3f} V")
        post.figure("gw_min_v", swing_low)
        post.figure("cv_min_v", minimum)
        post.figure("margin_mv", (swing_low - minimum) * 1e3)

        peaks = {}
        for point in ("top", "bottom0", "bottom7"):
            wave = measure.read_wrdata(folder / f"window_{point}.txt")
            chosen = steady(wave)
            peaks[point] = max(wave["gp"][chosen].max(), wave["gn"][chosen].max())
            print(f"{point}: highest gate voltage {peaks[point]:.3f} V, tank node "
                  f"{max(wave['tp'][chosen].max(), wave['tn'][chosen].max()):.3f} V")
        post.figure("gate_max_v", max(peaks.values()))
    except measure.MeasureError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
