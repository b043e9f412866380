#!/usr/bin/env python3
# Hutloc bias layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUTS, draw_main, draw_ring, snap  # noqa: E402

# Metal2 tracks above the row, under the capacitor, from the row upwards
# filter is nearest the row, so that the drop to the capacitor's top plate crosses no other track.
TRACK_NETS = ["filter", "iref", "tailg", "bufbias", "vdd", "vss", "kick"]
# The 1.0 um pitch keeps the coupling between tracks, which the assembly's wiring goal counts, low.
TRACK_BASE = 5.0
TRACK_PITCH = 1.0
TRACK_HALF = 0.2

# Metal2 gate tracks below the row
GATE_TRACKS = {"en": -1.2, "enb": -2.2}

# Row of devices, with every active area from y = 0 up
SWITCH_GAP = 0.6
GROUP_GAP = 1.0
WELL_MARGIN = 0.4
WELL_TIE_HEIGHT = 2.0

# Mirror diode with a dummy finger on each side, the fingers upright like the core's tail
DIODE = {"w": "9.6u", "l": "1u", "ng": 4}
DIODE_PITCH = 1.38
DIODE_HEIGHT = 2.4

# Filter parts
FILTER_RESISTOR = {"w": "2u", "l": "10u", "b": 0}
CAP_WIDTH = 73.0
CAP_HEIGHT = 53.7
PLATE = 0.6
PLATE_BOTTOM = 4.6
FILTER_STACK = 1.7

# Kick capacitor, a square in the band under the filter capacitor beside the kick inverter, with
# a piece of the filter capacitor filling the rest of the band
KICK_SIDE = 17.1
CAP_GAP = 1.0
BRIDGE = 2.0
TOP_BRIDGES = [45.0]
PLATE_BRIDGES = [25.0, 45.0, 65.0]

# Spacing to the ring
RING = 1.0
RING_GAP = 0.5
RING_GAP_LEFT = 1.2
RING_GAP_BOTTOM = 0.8

# Places where the bottom plate meets the vss track
PLATE_TIES = [5.0, 25.0, 40.0, 55.0, 68.0]


class Row:
    """The device row and the wiring that it collects for each track."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.taps = {net: [] for net in TRACK_NETS + list(GATE_TRACKS)}

    def track_y(self, net):
        if net in GATE_TRACKS:
            return GATE_TRACKS[net]
        return TRACK_BASE + TRACK_NETS.index(net) * TRACK_PITCH

    def via1(self, center_x, center_y):
        half = 0.095
        self.drawing.box("Via1", snap(center_x - half), snap(center_y - half), snap(center_x + half), snap(center_y + half))

    def riser(self, x1, x2, start, net):
        """Run Metal1 from start, inside the metal that it leaves, to a track, and drop a Via1 onto it."""
        y = self.track_y(net)
        center = (x1 + x2) / 2
        low, high = min(start, y - 0.145), max(start, y + 0.145)
        self.drawing.box("Metal1", x1, snap(low), x2, snap(high))
        self.drawing.box("Metal1", snap(min(x1, center - 0.145)), snap(y - 0.145),
                         snap(max(x2, center + 0.145)), snap(y + 0.145))
        self.via1(center, y)
        self.taps[net].append((snap(center - 0.25), snap(center + 0.25)))

    def strip(self, x0, side, height, net):
        """Take one source/drain strip of an upright single-finger device to its track."""
        left = x0 + (0.07 if side == "left" else 0.58)
        start = height - 0.1 if net not in GATE_TRACKS else 0.1
        self.riser(snap(left), snap(left + 0.16), start, net)

    def gate(self, x0, net):
        """Contact an upright finger's gate below its left strip and take it down to a gate track."""
        box = self.drawing.box
        box("GatPoly", x0 + 0.05, -0.62, x0 + 0.47, -0.15)
        box("Cont", x0 + 0.12, -0.52, x0 + 0.28, -0.36)
        self.riser(snap(x0 + 0.07), snap(x0 + 0.31), -0.29, net)

    def switch(self, kind, width, x0, left, right, gate):
        """Place an upright single-finger switch and wire it."""
        self.drawing.device(kind, {"w": f"{width}u", "l": "0.13u", "ng": 1}, x0, 0)
        self.strip(x0, "left", width, left)
        self.strip(x0, "right", width, right)
        self.gate(x0, gate)
        return snap(x0 + 0.81)

    def well_tie(self, x0, net, height=WELL_TIE_HEIGHT):
        """Place an n-well tie and take its metal up to a track."""
        self.drawing.device("ntap1", {"w": "1u", "l": f"{height}u"}, x0, 0)
        self.riser(snap(x0 + 0.35), snap(x0 + 0.65), height - 0.3, net)
        return snap(x0 + 1.0)

    def well(self, x1, x2, height):
        self.drawing.box("NWell", x1, -WELL_MARGIN, x2, height + WELL_MARGIN)


def draw_inverters(row, x):
    """Enable and kick inverters: the n-well tie, both pmos, then both nmos."""
    well_left = x
    tie_right = row.well_tie(snap(x + WELL_MARGIN), "vdd")
    first = snap(tie_right + SWITCH_GAP)
    right = row.switch("pmos", 2, first, "vdd", "enb", "en")
    right = row.switch("pmos", 4, snap(right + SWITCH_GAP), "vdd", "kick", "enb")

    # Merge the two pmos implants across the gap, which is narrower than their space rule
    row.drawing.box("pSD", snap(first - 0.18), -0.3, snap(right + 0.18), 2.3)
    well_right = snap(right + WELL_MARGIN)
    row.well(well_left, well_right, 4.0)
    right = row.switch("nmos", 1, snap(well_right + SWITCH_GAP), "vss", "enb", "en")
    return row.switch("nmos", 2, snap(right + SWITCH_GAP), "vss", "kick", "enb")


def draw_buffer_switch(row, x):
    """Buffer-tail switch: its pull-down, the nmos, then the pmos in a well on iref."""
    right = row.switch("nmos", 1, x, "vss", "bufbias", "enb")
    right = row.switch("nmos", 2, snap(right + SWITCH_GAP), "bufbias", "iref", "en")
    well_left = snap(right + SWITCH_GAP)
    right = row.switch("pmos", 4, snap(well_left + WELL_MARGIN), "iref", "bufbias", "enb")
    right = row.well_tie(snap(right + SWITCH_GAP), "iref")
    well_right = snap(right + WELL_MARGIN)
    row.well(well_left, well_right, 4.0)
    return well_right


def draw_diode(row, x):
    """Mirror diode between two dummy fingers, with every gate contacted above the row."""
    drawing = row.drawing
    drawing.device("nmos", DIODE, x, 0)
    bottom, top = DIODE_HEIGHT + 0.1, DIODE_HEIGHT + 0.5
    cut = (DIODE_HEIGHT + 0.22, DIODE_HEIGHT + 0.38)
    metal = DIODE_HEIGHT - 0.1

    def strip(index):
        return snap(x + 0.07 + index * DIODE_PITCH)

    # Join the two diode gates and tie them to the drain between them
    drawing.box("GatPoly", snap(x + 1.72), bottom, snap(x + 4.1), top)
    drawing.box("Cont", snap(strip(2)), cut[0], snap(strip(2) + 0.16), cut[1])
    drawing.box("Metal1", snap(strip(2) - 0.07), metal, snap(strip(2) + 0.23), top)
    row.riser(snap(strip(2) - 0.07), snap(strip(2) + 0.23), top - 0.1, "iref")

    # Tie each dummy's gate to its own outer strips, on vss
    for index, gate in ((0, x + 0.34), (3, x + 4.48)):
        drawing.box("GatPoly", snap(gate), bottom, snap(gate + 1.0), top)
        drawing.box("Cont", snap(gate + 0.42), cut[0], snap(gate + 0.58), cut[1])
        drawing.box("Metal1", strip(index), metal, snap(strip(index + 1) + 0.16), top)
    row.riser(strip(0), snap(strip(0) + 0.3), top - 0.1, "vss")
    row.riser(snap(strip(4) - 0.14), snap(strip(4) + 0.16), top - 0.1, "vss")
    return snap(x + 4 * DIODE_PITCH + 0.3)


def draw_resistor(row, x):
    """Filter resistor lying along the row, iref at its left head and filter at its right."""
    origin = snap(x + 10.61)
    instance = row.drawing.device("rppd", FILTER_RESISTOR, origin, 0, rotation=90)
    heads = sorted(row.drawing.shapes_of(instance, "Metal1"), key=lambda box: box.left)
    for head, net in zip((heads[0], heads[-1]), ("iref", "filter")):
        row.riser(snap(head.left), snap(head.right), snap(head.top - 0.1), net)
    return snap(origin + 0.61)


def draw_tail_switch(row, x):
    """Tail-gate switch: its pull-down, the nmos, then the pmos lying in a well on filter."""
    drawing = row.drawing
    right = row.switch("nmos", 1, x, "vss", "tailg", "enb")
    right = row.switch("nmos", 4, snap(right + SWITCH_GAP), "tailg", "filter", "en")
    well_left = snap(right + SWITCH_GAP)

    # Lay the 8 um pmos along the row, with its gate contacted at the left end
    end = snap(well_left + 0.9 + 8.0)
    drawing.device("pmos", {"w": "8u", "l": "0.13u", "ng": 1}, end, 0, rotation=90)
    drawing.box("GatPoly", snap(end - 8.59), 0.255, snap(end - 8.1), 0.555)
    drawing.box("Cont", snap(end - 8.52), 0.325, snap(end - 8.36), 0.485)
    row.riser(snap(end - 8.59), snap(end - 8.29), 0.555, "enb")

    # Take the upper strip up to tailg, the lower one over to the well tie on filter
    row.riser(snap(end - 4.15), snap(end - 3.85), 0.65, "tailg")
    drawing.box("Metal1", snap(end - 0.5), 0.07, snap(end + 1.0), 0.3)
    right = row.well_tie(snap(end + SWITCH_GAP), "filter")
    well_right = snap(right + WELL_MARGIN)
    row.well(well_left, well_right, WELL_TIE_HEIGHT)
    return well_right


def draw_capacitors(drawing, left):
    """Place the kick square and the band's filter piece above the row and the main filter
    capacitor over them, join their plates, and return the three Metal5 bottom plates."""

    def capacitor(x, y, width, height):
        instance = drawing.device("cmim", {"w": f"{width}u", "l": f"{height}u"}, snap(x + PLATE), snap(y + PLATE))
        tops = drawing.shapes_of(instance, "TopMetal1")
        if len(tops) != 1:
            raise RuntimeError(f"the cmim PCell drew {len(tops)} top plates")
        plate = db.DBox(x, y, snap(x + width + 2 * PLATE), snap(y + height + 2 * PLATE))
        return plate, tops[0]

    kick, kick_top = capacitor(left, PLATE_BOTTOM, KICK_SIDE, KICK_SIDE)
    piece_width = snap(CAP_WIDTH - KICK_SIDE - 2 * PLATE - CAP_GAP)
    piece, piece_top = capacitor(snap(kick.right + CAP_GAP), PLATE_BOTTOM, piece_width, KICK_SIDE)
    main, main_top = capacitor(left, snap(kick.top + CAP_GAP), CAP_WIDTH, CAP_HEIGHT)

    # Bridge the top plates in short pieces
    # Each um of TopMetal1 over another net's bottom plate adds to the block's wiring.
    middle = (kick_top.bottom + kick_top.top) / 2
    drawing.box("TopMetal1", snap(kick_top.right - BRIDGE), snap(middle - BRIDGE / 2),
                snap(piece_top.left + BRIDGE), snap(middle + BRIDGE / 2))
    for x in TOP_BRIDGES:
        drawing.box("TopMetal1", x, snap(piece_top.top - BRIDGE), snap(x + BRIDGE), snap(main_top.bottom + BRIDGE))

    # Tie the main bottom plate to the band's, which the vss track reaches
    for x in PLATE_BRIDGES:
        drawing.box("Metal5", x, snap(piece.top - BRIDGE), snap(x + BRIDGE), snap(main.bottom + BRIDGE))
    return piece, kick, main


def draw_kick_drop(row, plate):
    """Take the kick track up to the square's bottom plate."""
    y = row.track_y("kick")
    x1 = snap(plate.center().x - 1.0)
    row.drawing.vias("Metal2", "Metal5", x1, snap(y - TRACK_HALF), snap(x1 + 2.0), snap(y + TRACK_HALF))
    row.taps["kick"].append((x1, snap(x1 + 2.0)))


def draw_filter_drop(row, x, plate):
    """Bring the top plate down beside the row and onto the filter track."""
    drawing = row.drawing
    x1, y1 = snap(x), 1.0
    x2, y2 = snap(x + FILTER_STACK), snap(1.0 + FILTER_STACK)
    drawing.vias("Metal2", "TopMetal1", x1, y1, x2, y2)
    drawing.box("TopMetal1", x1, y1, x2, snap(plate.bottom + PLATE + 1.0))
    drawing.box("Metal2", x1, y2, x2, snap(row.track_y("filter") + TRACK_HALF))
    row.taps["filter"].append((x1, x2))
    return x2


def draw_tracks(row, outline, ports):
    """Lay every track over its taps, out to the block's edge where it is a port."""
    drawing = row.drawing
    for net, taps in row.taps.items():
        left = min(x1 for x1, _ in taps)
        right = max(x2 for _, x2 in taps)
        side = ports.get(net)
        if side in ("left", "both"):
            left = outline.left
        if side in ("right", "both"):
            right = outline.right
        y = row.track_y(net)
        drawing.box("Metal2", left, snap(y - TRACK_HALF), right, snap(y + TRACK_HALF))
        if side in ("left", "both"):
            drawing.label(net, "Metal2", outline.left, snap(y - TRACK_HALF), snap(outline.left + RING), snap(y + TRACK_HALF))
        elif side == "right":
            drawing.label(net, "Metal2", snap(outline.right - RING), snap(y - TRACK_HALF), outline.right, snap(y + TRACK_HALF))


def tie_vss(row, outline, plate):
    """Join the vss track to the ring at both ends and to the capacitor's bottom plate above it."""
    drawing = row.drawing
    y = row.track_y("vss")
    cut, size, space, _, _ = CUTS["Metal1"]
    for x1 in (outline.left, snap(outline.right - RING)):
        drawing.cut_array(cut, size, space, x1 + 0.1, y - 0.15, x1 + RING - 0.1, y + 0.15)
    for x in PLATE_TIES:
        if plate.left + 1.0 <= x and x + 2.0 <= plate.right - 1.0:
            drawing.vias("Metal2", "Metal5", x, snap(y - TRACK_HALF), x + 2.0, snap(y + TRACK_HALF))


def draw_bias(drawing):
    row = Row(drawing)

    # Place the row from the left
    x = draw_inverters(row, 0.0)
    x = draw_buffer_switch(row, snap(x + GROUP_GAP))
    x = draw_diode(row, snap(x + GROUP_GAP))
    x = draw_resistor(row, snap(x + 1.5))
    x = draw_tail_switch(row, snap(x + GROUP_GAP))

    # Place the capacitors over the tracks, drop the top plate beside the row and take the kick
    # track up to the square
    plate, kick, main = draw_capacitors(drawing, snap(-RING_GAP_LEFT + RING_GAP))
    draw_filter_drop(row, snap(x + 1.2), plate)
    draw_kick_drop(row, kick)

    # Ring the block
    left = snap(-RING_GAP_LEFT - RING)
    bottom = snap(min(GATE_TRACKS.values()) - TRACK_HALF - RING_GAP_BOTTOM - RING)
    right = snap(plate.right + RING_GAP + RING)
    top = snap(main.top + RING_GAP + RING)
    outline = db.DBox(left, bottom, right, top)
    draw_ring(drawing, outline, RING)

    # Lay the tracks and label the ports
    ports = {"iref": "left", "en": "left", "vdd": "left", "vss": "both", "tailg": "right", "bufbias": "right"}
    draw_tracks(row, outline, ports)
    tie_vss(row, outline, plate)
    return outline


if __name__ == "__main__":
    draw_main("hutloc_bias", "Draw the Hutloc bias block", lambda drawing, arguments: draw_bias(drawing))
