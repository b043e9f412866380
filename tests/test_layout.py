# Layout rule margins

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import drawing as shared  # noqa: E402


def drawing():
    return shared.Drawing("margins")


def finger(layout, x, y):
    return layout.device("nmos", {"w": "20u", "l": "0.13u", "ng": 1}, x, y)


def tie(layout, x, y):
    return layout.device("ptap1", {"w": "1u", "l": "1u"}, x, y)


def rows_by_width(layout, metal):
    return {width: space for name, width, rule, space in shared.wide_line_spaces(layout) if name == metal}


# Latch-up distance

def test_latchup_distance_of_one_finger():
    print("one 20 um finger with a tie 3 um to its right")
    layout = drawing()
    finger(layout, 0, 0)
    tie(layout, 3, 0)
    # the finger's top-left corner (0, 20) is 3 um across and 19 um up from the tie's corner (3, 1)
    assert shared.latchup_distance(layout) == pytest.approx(math.hypot(3, 19), abs=0.01)


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_distance_takes_the_farthest_finger(near_first):
    print(f"two fingers at unequal distances, nearer one drawn {'first' if near_first else 'last'}")
    layout = drawing()
    tie(layout, 0, -2)
    places = [(0.0, 0.0), (8.0, 0.0)]
    for x, y in places if near_first else reversed(places):
        finger(layout, x, y)
    # the far finger's top-right corner (8.81, 20) against the tie's corner (1, -1)
    assert shared.latchup_distance(layout) == pytest.approx(math.hypot(7.81, 21), abs=0.01)


def test_latchup_distance_ignores_well_ties():
    print("an n-well tie far from any substrate tie")
    layout = drawing()
    finger(layout, 0, 0)
    tie(layout, 3, 0)
    layout.device("ntap1", {"w": "1u", "l": "1u"}, 60, 60)
    assert shared.latchup_distance(layout) == pytest.approx(math.hypot(3, 19), abs=0.01)


def test_latchup_distance_without_ties_fails():
    print("N+ with no substrate tie at all")
    layout = drawing()
    finger(layout, 0, 0)
    with pytest.raises(RuntimeError):
        shared.latchup_distance(layout)


# Space beside wide lines

def test_space_beside_a_wide_line():
    print("a 1 um Metal2 line 0.5 um from a 0.3 um line over 20 um")
    layout = drawing()
    layout.box("Metal2", 0, 0, 20, 1)
    layout.box("Metal2", 0, 1.5, 20, 1.8)
    assert rows_by_width(layout, "Metal2")[0.39] == pytest.approx(0.5)
    assert rows_by_width(layout, "Metal2")[10.0] is None


def test_narrow_lines_are_not_measured():
    print("two 0.3 um Metal2 lines 0.25 um apart")
    layout = drawing()
    layout.box("Metal2", 0, 0, 20, 0.3)
    layout.box("Metal2", 0, 0.55, 20, 0.85)
    assert rows_by_width(layout, "Metal2")[0.39] is None


@pytest.mark.parametrize("close_first", [True, False])
def test_space_takes_the_closest_neighbour(close_first):
    print(f"one wide Metal3 line with neighbours 0.5 and 0.8 um away, closer one drawn {'first' if close_first else 'last'}")
    layout = drawing()
    layout.box("Metal3", 0, 0, 20, 1)
    neighbours = [(1.5, 1.8), (-1.1, -0.8)]
    for y1, y2 in neighbours if close_first else reversed(neighbours):
        layout.box("Metal3", 0, y1, 20, y2)
    assert rows_by_width(layout, "Metal3")[0.39] == pytest.approx(0.5)


def test_space_beside_a_line_over_ten_micrometres():
    print("a 12 um Metal4 plate 0.5 um from another over a 20 um run")
    layout = drawing()
    layout.box("Metal4", 0, 0, 20, 12)
    layout.box("Metal4", 0, 12.5, 20, 20)
    spaces = rows_by_width(layout, "Metal4")
    assert spaces[10.0] == pytest.approx(0.5)
    assert spaces[10.0] < 0.6
