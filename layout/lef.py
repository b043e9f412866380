#!/usr/bin/env python3
# Hutloc LEF abstract of a drawn block

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402

METALS = {name: drawing.LAYERS[name][0] for name in drawing.METALS}
DRAWING = 0

# Port kinds that hold in every Hutloc block
USES = {"vdd": "POWER", "vss": "GROUND"}
DIRECTIONS = {
    "vdd": "INOUT", "vss": "INOUT", "en": "INPUT", "b0": "INPUT", "b1": "INPUT", "b2": "INPUT",
    "iref": "INPUT", "vtune": "INPUT", "vref": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT",
    "tankp": "INOUT", "tankn": "INOUT",
}
ANALOG = {"iref", "vtune", "vref", "outp", "outn", "tankp", "tankn"}


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rectangle(box):
    return f"RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;"


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def pieces(area):
    """Rectangles that tile a region, for RECT statements."""
    return [polygon.bbox() for polygon in area.decompose_trapezoids_to_region().each()]


def abstract(path, name, source):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError(f"{path} holds no cell {name}")
    dbu = layout.dbu
    box = cell.bbox()
    pins = drawing.read_ports(layout, cell)

    lines = [
        f"# {name}, written by layout/lef.py from {source}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(-box.left * dbu)} {number(-box.bottom * dbu)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(box.width() * dbu)} BY {number(box.height() * dbu)} ;",
    ]

    # One PIN per port, with every labelled shape
    for port in sorted(pins):
        lines.append(f"  PIN {port}")
        if port in DIRECTIONS:
            lines.append(f"    DIRECTION {DIRECTIONS[port]} ;")
        if port in USES or port in ANALOG:
            lines.append(f"    USE {USES.get(port, 'ANALOG')} ;")
        lines.append("    PORT")
        for metal, pin in sorted(pins[port], key=lambda entry: list(METALS).index(entry[0])):
            lines.append(f"      LAYER {metal} ;")
            lines.append(f"        {rectangle(pin.to_dtype(dbu))}")
        lines += ["    END", f"  END {port}"]

    # Obstruct every other piece of metal
    lines.append("  OBS")
    for metal, layer in METALS.items():
        pinned = db.Region([pin for boxes in pins.values() for found, pin in boxes if found == metal])
        rest = region(layout, cell, layer, DRAWING) - pinned
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rectangle(piece.to_dtype(dbu))}" for piece in pieces(rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines), pins, box.to_dtype(dbu)


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn Hutloc block")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name)")
    parser.add_argument("--out", help="default: build/lef/CELL.lef")
    args = parser.parse_args()
    name = args.cell or os.path.splitext(os.path.basename(args.gds))[0]
    out = args.out or os.path.join("build", "lef", f"{name}.lef")
    print(f"writing the abstract of {name} from {args.gds} into {out}")
    text, pins, box = abstract(args.gds, name, args.gds)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"{name}: {box.width():.2f} um by {box.height():.2f} um, {len(pins)} pins, "
          f"{text.count('RECT')} rectangles")


if __name__ == "__main__":
    main()
