#!/usr/bin/env python3
# Hutloc output buffer layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUTS, box_corners, draw_main, draw_ring, mirrored, mirrored_boxes, snap  # noqa: E402

# The inp side (gatep, outn) is drawn left of the axis and mirrored onto the inn side (gaten, outp).
# Each net's shapes on the right are the mirror image of the other net's on the left, except where
# the pair's gate and drain tracks cross at the axis. Heights are in um from the block's bottom edge.

RING = 1.0
HALF_WIDTH = 27.5

# Tail: two halves of 16 fingers of 2.4 um, which the extraction merges into one device
TAIL_HALF = {"w": "38.4u", "l": "1u", "ng": 16}
TAIL_PITCH = 1.38
TAIL_WIDTH = 22.38
TAIL_AXIS_GAP = 1.0
TAIL_BOTTOM = 2.2
TAIL_HEIGHT = 2.4
TAIL_GATE_BUS = (1.55, 1.95)
TAIL_GATE_CONTACT = 1.75

# Tail node: Metal2 across the tail, with Metal1 under the pair's sources
TAIL_BUS = (5.1, 6.1)
TAIL_BUS_METAL1 = 3.1

# Pair: one island of four fingers a side, which share their source and drain strips
PAIR_FINGER = {"w": "4u", "l": "0.13u", "ng": 1}
PAIR_BOTTOM = 6.5
PAIR_HEIGHT = 4.0
PAIR_PITCH = 0.51
PAIR_INNER = 1.2
PAIR_ORIGIN = snap(-(PAIR_INNER + 3 * PAIR_PITCH + 0.81))
PAIR_DUMMY_GAP = 0.5
PAIR_TIE_WIDTH = 0.6

# Gate tracks on Metal1 and drain tracks on Metal3 (low) and Metal4 (high). Left of the axis the low
# tracks carry the left's own nets (gatep, outn), right of it the right's (gaten, outp).
GATE_LOW = (10.9, 11.2)
GATE_HIGH = (11.65, 11.95)
TRACK_LOW = (12.4, 13.2)
TRACK_HIGH = (13.6, 14.4)
TRACK_END = -0.15
TRACK_HIGH_START = -2.7

# Loads and their dummies: rsil bodies side by side, load next to the axis
LOAD_BOTTOM = 15.5
LOAD_LENGTH = 90.0
LOAD_X = -3.0
LOAD_DUMMY_X = -6.0
LOAD_DROP = (-1.75, -1.35)
LOAD_DUMMY_STRAP = (-5.5, -4.5)

# Gate bias resistor and coupling capacitor beside the loads
BIAS_X = -8.2
BIAS_BOTTOM = 16.5
BIAS_LENGTH = 38.0
COUPLING_SIDE = 15.0
PLATE = 0.6
COUPLING_INNER = -8.8
COUPLING_BOTTOM = 14.5
GATE_SPINE = (-8.2, -7.2)

# Supply rail across the tops of the resistors
RAIL = (snap(LOAD_BOTTOM + LOAD_LENGTH + 0.07), snap(LOAD_BOTTOM + LOAD_LENGTH + 1.3))
RAIL_HALF = 25.5
TOP = snap(RAIL[1] + 2.0)

# Ports
INPUT_STRAP = (20.6, 24.6)


def both(drawing, layer, x1, y1, x2, y2):
    """Draw a box in the top cell and its mirror image about the axis."""
    mirrored_boxes(drawing, drawing.top, layer, x1, y1, x2, y2)


def cuts(drawing, metal, x1, y1, x2, y2, mirror=True):
    """Fill a box with the cuts from a metal (or Cont) to the layer above, and its mirror image."""
    drawing.mirrored_cuts(metal if metal == "Cont" else CUTS[metal][0], x1, y1, x2, y2, mirror=mirror)


def cut_column(drawing, metal, center, y1, y2, mirror=True):
    """One column of cuts from a metal to the next, centred on x = center."""
    size = 0.16 if metal == "Cont" else CUTS[metal][1]
    cuts(drawing, metal, center - size / 2, y1, center + size / 2, y2, mirror)


def stack(drawing, bottom, top, x1, y1, x2, y2, mirror=True):
    """Stack vias from one metal to another over a box, and its mirror image."""
    drawing.vias(bottom, top, x1, y1, x2, y2)
    if mirror:
        drawing.vias(bottom, top, -x2, y1, -x1, y2)


def device_pair(drawing, name, params, x, y):
    """Place a PCell left of the axis with its origin at (x, y), and its mirror image."""
    left = drawing.device(name, params, x, y)
    drawing.device(name, params, -x, y, flip=True)
    return left


def draw_tail(drawing):
    """Draw the tail halves, their gate bus and the tail node's bus; return the bufbias pin."""
    origin = -TAIL_AXIS_GAP / 2 - TAIL_WIDTH
    device_pair(drawing, "nmos", TAIL_HALF, origin, TAIL_BOTTOM)
    top = TAIL_BOTTOM + TAIL_HEIGHT

    # Strap the odd strips (tail) up into the bus, the even ones (vss) down into the ring
    for strip in range(17):
        center = origin + 0.15 + TAIL_PITCH * strip
        if strip % 2:
            both(drawing, "Metal1", center - 0.18, TAIL_BOTTOM, center + 0.18, top)
            both(drawing, "Metal2", center - 0.18, TAIL_BOTTOM + 0.05, center + 0.18, TAIL_BUS[1])
            cut_column(drawing, "Metal1", center, TAIL_BOTTOM + 0.1, top - 0.1)
        else:
            both(drawing, "Metal1", center - 0.18, RING - 0.1, center + 0.18, top)

    # Contact every gate below the active area and join them on Metal2
    for finger in range(16):
        gate = origin + 0.34 + TAIL_PITCH * finger
        both(drawing, "GatPoly", gate, TAIL_GATE_BUS[0], gate + 1.0, TAIL_BOTTOM)
        middle = TAIL_GATE_CONTACT
        cuts(drawing, "Cont", gate + 0.42, middle - 0.08, gate + 0.58, middle + 0.08)
        both(drawing, "Metal1", gate + 0.3, middle - 0.13, gate + 0.7, middle + 0.13)
        cut_column(drawing, "Metal1", gate + 0.5, middle - 0.095, middle + 0.095)
    first_gate = origin + 0.34
    drawing.box("Metal2", first_gate, TAIL_GATE_BUS[0], -first_gate, TAIL_GATE_BUS[1])
    bufbias = drawing.box("Metal2", -0.5, 0.0, 0.5, TAIL_GATE_BUS[1])

    # The tail node's bus, on Metal1 too under the pair's sources
    bus_end = origin + 0.15 + TAIL_PITCH - 0.18
    drawing.box("Metal2", bus_end, TAIL_BUS[0], -bus_end, TAIL_BUS[1])
    drawing.box("Metal1", -TAIL_BUS_METAL1, TAIL_BUS[0], TAIL_BUS_METAL1, TAIL_BUS[1])
    cuts(drawing, "Metal1", -TAIL_BUS_METAL1 + 0.05, TAIL_BUS[0] + 0.05, TAIL_BUS_METAL1 - 0.05, TAIL_BUS[1] - 0.05,
         mirror=False)
    return bufbias


def land_riser(drawing, center, track):
    """Run a drain strip's Metal2 riser up and end it on the low track (Metal3) or the high one (Metal4)."""
    low, high = TRACK_LOW if track == "low" else TRACK_HIGH
    both(drawing, "Metal2", center - 0.105, PAIR_BOTTOM, center + 0.105, high - 0.1)
    cut_column(drawing, "Metal2", center, low + 0.15, high - 0.15)
    if track == "high":
        both(drawing, "Metal3", center - 0.155, low + 0.1, center + 0.155, high - 0.1)
        cut_column(drawing, "Metal3", center, low + 0.15, high - 0.15)


def draw_pair(drawing):
    """Draw the pair's islands, their end dummies and ties, and the gate and drain tracks.

    Left of the axis the fingers are, from the outside in, A B B A, where A is the left's own device
    (gate gatep, drain outn) and B the right's (gate gaten, drain outp). The mirror image is B A A B,
    which puts both devices' centroids on the axis.
    """
    top = PAIR_BOTTOM + PAIR_HEIGHT
    for finger in range(4):
        device_pair(drawing, "nmos", PAIR_FINGER, PAIR_ORIGIN + PAIR_PITCH * finger, PAIR_BOTTOM)

    # Strips from the outside in: outn, tail, outp, tail, outn left of the axis
    for strip in range(5):
        center = PAIR_ORIGIN + 0.15 + PAIR_PITCH * strip
        x1, x2 = center - 0.105, center + 0.105
        if strip % 2:
            both(drawing, "Metal1", x1, TAIL_BUS[0], x2, top)
            both(drawing, "Metal2", x1, TAIL_BUS[0], x2, top - 0.05)
        else:
            both(drawing, "Metal1", x1, PAIR_BOTTOM, x2, top)
            land_riser(drawing, center, "high" if strip == 2 else "low")
        cut_column(drawing, "Metal1", center, PAIR_BOTTOM + 0.1, top - 0.1)

    # Contact the A gates on the low gate track, one pad each
    for finger in (0, 3):
        gate = PAIR_ORIGIN + 0.405 + PAIR_PITCH * finger
        both(drawing, "GatPoly", gate - 0.065, top, gate + 0.065, GATE_LOW[0])
        both(drawing, "GatPoly", gate - 0.15, GATE_LOW[0], gate + 0.15, GATE_LOW[1])
        cuts(drawing, "Cont", gate - 0.08, GATE_LOW[0] + 0.07, gate + 0.08, GATE_LOW[1] - 0.07)

    # Join the B gates on the high gate track with one poly bar
    first, second = (PAIR_ORIGIN + 0.405 + PAIR_PITCH * finger for finger in (1, 2))
    for gate in (first, second):
        both(drawing, "GatPoly", gate - 0.065, top, gate + 0.065, GATE_HIGH[0])
    both(drawing, "GatPoly", first - 0.065, GATE_HIGH[0], second + 0.065, GATE_HIGH[1])
    middle = (first + second) / 2
    cuts(drawing, "Cont", middle - 0.08, GATE_HIGH[0] + 0.07, middle + 0.08, GATE_HIGH[1] - 0.07)

    # Gate tracks: the low one runs out to the gate spine, the high one in towards the axis
    both(drawing, "Metal1", GATE_SPINE[0], GATE_LOW[0], -0.66, GATE_LOW[1])
    both(drawing, "Metal1", middle - 0.15, GATE_HIGH[0], -0.5, GATE_HIGH[1])

    # Drain tracks
    both(drawing, "Metal3", -HALF_WIDTH, TRACK_LOW[0], TRACK_END, TRACK_LOW[1])
    both(drawing, "Metal4", TRACK_HIGH_START, TRACK_HIGH[0], TRACK_END, TRACK_HIGH[1])

    draw_pair_dummy(drawing)
    draw_crossings(drawing)


def draw_pair_dummy(drawing):
    """Draw a dummy finger beyond each island, with all its terminals on a substrate tie beside it."""
    dummy = snap(PAIR_ORIGIN - PAIR_DUMMY_GAP - 0.81)
    tie = snap(dummy - PAIR_DUMMY_GAP - PAIR_TIE_WIDTH)
    top = PAIR_BOTTOM + PAIR_HEIGHT
    device_pair(drawing, "nmos", PAIR_FINGER, dummy, PAIR_BOTTOM)
    device_pair(drawing, "ptap1", {"w": f"{PAIR_TIE_WIDTH}u", "l": f"{PAIR_HEIGHT}u"}, tie, PAIR_BOTTOM)

    # Gate contact below the finger, joined to both strips and the tie on Metal1
    gate = dummy + 0.405
    low = (PAIR_BOTTOM - 0.75, PAIR_BOTTOM - 0.45)
    both(drawing, "GatPoly", gate - 0.065, low[1], gate + 0.065, PAIR_BOTTOM)
    both(drawing, "GatPoly", gate - 0.15, low[0], gate + 0.15, low[1])
    cuts(drawing, "Cont", gate - 0.08, low[0] + 0.07, gate + 0.08, low[1] - 0.07)
    for x1, x2 in ((dummy + 0.07, dummy + 0.23), (dummy + 0.58, dummy + 0.74), (tie + 0.22, tie + 0.38)):
        both(drawing, "Metal1", x1, low[0], x2, top - 0.17)
    both(drawing, "Metal1", tie + 0.22, low[0], dummy + 0.74, low[1])


def draw_crossings(drawing):
    """Swap the gate and the drain nets between their tracks at the axis.

    The crossings cannot be mirror-symmetric. gatep climbs from the left's low gate track to the
    right's high one on Metal2, while gaten drops on Metal1. outn climbs on Metal3 and outp drops on
    Metal4 at the same place, just left of the axis, as in the core.
    """
    # gatep
    drawing.box("Metal2", -0.955, GATE_LOW[0], -0.665, GATE_HIGH[1])
    drawing.box("Metal2", -0.955, GATE_HIGH[0], 0.79, GATE_HIGH[1])
    cuts(drawing, "Metal1", -0.905, GATE_LOW[0] + 0.055, -0.715, GATE_LOW[1] - 0.055, mirror=False)
    cuts(drawing, "Metal1", 0.55, GATE_HIGH[0] + 0.055, 0.74, GATE_HIGH[1] - 0.055, mirror=False)

    # gaten
    drawing.box("Metal1", -0.5, GATE_HIGH[0], 0.0, GATE_HIGH[1])
    drawing.box("Metal1", -0.3, GATE_LOW[0], 0.0, GATE_HIGH[1])
    drawing.box("Metal1", -0.3, GATE_LOW[0], 0.7, GATE_LOW[1])

    # outn and outp
    jog = (TRACK_END - 0.5, TRACK_END)
    reach = -TRACK_END + 0.85
    drawing.box("Metal3", jog[0], TRACK_LOW[0], jog[1], TRACK_HIGH[1])
    drawing.box("Metal3", jog[0], TRACK_HIGH[0], reach, TRACK_HIGH[1])
    cuts(drawing, "Metal3", -TRACK_END + 0.05, TRACK_HIGH[0] + 0.05, reach - 0.25, TRACK_HIGH[1] - 0.05,
         mirror=False)
    drawing.box("Metal4", jog[0], TRACK_LOW[0], jog[1], TRACK_HIGH[1])
    drawing.box("Metal4", jog[0], TRACK_LOW[0], reach, TRACK_LOW[1])
    cuts(drawing, "Metal3", -TRACK_END + 0.05, TRACK_LOW[0] + 0.05, reach - 0.25, TRACK_LOW[1] - 0.05,
         mirror=False)


def draw_loads(drawing):
    """Draw the loads beside the axis with a dummy outside each, and the supply rail over their tops."""
    resistor = {"w": "2u", "l": f"{LOAD_LENGTH}u", "b": 0}
    device_pair(drawing, "rsil", resistor, LOAD_X, LOAD_BOTTOM)
    device_pair(drawing, "rsil", resistor, LOAD_DUMMY_X, LOAD_BOTTOM)
    head = (LOAD_BOTTOM - 0.6, LOAD_BOTTOM - 0.07)

    # Drop each load's foot onto its side's low drain track
    stack(drawing, "Metal1", "Metal3", LOAD_DROP[0], head[0], LOAD_DROP[1], head[1])
    both(drawing, "Metal3", LOAD_DROP[0], TRACK_LOW[0], LOAD_DROP[1], head[1])

    # Tie each dummy's foot to the rail, so that both its ends are on vdd
    stack(drawing, "Metal1", "Metal2", LOAD_DUMMY_STRAP[0], head[0], LOAD_DUMMY_STRAP[1], head[1])
    both(drawing, "Metal2", LOAD_DUMMY_STRAP[0], head[0], LOAD_DUMMY_STRAP[1], RAIL[1])

    # Supply rail on Metal1 and Metal2, taken up through the ring at the axis
    drawing.box("Metal1", -RAIL_HALF, RAIL[0], RAIL_HALF, RAIL[1])
    drawing.box("Metal2", -RAIL_HALF, RAIL[0], RAIL_HALF, RAIL[1])
    cuts(drawing, "Metal1", -RAIL_HALF + 0.05, RAIL[0] + 0.05, RAIL_HALF - 0.05, RAIL[1] - 0.05, mirror=False)
    return drawing.box("Metal2", -1.0, RAIL[1] - 0.1, 1.0, TOP)


def draw_gate_bias(drawing):
    """Draw the gate bias resistors, the coupling capacitors and the gate spines; return the inp strap."""
    bias = {"w": "1u", "l": f"{BIAS_LENGTH}u", "b": 0}
    device_pair(drawing, "rppd", bias, BIAS_X, BIAS_BOTTOM)
    foot = (BIAS_BOTTOM - 0.43, BIAS_BOTTOM - 0.13)
    head = (BIAS_BOTTOM + BIAS_LENGTH + 0.13, BIAS_BOTTOM + BIAS_LENGTH + 0.43)
    lane = (BIAS_X + 0.02, BIAS_X + 0.98)

    # Coupling capacitor by the inner edge of its bottom plate
    outer = COUPLING_SIDE + 2 * PLATE
    left = snap(COUPLING_INNER - outer)
    device_pair(drawing, "cmim", {"w": f"{COUPLING_SIDE}u", "l": f"{COUPLING_SIDE}u"},
                left + PLATE, COUPLING_BOTTOM + PLATE)

    # The gate spine joins the low gate track, the plate and the resistor's foot
    spine_top = foot[1]
    both(drawing, "Metal2", GATE_SPINE[0], GATE_LOW[0], GATE_SPINE[1], spine_top)
    cuts(drawing, "Metal1", GATE_SPINE[0] + 0.05, GATE_LOW[0] + 0.05, GATE_SPINE[1] - 0.05, GATE_LOW[1] - 0.05)
    cuts(drawing, "Metal1", lane[0] + 0.05, foot[0] + 0.05, lane[1] - 0.05, foot[1] - 0.05)
    tab = (COUPLING_BOTTOM, COUPLING_BOTTOM + 1.4)
    both(drawing, "Metal5", COUPLING_INNER - 1.0, tab[0], GATE_SPINE[1], tab[1])
    stack(drawing, "Metal2", "Metal5", GATE_SPINE[0], tab[0], GATE_SPINE[1], tab[1])

    # Take the resistor's head up to the rail on Metal1
    both(drawing, "Metal1", lane[0], head[0], lane[1], RAIL[1])

    # Take the top plate out to the block's edge on TopMetal1
    return drawing.box("TopMetal1", -HALF_WIDTH, INPUT_STRAP[0], left + 1.0, INPUT_STRAP[1])


def draw_buffer(drawing):
    bufbias = draw_tail(drawing)
    draw_pair(drawing)
    vdd = draw_loads(drawing)
    inp = draw_gate_bias(drawing)
    both(drawing, "TopMetal1", *box_corners(inp))

    outline = db.DBox(-HALF_WIDTH, 0.0, HALF_WIDTH, TOP)
    ring = draw_ring(drawing, outline, RING)

    # Ports at the block's edges
    edge = -HALF_WIDTH + RING
    drawing.label("inp", "TopMetal1", -HALF_WIDTH, inp.bottom, edge, inp.top)
    drawing.label("inn", "TopMetal1", *box_corners(mirrored(db.DBox(-HALF_WIDTH, inp.bottom, edge, inp.top))))
    outn = db.DBox(-HALF_WIDTH, TRACK_LOW[0], edge, TRACK_LOW[1])
    drawing.label("outn", "Metal3", *box_corners(outn))
    drawing.label("outp", "Metal3", *box_corners(mirrored(outn)))
    drawing.label("bufbias", "Metal2", bufbias.left, 0.0, bufbias.right, RING)
    drawing.label("vdd", "Metal2", vdd.left, TOP - RING, vdd.right, TOP)
    drawing.label("vss", "Metal1", *box_corners(ring[0]))
    return outline


if __name__ == "__main__":
    draw_main("hutloc_buffer", "Draw the Hutloc output buffer", lambda drawing, arguments: draw_buffer(drawing))
