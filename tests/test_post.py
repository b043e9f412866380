"""Tests of the bench figures that post.py computes from waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from hutloc.measure import MeasureError  # noqa: E402


def kicked_run(growth_per_ns, amplitude=0.3, frequency=2.3e9, stop=25e-9, step=5e-12):
    """A settled run whose amplitude still grows linearly at growth_per_ns (a share a ns)."""
    time = np.arange(0.0, stop, step)
    envelope = amplitude * (1 + growth_per_ns * 1e9 * (time - stop))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


def test_settled_final_of_a_steady_run_is_its_amplitude():
    time, vdiff = kicked_run(0.0)
    assert post.settled_final("bottom", time, vdiff) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("growth_per_ns, settled", [(0.001, True), (0.002, False)])
def test_settled_final_refuses_a_run_that_still_grows(growth_per_ns, settled):
    # Hand answer: the halves of the 15 ns window sit 7.5 ns apart, so 0.1%/ns moves them 0.75%,
    # under the 1% limit, and 0.2%/ns 1.5%
    time, vdiff = kicked_run(growth_per_ns)
    if settled:
        post.settled_final("bottom", time, vdiff)
    else:
        with pytest.raises(MeasureError, match="settled run is not settled.*amplitudes differ"):
            post.settled_final("bottom", time, vdiff)


def write_buffer_run(folder, end, growth_per_ns, tank=0.3, gain=7 / 6):
    """A buffer bench's wrdata file for one band end, the output the tank times gain."""
    time, vdiff = kicked_run(growth_per_ns, amplitude=tank)
    rows = "\n".join(f"{t:.6e} {v:.6e} {v * gain:.6e}" for t, v in zip(time, vdiff))
    (folder / f"buffer_{end}.txt").write_text(f"time vdiff vout\n{rows}\n")


def test_buffer_reads_the_swing_of_settled_band_ends(tmp_path, capsys):
    # Hand answer: the bottom's output peaks at 0.2 * 7 / 6 = 0.2333 V, 466.7 mVpp
    write_buffer_run(tmp_path, "top", 0.0)
    write_buffer_run(tmp_path, "bottom", 0.0, tank=0.2)
    post.buffer(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["swing_min_mvpp"]) == pytest.approx(466.7, rel=1e-3)


def test_buffer_refuses_a_band_end_that_still_grows(tmp_path):
    # A band bottom still growing 0.2%/ns moves the window's halves 1.5% apart, as above
    write_buffer_run(tmp_path, "top", 0.0)
    write_buffer_run(tmp_path, "bottom", 0.002, tank=0.2)
    with pytest.raises(MeasureError, match="bottom: the settled run is not settled"):
        post.buffer(tmp_path)
