#!/usr/bin/env python3
# Hutloc assembly layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import LAYERS, box_corners, draw_main, mirrored, mirrored_boxes, read_ports, snap  # noqa: E402

BLOCKS = ("hutloc_core", "hutloc_bias", "hutloc_buffer")

# The core stands on its own axis with the coil's pads above it. The buffer is turned upside down
# under the core, so that its inputs face the tank spines, and the bias block is turned the same
# way beside it, with tailg and bufbias facing the channel under the core.

# Spacing in um
CLEARANCE = 0.5
TRACK = 0.4

# tailg and bufbias run side by side, far enough apart that neither adds much to the other's load
PAIR_SPACE = 1.2
SIDE_GAP = 3.0
RISER_OFFSET = 0.4
OUTPUT_WIDTH = 0.6
OUTPUT_INSET = 1.3

# Supply on TopMetal1: the trunk along the left edge and the lines above the core and under the buffer
SUPPLY = 3.0
STACK_HEIGHT = 1.6
GROUND_STRAP = 4.0

# Coil ports on TopMetal2
CENTRE_TAP = 6.0
PAD_HEIGHT = 3.0

# Lines that cross under a tank run go on past it by this much on the other side too, so that both
# tank nodes see the same crossings
CROSSING_REACH = 2.0

# Ring ties of 2 um of Metal1: across the channel at these x, across the gap at these heights under
# the bias block's top
CORE_BUFFER_TIES = (10.0,)
CORE_BIAS_TIES = (-63.5, -48.0, -35.0)
BIAS_BUFFER_TIES = (30.0, 55.0, 80.0)
TIE = 2.0

# Metal1 of a block's ring starts this far inside its outline
RING_EDGE = 0.03


class Block:
    """A block's cell in the assembly, with its outline and labelled ports where it is placed."""

    def __init__(self, cell, box, ports):
        self.cell, self.box, self.ports = cell, box, ports

    def port(self, net, layer=None):
        boxes = [box for name, box in self.ports[net] if layer in (None, name)]
        if len(boxes) != 1:
            raise RuntimeError(f"{self.cell.name} has {len(boxes)} ports {net} on {layer or 'any metal'}")
        return boxes[0]

    def placed(self, trans):
        ports = {net: [(layer, trans * box) for layer, box in boxes] for net, boxes in self.ports.items()}
        return Block(self.cell, trans * self.box, ports)


def load_block(drawing, name, folder):
    """Copy a block's GDS into the assembly's layout, with its ports."""
    source = db.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    top = source.cell(name)
    if top is None:
        raise RuntimeError(f"{folder}/{name}.gds holds no cell {name}")
    cell = drawing.layout.create_cell(name)
    cell.copy_tree(top)
    if cell.name != name:
        raise RuntimeError(f"the assembly already holds a cell {name}")
    ports = {net: [(metal, box.to_dtype(source.dbu)) for metal, box in boxes]
             for net, boxes in read_ports(source, top).items()}
    return Block(cell, top.dbbox(), ports)


def place(drawing, block, trans):
    drawing.top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    return block.placed(trans)


def flipped(block, x, top):
    """Turn a block upside down and move it by x, with its outline's top at the given height."""
    return db.DTrans(0, True, snap(x), snap(top + block.box.bottom))


def rect(drawing, layer, x1, y1, x2, y2):
    return drawing.box(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def both_sides(drawing, layer, x1, y1, x2, y2):
    mirrored_boxes(drawing, drawing.top, layer, x1, y1, x2, y2)


def spine_bottom(block, port):
    """Lowest point of the TopMetal1 spine that runs down from a tank port, in the block's own um."""
    layout = block.cell.layout()
    metal = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*LAYERS["TopMetal1"]))).merged()
    pin = port.to_itype(layout.dbu)
    column = db.Region(db.Box(pin.left, metal.bbox().bottom, pin.right, pin.top))
    spine = (metal & column).merged().interacting(db.Region(pin))
    return spine.bbox().to_dtype(layout.dbu).bottom


def draw_assembly(drawing, folder):
    core, bias, buffer = (load_block(drawing, name, folder) for name in BLOCKS)

    # Place the core on its own axis
    spine_low = spine_bottom(core, core.port("tankp"))
    core = place(drawing, core, db.DTrans())

    # Lay the channel's tracks under the core and hang the buffer and the bias block below them
    tailg_track = (snap(core.box.bottom - CLEARANCE - TRACK), snap(core.box.bottom - CLEARANCE))
    bufbias_track = (snap(tailg_track[0] - PAIR_SPACE - TRACK), snap(tailg_track[0] - PAIR_SPACE))
    channel_bottom = snap(bufbias_track[0] - CLEARANCE)
    buffer = place(drawing, buffer, flipped(buffer, 0, channel_bottom))
    bias_right = snap(buffer.box.left - SIDE_GAP)
    bias = place(drawing, bias, flipped(bias, bias_right - bias.box.right, channel_bottom))

    # Set the supply trunk left of the bias block, the lines above the core and under the buffer, and
    # the output columns beside the buffer
    left = snap(bias.box.left - CLEARANCE - SUPPLY)
    trunk = (left, snap(left + SUPPLY))
    upper = (snap(core.box.top + CLEARANCE), snap(core.box.top + CLEARANCE + SUPPLY))
    lower = (snap(buffer.box.bottom - CLEARANCE - SUPPLY), snap(buffer.box.bottom - CLEARANCE))
    top, bottom = snap(upper[1] + CLEARANCE), lower[0]
    outputs = (snap(buffer.box.left - OUTPUT_INSET - OUTPUT_WIDTH), snap(buffer.box.left - OUTPUT_INSET))

    # Route the tank nodes on the tankp side and mirror them onto the tankn side
    tankp, inp = core.port("tankp"), buffer.port("inp")
    if core.port("tankn") != mirrored(tankp) or buffer.port("inn") != mirrored(inp):
        raise RuntimeError("the tank ports of the core or the buffer are not mirror images")
    reach = snap(-tankp.left + CROSSING_REACH)

    # Join each spine to the buffer's input strap on TopMetal1
    both_sides(drawing, "TopMetal1", tankp.left, inp.top - 1.0, tankp.right, spine_low + 1.0)

    # Take each spine's top up to the coil's pad on TopMetal2
    for net, port in (("tankp", tankp), ("tankn", mirrored(tankp))):
        drawing.metal_cuts("TopMetal1", port.left, port.bottom, port.right, port.top)
        rect(drawing, "TopMetal2", port.left, port.bottom, port.right, top)
        drawing.label(net, "TopMetal2", port.left, snap(top - PAD_HEIGHT), port.right, top)

    # Lay the supply line above the core and put the coil's centre tap on it
    half = CENTRE_TAP / 2
    rect(drawing, "TopMetal1", trunk[0], upper[0], reach, upper[1])
    drawing.metal_cuts("TopMetal1", -half, upper[0], half, upper[1])
    rect(drawing, "TopMetal2", -half, upper[0], half, top)
    drawing.label("vdd", "TopMetal2", -half, snap(top - PAD_HEIGHT), half, top)

    # Run the supply trunk down the left edge and under the buffer into its supply port
    rect(drawing, "TopMetal1", trunk[0], lower[0], trunk[1], upper[1])
    supply = buffer.port("vdd")
    rect(drawing, "TopMetal1", trunk[0], lower[0], -outputs[0] + CROSSING_REACH, lower[1])
    drawing.vias("Metal2", "TopMetal1", supply.left, lower[0], supply.right, lower[1])
    rect(drawing, "Metal2", supply.left, lower[0], supply.right, supply.top - CLEARANCE)
    drawing.label("vdd", "TopMetal1", trunk[0], lower[0], trunk[1], upper[1])

    # Join the core's supply to the trunk through a Metal3 pad below the bank controls
    port = core.port("vdd")
    rect(drawing, "Metal3", trunk[0], port.bottom, port.right - CLEARANCE, port.top)
    drawing.vias("Metal3", "TopMetal1", trunk[0], snap(port.top - STACK_HEIGHT), trunk[1], port.top)

    # Take the bank controls out to the left edge
    for net in ("b2", "b1", "b0"):
        port = core.port(net)
        rect(drawing, "Metal3", trunk[0], port.bottom, port.right - CLEARANCE, port.top)
        drawing.label(net, "Metal3", trunk[0], port.bottom, snap(trunk[0] + 1.0), port.top)

    # Take the varactor controls out to the left edge under the supply line, vref at its bottom edge
    # and vtune at its top edge
    vref_track = (upper[0], snap(upper[0] + TRACK))
    vtune_track = (snap(upper[1] - TRACK), upper[1])
    port = core.port("vref")
    rect(drawing, "Metal3", port.left, port.top - CLEARANCE, port.right, vref_track[1])
    rect(drawing, "Metal3", trunk[0], vref_track[0], port.right, vref_track[1])
    drawing.label("vref", "Metal3", trunk[0], vref_track[0], snap(trunk[0] + 1.0), vref_track[1])

    # The core joins both vref columns inside, so the right one only gets a stub past tankn
    other = mirrored(port)
    rect(drawing, "Metal3", other.left, other.top - CLEARANCE, other.right, vref_track[1])
    rect(drawing, "Metal3", other.left, vref_track[0], reach, vref_track[1])
    port = core.port("vtune")
    rect(drawing, "Metal3", port.left, port.top - CLEARANCE, port.right, vtune_track[1])
    rect(drawing, "Metal3", trunk[0], vtune_track[0], reach, vtune_track[1])
    drawing.label("vtune", "Metal3", trunk[0], vtune_track[0], snap(trunk[0] + 1.0), vtune_track[1])

    # Take the bias block's inputs out to the left edge
    for net in ("en", "iref"):
        port = bias.port(net)
        rect(drawing, "Metal2", trunk[0], port.bottom, port.right - CLEARANCE, port.top)
        drawing.label(net, "Metal2", trunk[0], port.bottom, snap(trunk[0] + 1.0), port.top)

    # Join the bias block's supply to the trunk, with the stack pad grown towards iref because vss
    # lies just beside it
    port, iref = bias.port("vdd"), bias.port("iref")
    rect(drawing, "Metal2", trunk[0], port.bottom, port.right - CLEARANCE, port.top)
    pad = (port.bottom, port.bottom + STACK_HEIGHT) if iref.bottom > port.top else (port.top - STACK_HEIGHT, port.top)
    drawing.vias("Metal2", "TopMetal1", trunk[0], snap(pad[0]), trunk[1], snap(pad[1]))

    # Label the ground on a Metal1 strap into the bias block's ring
    port = bias.port("vss", "Metal2")
    strap = rect(drawing, "Metal1", trunk[0], port.top - GROUND_STRAP, bias.box.left + 1.0, port.top)
    drawing.label("vss", "Metal1", trunk[0], strap.bottom, snap(trunk[0] + 1.0), strap.top)

    # Route tailg and bufbias out of the bias block into the gap, up to the channel and across to the
    # axis. The one that leaves the bias block higher rises nearer to it, so the two never cross.
    sources = {net: bias.port(net) for net in ("tailg", "bufbias")}
    if sources["tailg"].bottom < sources["bufbias"].top:
        raise RuntimeError("tailg leaves the bias block under bufbias, so the routes would cross")
    riser = {"tailg": snap(bias.box.right + RISER_OFFSET),
             "bufbias": snap(bias.box.right + RISER_OFFSET + TRACK + PAIR_SPACE)}
    tracks = {"tailg": tailg_track, "bufbias": bufbias_track}
    sinks = {"tailg": core.port("tailg"), "bufbias": buffer.port("bufbias")}
    for net, source in sources.items():
        x = riser[net]
        track = tracks[net]
        sink = sinks[net]
        rect(drawing, "Metal2", source.left + CLEARANCE, source.bottom, x + TRACK, source.top)
        rect(drawing, "Metal2", x, source.bottom, x + TRACK, track[1])
        rect(drawing, "Metal2", x, track[0], sink.right, track[1])
        if sink.bottom > track[1]:
            rect(drawing, "Metal2", sink.left, track[0], sink.right, sink.bottom + 0.3)
        else:
            rect(drawing, "Metal2", sink.left, sink.top - 0.3, sink.right, track[1])

    # Take the buffer outputs out of its sides and down beside it to the bottom edge
    port = buffer.port("outn")
    both_sides(drawing, "Metal3", outputs[0], port.bottom, port.left + CLEARANCE, port.top)
    both_sides(drawing, "Metal3", outputs[0], bottom, outputs[1], port.top)
    pin = db.DBox(outputs[0], bottom, outputs[1], snap(bottom + 1.0))
    drawing.label("outn", "Metal3", *box_corners(pin))
    drawing.label("outp", "Metal3", *box_corners(mirrored(pin)))
    if buffer.port("outp") != mirrored(port):
        raise RuntimeError("the buffer's outputs are not mirror images")

    # Tie the rings together across the channel and the gap
    ring_low = snap(channel_bottom - CLEARANCE)
    ring_high = snap(core.box.bottom + CLEARANCE)
    for x in CORE_BUFFER_TIES:
        both_sides(drawing, "Metal1", x, ring_low, x + TIE, ring_high)
    for x in CORE_BIAS_TIES:
        rect(drawing, "Metal1", x, ring_low, x + TIE, ring_high)
    for depth in BIAS_BUFFER_TIES:
        y = snap(bias.box.top - depth)
        both_sides(drawing, "Metal1", bias.box.right - CLEARANCE, y, buffer.box.left + CLEARANCE, y + TIE)

    # Copy the bias block's ring on Metal1 beside outp, so that both outputs pass the same neighbours
    rect(drawing, "Metal1", -bias.box.right + RING_EDGE, bias.box.bottom + RING_EDGE, -bias.box.right + RING_EDGE + 1.0,
         bias.box.top - RING_EDGE)

    return {"core": core, "bias": bias, "buffer": buffer}


def draw(drawing, arguments):
    print(f"placing {', '.join(BLOCKS)} from {arguments.blocks}")
    blocks = draw_assembly(drawing, arguments.blocks)
    for name, block in blocks.items():
        box = block.box
        print(f"{name}: outline from ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    return drawing.top.dbbox()


def options(parser):
    parser.add_argument("--blocks", default="build/gds", help="folder of the blocks' GDS files")


if __name__ == "__main__":
    draw_main("hutloc_assembly", "Place the Hutloc blocks and route between them", draw, options)
