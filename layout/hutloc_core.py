#!/usr/bin/env python3
# Hutloc core layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (METALS, box_corners, draw_main, draw_ring, mirrored, mirrored_boxes,  # noqa: E402
                     snap)

# Pair and tail

PAIR_FINGER = {"w": "20u", "l": "0.13u", "ng": 1}
PAIR_TAIL_HALF = {"w": "54u", "l": "1u", "ng": 6}

PAIR_PITCH = 1.3
PAIR_AXIS_GAP = 0.75
PAIR_TAIL_AXIS_GAP = 1.0
PAIR_TAIL_FINGER_PITCH = 1.38
PAIR_TAIL_WIDTH = 8.58
PAIR_TAIL_HEIGHT = 9.0
PAIR_FINGER_HEIGHT = 20.0

# Heights in the part, with the pair row's active area from 0 to PAIR_FINGER_HEIGHT
PAIR_SOURCE_BUS = (-1.5, -0.3)
PAIR_TAIL_BOTTOM = -10.8
PAIR_TAIL_GATE_BUS = (-11.45, -11.05)
PAIR_TAIL_GATE_CONTACT = -11.25
PAIR_TRACK_LOW = (21.0, 22.0)
PAIR_TRACK_HIGH = (22.5, 23.5)
PAIR_RING_WIDTH = 0.8
PAIR_RING_INNER = (-9.5, -11.7, 9.5, 23.8)

# Ends of the tank tracks left of the axis
PAIR_TRACK_LOW_START = -5.25
PAIR_TRACK_HIGH_START = -5.9
PAIR_TRACK_END = -0.15

PAIR_PAD = (-5.0, 20.5, -0.9)
PAIR_PAD_STACK = (-4.3, 20.85, -1.3, 22.15)


def _pair_mirror_box(x1, y1, x2, y2):
    return -x2, y1, -x1, y2


def _pair_cuts(drawing, cell, cut, x1, y1, x2, y2, mirrored=True):
    """Fill a box with cuts of one kind, and its mirror image too unless told otherwise."""
    drawing.mirrored_cuts(cut, x1, y1, x2, y2, cell, mirrored)


def _pair_cut_column(drawing, cell, cut, center, y1, y2):
    """Stack one column of cuts of the given kind centred on x = center."""
    _pair_cuts(drawing, cell, cut, center - 0.095, y1, center + 0.095, y2)


def _pair_land_riser(drawing, cell, x1, x2, start, track):
    """Run a Metal2 riser up from start and end it on the low track (Metal3) or the high track (Metal4)."""
    center = (x1 + x2) / 2
    low, high = PAIR_TRACK_LOW if track == "low" else PAIR_TRACK_HIGH
    mirrored_boxes(drawing, cell, "Metal2", x1, start, x2, high - 0.1)
    _pair_cut_column(drawing, cell, "Via2", center, low + 0.15, high - 0.15)
    if track == "high":
        mirrored_boxes(drawing, cell, "Metal3", x1 - 0.05, low + 0.1, x2 + 0.05, high - 0.1)
        _pair_cut_column(drawing, cell, "Via3", center, low + 0.15, high - 0.15)


def _pair_contact_gate(drawing, cell, origin):
    """Contact a pair finger's gate above its source strip, and its mirror image."""
    edge = PAIR_FINGER_HEIGHT
    mirrored_boxes(drawing, cell, "GatPoly", origin + 0.34, edge, origin + 0.47, edge + 0.65)
    mirrored_boxes(drawing, cell, "GatPoly", origin - 0.1, edge + 0.35, origin + 0.47, edge + 0.65)
    _pair_cuts(drawing, cell, "Cont", origin - 0.03, edge + 0.42, origin + 0.13, edge + 0.58)
    mirrored_boxes(drawing, cell, "Metal1", origin - 0.1, edge + 0.32, origin + 0.2, edge + 0.68)


def _pair_draw_finger(drawing, cell, origin, role):
    """Draw one pair finger left of the axis, its mirror image, and their straps.

    role is "p" (drain on the left's low track, gate on the high track) or "n" (the reverse).
    """
    drawing.device("nmos", PAIR_FINGER, origin, 0, cell=cell)
    drawing.device("nmos", PAIR_FINGER, -origin, 0, flip=True, cell=cell)

    # Strap the source down into the source bus
    source = (origin + 0.045, origin + 0.255)
    mirrored_boxes(drawing, cell, "Metal1", source[0], PAIR_SOURCE_BUS[1] - 0.2, source[1], PAIR_FINGER_HEIGHT)
    mirrored_boxes(drawing, cell, "Metal2", source[0], PAIR_SOURCE_BUS[1] - 0.2, source[1], PAIR_FINGER_HEIGHT - 0.05)
    _pair_cut_column(drawing, cell, "Via1", origin + 0.15, 0.1, PAIR_FINGER_HEIGHT - 0.1)

    # Strap the drain on Metal2
    drain = (origin + 0.555, origin + 0.765)
    mirrored_boxes(drawing, cell, "Metal1", drain[0], 0, drain[1], PAIR_FINGER_HEIGHT)
    mirrored_boxes(drawing, cell, "Metal2", drain[0], 0, drain[1], PAIR_FINGER_HEIGHT)
    _pair_cut_column(drawing, cell, "Via1", origin + 0.66, 0.1, PAIR_FINGER_HEIGHT - 0.1)

    # Contact the gate above the source, clear of the drain riser
    gate = (origin - 0.1, origin + 0.2)
    _pair_contact_gate(drawing, cell, origin)
    _pair_cut_column(drawing, cell, "Via1", origin + 0.05, PAIR_FINGER_HEIGHT + 0.405, PAIR_FINGER_HEIGHT + 0.595)

    # Raise drain and gate to the tank tracks
    drain_track, gate_track = ("low", "high") if role == "p" else ("high", "low")
    _pair_land_riser(drawing, cell, drain[0], drain[1], PAIR_FINGER_HEIGHT, drain_track)
    _pair_land_riser(drawing, cell, gate[0], gate[1], PAIR_FINGER_HEIGHT + 0.32, gate_track)


def _pair_draw_dummy(drawing, cell, origin):
    """Draw an end dummy finger and its mirror image, with every terminal on the ring."""
    drawing.device("nmos", PAIR_FINGER, origin, 0, cell=cell)
    drawing.device("nmos", PAIR_FINGER, -origin, 0, flip=True, cell=cell)
    _pair_contact_gate(drawing, cell, origin)
    top = (PAIR_FINGER_HEIGHT + 0.32, PAIR_FINGER_HEIGHT + 0.68)
    mirrored_boxes(drawing, cell, "Metal1", origin + 0.07, PAIR_FINGER_HEIGHT - 0.1, origin + 0.23, top[1])
    mirrored_boxes(drawing, cell, "Metal1", origin + 0.58, PAIR_FINGER_HEIGHT - 0.1, origin + 0.74, top[1])
    mirrored_boxes(drawing, cell, "Metal1", PAIR_RING_INNER[0] - 0.1, top[0], origin + 0.74, top[1])


def _pair_draw_crossing(drawing, cell):
    """Swap the tank nets between the tracks at the axis.

    Left of the axis tankp runs on the low track (Metal3) and tankn on the high track (Metal4),
    right of it the other way round. The crossing itself cannot be mirror-symmetric, so tankp
    climbs on Metal3 and tankn drops on Metal4 at the same place, just left of the axis.
    """
    jog = (PAIR_TRACK_END - 0.5, PAIR_TRACK_END)
    reach = -PAIR_TRACK_END + 0.85

    # Carry tankp up on Metal3 and over onto the high track
    drawing.box("Metal3", jog[0], PAIR_TRACK_LOW[0], jog[1], PAIR_TRACK_HIGH[1], cell)
    drawing.box("Metal3", jog[0], PAIR_TRACK_HIGH[0], reach, PAIR_TRACK_HIGH[1], cell)
    _pair_cuts(drawing, cell, "Via3", -PAIR_TRACK_END + 0.05, PAIR_TRACK_HIGH[0] + 0.05, reach - 0.25, PAIR_TRACK_HIGH[1] - 0.05,
          mirrored=False)

    # Carry tankn down on Metal4 and over onto the low track
    drawing.box("Metal4", jog[0], PAIR_TRACK_LOW[0], jog[1], PAIR_TRACK_HIGH[1], cell)
    drawing.box("Metal4", jog[0], PAIR_TRACK_LOW[0], reach, PAIR_TRACK_LOW[1], cell)
    _pair_cuts(drawing, cell, "Via3", -PAIR_TRACK_END + 0.05, PAIR_TRACK_LOW[0] + 0.05, reach - 0.25, PAIR_TRACK_LOW[1] - 0.05,
          mirrored=False)


def _pair_draw_ring(drawing, cell):
    """Draw the substrate tie ring on vss and return its Metal1 boxes."""
    left, bottom, right, top = PAIR_RING_INNER
    sides = [
        (left - PAIR_RING_WIDTH, bottom - PAIR_RING_WIDTH, left, top + PAIR_RING_WIDTH),
        (right, bottom - PAIR_RING_WIDTH, right + PAIR_RING_WIDTH, top + PAIR_RING_WIDTH),
        (left - PAIR_RING_WIDTH, bottom - PAIR_RING_WIDTH, right + PAIR_RING_WIDTH, bottom),
        (left - PAIR_RING_WIDTH, top, right + PAIR_RING_WIDTH, top + PAIR_RING_WIDTH),
    ]
    boxes = []
    for index, (x1, y1, x2, y2) in enumerate(sides):
        drawing.box("Activ", x1, y1, x2, y2, cell)
        drawing.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, cell)
        boxes.append(drawing.box("Metal1", x1, y1, x2, y2, cell))

        # Keep the contacts of the top and bottom sides out of the corners
        if index >= 2:
            x1, x2 = left + 0.1, right - 0.1
        _pair_cuts(drawing, cell, "Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, mirrored=False)
    return boxes


def _pair_draw_tail(drawing, cell):
    """Draw the two tail halves, the source bus above them and the gate bus below them."""
    origin = -PAIR_TAIL_AXIS_GAP / 2 - PAIR_TAIL_WIDTH
    drawing.device("nmos", PAIR_TAIL_HALF, origin, PAIR_TAIL_BOTTOM, cell=cell)
    drawing.device("nmos", PAIR_TAIL_HALF, -origin, PAIR_TAIL_BOTTOM, flip=True, cell=cell)
    tail_top = PAIR_TAIL_BOTTOM + PAIR_TAIL_HEIGHT

    # Strap the odd strips (tail) up into the source bus, the even ones (vss) down to the ring.
    # Every strip is widened to 0.36 um over the gate edges, because an inner one carries 0.45 mA.
    for strip in range(7):
        center = origin + 0.15 + PAIR_TAIL_FINGER_PITCH * strip
        if strip % 2:
            mirrored_boxes(drawing, cell, "Metal1", center - 0.18, PAIR_TAIL_BOTTOM, center + 0.18, PAIR_SOURCE_BUS[0] + 0.1)
            mirrored_boxes(drawing, cell, "Metal2", center - 0.18, PAIR_TAIL_BOTTOM + 0.05, center + 0.18, PAIR_SOURCE_BUS[0] + 0.1)
            _pair_cut_column(drawing, cell, "Via1", center, PAIR_TAIL_BOTTOM + 0.1, tail_top - 0.05)
        else:
            mirrored_boxes(drawing, cell, "Metal1", center - 0.18, PAIR_RING_INNER[1] - 0.1, center + 0.18, tail_top)

    # Contact every gate below the active area
    for finger in range(6):
        gate = origin + 0.34 + PAIR_TAIL_FINGER_PITCH * finger
        mirrored_boxes(drawing, cell, "GatPoly", gate, PAIR_TAIL_GATE_BUS[0], gate + 1.0, PAIR_TAIL_BOTTOM)
        middle = PAIR_TAIL_GATE_CONTACT
        _pair_cuts(drawing, cell, "Cont", gate + 0.42, middle - 0.08, gate + 0.58, middle + 0.08)
        mirrored_boxes(drawing, cell, "Metal1", gate + 0.3, middle - 0.13, gate + 0.7, middle + 0.13)
        _pair_cut_column(drawing, cell, "Via1", gate + 0.5, middle - 0.095, middle + 0.095)

    # Join the gates and take tailg down across the ring
    first_gate = origin + 0.34
    drawing.box("Metal2", first_gate, PAIR_TAIL_GATE_BUS[0], -first_gate, PAIR_TAIL_GATE_BUS[1], cell)
    bottom = snap(PAIR_RING_INNER[1] - PAIR_RING_WIDTH - 0.03)
    tail_gate_pin = drawing.box("Metal2", -0.5, bottom, 0.5, PAIR_TAIL_GATE_BUS[1], cell)

    # Join the pair sources and the tail drains
    bus_end = -(origin + 0.15 + PAIR_TAIL_FINGER_PITCH) + 0.28
    drawing.box("Metal1", -bus_end, PAIR_SOURCE_BUS[0], bus_end, PAIR_SOURCE_BUS[1], cell)
    drawing.box("Metal2", -bus_end, PAIR_SOURCE_BUS[0], bus_end, PAIR_SOURCE_BUS[1], cell)
    _pair_cuts(drawing, cell, "Via1", -bus_end + 0.05, PAIR_SOURCE_BUS[0] + 0.05, bus_end - 0.05, PAIR_SOURCE_BUS[1] - 0.05,
          mirrored=False)
    return tail_gate_pin


def draw_pair_and_tail(drawing, cell):
    """Draw the cross-coupled pair, its tail and the substrate ring into cell; return the pins."""
    # Place the pair fingers outward from the axis, N first, then the end dummy
    for position, role in enumerate(["n", "p", "n", "p"]):
        center = -(PAIR_AXIS_GAP + (position + 0.5) * PAIR_PITCH)
        _pair_draw_finger(drawing, cell, snap(center - 0.405), role)
    dummy_center = -(PAIR_AXIS_GAP + 4.5 * PAIR_PITCH)
    _pair_draw_dummy(drawing, cell, snap(dummy_center - 0.405))

    # Lay the tank tracks and cross them at the axis
    mirrored_boxes(drawing, cell, "Metal3", PAIR_TRACK_LOW_START, PAIR_TRACK_LOW[0], PAIR_TRACK_END, PAIR_TRACK_LOW[1])
    mirrored_boxes(drawing, cell, "Metal4", PAIR_TRACK_HIGH_START, PAIR_TRACK_HIGH[0], PAIR_TRACK_END, PAIR_TRACK_HIGH[1])
    _pair_draw_crossing(drawing, cell)

    # Raise each tank node to its TopMetal1 pad
    x1, y1, x2, y2 = PAIR_PAD_STACK
    drawing.vias("Metal3", "TopMetal1", x1, y1, x2, y2, cell)
    drawing.vias("Metal3", "TopMetal1", *_pair_mirror_box(x1, y1, x2, y2), cell)
    top = snap(PAIR_RING_INNER[3] + PAIR_RING_WIDTH + 0.03)
    pad = drawing.box("TopMetal1", PAIR_PAD[0], PAIR_PAD[1], PAIR_PAD[2], top, cell)
    mirrored_pad = drawing.box("TopMetal1", *_pair_mirror_box(PAIR_PAD[0], PAIR_PAD[1], PAIR_PAD[2], top), cell)

    tail_gate_pin = _pair_draw_tail(drawing, cell)
    ring = _pair_draw_ring(drawing, cell)

    return {
        "tankp": [("TopMetal1", pad)],
        "tankn": [("TopMetal1", mirrored_pad)],
        "tailg": [("Metal2", tail_gate_pin)],
        "vss": [("Metal1", box) for box in ring],
    }


# Bank switches

BANK_PITCH = 2.0
BANK_BOTTOM = 7.0
BANK_WIDTH = 48.0
BANK_EDGE = 12.0
BANK_STRAP = 0.37

# Strap the switch strips on Metal1 alone
# A Metal2 strap would take about 3 ohm off each finger, but it adds 30 fF to each tank node
# at the band top through the off switches, which costs more band than the loss costs Q.
BANK_STRAP_METAL = "Metal1"

# Finger slot -> bit, slot 0 on the axis
BANK_SLOTS = {-3: 2, -2: 2, -1: 1, 0: 0, 1: 1, 2: 2, 3: 2}

# Fingers with their sKp strip on the right
# Alternate fingers are turned round so that neighbouring strips of two fingers are always on
# the same side of the tank, which keeps the strip-to-strip coupling off the switch's off state.
BANK_TURNED = {-3, -1, 1, 3}

# Bottom of each bit's pin span, bits 2, 1 and 0 from the bottom up
BANK_PIN_BOTTOM = {2: 9.0, 1: 33.0, 0: 49.0}
BANK_BAND = 2.5
BANK_BAND_GAP = 0.6

# Left-side control columns on Metal3 (x1, x2)
BANK_COLUMNS = {"b0": (-11.0, -10.7), "b1": (-10.4, -10.1), "b2": (-9.8, -9.5), "vdd": (-9.2, -8.85)}
BANK_TOP_LINES = {"vdd": 57.0, "b2": 57.7, "b1": 58.4, "b0": 59.1}

BANK_ROWS = {0: 0.2, 1: 1.8, 2: 3.4}
BANK_GATE_LEVELS = {0: 4.6, 1: 5.35, 2: 6.1}
BANK_GATE_DROPS = {2: 7.1, 1: 7.7, 0: 8.3}


def _bank_stack(drawing, cell, bottom, top, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        drawing.box(METALS[level], x1, y1, x2, y2, cell)
        if level < last:
            drawing.metal_cuts(METALS[level], x1, y1, x2, y2, cell)


def _bank_stack_pair(drawing, cell, bottom, top, x1, y1, x2, y2):
    _bank_stack(drawing, cell, bottom, top, x1, y1, x2, y2)
    _bank_stack(drawing, cell, bottom, top, -x2, y1, -x1, y2)


def draw_bank_switches(drawing, cell):
    pins = {}
    top = BANK_BOTTOM + BANK_WIDTH
    switch = {"w": "48u", "l": "0.13u", "ng": 1}
    pull = {"w": "0.5u", "l": "2u", "ng": 1}

    # Switch fingers
    for slot, bit in BANK_SLOTS.items():
        x = slot * BANK_PITCH
        drawing.device("nmos", switch, x - 0.405, BANK_BOTTOM, cell=cell)

        # Widen and strap both source/drain strips
        for x1, x2 in ((x - 0.405 - BANK_STRAP, x - 0.175), (x + 0.175, x + 0.405 + BANK_STRAP)):
            _bank_stack(drawing, cell, "Metal1", BANK_STRAP_METAL, x1, BANK_BOTTOM, x2, top)

        # Contact the gate below the finger
        drawing.box("GatPoly", x - 0.065, 6.4, x + 0.065, BANK_BOTTOM - 0.1, cell)
        drawing.contacts("GatPoly", x - 0.2, 6.1, x + 0.2, 6.5, cell)
        level = BANK_GATE_LEVELS[bit]
        drawing.box("Metal1", x - 0.2, level, x + 0.2, 6.5, cell)
        drawing.metal_cuts("Metal1", x - 0.2, level, x + 0.2, level + 0.4, cell)

    # Gate straps and drops to the resistor rows
    for bit, level in BANK_GATE_LEVELS.items():
        drop = BANK_GATE_DROPS[bit]
        row = BANK_ROWS[bit]
        drawing.box("Metal2", -drop - 0.15, level, drop + 0.15, level + 0.4, cell)
        _bank_stack(drawing, cell, "Metal2", "Metal3", drop - 0.15, level, drop + 0.15, level + 0.4)
        drawing.box("Metal3", drop - 0.15, row + 0.05, drop + 0.15, level + 0.4, cell)
        _bank_stack(drawing, cell, "Metal2", "Metal3", drop - 0.15, row + 0.05, drop + 0.15, row + 0.45)

    # Gate resistors across the axis, b end left and g end right
    for bit, row in BANK_ROWS.items():
        resistor = drawing.device("rppd", {"w": "0.5u", "l": "20u", "b": 0}, 10.0, row, rotation=90, cell=cell)
        heads = sorted(drawing.shapes_of(resistor, "Metal1"), key=lambda box: box.left)
        left, right = heads[0], heads[-1]
        for head in (left, right):
            drawing.metal_cuts("Metal1", head.left, row + 0.05, head.right, row + 0.45, cell)
        drawing.box("Metal2", BANK_GATE_DROPS[bit] - 0.15, row + 0.05, right.right, row + 0.45, cell)
        x1, x2 = BANK_COLUMNS[f"b{bit}"]
        drawing.box("Metal2", min(x1, left.left), row + 0.05, max(x2, left.right) + 0.15, row + 0.45, cell)
        _bank_stack(drawing, cell, "Metal2", "Metal3", x1, row + 0.05, x2, row + 0.45)

    # Substrate ties beside and above the fingers
    ties = []
    for side in (-1, 1):
        tie = drawing.device("ptap1", {"w": "1u", "l": f"{top - BANK_BOTTOM + 0.2:.2f}u"},
                             side * 7.7 - 0.5, BANK_BOTTOM, cell=cell)
        ties += drawing.shapes_of(tie, "Metal1")
    tie = drawing.device("ptap1", {"w": "16.4u", "l": "1u"}, -8.2, top + 0.6, cell=cell)
    ties += drawing.shapes_of(tie, "Metal1")
    mirrored_boxes(drawing, cell, "Metal1", -8.12, top - 0.2, -7.28, top + 0.9)
    ties.append(db.DBox(-8.12, top - 0.2, -7.28, top + 0.9))
    ties.append(db.DBox(7.28, top - 0.2, 8.12, top + 0.9))
    pins["vss"] = [("Metal1", box) for box in ties]

    # Pull devices and their n-well, one set a bit on each side
    left = -11.65
    for bit, base in BANK_PIN_BOTTOM.items():
        down_y, up_y, tap_y = base + 0.8, base + 2.4, base + 3.4
        drawing.device("nmos", pull, left, down_y, cell=cell)
        drawing.device("nmos", pull, -left, down_y, flip=True, cell=cell)
        drawing.device("pmos", pull, left, up_y, cell=cell)
        drawing.device("pmos", pull, -left, up_y, flip=True, cell=cell)
        drawing.device("ntap1", {"w": "1u", "l": "1u"}, -10.25, tap_y, cell=cell)
        drawing.device("ntap1", {"w": "1u", "l": "1u"}, 10.25, tap_y, flip=True, cell=cell)
        mirrored_boxes(drawing, cell, "NWell", left - 0.31, up_y - 0.31, left + 2.99, tap_y + 1.24)

        # Tie gates to the bit's column
        column = BANK_COLUMNS[f"b{bit}"]
        for y in (down_y, up_y):
            drawing.contacts("GatPoly", left + 0.5, y - 0.52, left + 2.2, y - 0.18, cell)
            drawing.contacts("GatPoly", -left - 2.2, y - 0.52, -left - 0.5, y - 0.18, cell)
            for sign in (-1, 1):
                x1, x2 = sorted((sign * column[0], sign * column[1]))
                drawing.metal_cuts("Metal1", x1, y - 0.5, x2, y - 0.2, cell)
                _bank_stack(drawing, cell, "Metal2", "Metal3", x1, y - 0.6, x2, y - 0.1)

        # Join drains on a Metal2 spine
        for y in (down_y, up_y):
            _bank_stack_pair(drawing, cell, "Metal1", "Metal2", left - 0.15, y, left + 0.25, y + 0.5)
        mirrored_boxes(drawing, cell, "Metal2", left - 0.15, down_y, left + 0.25, base + 5.4)

        # Sources to the ties and to vdd
        mirrored_boxes(drawing, cell, "Metal1", left + 2.45, down_y, -7.8, down_y + 0.5)
        mirrored_boxes(drawing, cell, "Metal1", left + 2.45, up_y, -8.85, up_y + 0.5)
        _bank_stack_pair(drawing, cell, "Metal1", "Metal3", -9.2, up_y, -8.85, up_y + 0.5)
        mirrored_boxes(drawing, cell, "Metal1", -9.4, tap_y + 0.2, -8.85, tap_y + 0.8)
        _bank_stack_pair(drawing, cell, "Metal1", "Metal3", -9.2, tap_y + 0.2, -8.85, tap_y + 0.8)

    # Switch-node buses
    for bit, base in BANK_PIN_BOTTOM.items():
        slots = [slot * BANK_PITCH for slot, owner in BANK_SLOTS.items() if owner == bit]
        low = (base, base + BANK_BAND)
        high = (base + BANK_BAND + BANK_BAND_GAP, base + 2 * BANK_BAND + BANK_BAND_GAP)
        reach = max(slots) + 0.405 + BANK_STRAP

        # Run sKp low from the left edge and sKn high from the right edge
        for sign, (y1, y2) in ((-1, low), (1, high)):
            x1, x2 = sorted((sign * BANK_EDGE, -sign * reach))
            _bank_stack(drawing, cell, "Metal4", "Metal5", x1, y1, x2, y2)
            for x in slots:
                side = -sign if round(x / BANK_PITCH) in BANK_TURNED else sign
                strap = sorted((x + side * 0.175, x + side * (0.405 + BANK_STRAP)))
                _bank_stack(drawing, cell, BANK_STRAP_METAL, "Metal4", strap[0], y1, strap[1], y2)
            spine = sorted((sign * 11.8, sign * 11.4))
            _bank_stack(drawing, cell, "Metal2", "Metal4", spine[0], y1 + 0.5, spine[1], y2 - 0.5)

        pins[f"s{bit}p"] = [("Metal5", drawing.box("Metal5", -BANK_EDGE, low[0], -10.0, high[1], cell))]
        pins[f"s{bit}n"] = [("Metal5", drawing.box("Metal5", 10.0, low[0], BANK_EDGE, high[1], cell))]

    # Control columns, top crossings and edge pins
    for net, (x1, x2) in BANK_COLUMNS.items():
        line = BANK_TOP_LINES[net]
        start = BANK_ROWS[int(net[1])] + 0.05 if net != "vdd" else BANK_PIN_BOTTOM[2] + 2.3
        mirrored_boxes(drawing, cell, "Metal3", x1, start, x2, line + 0.4)
        drawing.box("Metal3", x1, line, -x1, line + 0.4, cell)
        mirrored_boxes(drawing, cell, "Metal2", -BANK_EDGE, line, x2, line + 0.4)
        _bank_stack_pair(drawing, cell, "Metal2", "Metal3", x1, line, x2, line + 0.4)
        _bank_stack_pair(drawing, cell, "Metal2", "Metal3", -BANK_EDGE, line, -11.4, line + 0.4)
        pins[net] = [("Metal3", db.DBox(-BANK_EDGE, line, -11.4, line + 0.4)),
                     ("Metal3", db.DBox(11.4, line, BANK_EDGE, line + 0.4))]

    return pins


# Varactors

def draw_varactors(drawing, cell):
    finger = {"w": "14u", "l": "0.35u", "ng": 1}
    finger_pitch = 0.73
    finger_width = 1.03
    group_fingers = 4
    groups = 3
    group_width = snap((group_fingers - 1) * finger_pitch + finger_width)
    well_tie = {"w": "1u", "l": "14u"}
    tie_width = 1.0
    tie_gap = 0.45
    group_pitch = snap(tie_gap + group_width + tie_gap + tie_width)
    active_bottom = 1.05
    active_top = active_bottom + 14.0
    strap_height = 0.8
    bar_bottom = active_bottom + 2.0
    bar_top = active_bottom + 12.0
    top_edge = 51.4

    # Lay out finger groups from the axis outwards
    group_spans = []
    tie_lefts = []
    for k in range(groups):
        right = snap(-tie_width / 2 - tie_gap - k * group_pitch)
        left = snap(right - group_width)
        group_spans.append((left, right))
        tie_lefts.append(snap(left - tie_gap - tie_width))
    outer_tie = tie_lefts[-1]
    well_left = snap(outer_tie - 0.31)
    resistor_left = snap(well_left - 2.23)
    resistor_bottom = 0.65
    substrate_tie = (snap(resistor_left + 2.0), 24.0, snap(resistor_left + 3.0), 28.0)

    # Place fingers
    # Neighbouring fingers overlap by one source/drain column, so each pair shares its contacts.
    # Magic still extracts one device per gate. The right side is placed flipped, because
    # drawing.mirror copies only the cell's own shapes.
    for left, right in group_spans:
        for i in range(group_fingers):
            x = snap(left + i * finger_pitch)
            drawing.device("pmos", finger, x, active_bottom, cell=cell)
            drawing.device("pmos", finger, -x, active_bottom, flip=True, cell=cell)

    # Place well ties
    drawing.device("ntap1", well_tie, -tie_width / 2, active_bottom, cell=cell)
    for x in tie_lefts:
        drawing.device("ntap1", well_tie, x, active_bottom, cell=cell)
        drawing.device("ntap1", well_tie, -x - tie_width, active_bottom, cell=cell)

    # Place bias resistors
    resistor = {"w": "1u", "l": "50u", "b": 0}
    drawing.device("rppd", resistor, resistor_left, resistor_bottom, cell=cell)
    drawing.device("rppd", resistor, -resistor_left, resistor_bottom, flip=True, cell=cell)
    contact_low = (resistor_left + 0.02, resistor_bottom - 0.43, resistor_left + 0.98, resistor_bottom - 0.13)
    contact_high = (resistor_left + 0.02, resistor_bottom + 50.13, resistor_left + 0.98, resistor_bottom + 50.43)

    # Place substrate ties
    # The rppd bulk is vss, and LVS wants a labelled vss shape, so a ptap stands beside each resistor.
    tie = drawing.device("ptap1", {"w": "1u", "l": "4u"}, substrate_tie[0], substrate_tie[1], cell=cell)
    drawing.device("ptap1", {"w": "1u", "l": "4u"}, -substrate_tie[2], substrate_tie[1], cell=cell)
    tie_metal = drawing.shapes_of(tie, "Metal1")[0]

    # Strap gates at both finger ends
    for left, right in group_spans:
        drawing.contacts("GatPoly", left, active_bottom - 1.05, right, active_bottom - 0.25, cell)
        drawing.box("GatPoly", left, active_bottom - 0.3, right, active_bottom - 0.1, cell)
        drawing.contacts("GatPoly", left, active_top + 0.25, right, active_top + 1.05, cell)
        drawing.box("GatPoly", left, active_top + 0.1, right, active_top + 0.3, cell)

    # Stack straps up to the gate plate
    strap_right = group_spans[0][1]
    low_strap = (contact_low[0], active_bottom - 0.25 - strap_height, strap_right, active_bottom - 0.25)
    high_strap = (contact_low[0], active_top + 0.25, strap_right, active_top + 0.25 + strap_height)
    drawing.vias("Metal1", "Metal5", *low_strap, cell=cell)
    drawing.vias("Metal1", "Metal5", *high_strap, cell=cell)
    plate = (snap(resistor_left - 0.2), low_strap[1], strap_right, high_strap[3])
    drawing.box("Metal5", *plate, cell=cell)

    # Lift sources and drains to the vtune bar
    for left, right in group_spans:
        for j in range(group_fingers + 1):
            x = snap(left + 0.15 + j * finger_pitch)
            drawing.vias("Metal1", "Metal2", x - 0.15, active_bottom, x + 0.15, active_top, cell)
            drawing.vias("Metal2", "Metal3", x - 0.15, bar_bottom, x + 0.15, bar_top, cell)

    # Lift well ties to the vtune bar
    for x in tie_lefts:
        drawing.vias("Metal1", "Metal3", x + 0.08, bar_bottom, x + 0.92, bar_top, cell)

    # Take vref up to Metal3
    drawing.vias("Metal1", "Metal3", *contact_high, cell=cell)
    vref_pin = (resistor_left, contact_high[1], resistor_left + 1.0, top_edge)
    drawing.box("Metal3", *vref_pin, cell=cell)

    # Copy the left half onto the right
    drawing.mirror(cell)

    # Draw the well and vtune on the axis
    drawing.box("NWell", well_left, active_bottom - 0.31, -well_left, active_top + 0.31, cell)
    drawing.vias("Metal1", "Metal3", -0.42, bar_bottom, 0.42, bar_top, cell)
    drawing.box("Metal3", outer_tie, bar_bottom, -outer_tie, bar_top, cell)
    drawing.box("Metal3", -0.5, bar_bottom, 0.5, top_edge, cell)

    # Join the vref ends under the vtune trunk
    drawing.box("Metal2", contact_high[0], contact_high[1] - 0.1, -contact_high[0], contact_high[3] + 0.1, cell)

    # Collect pins
    gvp_pin = db.DBox(plate[0], plate[1], plate[0] + 3.0, plate[3])
    vref_pin = db.DBox(*vref_pin)
    return {
        "gvp": [("Metal5", gvp_pin)],
        "gvn": [("Metal5", mirrored(gvp_pin))],
        "vtune": [("Metal3", db.DBox(-0.5, top_edge - 1.0, 0.5, top_edge))],
        "vref": [("Metal3", vref_pin), ("Metal3", mirrored(vref_pin))],
        "vss": [("Metal1", tie_metal), ("Metal1", mirrored(tie_metal))],
    }


# Capacitor sides in um, as in the schematic
FIXED_SIDE = 42.3
COUPLING_SIDE = 40.0
BANK_SIDES = {2: 22.91, 1: 16.2, 0: 11.46}

# Floorplan spacing in um
PLATE = 0.6
GAP = 3.0

# Span of the tankp spine, which crosses every capacitor column left of the axis
SPINE = (-26.0, -20.0)
RING = 1.0
RING_GAP = 2.0


def place(drawing, cell, dy):
    """Place a part on the axis, raised by dy; return its box in the top cell."""
    dy = snap(dy)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, dy)))
    return cell.dbbox().moved(0, dy)


def raised(pins, dy):
    return {net: [(layer, box.moved(0, snap(dy))) for layer, box in boxes] for net, boxes in pins.items()}


def left_pin(pins, net):
    """The leftmost pin box of a net."""
    return min((box for _, box in pins[net]), key=lambda box: box.left)


def capacitor(drawing, side, inner, bottom, left):
    """Place a cmim by the inner edge and the bottom of its Metal5 plate; return the plate."""
    outer = side + 2 * PLATE
    x1 = snap(inner - outer) if left else snap(inner)
    drawing.device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x1 + PLATE, snap(bottom) + PLATE)
    return db.DBox(x1, snap(bottom), x1 + outer, snap(bottom) + outer)


def bridge(drawing, plate, pin_box):
    """Join a capacitor's bottom plate to a part's Metal5 pin straight across, at the pin's height."""
    if plate.center().x < pin_box.center().x:
        x1, x2 = plate.right - 1.0, pin_box.right
    else:
        x1, x2 = pin_box.left, plate.left + 1.0
    drawing.box("Metal5", x1, pin_box.bottom, x2, pin_box.top)


def draw_core(drawing):
    layout = drawing.layout

    # Draw the parts
    pair = layout.create_cell("core_pair")
    bank = layout.create_cell("core_bank")
    varactor = layout.create_cell("core_varactor")
    pair_pins = draw_pair_and_tail(drawing, pair)
    bank_pins = draw_bank_switches(drawing, bank)
    varactor_pins = draw_varactors(drawing, varactor)

    # Stack the pair, the bank and the varactors on the axis
    # The bank is raised so that its capacitors, centred on their pins, clear the fixed capacitor.
    pair_dy = -pair.dbbox().bottom
    pair_box = place(drawing, pair, pair_dy)
    pair_pins = raised(pair_pins, pair_dy)
    lowest_bank_cap = min(left_pin(bank_pins, f"s{bit}p").center().y - (side / 2 + PLATE)
                          for bit, side in BANK_SIDES.items())
    bank_dy = pair_box.top + GAP - min(bank.dbbox().bottom, lowest_bank_cap)
    bank_box = place(drawing, bank, bank_dy)
    bank_pins = raised(bank_pins, bank_dy)
    varactor_dy = bank_box.top + GAP - varactor.dbbox().bottom
    varactor_box = place(drawing, varactor, varactor_dy)
    varactor_pins = raised(varactor_pins, varactor_dy)

    # Place the capacitors as mirrored pairs, tankp on the left
    plates = {}
    fixed_bottom = pair_box.top - FIXED_SIDE - 2 * PLATE
    for left in (True, False):
        sign = -1 if left else 1
        suffix = "p" if left else "n"
        plates[("fixed", left)] = capacitor(drawing, FIXED_SIDE, sign * (pair_box.right + GAP), fixed_bottom, left)

        for bit, side in BANK_SIDES.items():
            box = left_pin(bank_pins, f"s{bit}p")
            box = box if left else mirrored(box)
            inner = sign * (bank_box.right + GAP)
            plate = capacitor(drawing, side, inner, box.center().y - side / 2 - PLATE, left)
            bridge(drawing, plate, box)
            plates[(f"c{bit}", left)] = plate

        box = left_pin(varactor_pins, "gvp")
        box = box if left else mirrored(box)
        plate = capacitor(drawing, COUPLING_SIDE, sign * (varactor_box.right + GAP), varactor_box.bottom, left)
        bridge(drawing, plate, box)
        plates[("coupling", left)] = plate

    # Join each side's top plates and the pair's pad on a TopMetal1 spine
    spine_bottom = plates[("fixed", True)].bottom + PLATE + 1.0
    spine_top = plates[("coupling", True)].top - PLATE - 1.0
    for net, left in (("tankp", True), ("tankn", False)):
        spine = db.DBox(SPINE[0], spine_bottom, SPINE[1], spine_top)
        pad = pair_pins[net][0][1]
        link = db.DBox(SPINE[0], pad.bottom, pad.right, pad.top)
        if not left:
            spine, link = mirrored(spine), mirrored(db.DBox(SPINE[0], pad.bottom, -pad.left, pad.top))
        drawing.box("TopMetal1", spine.left, spine.bottom, spine.right, spine.top)
        drawing.box("TopMetal1", link.left, link.bottom, link.right, link.top)
        drawing.label(net, "TopMetal1", spine.left, spine.top - 6.0, spine.right, spine.top)

    # Ring the core with substrate ties
    inner = db.DBox()
    for cell_box in (pair_box, bank_box, varactor_box, *plates.values()):
        inner += cell_box
    outline = inner.enlarged(RING_GAP + RING, RING_GAP + RING)
    outline = db.DBox(snap(outline.left), snap(outline.bottom), snap(outline.right), snap(outline.top))
    ring = draw_ring(drawing, outline, RING)
    drawing.label("vss", "Metal1", *box_corners(ring[0]))

    # Tie the pair's ring down to the core's ring
    for x in (-6.0, 5.0):
        drawing.box("Metal1", x, outline.bottom, x + 1.0, pair_box.bottom + 0.8)

    # Tie the fixed capacitors' bottom plates to each other and to the ring
    fixed_left, fixed_right = plates[("fixed", True)], plates[("fixed", False)]
    drawing.box("Metal5", fixed_left.right - 1.0, fixed_left.bottom, fixed_right.left + 1.0, fixed_left.bottom + 6.0)
    for plate, edge in ((fixed_left, outline.left), (fixed_right, outline.right - RING)):
        drawing.box("Metal5", min(plate.left, edge) + 0.5, plate.bottom, max(plate.right, edge + RING) - 0.5,
                    plate.bottom + 6.0)
        drawing.vias("Metal1", "Metal5", edge, plate.bottom, edge + RING, plate.bottom + 6.0)

    # Tie the bank's substrate strips to the ring above the bank, through the joins at their tops
    joins = sorted((box for _, box in bank_pins["vss"] if box.width() < 1.0 and box.height() < 2.0),
                   key=lambda box: box.left)
    strip_top = bank_box.top - 3.9
    level = (bank_box.top + 0.6, bank_box.top + 2.0)
    for left, join in zip((True, False), joins):
        x1, x2 = join.left, join.right
        drawing.vias("Metal1", "Metal4", x1, strip_top, x2, strip_top + 0.94)
        drawing.box("Metal4", x1, strip_top, x2, level[1])
        edge = outline.left if left else outline.right - RING
        drawing.box("Metal4", min(edge, x1), level[0], max(edge + RING, x2), level[1])
        drawing.vias("Metal1", "Metal4", edge, level[0], edge + RING, level[1])

    # Take the bank's controls out to the core's edges on Metal3
    for net in ("b0", "b1", "b2", "vdd"):
        box = left_pin(bank_pins, net)
        for left in (True, False):
            run = db.DBox(outline.left, box.bottom, box.right, box.top)
            run = run if left else mirrored(run)
            drawing.box("Metal3", run.left, run.bottom, run.right, run.top)
        drawing.label(net, "Metal3", outline.left, box.bottom, outline.left + 1.0, box.top)

    # Take the tail gate out through the bottom of the ring
    box = pair_pins["tailg"][0][1]
    drawing.box("Metal2", box.left, outline.bottom, box.right, box.top)
    drawing.label("tailg", "Metal2", box.left, outline.bottom, box.right, outline.bottom + 1.0)

    # Take vtune and vref out through the top of the ring
    for net in ("vtune", "vref"):
        for _, box in varactor_pins[net]:
            drawing.box("Metal3", box.left, box.bottom, box.right, outline.top)
        box = left_pin(varactor_pins, net)
        drawing.label(net, "Metal3", box.left, outline.top - 1.0, box.right, outline.top)

    return outline


if __name__ == "__main__":
    draw_main("hutloc_core", "Draw the Hutloc core", lambda drawing, arguments: draw_core(drawing))
