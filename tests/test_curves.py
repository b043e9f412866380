"""Tests of the tuning-curve record's slope spread."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
import curves  # noqa: E402
from hutloc.measure import MeasureError  # noqa: E402


def test_spread_of_a_parabola_is_its_largest_over_smallest_slope():
    # f = 2 + 0.3 t - 0.1 t^2 GHz has slopes 300 - 200 t MHz/V: 260 at 0.2 V and 100 at 1.0 V
    tunes = np.round(np.arange(0, 1.2001, 0.05), 2)
    freqs = 2 + 0.3 * tunes - 0.1 * tunes ** 2
    assert curves.slope_spread(tunes, freqs) == pytest.approx(2.6)


def test_spread_refuses_a_curve_that_turns_back():
    tunes = np.round(np.arange(0, 1.2001, 0.05), 2)
    freqs = 2 + 0.3 * tunes - 0.2 * tunes ** 2
    with pytest.raises(MeasureError):
        curves.slope_spread(tunes, freqs)
