# Kit devices from Magic's generators, and the drawing helpers shared by the core's blocks

import math
import os
import subprocess
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 0.005

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above: size, spacing, enclosure below, enclosure above
# The enclosures are the larger one-direction values, applied on every side.
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

TAP_WIDTH = 0.6
IMPLANT_MARGIN = 0.125
LICON = (0.17, 0.17)
DNWELL_MARGIN = 3.0
NWELL_OUTSIDE = 0.4
NWELL_INSIDE = 1.03
SUBSTRATE_GAP = 1.0

RES_HIGH_PO = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def res_high_po(width):
    """Generator of a res_high_po of this width, one of the five the kit draws."""
    for size, suffix in RES_HIGH_PO.items():
        if abs(size - width) < 1e-6:
            return "sky130_fd_pr__res_high_po_" + suffix
    raise ValueError(f"res_high_po has no {width} um generator")


# device generation

def generate(devices, folder="build/layout/devices"):
    """Draw every device in one batch run of Magic and read each back as a gdstk cell.

    devices maps a cell name, unique over the whole core, to (generator, parameters),
    for example {"divider_units": ("sky130_fd_pr__res_high_po_2p85", {"l": 42.6, "nx": 15})}.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = ["drc off"]
    for name, (generator, parameters) in devices.items():
        for stale in (folder / f"{name}.gds", folder / f"{name}.mag"):
            stale.unlink(missing_ok=True)
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        script += [
            f"load {name} -silent",
            f"set parameters [dict merge [sky130::{generator}_defaults] {{{values}}}]",
            f"sky130::{generator}_draw $parameters",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "generate.tcl"]
    with open(folder / "generate.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=True)

    cells = {}
    for name in devices:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise RuntimeError(f"Magic drew no {name}, see {folder / 'generate.log'}")
        library = gdstk.read_gds(str(path))
        for cell in library.cells:
            if cell.name != name:
                cell.name = f"{name}_{cell.name}"
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    return cells


def shapes(cell, layer):
    """Bounding boxes of a device's shapes on one layer, flattened."""
    number, datatype = LAYERS[layer]
    found = cell.get_polygons(layer=number, datatype=datatype)
    return [(*polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in found]


def move(cell, dx, dy):
    """Shift everything in a cell, for example to put its outline's corner on the origin."""
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    for text in cell.labels:
        text.origin = (snap(text.origin[0] + dx), snap(text.origin[1] + dy))


def finish(cell, ports, outline):
    """Check that exactly the ports are labelled, then put the outline's corner on the origin."""
    labelled = sorted(text.text for text in cell.labels)
    if labelled != sorted(ports):
        raise RuntimeError(f"{cell.name} labels {labelled}, ports {ports}")
    move(cell, -outline[0], -outline[1])
    return cell


def write(path, cell):
    """Write a cell and everything under it to its own GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def build(name, devices, draw, folder="build/layout"):
    """Generate a leaf cell's devices, draw it and write folder/NAME.gds."""
    folder = Path(folder)
    cell = draw(generate(devices, folder / "devices" / name))
    write(folder / f"{name}.gds", cell)
    return cell


# drawing

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def cuts(cell, layer, box, size, spacing, margin):
    """Fill a box with as many square cuts as fit inside its margin, centred."""
    x0, y0, x1, y1 = grow(box, -margin)
    pitch = size + spacing
    columns = math.floor((x1 - x0 + spacing) / pitch + 1e-6)
    rows = math.floor((y1 - y0 + spacing) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {box}")
    left = snap((x0 + x1 - columns * pitch + spacing) / 2)
    bottom = snap((y0 + y1 - rows * pitch + spacing) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with the cuts between them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, *box)
    for metal in levels[:-1]:
        layer, size, spacing, below, above = CUTS[metal]
        cuts(cell, layer, box, size, spacing, max(below, above))


def ring_pin(cell, net, ring_side, x, edge):
    """A tap ring's net out to a horizontal cell edge at x on met2, labelled at the edge.

    ring_side is the ring's met1 side that faces the edge, and edge the edge's y.
    """
    x0, y0, x1, y1 = ring_side
    stack(cell, (x - LANDING, y0, x + LANDING, y1), "met1", "met2")
    rect(cell, "met2", x - LANDING / 2, min(y0, edge), x + LANDING / 2, max(y1, edge))
    inward = LANDING / 2 if edge < y0 else -LANDING / 2
    label(cell, net, "met2", x, edge + inward)


def label(cell, text, layer, x, y):
    """Port label on a metal, in the cell that is checked."""
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def ring(box, width):
    """Four sides of a ring whose outer edge is box: bottom, top, left, right."""
    x0, y0, x1, y1 = box
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]


def tap_ring(cell, box, kind, width=TAP_WIDTH):
    """Contacted tap ring (kind "n" or "p") with local interconnect and metal 1 over it.

    box is the outer edge of the tap. The ring's met1 is where its net is labelled.
    """
    implant = "nsdm" if kind == "n" else "psdm"
    sides = ring(box, width)
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li1", *side)
        rect(cell, "met1", *side)
    for side in ring(grow(box, IMPLANT_MARGIN), width + 2 * IMPLANT_MARGIN):
        rect(cell, implant, *side)

    # cuts along each side, the corners once
    size, spacing = LICON
    x0, y0, x1, y1 = box
    runs = sides[:2] + [(x0, y0 + width, x0 + width, y1 - width),
                        (x1 - width, y0 + width, x1, y1 - width)]
    for run in runs:
        cuts(cell, "licon", run, size, spacing, (width - size) / 2)
    layer, size, spacing, below, above = CUTS["li1"]
    for run in runs:
        cuts(cell, layer, run, size, spacing, max((width - size) / 2, above))


def isolation(cell, inner, fill=False, margin=DNWELL_MARGIN):
    """Deep n-well around inner, its n-well ring with an n-tap, and a p-tap ring outside.

    The n-tap carries the deep n-well's net (VSS here) and the p-tap the substrate
    (VSUB). With fill the n-well covers the whole deep n-well, which makes it the
    body of whatever sits inside, as for the divider's poly. Returns the boxes drawn.
    """
    dnwell = grow(inner, margin)
    rect(cell, "dnwell", *dnwell)
    nwell = grow(dnwell, NWELL_OUTSIDE)
    if fill:
        rect(cell, "nwell", *nwell)
    else:
        for side in ring(nwell, NWELL_OUTSIDE + NWELL_INSIDE):
            rect(cell, "nwell", *side)

    # n-tap in the middle of the n-well ring
    band = NWELL_OUTSIDE + NWELL_INSIDE
    ntap = grow(nwell, -(band - TAP_WIDTH) / 2)
    tap_ring(cell, ntap, "n")

    ptap = grow(nwell, SUBSTRATE_GAP + TAP_WIDTH)
    tap_ring(cell, ptap, "p")
    outline = tuple(snap(value) for value in grow(ptap, IMPLANT_MARGIN))
    return {"dnwell": dnwell, "nwell": nwell, "ntap": ntap, "ptap": ptap, "outline": outline}

# placement of generated units
UNIT_SPACE = 0.5
TRACK = 0.5
PAD_WIDTH = 0.32
LANDING = 0.6
RING_GAP = 0.3


class Block:
    """Shapes drawn in their own coordinates, with named boxes, moved into place as a whole."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.boxes = {}

    def shift(self, dx, dy):
        move(self.cell, dx, dy)
        self.boxes = {key: shifted(box, dx, dy) for key, box in self.boxes.items()}

    def merge(self, cell):
        cell.add(*self.cell.polygons, *self.cell.references)


def shifted(box, dx, dy):
    return tuple(snap(value) for value in (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))


def bounds(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def square(x, y, size=LANDING):
    return (snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class Unit:
    """A generated device with its diffusion centred on (x, y), flipped top to bottom if asked.

    strips are the source and drain met1 strips from left to right, gates the met1 of
    the poly contacts, one per finger.
    """

    def __init__(self, cell, device, x, y, flip=False):
        diff = shapes(device, "diff")[0]
        dx, dy = (diff[0] + diff[2]) / 2, (diff[1] + diff[3]) / 2
        ox = snap(x - dx)
        oy = snap(y + dy) if flip else snap(y - dy)
        cell.add(gdstk.Reference(device, (ox, oy), x_reflection=flip))

        def place(box):
            x0, y0, x1, y1 = box
            if flip:
                y0, y1 = -y1, -y0
            return shifted((x0, y0, x1, y1), ox, oy)

        met1 = shapes(device, "met1")
        self.strips = sorted(place(b) for b in met1 if b[3] - b[1] > b[2] - b[0])
        self.gates = sorted(place(b) for b in met1 if b[3] - b[1] <= b[2] - b[0])
        self.diff = place(diff)
        (bx0, by0), (bx1, by1) = device.bounding_box()
        self.outline = place((bx0, by0, bx1, by1))


def row(cell, devices, y=0.0):
    """Units side by side from x = 0, UNIT_SPACE between diffusions; devices is [(cell, flip)]."""
    units = []
    x = 0.0
    for device, flip in devices:
        diff = shapes(device, "diff")[0]
        width = diff[2] - diff[0]
        units.append(Unit(cell, device, x + width / 2, y, flip))
        x += width + UNIT_SPACE
    return units


def common_centroid(units):
    """ABBA order of two groups of units, mirrored about the middle of the row."""
    if units % 2:
        raise ValueError("a common-centroid pair needs an even number of units a side")
    pattern = ["A", "B", "B", "A"]
    half = [pattern[index % 4] for index in range(units)]
    return half + half[::-1]


def interleave(counts):
    """Order of unit groups across a row, each spread as evenly as its count allows."""
    keys = []
    for rank, (group, count) in enumerate(counts):
        keys += [((index + 0.5) / count, rank, group) for index in range(count)]
    return [group for _, _, group in sorted(keys)]


def connect(cell, strips, y):
    """Met2 track at height y over some met1 strips, with a via on each; returns the track."""
    xs = [centre(strip)[0] for strip in strips]
    for x in xs:
        stack(cell, (x - PAD_WIDTH / 2, y - TRACK / 2, x + PAD_WIDTH / 2, y + TRACK / 2),
              "met1", "met2")
    return track(cell, xs, y)


def gate_pad(cell, gate):
    """Via from a poly contact's met1 up to met2, centred on the contact."""
    x, y = centre(gate)
    box = (x - TRACK / 2, y - PAD_WIDTH / 2, x + TRACK / 2, y + PAD_WIDTH / 2)
    stack(cell, box, "met1", "met2")
    return box


def track(cell, xs, y, width=TRACK):
    """Horizontal met2 track at height y over every x in xs."""
    half = width / 2
    return rect(cell, "met2", min(xs) - half, y - half, max(xs) + half, y + half)


def tie(cell, gate, strip):
    """Join a gate contact to a strip on met1, past the end of the diffusion on either side."""
    rect(cell, "met1", min(gate[0], strip[0]), gate[1], max(gate[2], strip[2]), gate[3])
    rect(cell, "met1", strip[0], min(strip[1], gate[1]), strip[2], max(strip[3], gate[3]))


def tie_gate(cell, unit, strips):
    """Join a unit's gate contacts to some of its own strips on met1."""
    gate = bounds(unit.gates)
    for index in strips:
        tie(cell, gate, unit.strips[index])


def tap_strip(cell, box, kind):
    """Straight contacted tap, TAP_WIDTH tall, with li1 and met1 over it."""
    for layer in ("tap", "li1", "met1"):
        rect(cell, layer, *box)
    rect(cell, "nsdm" if kind == "n" else "psdm", *grow(box, IMPLANT_MARGIN))
    size, spacing = LICON
    cuts(cell, "licon", box, size, spacing, (TAP_WIDTH - size) / 2)
    layer, size, spacing, below, above = CUTS["li1"]
    cuts(cell, layer, box, size, spacing, max((TAP_WIDTH - size) / 2, above))


def ring_around(block, inner, kind):
    """Tap ring RING_GAP outside inner; returns the ring's outer box."""
    outer = grow(grow(inner, RING_GAP), TAP_WIDTH)
    tap_ring(block.cell, outer, kind)
    return tuple(snap(v) for v in outer)


def side(ring, which):
    """One side of a tap ring's met1, as a box."""
    x0, y0, x1, y1 = ring
    return {"bottom": (x0, y0, x1, y0 + TAP_WIDTH), "top": (x0, y1 - TAP_WIDTH, x1, y1),
            "left": (x0, y0, x0 + TAP_WIDTH, y1), "right": (x1 - TAP_WIDTH, y0, x1, y1)}[which]


def placed(reference, layer):
    """Boxes of a placed reference's shapes on one layer, in the parent's coordinates."""
    number, datatype = LAYERS[layer]
    found = reference.get_polygons(layer=number, datatype=datatype)
    return [tuple(snap(v) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in found]
