#!/usr/bin/env python3
# Core layout: places the drawn leaf cells, routes the nets between them, writes GDS and a picture

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (IMPLANT_MARGIN, LABELS, LANDING, LAYERS, TAP_WIDTH, label, rect,  # noqa: E402
                     snap, square, stack, write)

BUILD = Path("build/layout")
PICTURE = Path("doc/plots/core_layout.png")
CELLS = ["divider", "error_amp", "gate_driver", "pass_device"]

# placement: cells side by side over a routing channel, with the gaps after each cell
CHANNEL = 5.0
GAPS = {"divider": 6.0, "error_amp": 6.0, "gate_driver": 10.0}

# channel tracks (met3) over a VSS met2 floor, each route between VSS met3 lines
SIGNAL = 0.4
STUB = 0.8
UPPER_TRACK = 3.5
COVER = 4.3
VOUT_TRACK = 1.6
VOUT_WIDTH = 1.0
VOUT_REACH = 1.5
VOUT_SHIELDS = (0.5, 2.7)
SHIELD_PITCH = 0.8
SHIELD_CLEAR = 0.9
SHIELD_VIA_PITCH = 40.0

# driver to pass device: met2 verticals, VNEG and VDD between the swinging nets
BUNDLE = ["VNEG", "PARK", "VNEG", "RUN", "VNEG", "ICAS", "VNEG", "VDD", "BIAS_OK", "VDD"]
BUNDLE_PITCH = 0.8
BUNDLE_MARGIN = 1.4
VNEG_BAND = 2.0

# lines beside each entry into the pass device, by net: below, above
ENTRY_SHIELDS = {"ICAS": ("VNEG", "VNEG"), "PARK": ("VNEG", "VNEG"), "RUN": ("VNEG", None),
                 "BIAS_OK": (None, "VDD")}
ENTRY_CLEAR = 0.5

# VSS met1 floor under the bundle, fed by a strap from the channel's floor beside the
# pass device, which climbs above the VSUB bar
FLOOR_START = 10.5
FLOOR_EDGE = 1.1
STRAP = 0.3
STRAP_INSET = 0.45
STRAP_PAD = 1.2

# GATE from the driver's met2 spine down to the pass device's met3 entry, over VNEG met2
GATE_VIA_INSET = 1.6
GATE_SHIELD_BEYOND = 0.6

PORT_LENGTH = 1.0

COLOURS = {
    "dnwell": "#c8c8c8",
    "nwell": "#9fc5e8",
    "tap": "#6aa84f",
    "diff": "#93c47d",
    "poly": "#e06666",
    "li1": "#b4a7d6",
    "met1": "#6fa8dc",
    "met2": "#f6b26b",
    "met3": "#c27ba0",
    "met4": "#76a5af",
}

METAL_OF_LABEL = {value[0]: key for key, value in LABELS.items()}


class Placed:
    """A leaf cell read from its GDS, placed at (x, y), with its port labels in core coordinates."""

    def __init__(self, name, x, y):
        library = gdstk.read_gds(str(BUILD / f"{name}.gds"))
        self.cell = next(cell for cell in library.cells if cell.name == name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise RuntimeError(f"{name} does not start at the origin")
        self.width, self.height = x1, y1
        self.x, self.y = x, y
        self.ports = {}
        for text in self.cell.labels:
            metal = METAL_OF_LABEL[text.layer]
            self.ports[text.text] = (metal, snap(text.origin[0] + x), snap(text.origin[1] + y))

    @property
    def right(self):
        return snap(self.x + self.width)

    def port(self, net, metal):
        found, x, y = self.ports[net]
        if found != metal:
            raise RuntimeError(f"{self.cell.name} has {net} on {found}, not {metal}")
        return x, y


def horizontal(cell, layer, y, x0, x1, width=SIGNAL):
    return rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2,
                y + width / 2)


def vertical(cell, layer, x, y0, y1, width=SIGNAL):
    return rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2,
                max(y0, y1) + width / 2)


def port_stub(cell, net, x, y, direction):
    """Met3 stub of a core port along a leaf's edge pin, labelled at its far end."""
    dx, dy = direction
    if dx:
        end = x + dx * PORT_LENGTH
        rect(cell, "met3", x, y - STUB / 2, end, y + STUB / 2)
        label(cell, net, "met3", end - dx * STUB / 2, y)
    else:
        end = y + dy * PORT_LENGTH
        rect(cell, "met3", x - STUB / 2, y, x + STUB / 2, end)
        label(cell, net, "met3", x, end - dy * STUB / 2)


def channel_route(cell, start, up_x, end):
    """Down from a bottom-edge pin to the upper track, along it, and up to a side pin.

    VSS met3 lines follow the run and the climb on both sides. The climb's outer line
    starts on the run's cover line, and its inner line on VOUT's upper shield.
    """
    (x0, y0), (x1, y1) = start, end
    vertical(cell, "met3", x0, y0, UPPER_TRACK)
    horizontal(cell, "met3", UPPER_TRACK, x0, up_x)
    vertical(cell, "met3", up_x, UPPER_TRACK, y1)
    horizontal(cell, "met3", y1, up_x, x1)

    start, end = x0 + SHIELD_CLEAR, up_x - SHIELD_CLEAR
    horizontal(cell, "met3", COVER, start, end)
    floor_vias(cell, COVER, start, end)
    vertical(cell, "met3", up_x - SHIELD_PITCH, COVER, y1 + SHIELD_PITCH)
    vertical(cell, "met3", up_x + SHIELD_PITCH, VOUT_SHIELDS[1], y1 - 2 * SHIELD_PITCH)


def floor_vias(cell, y, start, end):
    """Via stacks from a VSS met3 line down to the floor, at both ends and between."""
    count = max(1, round((end - start) / SHIELD_VIA_PITCH))
    for index in range(count + 1):
        stack(cell, square(snap(start + index * (end - start) / count), y, SIGNAL), "met2", "met3")


def driver_to_pass(cell, driver, passing):
    """GATE under the bundle of channel nets, each net from the driver's right edge to the pass."""
    left, right = driver.right, passing.x

    # GATE on met2 to a via short of the pass device, then met3 down to its entry
    _, gate_y = driver.port("GATE", "met2")
    _, entry_y = passing.port("GATE", "met3")
    via_x = right - GATE_VIA_INSET
    rect(cell, "met2", left, gate_y - 0.1, via_x, gate_y + 0.1)
    stack(cell, square(via_x, gate_y, SIGNAL), "met2", "met3")
    vertical(cell, "met3", via_x, entry_y, gate_y, LANDING)
    horizontal(cell, "met3", entry_y, via_x, right, LANDING)
    label(cell, "GATE", "met3", via_x, entry_y)

    # its VNEG shields: the plate below continues the pass device's, the line above the driver's
    plate = single(edge_boxes(passing, "met2", "left"), "met2 shield on the pass device's left")
    rect(cell, "met2", left, plate[1], right, plate[3])
    upper = single([box for box in edge_boxes(driver, "met2", "right") if box[1] > gate_y],
                   "met2 shield above GATE on the driver's right")
    rect(cell, "met2", left, upper[1], via_x + GATE_SHIELD_BEYOND, upper[3])

    # the driver's tracks at its right edge, by net, top to bottom
    tracks = driver_tracks(driver)
    entries = {net: passing.port(net, "met3")[1]
               for net in ("VNEG", "PARK", "RUN", "ICAS", "BIAS_OK")}
    shield_end = entries["BIAS_OK"]
    ceiling = max(max(ys) for ys in tracks.values()) + 1.0
    columns = {}
    for index, net in enumerate(BUNDLE):
        x = snap(left + BUNDLE_MARGIN + index * BUNDLE_PITCH)
        columns.setdefault(net, []).append(x)
        top = tracks[net].pop(0)
        horizontal(cell, "met3", top, left, x)
        stack(cell, square(x, top, SIGNAL), "met2", "met3")
        bottom = shield_end if net == "VDD" else entries[net]
        vertical(cell, "met2", x, bottom, top)
        if net == "VDD":
            continue
        stack(cell, square(x, bottom, SIGNAL), "met2", "met3")
        if net != "VNEG":
            horizontal(cell, "met3", bottom, x, right)
    first = min(columns["VNEG"])
    y = entries["VNEG"]
    rect(cell, "met3", first - SIGNAL / 2, y - VNEG_BAND / 2, right, y + VNEG_BAND / 2)
    label(cell, "VNEG", "met3", first, y)
    last = max(max(xs) for xs in columns.values()) + SIGNAL / 2
    if last > right - BUNDLE_MARGIN / 2:
        raise RuntimeError("the bundle runs into the pass device")

    # each entry between lines of its shield nets, held by vias on their columns
    for net, sides in ENTRY_SHIELDS.items():
        start = columns[net][0]
        for side, shield in zip((-1, 1), sides):
            if shield is None:
                continue
            y = entries[net] + side * BUNDLE_PITCH
            held = [x for x in columns[shield] if x > start - BUNDLE_PITCH - 1e-6]
            if not held:
                raise RuntimeError(f"no {shield} column holds the line beside {net}")
            horizontal(cell, "met3", y, min(start, held[0]), right - ENTRY_CLEAR - SIGNAL / 2)
            for x in held:
                stack(cell, square(x, y, SIGNAL), "met2", "met3")

    # Magic books most of a long line's fringe to the substrate unless a plate or
    # neighbours take it, and PARK, RUN and BIAS_OK push theirs into VSUB at each edge.
    base = passing.y
    x = snap(right - STRAP_INSET)
    rect(cell, "met1", left + FLOOR_EDGE, base + FLOOR_START, x + STRAP / 2, ceiling)
    pad = (x + STRAP / 2 - LANDING, base + STRAP_PAD, x + STRAP / 2, base + STRAP_PAD + LANDING)
    rect(cell, "met1", x - STRAP / 2, pad[1], x + STRAP / 2, base + FLOOR_START)
    rect(cell, "met1", *pad)
    stack(cell, pad, "met1", "met2")
    rect(cell, "met2", pad[0], 0, pad[2], pad[3])


def driver_tracks(driver):
    """The met3 tracks that end on the driver's right edge, as net: [y, ...] from the top.

    The ports carry their labels. The shields are the tracks between them, VNEG round
    ICAS, RUN and PARK and VDD round BIAS_OK, in the order that the driver draws them.
    """
    ports = {net: driver.port(net, "met3")[1] for net in ("PARK", "RUN", "ICAS", "VNEG", "BIAS_OK")}
    pitch = ports["PARK"] - ports["RUN"]
    tracks = {
        "PARK": [ports["PARK"]],
        "RUN": [ports["RUN"]],
        "ICAS": [ports["ICAS"]],
        "BIAS_OK": [ports["BIAS_OK"]],
        "VNEG": [snap(ports["PARK"] + pitch / 2), snap(ports["RUN"] + pitch / 2),
                 snap(ports["ICAS"] + pitch / 2), snap(ports["ICAS"] - pitch / 2)],
        "VDD": [snap(ports["BIAS_OK"] + pitch / 2), snap(ports["BIAS_OK"] - pitch / 2)],
    }
    found = {snap((box[1] + box[3]) / 2) for box in edge_boxes(driver, "met3", "right")}
    for net, ys in tracks.items():
        for y in ys:
            if y not in found:
                raise RuntimeError(f"the driver has no {net} track at y = {y}")
    return tracks


def edge_boxes(block, layer, side):
    """Boxes of a placed cell's top-level shapes on a layer that reach its left or right edge."""
    number, datatype = LAYERS[layer]
    edge = 0.0 if side == "left" else block.width
    boxes = []
    for polygon in block.cell.get_polygons(layer=number, datatype=datatype, depth=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((x0 if side == "left" else x1) - edge) < 1e-6:
            boxes.append(tuple(snap(value) for value in
                               (x0 + block.x, y0 + block.y, x1 + block.x, y1 + block.y)))
    return boxes


def single(boxes, what):
    if len(boxes) != 1:
        raise RuntimeError(f"{len(boxes)} boxes for the {what}, not one")
    return boxes[0]


def draw():
    x = 0.0
    placed = {}
    for name in CELLS:
        placed[name] = Placed(name, x, CHANNEL)
        x = snap(placed[name].right + GAPS.get(name, 0.0))
    divider, amp, driver, passing = (placed[name] for name in CELLS)

    core = gdstk.Cell("core")
    for block in placed.values():
        core.add(gdstk.Reference(block.cell, (block.x, block.y)))
    right = snap(passing.right + VOUT_REACH + VOUT_WIDTH)

    # VSS floor under the channel, joining every cell's VSS pin
    for block in placed.values():
        block.port("VSS", "met2")
    rect(core, "met2", 0, 0, right, CHANNEL)
    label(core, "VSS", "met2", LANDING, CHANNEL / 2)

    # VSUB along the outer rings' bottom sides and across the gaps
    tap_x = snap(divider.right + GAPS["divider"] / 2)
    ring_y = CHANNEL + IMPLANT_MARGIN + TAP_WIDTH / 2
    rect(core, "met1", IMPLANT_MARGIN, ring_y - TAP_WIDTH / 2, passing.right - IMPLANT_MARGIN,
         ring_y + TAP_WIDTH / 2)
    label(core, "VSUB", "met1", tap_x, ring_y)

    # TAP and IOUT along the upper track into the next cell's side pin
    channel_route(core, divider.port("TAP", "met3"), tap_x, (amp.x, amp.port("TAP", "met3")[1]))
    iout_x = snap(amp.right + GAPS["error_amp"] / 2)
    channel_route(core, amp.port("IOUT", "met3"), iout_x,
                  (driver.x, driver.port("IOUT", "met3")[1]))

    # VOUT along the lower track from the divider to the pass device's right edge
    x0, y0 = divider.port("VOUT", "met3")
    x1, y1 = passing.port("VOUT", "met3")
    up_x = snap(passing.right + VOUT_REACH + VOUT_WIDTH / 2)
    vertical(core, "met3", x0, y0, VOUT_TRACK)
    horizontal(core, "met3", VOUT_TRACK, x0, up_x, VOUT_WIDTH)
    vertical(core, "met3", up_x, VOUT_TRACK, y1, VOUT_WIDTH)
    horizontal(core, "met3", y1, up_x, passing.right, VOUT_WIDTH)
    label(core, "VOUT", "met3", up_x, y1)

    # its VSS neighbours, the upper one between VOUT's two climbs, on vias to the floor
    lower, upper = VOUT_SHIELDS
    for y, start, end in ((lower, SIGNAL, right - SIGNAL), (upper, x0 + 2.0, up_x - 2.0)):
        horizontal(core, "met3", y, start, end)
        floor_vias(core, y, start, end)

    # VDD from the error amplifier's top to the driver's left edge, on met2 above the amplifier
    x0, y0 = amp.port("VDD", "met2")
    x1, y1 = driver.port("VDD", "met2")
    vertical(core, "met2", x0, y0, y1, LANDING)
    horizontal(core, "met2", y1, x0, x1, LANDING)
    label(core, "VDD", "met2", snap((x0 + x1) / 2), y1)

    driver_to_pass(core, driver, passing)

    # ports for the bias block and the reference
    for block, net, direction in ((divider, "VREF", (0, 1)), (amp, "PBIAS", (0, 1)),
                                  (amp, "PCAS", (0, 1)), (amp, "NCAS", (0, 1)),
                                  (driver, "PBIAS5", (-1, 0)), (driver, "PCAS5", (-1, 0))):
        port_stub(core, net, *block.port(net, "met3"), direction)
    return core


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 10.0
    figure, axes = plt.subplots(figsize=(width, max(3.0, width * (y1 - y0) / (x1 - x0) + 1.2)))
    for name, colour in COLOURS.items():
        number, datatype = LAYERS[name]
        polygons = cell.get_polygons(layer=number, datatype=datatype)
        if polygons:
            outlines = [polygon.points for polygon in polygons]
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ebewellbias core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    core = draw()
    write(BUILD / "core.gds", core)
    plot(core, PICTURE)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
