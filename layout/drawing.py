#!/usr/bin/env python3
# Hutloc layout: the drawing helpers and rule margins that every block's script shares

import argparse
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Datatypes of a port's pin shape and its label
PIN, LABEL = 2, 25

# Cut between each metal and the next: size, space in arrays, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

# Contact size and space in arrays
CONTACT = ("Cont", 0.16, 0.2)

# Smallest landing on each metal, so that a lone via meets the metal's minimum area
MIN_SIDE = {"Metal1": 0.31, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39,
            "TopMetal1": 1.64, "TopMetal2": 2.0}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def mirrored(box):
    """A box's mirror image about the axis."""
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def mirrored_boxes(drawing, cell, layer, x1, y1, x2, y2):
    """Draw a box and its mirror image about the axis."""
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    for shape in (box, mirrored(box)):
        drawing.box(layer, shape.left, shape.bottom, shape.right, shape.top, cell)


def load_kit():
    """Import the kit's PCell library outside the KLayout application."""
    sys.modules.setdefault("pya", db)
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", root)
    python = os.path.join(root, "python")
    for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if path not in sys.path:
            sys.path.insert(0, path)

    # Load it with a temporary folder of its own
    # The library writes each preprocessed module under a fixed name in the temporary folder and
    # removes it, so two scripts that load it at once (the fault builds of CI) remove each other's.
    private = tempfile.mkdtemp(prefix="hutloc-pcells-")
    atexit.register(shutil.rmtree, private, ignore_errors=True)
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared


class Drawing:
    """A layout with the kit's PCells and a few drawing helpers, in um."""

    def __init__(self, top_name):
        load_kit()
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(number[0], PIN) for name, number in LAYERS.items()}
        self.text_index = {name: self.layout.layer(number[0], LABEL) for name, number in LAYERS.items()}

    # Shapes
    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.index[layer]).insert(shape)
        return shape

    def device(self, name, params, x, y, rotation=0, flip=False, cell=None):
        """Place one kit PCell with its origin at (x, y), turned by rotation degrees and, with flip,
        mirrored left to right after that; return its instance."""
        cell = cell or self.top
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = db.DCplxTrans(1.0, rotation, False, 0, 0)
        if flip:
            trans = db.DCplxTrans(1.0, 180, True, 0, 0) * trans
        trans = db.DCplxTrans(x, y) * trans
        return cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def shapes_of(self, instance, layer):
        """Merged shapes of one layer of a placed instance, in the parent's um."""
        region = db.Region(instance.cell.begin_shapes_rec(self.index[layer]))
        region.transform(instance.cplx_trans)
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def cut_array(self, cut, size, space, x1, y1, x2, y2, cell=None):
        """Fill a box with the largest centred array of square cuts."""
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x1 + x2 - width) / 2)
        bottom = snap((y1 + y2 - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size, cell)

    def mirrored_cuts(self, cut, x1, y1, x2, y2, cell=None, mirror=True):
        """Fill a box with cuts of one kind (Cont or a via layer), and its mirror image about the axis."""
        if cut == CONTACT[0]:
            size, space = CONTACT[1:]
        else:
            _, size, space, _, _ = next(entry for entry in CUTS.values() if entry[0] == cut)
        boxes = [(x1, y1, x2, y2)]
        if mirror:
            boxes.append((-x2, y1, -x1, y2))
        for box in boxes:
            self.cut_array(cut, size, space, *[snap(value) for value in box], cell)

    def metal_cuts(self, metal, x1, y1, x2, y2, cell=None):
        """Fill a box, less the enclosures, with the cuts from a metal to the next one up."""
        cut, size, space, below, above = CUTS[metal]
        inset = max(below, above)
        self.cut_array(cut, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset, cell)

    def vias(self, bottom, top, x1, y1, x2, y2, cell=None):
        """Stack vias from one metal to another over a box, with each metal drawn over the box."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            metal = METALS[level]
            side = MIN_SIDE[metal]
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            w, h = max(x2 - x1, side), max(y2 - y1, side)
            self.box(metal, snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2), cell)
            if level < last:
                self.metal_cuts(metal, x1, y1, x2, y2, cell)

    def contacts(self, base, x1, y1, x2, y2, cell=None):
        """Contacts from Activ or GatPoly up to Metal1 over a box, with both layers drawn."""
        self.box(base, x1, y1, x2, y2, cell)
        self.box("Metal1", x1, y1, x2, y2, cell)
        self.cut_array(*CONTACT, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, cell)

    def label(self, net, layer, x1, y1, x2, y2):
        """Label a port on metal in the top cell, with its pin shape."""
        shape = db.DBox(x1, y1, x2, y2)
        self.top.shapes(self.pin_index[layer]).insert(shape)
        self.top.shapes(self.text_index[layer]).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))

    def mirror(self, cell):
        """Add the mirror image about the axis of every shape of a cell, leaving its instances alone."""
        flip = db.Trans(db.Trans.M90)
        for index in self.index.values():
            shapes = cell.shapes(index)
            for shape in list(shapes.each()):
                shapes.insert(shape.polygon.transformed(flip))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def read_ports(layout, cell):
    """{port: [(metal, pin box in database units)]} from the pin shapes and labels drawn in a cell itself."""
    ports = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        pins = layout.find_layer(number, PIN)
        boxes = [shape.bbox() for shape in cell.shapes(pins).each()] if pins is not None else []
        labels = layout.find_layer(number, LABEL)
        for text in cell.shapes(labels).each() if labels is not None else ():
            point = db.Point(text.text.x, text.text.y)
            box = next((box for box in boxes if box.contains(point)), None)
            if box is None:
                raise RuntimeError(f"{cell.name}: the label {text.text_string} on {metal} has no pin shape")
            ports.setdefault(text.text_string, []).append((metal, box))
    return ports


def draw_ring(drawing, box, ring=1.0):
    """Draw a ptap ring on vss, ring um wide, just inside a box; return its Metal1 boxes."""
    width, height = box.width(), box.height()
    tie = {"w": f"{snap(width)}u", "l": f"{ring}u"}
    drawing.device("ptap1", tie, box.left, box.bottom)
    drawing.device("ptap1", tie, box.left, box.top - ring)
    side = {"w": f"{ring}u", "l": f"{snap(height - 2 * ring - 0.8)}u"}
    drawing.device("ptap1", side, box.left, box.bottom + ring + 0.4)
    drawing.device("ptap1", side, box.right - ring, box.bottom + ring + 0.4)
    return [
        drawing.box("Metal1", box.left, box.bottom, box.right, box.bottom + ring),
        drawing.box("Metal1", box.left, box.top - ring, box.right, box.top),
        drawing.box("Metal1", box.left, box.bottom, box.left + ring, box.top),
        drawing.box("Metal1", box.right - ring, box.bottom, box.right, box.top),
    ]


def box_corners(box):
    return box.left, box.bottom, box.right, box.top


# Rule margins
# LU.b: the largest distance from an N+ area outside a well to a substrate tie
LATCHUP_DISTANCE = 20.0

# Space beside a wide line: metal, width above which a line is wide, space, run above which it holds
WIDE_LINE_RULES = [
    ("Metal1", 0.3, 0.22, 1.0), ("Metal1", 10.0, 0.6, 10.0),
    ("Metal2", 0.39, 0.24, 1.0), ("Metal2", 10.0, 0.6, 10.0),
    ("Metal3", 0.39, 0.24, 1.0), ("Metal3", 10.0, 0.6, 10.0),
    ("Metal4", 0.39, 0.24, 1.0), ("Metal4", 10.0, 0.6, 10.0),
    ("Metal5", 0.39, 0.24, 1.0), ("Metal5", 10.0, 0.6, 10.0),
    ("TopMetal2", 5.0, 5.0, 50.0),
]


def flat_region(drawing, layer):
    region = db.Region(drawing.top.begin_shapes_rec(drawing.index[layer]))
    return region.merged()


def latchup_distance(drawing, step=0.25):
    """Largest distance in um from a point of N+ outside every well to the nearest substrate tie."""
    activ = flat_region(drawing, "Activ")
    psd = flat_region(drawing, "pSD")
    nwell = flat_region(drawing, "NWell")
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuntimeError("the block has N+ outside a well but no substrate tie")
    dbu = drawing.layout.dbu
    tie_boxes = [piece.bbox() for polygon in ties.each() for piece in polygon.decompose_trapezoids()]
    worst = 0.0
    grid = int(round(step / dbu))
    for polygon in n_plus.each():
        box = polygon.bbox()
        xs = list(range(box.left, box.right, grid)) + [box.right]
        ys = list(range(box.bottom, box.top, grid)) + [box.top]
        for x in xs:
            for y in ys:
                if not polygon.inside(db.Point(x, y)):
                    continue
                nearest = min(box_distance(tie, x, y) for tie in tie_boxes)
                worst = max(worst, nearest * dbu)
    return worst


def box_distance(box, x, y):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def wide_line_spaces(drawing, reach=5.0):
    """Smallest space beside a wide line on each rule's metal: (metal, width, rule, space) rows."""
    dbu = drawing.layout.dbu
    rows = []
    for metal, width, rule, run in WIDE_LINE_RULES:
        region = flat_region(drawing, metal)
        half = int(round(width / dbu / 2))
        wide = region.sized(-half).sized(half) & region
        if wide.is_empty():
            rows.append((metal, width, rule, None))
            continue
        search = int(round(max(reach, 2 * rule) / dbu))
        pairs = region.space_check(search, metrics=db.Metrics.Projection, min_projection=int(round(run / dbu)))
        wide_edges = wide.edges()
        smallest = None
        for pair in pairs.each():
            if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
                space = pair.distance() * dbu
                smallest = space if smallest is None else min(smallest, space)
        rows.append((metal, width, rule, smallest))
    return rows


def print_margins(drawing):
    """Print the LU.b and wide-line margins of a drawn block; the sign-off DRC stays the check."""
    distance = latchup_distance(drawing)
    print(f"LU.b: farthest N+ outside a well is {distance:.2f} um from a substrate tie, "
          f"rule {LATCHUP_DISTANCE:.0f} um, margin {LATCHUP_DISTANCE - distance:.2f} um")
    for metal, width, rule, space in wide_line_spaces(drawing):
        if space is None:
            print(f"{metal}: no line wider than {width} um with a neighbour within reach")
        else:
            print(f"{metal}: smallest space beside a line wider than {width} um is {space:.3f} um, "
                  f"rule {rule} um, margin {space - rule:.3f} um")


def draw_main(name, description, draw, options=None):
    """Draw a block from the command line: draw(drawing, arguments) returns its outline."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    if options:
        options(parser)
    arguments = parser.parse_args()
    print(f"drawing {name} into {arguments.out}")
    drawing = Drawing(name)
    outline = draw(drawing, arguments)
    drawing.write(arguments.out)
    print(f"block: {outline.width():.2f} um by {outline.height():.2f} um, "
          f"from ({outline.left:.2f}, {outline.bottom:.2f}) to ({outline.right:.2f}, {outline.top:.2f})")
    print_margins(drawing)
