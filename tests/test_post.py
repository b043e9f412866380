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
