# Gate driver: 5 V PMOS in VDD n-wells, their resistors on VSS, isolated sink, VNEG logic and MIMs

import gdstk

from devices import (CUTS, DNWELL_MARGIN, IMPLANT_MARGIN, LANDING, LAYERS, LICON, METALS,
                     NWELL_INSIDE, NWELL_OUTSIDE, SUBSTRATE_GAP, TAP_WIDTH, bounds, build, centre,
                     cuts, distance, finish, grow, label, move, rect, res_high_po, ring, ring_pin,
                     shapes, side, snap, square, stack, tap_ring, tap_strip)

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

RESISTOR_WIDTH = 0.35

# driver cells: xdiode1/2 and xmirror1..4, each over its source resistor
# No dummy at the left end, where the diode cascode (also W=16 L=1) stands.
DRIVER_WIDTH = 16
DRIVER_LENGTH = 1
DIODE_CELLS = 2
MIRROR_CELLS = 4
DRIVER_RESISTOR = 53.5
DRIVER_DUMMIES = 0

# PBIAS5 cells: xisink1/2, xicas and xbias_ok, each over its source resistor
CELL_WIDTH = 16
CELL_LENGTH = 2
ISINK_CELLS = 2
CELL_RESISTOR = 215
CELL_RESISTOR_UNITS = 4
# at the right end only, since the driver cells close the row's left end
CELL_DUMMIES = 1

# sink: xsink1..4 around xsink_diode, each under its source resistor
SINK_WIDTH = 4
SINK_LENGTH = 2
SINK_CELLS = 4
SINK_RESISTOR = 53.5
SINK_DUMMIES = 1

# long resistors as series units
RZ_LENGTH = 86
RZ_UNITS = 2
REQ_LOAD_LENGTH = 2150
REQ_LOAD_UNITS = 40
HEADROOM_LENGTH = 537.5
HEADROOM_UNITS = 10
HYST_LENGTH = 53.75
HYST_UNITS = 2
SENSE_HYST_LENGTH = 75
SENSE_HYST_UNITS = 2
HEADROOM_REF_LENGTH = 900
HEADROOM_REF_UNITS = 18

CC_SIDE = 100
CF_SIDE = 64
CBIAS_OK_SIDE = 20
SLEW_SIDE = 22

# single transistors: type, W, L and (drain, gate, source) as in the schematic
SINGLES = {
    "diode_cas": ("p", 16, 1, ("IOUT", "PCAS5", "diode_drain")),
    "mirror_switch": ("p", 10, 0.5, ("mirror_switch", "READY", "mirror_drain")),
    "mirror_cas": ("p", 8, 1, ("GATE", "PCAS5", "mirror_switch")),
    "isink_cas": ("p", 8, 1, ("isink_switch", "PCAS5", "isink_drain")),
    "isink_switch": ("p", 2, 0.5, ("SINK_REF", "PARK", "isink_switch")),
    "icas_cas": ("p", 4, 1, ("icas_switch", "PCAS5", "icas_drain")),
    "icas_switch": ("p", 2, 0.5, ("ICAS", "PARK", "icas_switch")),
    "headroom_replica": ("p", 4, 16, ("HEADROOM_REF", "HEADROOM_REF", "VDD")),
    "headroom_copy": ("p", 4, 16, ("headroom_gate", "HEADROOM_REF", "VDD")),
    "schmitt_p1": ("p", 1, 1, ("schmitt_p", "REQ", "VDD")),
    "schmitt_p2": ("p", 0.42, 4, ("RUN", "REQ", "schmitt_p")),
    "schmitt_pf": ("p", 0.42, 1, ("VNEG", "RUN", "schmitt_p")),
    "park_p": ("p", 0.42, 8, ("PARK", "RUN", "VDD")),
    "ready_load": ("p", 0.42, 20, ("READY", "VSS", "VDD")),
    "ready_invert_p": ("p", 0.42, 20, ("NREADY", "READY", "VDD")),
    "mirror_keep": ("p", 0.42, 8, ("mirror_drain", "NREADY", "VDD")),
    "invert_p": ("p", 1, 0.5, ("NOVDD", "BIAS_OK", "VSS")),
    "headroom_ok": ("n", 4, 4, ("REQ", "headroom_gate", "sense_mid")),
    "headroom_diode1": ("n", 16, 4, ("headroom_gate", "headroom_gate", "HEADROOM")),
    "headroom_diode2": ("n", 16, 4, ("headroom_gate", "headroom_gate", "HEADROOM")),
    "sense": ("n", 8, 1, ("sense_mid", "VSS", "sense_source")),
    "sense_hyst": ("n", 0.42, 4, ("sense_source", "RUN", "VNEG")),
    "headroom_hyst": ("n", 0.42, 1, ("headroom_mid", "RUN", "sense_mid")),
    "schmitt_n1": ("n", 1, 1, ("schmitt_n", "REQ", "VNEG")),
    "schmitt_n2": ("n", 0.42, 4, ("RUN", "REQ", "schmitt_n")),
    "schmitt_nf": ("n", 0.42, 1, ("VDD", "RUN", "schmitt_n")),
    "park_n": ("n", 0.42, 20, ("PARK", "RUN", "VNEG")),
    "ready": ("n", 1, 1, ("READY", "SINK_REF", "VNEG")),
    "ready_invert_n": ("n", 0.42, 8, ("NREADY", "READY", "VNEG")),
    "bias_weak1": ("n", 0.42, 20, ("BIAS_OK", "VSS", "weak_mid")),
    "bias_weak2": ("n", 0.42, 20, ("weak_mid", "VSS", "VNEG")),
    "invert_n": ("n", 0.42, 0.5, ("NOVDD", "BIAS_OK", "VNEG")),
    "park_vneg": ("n", 1, 0.5, ("GATE", "PARK", "VNEG")),
    "park_vdd": ("n", 1, 0.5, ("GATE", "NOVDD", "VNEG")),
}

# rows of single transistors under the channel, left to right
VDD_LOGIC = ["headroom_replica", "headroom_copy", "schmitt_p1", "schmitt_p2", "schmitt_pf",
             "park_p", "ready_load", "ready_invert_p", "mirror_keep", "isink_cas", "isink_switch",
             "icas_cas", "icas_switch"]
VNEG_LOGIC = ["headroom_diode1", "headroom_diode2", "headroom_ok", "sense", "sense_hyst",
              "headroom_hyst", "schmitt_n1", "schmitt_n2", "schmitt_nf", "park_n", "ready",
              "ready_invert_n", "invert_n", "bias_weak1", "bias_weak2"]
# sources on VNEG tied to their guard rings, which holds the p-well to VNEG on metal
VNEG_TIES = ["sense_hyst", "schmitt_n1", "park_n", "ready", "ready_invert_n", "invert_n",
             "bias_weak2"]


def resistor(length, units):
    unit = snap(length / units)
    if abs(unit * units - length) > 0.01 * length:
        raise ValueError(f"{units} units do not make {length} um")
    return (res_high_po(RESISTOR_WIDTH),
            {"w": RESISTOR_WIDTH, "l": unit, "nx": units, "guard": 0})


def transistor(kind, width, length, gate="top"):
    return (PFET if kind == "p" else NFET,
            {"w": width, "l": length, "topc": int(gate == "top"), "botc": int(gate == "bottom")})


DEVICES = {
    "gate_driver_driver": transistor("p", DRIVER_WIDTH, DRIVER_LENGTH, "bottom"),
    "gate_driver_driver_resistor": resistor(DRIVER_RESISTOR, 1),
    "gate_driver_cell": transistor("p", CELL_WIDTH, CELL_LENGTH, "bottom"),
    "gate_driver_cell_resistor": resistor(CELL_RESISTOR, CELL_RESISTOR_UNITS),
    "gate_driver_sink": transistor("n", SINK_WIDTH, SINK_LENGTH, "top"),
    "gate_driver_sink_resistor": resistor(SINK_RESISTOR, 1),
    "gate_driver_rz": resistor(RZ_LENGTH, RZ_UNITS),
    "gate_driver_req_load": resistor(REQ_LOAD_LENGTH, REQ_LOAD_UNITS),
    "gate_driver_rheadroom": resistor(HEADROOM_LENGTH, HEADROOM_UNITS),
    "gate_driver_rhyst": resistor(HYST_LENGTH, HYST_UNITS),
    "gate_driver_rheadroom_ref": resistor(HEADROOM_REF_LENGTH, HEADROOM_REF_UNITS),
    "gate_driver_rsense_hyst": resistor(SENSE_HYST_LENGTH, SENSE_HYST_UNITS),
    "gate_driver_cc": (MIM, {"w": CC_SIDE, "l": CC_SIDE}),
    "gate_driver_cf": (MIM, {"w": CF_SIDE, "l": CF_SIDE}),
    "gate_driver_cbias_ok": (MIM, {"w": CBIAS_OK_SIDE, "l": CBIAS_OK_SIDE}),
    "gate_driver_cslew": (MIM, {"w": SLEW_SIDE, "l": SLEW_SIDE}),
}
DEVICES.update({"gate_driver_" + name: transistor(kind, width, length)
                for name, (kind, width, length, _) in SINGLES.items()})

PORTS = ["VDD", "VNEG", "VSS", "VSUB", "PBIAS5", "PCAS5", "IOUT", "GATE", "ICAS", "PARK", "RUN",
         "BIAS_OK"]

CAPM = (89, 44)
RPM = (86, 20)

# spacings in um
RING_GAP = 1.0
NWELL_MARGIN = 0.4
WELL_SPACE = 2.0
HVI_MARGIN = 0.2
NMOS_GAP = 0.7
RPM_SPACE = 0.9
RESISTOR_GAP = 1.0
ROW_GAP = 1.0
GATE_REACH = 0.3
LOGIC_GAP = 1.5
PAD = 0.32
WIDE_PAD = 0.5
STUB = 0.8
LANDING = 0.6
LANDING_GAP = 0.3
OUTER_GAP = 1.0
CHANNEL_GAP = 1.0
CHANNEL_WELL_INSET = 0.5
CHANNEL_WELL_OVER = 0.3
CHANNEL_TAP_INSET = 0.6
DNWELL_SPACE = 4.5
NWELL_WIDTH = 0.84
# Magic grows any horizontal strip of HV n-well thinner than 0.84 um to that width before
# nwell.8, on both wells, so where the logic row steps by less than that 2.0 um is not enough.
FINGER_SPACE = 2.3

# VDD region: drain tracks above the bottom of each row's diffusion
DIODE_DRAIN_LEVEL = 5.0
MIRROR_DRAIN_LEVEL = 9.0
CELL_DRAIN_LEVELS = {"isink": 3.5, "icas": 7.5, "bias_ok": 11.5}
CBIAS_OK_GAP = 1.6

# deep n-well region
SPINE = 0.2
SPINE_LEVEL = -0.8
SHIELD = 0.3
SHIELD_GAP = 1.0
GUARD = 0.9
GUARD_GAP = 0.4
CAP_LEVEL = -2.4
CAPM_CLEAR = 1.6
CAPM_VIA = 0.5
BAND_MARGIN = 1.5
ARRAY_GAP = 2.0
SHIELD_SPACE = 2.0
SHIELD_POLY_SPACE = 0.5
SHIELD_CLEAR = 2.0
SHIELD_MIN = 2.0
SHIELD_REACH = 6.0

# channel of met3 tracks along the top, reached on met2 and met4 from below
TRACK = 0.4
TRACK_PITCH = 0.8
TRACK_END = 0.4
JUNCTION = 0.38
SPACING = {"met2": 0.14, "met4": 0.3}
WIDE_SPACE = 0.3

# height of the VDD pin on the left edge
VDD_PIN = 60.0


# drawing helpers

def shifted(box, dx, dy):
    return tuple(snap(value) for value in (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))


def corners(box):
    return (box[0], box[1]), (box[2], box[3])


def outline_of(device):
    (x0, y0), (x1, y1) = device.bounding_box()
    return (x0, y0, x1, y1)


def width_of(device):
    x0, _, x1, _ = outline_of(device)
    return x1 - x0


def layer_boxes(device, layer):
    return [(*p.bounding_box()[0], *p.bounding_box()[1]) for p in polygons(device, layer)]


def cut_size(bottom, top):
    """Smallest square that holds one cut of every level from bottom to top."""
    levels = METALS[METALS.index(bottom):METALS.index(top)]
    return max(CUTS[metal][1] + 2 * max(CUTS[metal][3], CUTS[metal][4]) for metal in levels)


def via(cell, x, y, bottom, top, width=None, height=None):
    """Cut stack centred on (x, y), one cut wide unless the box is larger, from bottom to top."""
    size = cut_size(bottom, top)
    width = max(width or 0, size)
    height = max(height or 0, size)
    box = (snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))
    stack(cell, box, bottom, top)
    # met3 and met4 need 0.24 um2 of their own, which one cut's pad does not give
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    wide_x, wide_y = max(width, WIDE_PAD), max(height, WIDE_PAD)
    for metal in ("met3", "met4"):
        if metal in levels:
            rect(cell, metal, x - wide_x / 2, y - wide_y / 2, x + wide_x / 2, y + wide_y / 2)
    return box


def vertical(cell, layer, x, y0, y1, width=PAD):
    return rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width=PAD):
    return rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def pad_on_strip(cell, strip, y, top="met2"):
    return via(cell, centre(strip)[0], y, "met1", top)


def mim(cell, device, x, y):
    """Place a MIM with its bottom plate's lower left corner at (x, y); returns its boxes."""
    plate = shapes(device, "met3")[0]
    ox, oy = snap(x - plate[0]), snap(y - plate[1])
    cell.add(gdstk.Reference(device, (ox, oy)))
    met4 = sorted((shifted(box, ox, oy) for box in shapes(device, "met4")),
                  key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return {"plate": shifted(plate, ox, oy), "top": met4[-1], "strip": met4[0],
            "capm": shifted(bounds(layer_boxes(device, CAPM)), ox, oy)}


def deep_well(cell, inner, opening):
    """Deep n-well as isolation() draws it, with the substrate ring's left side open from
    opening[0] to opening[1], where an n-well on VSS joins the ring from outside."""
    dnwell = grow(inner, DNWELL_MARGIN)
    rect(cell, "dnwell", *dnwell)
    nwell = grow(dnwell, NWELL_OUTSIDE)
    band = NWELL_OUTSIDE + NWELL_INSIDE
    for piece in ring(nwell, band):
        rect(cell, "nwell", *piece)
    ntap = grow(nwell, -(band - TAP_WIDTH) / 2)
    tap_ring(cell, ntap, "n")

    ptap = grow(nwell, SUBSTRATE_GAP + TAP_WIDTH)
    x0, y0, x1, y1 = ptap
    low, high = opening[0] - SUBSTRATE_GAP, opening[1] + SUBSTRATE_GAP
    for strip in ((x0, y0, x1, y0 + TAP_WIDTH), (x0, y1 - TAP_WIDTH, x1, y1),
                  (x1 - TAP_WIDTH, y0 + TAP_WIDTH, x1, y1 - TAP_WIDTH),
                  (x0, y0 + TAP_WIDTH, x0 + TAP_WIDTH, low),
                  (x0, high, x0 + TAP_WIDTH, y1 - TAP_WIDTH)):
        tap_strip(cell, tuple(snap(value) for value in strip), "p")
    return {"dnwell": dnwell, "nwell": nwell, "ntap": ntap, "ptap": ptap}


class Resistor:
    """A generated res_high_po array with its lower left poly corner at (x, y).

    units[i] holds the "top" and "bottom" met1 pads of unit i, from left to right.
    """

    def __init__(self, cell, device, x, y):
        poly = bounds(shapes(device, "poly"))
        ox, oy = snap(x - poly[0]), snap(y - poly[1])
        cell.add(gdstk.Reference(device, (ox, oy)))
        pads = sorted(shifted(box, ox, oy) for box in shapes(device, "met1"))
        middle = (poly[1] + poly[3]) / 2 + oy
        columns = sorted({centre(box)[0] for box in pads})
        self.units = [{} for _ in columns]
        for box in pads:
            self.units[columns.index(centre(box)[0])]["top" if box[1] > middle else "bottom"] = box
        self.outline = shifted(outline_of(device), ox, oy)
        self.poly = shifted(poly, ox, oy)

    @staticmethod
    def margin(device):
        """From the outline's left edge to the first poly."""
        return bounds(shapes(device, "poly"))[0] - outline_of(device)[0]

    def x(self, index):
        return centre(self.units[index]["top"])[0]

    def chain(self, cell, start="bottom"):
        """Join the units in series, alternating ends; returns the two free end pads."""
        end = "top" if start == "bottom" else "bottom"
        for index in range(len(self.units) - 1):
            a, b = self.units[index][end], self.units[index + 1][end]
            rect(cell, "met1", a[0], a[1], b[2], a[3])
            end = "top" if end == "bottom" else "bottom"
        return self.units[0][start], self.units[-1][end]


class Transistor:
    """A generated transistor with its guard ring, its outline's lower left corner at (x, y).

    strips are the source and drain met1 strips from left to right, gates the met1 of the poly
    contacts and ring the li1 sides of the guard ring, which carries the body.
    """

    def __init__(self, cell, device, x, y):
        x0, y0, _, _ = outline_of(device)
        ox, oy = snap(x - x0), snap(y - y0)
        cell.add(gdstk.Reference(device, (ox, oy)))
        self.diff = shifted(shapes(device, "diff")[0], ox, oy)
        met1 = [shifted(box, ox, oy) for box in shapes(device, "met1")]
        self.strips = sorted(box for box in met1 if box[3] - box[1] > box[2] - box[0])
        self.gates = sorted(box for box in met1 if box[3] - box[1] <= box[2] - box[0])
        self.outline = shifted(outline_of(device), ox, oy)
        reach = grow(self.diff, 0.3)
        self.ring = [box for box in (shifted(b, ox, oy) for b in shapes(device, "li1"))
                     if box[0] < reach[0] or box[2] > reach[2]
                     or box[1] < reach[1] or box[3] > reach[3]]

    @property
    def gate(self):
        return self.gates[0]

    def gate_on_top(self):
        return self.gate[1] > centre(self.diff)[1]

    def tie(self, cell, strip, y=None):
        """Join a strip to the nearer side of the guard ring, through an mcon on the ring."""
        x0, _, x1, _ = bounds(self.ring)
        left = centre(strip)[0] < centre(self.diff)[0]
        ring = next(box for box in self.ring if box[3] - box[1] > box[2] - box[0]
                    and (box[0] == x0 if left else box[2] == x1))
        y = centre(strip)[1] if y is None else y
        size = CUTS["li1"][1]
        rect(cell, "mcon", ring[0], y - size / 2, ring[0] + size, y + size / 2)
        rect(cell, "met1", min(ring[0] - 0.03, strip[0]), y - PAD / 2,
             max(ring[2] + 0.03, strip[2]), y + PAD / 2)

    def tie_gate(self, cell, strips):
        """Join the gate contact to some strips past the end of the diffusion."""
        gate = self.gate
        for strip in strips:
            rect(cell, "met1", min(gate[0], strip[0]), gate[1], max(gate[2], strip[2]), gate[3])
            rect(cell, "met1", strip[0], min(strip[1], gate[1]), strip[2], max(strip[3], gate[3]))

    def gate_stack(self, cell, top):
        """Cut stack on the gate contact's inner edge, so it keeps clear of the strips."""
        gate = self.gate
        size = cut_size("met1", top)
        y = gate[1] + size / 2 if self.gate_on_top() else gate[3] - size / 2
        return via(cell, centre(gate)[0], y, "met1", top)


class Block:
    """Shapes drawn in their own coordinates, with named boxes and the pins it gives the
    channel, (net, x, y, metal) for a riser from (x, y) up to the net's track."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.boxes = {}
        self.pins = []

    def shift(self, dx, dy):
        move(self.cell, dx, dy)
        self.boxes = {key: shifted(box, dx, dy) for key, box in self.boxes.items()}
        self.pins = [(net, snap(x + dx), snap(y + dy), layer) for net, x, y, layer in self.pins]

    def merge(self, cell):
        cell.add(*self.cell.polygons, *self.cell.references)

    def climb(self, net, x, y, top, bottom="met2"):
        """Riser on met2 from (x, y) up to top, then a stack to met4 as the net's pin."""
        if bottom != "met2":
            via(self.cell, x, y, bottom, "met2")
        vertical(self.cell, "met2", x, y, top)
        via(self.cell, x, top, "met2", "met4")
        self.pins.append((net, x, top, "met4"))


# rows

class Column:
    def __init__(self, name, transistor, resistor):
        self.name = name
        self.group = name.rstrip("0123456789")
        self.transistor = transistor
        self.resistor = resistor


def interleave(counts):
    """Order of unit groups across a row, each spread as evenly as its count allows."""
    keys = []
    for rank, (group, count) in enumerate(counts):
        keys += [((index + 0.5) / count, rank, group) for index in range(count)]
    return [group for _, _, group in sorted(keys)]


def named(order, left, right=None):
    """Row order with dummies at the ends and each cell numbered, mirror1 to mirror4."""
    seen = {}
    names = []
    for group in order:
        seen[group] = seen.get(group, 0) + 1
        names.append(f"{group}{seen[group]}")
    return ["dummy"] * left + names + ["dummy"] * (left if right is None else right)


def active(row):
    return [column for column in row if column.name != "dummy"]


def column_row(cell, names, device, resistor_device, x, y, gap=0.0, lift=RESISTOR_GAP):
    """Transistors side by side from (x, y), each with its resistor straight above its source,
    its poly lift above the transistor.

    The source is the left strip. The first resistor unit sits over it, and the source climbs
    to it on met1, or on met2 where it passes the gate contact on top or a ring in between.
    """
    width = width_of(device)
    first = min(centre(box)[0] for box in shapes(resistor_device, "met1"))
    offset = first - bounds(shapes(resistor_device, "poly"))[0]
    pitch = max(width + gap, width_of(resistor_device) + RPM_SPACE)
    row = []
    for index, name in enumerate(names):
        unit = Transistor(cell, device, x + index * pitch, y)
        source = unit.strips[0]
        res = Resistor(cell, resistor_device, centre(source)[0] - offset, unit.outline[3] + lift)
        pad = res.units[0]["bottom"]
        if unit.gate_on_top() or lift > RESISTOR_GAP:
            low = source[3] - PAD / 2
            via(cell, centre(source)[0], low, "met1", "met2")
            via(cell, centre(pad)[0], centre(pad)[1], "met1", "met2")
            vertical(cell, "met2", centre(source)[0], low, centre(pad)[1])
        else:
            rect(cell, "met1", min(source[0], pad[0]), source[3] - 0.01,
                 max(source[2], pad[2]), pad[1] + 0.01)
        row.append(Column(name, unit, res))

    # dummy gates to both strips and the strips to the guard ring, all on the body
    for column in row:
        if column.name == "dummy":
            unit = column.transistor
            unit.tie_gate(cell, unit.strips)
            for strip in unit.strips:
                unit.tie(cell, strip)
    return row


def drain_tracks(cell, row, levels):
    """A met3 track at each group's height over the drains of its columns."""
    tracks = {}
    for group, y in levels.items():
        xs = []
        for column in row:
            if column.group == group:
                strip = column.transistor.strips[1]
                pad_on_strip(cell, strip, y, "met3")
                xs.append(centre(strip)[0])
        tracks[group] = horizontal(cell, "met3", y, min(xs) - PAD / 2, max(xs) + PAD / 2)
    return tracks


def gate_bar(cell, row):
    return rect(cell, "met1", *bounds([column.transistor.gate for column in active(row)]))


def logic_row(block, devices, names, x, y):
    """Single transistors side by side from (x, y), every terminal a pin for the channel.

    The gate contact runs past the drain to a pin just beyond the guard ring, so the three
    risers of a device never crowd each other.
    """
    cell = block.cell
    units = {}
    for name in names:
        unit = Transistor(cell, devices["gate_driver_" + name], x, y)
        drain, gate, source = SINGLES[name][3]
        for net, strip in ((source, unit.strips[0]), (drain, unit.strips[1])):
            cx, cy = centre(strip)[0], strip[3] - PAD / 2
            via(cell, cx, cy, "met1", "met2")
            block.pins.append((net, cx, cy, "met2"))
        contact = unit.gate
        gx, gy = unit.outline[2] + GATE_REACH, centre(contact)[1]
        rect(cell, "met1", contact[0], contact[1], gx + PAD / 2, contact[3])
        via(cell, gx, gy, "met1", "met2")
        block.pins.append((gate, gx, gy, "met2"))
        units[name] = unit
        x = unit.outline[2] + ROW_GAP
    return units


# regions

def ring_side(unit, which):
    """One li1 side of a transistor's guard ring."""
    x0, y0, x1, y1 = bounds(unit.ring)
    if which in ("left", "right"):
        return next(box for box in unit.ring if box[3] - box[1] > box[2] - box[0]
                    and (box[0] == x0 if which == "left" else box[2] == x1))
    return next(box for box in unit.ring if box[2] - box[0] >= box[3] - box[1]
                and (box[1] == y0 if which == "bottom" else box[3] == y1))


def body_tie(cell, unit, which):
    """mcons along one side of a guard ring under a met1 strip, which ties the body to metal."""
    box = ring_side(unit, which)
    _, size, spacing, _, above = CUTS["li1"]
    if which in ("left", "right"):
        # the top and bottom sides hold the corners, so the cuts keep their spacing from them
        cuts(cell, "mcon", (box[0], box[1] + spacing, box[2], box[3] - spacing), size, spacing, 0)
        x = centre(box)[0]
        return rect(cell, "met1", x - PAD / 2, box[1] - above, x + PAD / 2, box[3] + above)
    cuts(cell, "mcon", box, size, spacing, 0)
    y = centre(box)[1]
    return rect(cell, "met1", box[0] - above, y - PAD / 2, box[2] + above, y + PAD / 2)


def nwell_over(cell, units):
    """One n-well over transistors standing side by side, their own n-wells joined across the
    gaps as high as both reach, under a thick-oxide marker; returns its boxes.

    The wells carry no tap ring of their own. Every device keeps its guard ring, which holds
    every p-diffusion within the LU.3 distance of an n-tap, and a ring round the well would
    only add junction to the substrate."""
    units = sorted(units, key=lambda unit: unit.outline[0])
    boxes = [rect(cell, "nwell", *unit.outline) for unit in units]
    for a, b in zip(units, units[1:]):
        low, high = max(a.outline[1], b.outline[1]), min(a.outline[3], b.outline[3])
        if b.outline[0] > a.outline[2]:
            boxes.append(rect(cell, "nwell", a.outline[2], low, b.outline[0], high))
    rect(cell, "hvi", *grow(bounds(boxes), HVI_MARGIN))
    return boxes


def vdd_region(devices):
    """Driver and PBIAS5 cells in one row, the output switch and cascode, and the VDD logic row,
    each on the joined n-wells of its own devices, with the row's resistors, the REQ pull-up and
    three MIMs in a resistor band on VSS between them."""
    block = Block("gate_driver_vdd")
    cell = block.cell
    boxes = block.boxes

    # resistor poly clears the row's n-well by the space to the band
    device = devices["gate_driver_driver_resistor"]
    below = bounds(shapes(device, "poly"))[1] - outline_of(device)[1]
    lift = WELL_SPACE + NWELL_MARGIN + below

    # driver cells, the diode cascode at their left end
    cascode = Transistor(cell, devices["gate_driver_diode_cas"], 0, 0)
    names = named(interleave([("mirror", MIRROR_CELLS), ("diode", DIODE_CELLS)]),
                  DRIVER_DUMMIES, 0)
    driver = column_row(cell, names, devices["gate_driver_driver"],
                        devices["gate_driver_driver_resistor"], cascode.outline[2], 0, lift=lift)
    top = driver[0].transistor.outline[3]

    # PBIAS5 cells on to the right, tops in line with the driver's
    names = named(interleave([("isink", ISINK_CELLS), ("icas", 1), ("bias_ok", 1)]),
                  0, CELL_DUMMIES)
    device = devices["gate_driver_cell"]
    height = outline_of(device)[3] - outline_of(device)[1]
    cells = column_row(cell, names, device, devices["gate_driver_cell_resistor"],
                       driver[-1].transistor.outline[2], top - height, lift=lift)

    # REQ pull-up beside the cell resistors, the output switch and cascode under its right end
    device = devices["gate_driver_req_load"]
    req = Resistor(cell, device, cells[-1].resistor.outline[2] + RPM_SPACE
                   + Resistor.margin(device), driver[0].resistor.poly[1])
    x = req.outline[2] - sum(width_of(devices["gate_driver_" + name])
                             for name in ("mirror_switch", "mirror_cas"))
    switch = Transistor(cell, devices["gate_driver_mirror_switch"], x, 0)
    mirror = Transistor(cell, devices["gate_driver_mirror_cas"], switch.outline[2], 0)

    # IOUT: driver gates, and the diode cascode's drain under the left dummy on met2
    bar = gate_bar(cell, driver)
    y = centre(bar)[1]
    drain = cascode.strips[1]
    rect(cell, "met1", drain[0], y - PAD / 2, drain[2], drain[1] + 0.01)
    via(cell, centre(drain)[0], y, "met1", "met3")
    via(cell, bar[0] + PAD, y, "met1", "met2")
    horizontal(cell, "met2", y, centre(drain)[0], bar[0] + PAD)
    boxes["IOUT"] = square(centre(drain)[0], y, cut_size("met1", "met3"))

    # driver drains, on to the diode cascode and the output switch on met3
    low = driver[0].transistor.diff[1]
    diode_y, mirror_y = low + DIODE_DRAIN_LEVEL, low + MIRROR_DRAIN_LEVEL
    tracks = drain_tracks(cell, driver, {"diode": diode_y, "mirror": mirror_y})
    source = cascode.strips[0]
    pad_on_strip(cell, source, diode_y, "met3")
    horizontal(cell, "met3", diode_y, centre(source)[0], tracks["diode"][2])
    source = switch.strips[0]
    pad_on_strip(cell, source, mirror_y, "met3")
    horizontal(cell, "met3", mirror_y, tracks["mirror"][0], centre(source)[0])

    # PBIAS5: cell gates, up past the diode cascode's gate and out to the left on met3
    bar = gate_bar(cell, cells)
    x = centre(active(cells)[0].transistor.gate)[0]
    y = cascode.outline[3] + LANDING_GAP
    via(cell, x, centre(bar)[1], "met1", "met2")
    vertical(cell, "met2", x, centre(bar)[1], y)
    via(cell, x, y, "met2", "met3")
    boxes["PBIAS5"] = horizontal(cell, "met3", y, x, -RING_GAP)

    # cell drains, each group climbing to the channel on met4 from one column
    low = cells[0].transistor.diff[1]
    levels = {group: low + value for group, value in CELL_DRAIN_LEVELS.items()}
    drain_tracks(cell, cells, levels)
    climbs = {}
    for group, net in (("isink", "isink_drain"), ("icas", "icas_drain"), ("bias_ok", "BIAS_OK")):
        column = next(column for column in cells if column.group == group)
        x, y = centre(column.transistor.strips[1])[0], levels[group]
        via(cell, x, y, "met3", "met4")
        block.pins.append((net, x, y, "met4"))
        climbs[net] = (x, y)

    # mirror_drain climbs to its keeper in the logic row from its track, between the ISINK and
    # ICAS climbs, the one stretch of the track with no MIM or climb above it
    x = snap((climbs["isink_drain"][0] + climbs["icas_drain"][0]) / 2)
    via(cell, x, mirror_y, "met3", "met4")
    block.pins.append(("mirror_drain", x, mirror_y, "met4"))

    # switch drain to cascode source beside it; GATE leaves the cascode's drain on met2 at
    # mid-height, clear of the ring's bottom side
    y = centre(mirror.diff)[1]
    rect(cell, "met1", switch.strips[1][0], y - PAD / 2, mirror.strips[0][2], y + PAD / 2)
    boxes["GATE"] = via(cell, centre(mirror.strips[1])[0], y, "met1", "met2")
    stacks = {}
    for unit, net in ((switch, "READY"), (mirror, "PCAS5"), (cascode, "PCAS5")):
        stacks[id(unit)] = centre(unit.gate_stack(cell, "met4"))
        block.pins.append((net, *stacks[id(unit)], "met4"))

    # n-wells of the row and of the output pair
    row = [cascode] + [column.transistor for column in driver + cells]
    rows_well = bounds(nwell_over(cell, row))
    output_well = bounds(nwell_over(cell, [switch, mirror]))

    # VDD track over the top sides of the row's guard rings, which ties the row's n-well, on to
    # the output cascode's ring
    ties = [body_tie(cell, unit, "top") for unit in row]
    if len({tie[1] for tie in ties}) > 1:
        raise RuntimeError("the row's guard rings do not line up along the top")
    track_y = centre(ties[0])[1]
    output = body_tie(cell, mirror, "top")
    drop = output[2] - PAD / 2
    horizontal(cell, "met1", track_y, ties[0][0], drop + PAD / 2)
    vertical(cell, "met1", drop, output[1], track_y + PAD / 2)

    # resistors: driver tops and the pull-up's first unit to the VDD bar, cell chains end at the
    # bottom, down to the VDD track, which the sources cross on met2
    ends = {id(column): column.resistor.chain(cell, "bottom") for column in driver + cells}
    first, last = req.chain(cell, "top")
    rail = max([column.resistor.poly[3] for column in driver + cells] + [req.poly[3]])
    rail += LANDING_GAP
    tops = [ends[id(column)][1] for column in driver] + [first]
    for end in tops:
        rect(cell, "met1", end[0], end[3] - 0.01, end[2], rail + PAD)
    for end in [ends[id(column)][1] for column in cells]:
        rect(cell, "met1", end[0], track_y, end[2], end[1] + 0.01)

    # Cbias_ok between the rows and the output pair, on a foot of the resistor band
    device = devices["gate_driver_cbias_ok"]
    plate = shapes(device, "met3")[0]
    cap = mim(cell, device, rows_well[2] + WELL_SPACE + NWELL_MARGIN,
              max(top - (plate[3] - plate[1]), output_well[3] + WELL_SPACE + NWELL_MARGIN))
    plate, top_plate = cap["plate"], cap["top"]
    if plate[1] < mirror_y + PAD / 2 + CBIAS_OK_GAP:
        raise RuntimeError("Cbias_ok sits over the mirror track")
    if distance(grow(plate, NWELL_MARGIN), output_well) < WELL_SPACE:
        raise RuntimeError("Cbias_ok's foot is too close to the output pair's n-well")

    # VDD: a met1 strap up the left side over the diode cascode's ring joins the VDD track to
    # the bar over the resistors and on to the logic row
    strap = body_tie(cell, cascode, "left")
    rect(cell, "met1", strap[0], rail, max(end[2] for end in tops), rail + PAD)

    # VDD track down to the bottom plate beside the capm, where via2 may sit
    x = snap((cap["capm"][2] + plate[2]) / 2 - 0.2)
    if x > drop - PAD:
        raise RuntimeError("Cbias_ok's VDD via is past the VDD track's end")
    via(cell, x, track_y, "met1", "met2")
    via(cell, x, plate[3] - 1.0, "met2", "met3")
    vertical(cell, "met2", x, track_y, plate[3] - 1.0)

    # BIAS_OK: top plate over to the bias_ok column's climb
    x, y = climbs["BIAS_OK"]
    y0 = top_plate[1] + 1.0
    rect(cell, "met4", x - PAD / 2, y0, top_plate[0] + 1.0, y0 + STUB)
    vertical(cell, "met4", x, y, y0 + STUB, STUB / 2)

    # VDD met4 lines beside the BIAS_OK climb take its fringe, which Magic would give the
    # substrate even over the n-wells; they start above the link to the top plate
    y = max(y, y0 + STUB + SPACING["met4"] + STUB / 2)
    block.pins += [("VDD", x - GUARD, y, "met4"), ("VDD", x + GUARD, y, "met4")]

    # REQ pull-up's free end, at its right, climbs on met4 past the logic row
    via(cell, centre(last)[0], centre(last)[1], "met1", "met4")
    block.pins.append(("REQ", *centre(last), "met4"))

    # Cpark over the driver resistors and Crun over the pull-up, along the top of the band and
    # clear of the met4 climbs beside them
    device = devices["gate_driver_cslew"]
    plate = shapes(device, "met3")[0]
    y = req.outline[3] - (plate[3] - plate[1])
    ready_x = stacks[id(switch)][0]
    slews = {"PARK": mim(cell, device, driver[0].resistor.outline[0], y),
             "RUN": mim(cell, device, ready_x - STUB / 4 - SPACING["met4"] - 0.1
                        - (plate[2] - plate[0]), y)}
    if slews["RUN"]["plate"][0] < climbs["BIAS_OK"][0] + STUB:
        raise RuntimeError("Crun reaches the cell drains' climbs")
    for net, slew in slews.items():
        x, y = centre(slew["top"])[0], slew["top"][3]
        block.pins.append((net, x, y, "met4"))
        block.pins += [("VNEG", x - GUARD, y + GUARD_GAP, "met4"),
                       ("VNEG", x + GUARD, y + GUARD_GAP, "met4"),
                       ("VNEG", centre(slew["strip"])[0], slew["strip"][3], "met4")]

    # resistor band on VSS under the resistors and the slew MIMs, with a foot round Cbias_ok,
    # and out to the left under the strap, which would otherwise lie over the substrate
    band = grow(bounds([column.resistor.outline for column in driver + cells] + [req.outline]
                       + [slew["plate"] for slew in slews.values()]), NWELL_MARGIN)
    band = rect(cell, "nwell", min(band[0], strap[0] - NWELL_MARGIN), *band[1:])
    # The foot runs on over the output pair, so that the VDD track's way down to the output
    # cascode lies over VSS, and stops in line with the pair, which keeps the nwell.7 space
    # from the deep n-well.
    foot = grow(cap["plate"], NWELL_MARGIN)
    foot = rect(cell, "nwell", foot[0], foot[1], max(foot[2], output_well[2]), band[1] + 0.01)
    for box in (band, foot):
        rect(cell, "hvi", *grow(box, HVI_MARGIN))
    if band[1] < rows_well[3] + WELL_SPACE or foot[1] < output_well[3] + WELL_SPACE:
        raise RuntimeError("the resistor band is too close to the rows' n-wells")

    # VDD logic row above the band on its devices' n-wells, tied on its first device's ring
    units = logic_row(block, devices, VDD_LOGIC, 0, band[3] + WELL_SPACE)
    logic_boxes = nwell_over(cell, units.values())
    logic_well = bounds(logic_boxes)
    tie = body_tie(cell, units[VDD_LOGIC[0]], "left")

    # the strap climbs past the logic row, and VDD leaves it for the channel on met4
    x, y = centre(strap)[0], logic_well[3] + WIDE_PAD / 2
    climb = rect(cell, "met1", strap[0], strap[1], strap[2], y)
    rect(cell, "met1", min(strap[0], tie[0]), tie[1], max(strap[2], tie[2]), tie[3])
    via(cell, x, y, "met1", "met4")
    block.pins.append(("VDD", x, y, "met4"))

    block.logic_boxes = logic_boxes
    boxes.update({"strap": strap, "climb": climb, "logic_well": logic_well, "band": band,
                  "wells": bounds([rows_well, output_well, logic_well])})
    return block


def dnwell_region(devices):
    """Sink row under Cf with the park pull-downs, Rz between the capacitors, the headroom
    resistors under Cc, the VNEG logic row above, and the VSS-bodied parts in an n-well band."""
    block = Block("gate_driver_dnwell")
    cell = block.cell
    boxes = block.boxes

    # sink row, the park pull-downs at its right end
    names = named(interleave([("sink", SINK_CELLS), ("sink_diode", 1)]), SINK_DUMMIES)
    sink = column_row(cell, names, devices["gate_driver_sink"],
                      devices["gate_driver_sink_resistor"], 0, 0, NMOS_GAP)
    x = sink[-1].transistor.outline[2] + NMOS_GAP
    park = {}
    for name in ("park_vneg", "park_vdd"):
        park[name] = Transistor(cell, devices["gate_driver_" + name], x, 0)
        x = park[name].outline[2] + NMOS_GAP

    # GATE: sink and park drains straight down to the route along the bottom
    drains = [column.transistor.strips[1] for column in active(sink) if column.group == "sink"]
    drains += [unit.strips[1] for unit in park.values()]
    for strip in drains:
        rect(cell, "met1", strip[0], SPINE_LEVEL - PAD / 2, strip[2], strip[1] + 0.01)
        via(cell, centre(strip)[0], SPINE_LEVEL, "met1", "met2")

    # SINK_REF: the gate bar, the reference diode's drain up into it
    bar = gate_bar(cell, sink)
    diode = next(column for column in sink if column.group == "sink_diode").transistor
    diode.tie_gate(cell, diode.strips[1:])

    # sink resistor tops on a VNEG bar, which climbs to the channel at its left end
    tops = [column.resistor.chain(cell, "bottom")[1] for column in sink]
    rail = max(column.resistor.poly[3] for column in sink) + LANDING_GAP
    for end in tops:
        rect(cell, "met1", end[0], end[3] - 0.01, end[2], rail + PAD)
    vneg_bar = rect(cell, "met1", sink[0].resistor.outline[0] - STUB, rail,
                    park["park_vdd"].strips[0][2], rail + PAD)
    x = vneg_bar[0] + WIDE_PAD / 2
    via(cell, x, rail + PAD / 2, "met1", "met4")
    block.pins.append(("VNEG", x, rail + PAD / 2, "met4"))

    # Cf over the sink row
    cf = mim(cell, devices["gate_driver_cf"], sink[0].transistor.outline[0], CAP_LEVEL)
    clear = cf["plate"][3] + CAPM_CLEAR + WIDE_PAD / 2
    if clear > rail - WIDE_PAD:
        raise RuntimeError("no room for the climbs between Cf and the VNEG bar")

    # SINK_REF climbs from the diode's gate past Cf's top edge, where it meets the top plate on
    # met4; the park gates climb the same way, since the logic row is in the way of met2
    x = centre(diode.gate)[0]
    block.climb("SINK_REF", x, centre(bar)[1], clear, "met1")
    vertical(cell, "met4", x, cf["top"][3] - 1.0, clear, STUB / 2)

    # SINK_REF's guard on VNEG: met2 beside its climb above the source hops, met4 beside its
    # rise, and a met4 ring round Cf's top plate, closed on the bottom plate's met4 strip
    top, strip = cf["top"], cf["strip"]
    ring_y = top[3] + GUARD_GAP + SHIELD / 2
    low = max(column.resistor.units[0]["bottom"][3] for column in sink) + LANDING_GAP
    boxes["sink_ref_climb"] = (x - GUARD - SHIELD, low, x + GUARD + SHIELD, clear)
    for guard_x in (x - GUARD, x + GUARD):
        vertical(cell, "met2", guard_x, low, clear, SHIELD)
        via(cell, guard_x, clear, "met2", "met4")
        vertical(cell, "met4", guard_x, ring_y, clear, SHIELD)
        block.pins.append(("VNEG", guard_x, clear, "met4"))
    left = top[0] - GUARD_GAP - SHIELD / 2
    bottom = top[1] - GUARD_GAP - SHIELD / 2
    vertical(cell, "met4", left, bottom - SHIELD / 2, ring_y + SHIELD / 2, SHIELD)
    horizontal(cell, "met4", bottom, left, strip[0] + SHIELD, SHIELD)
    horizontal(cell, "met4", ring_y, left, x - GUARD + SHIELD / 2, SHIELD)
    horizontal(cell, "met4", ring_y, x + GUARD - SHIELD / 2, strip[0] + SHIELD, SHIELD)
    rect(cell, "met4", strip[0], bottom - SHIELD / 2, strip[2], ring_y + SHIELD / 2)

    # The park pull-downs' sources reach the VNEG bar on met2, since a source fed only
    # through the p-well counts as open in LVS.
    for unit, net in ((park["park_vneg"], "PARK"), (park["park_vdd"], "NOVDD")):
        contact = unit.gate
        x = unit.outline[2] + GATE_REACH
        rect(cell, "met1", contact[0], contact[1], x + PAD / 2, contact[3])
        block.climb(net, x, centre(contact)[1], clear, "met1")
        if net == "PARK":
            block.pins += [("VNEG", x - GUARD, clear, "met4"), ("VNEG", x + GUARD, clear, "met4")]
        source = unit.strips[0]
        y = source[3] - PAD / 2
        via(cell, centre(source)[0], y, "met1", "met2")
        vertical(cell, "met2", centre(source)[0], y, rail + PAD / 2)
        via(cell, centre(source)[0], rail + PAD / 2, "met1", "met2")

    # Rz between the capacitors, GATE on its first unit and zero on its last, both at the bottom
    device = devices["gate_driver_rz"]
    rz = Resistor(cell, device, cf["plate"][2] + CAPM_CLEAR + Resistor.margin(device),
                  sink[0].resistor.poly[1])
    head, zero = rz.chain(cell, "bottom")
    rect(cell, "met1", head[0], SPINE_LEVEL - PAD / 2, head[2], head[1] + 0.01)
    via(cell, centre(head)[0], SPINE_LEVEL, "met1", "met2")
    zero_x, zero_y = centre(zero)
    via(cell, zero_x, zero_y, "met1", "met4")

    # Cc over the headroom resistors, its top plate reaching back to Rz. It moves right as far
    # as the VNEG logic row needs, so that the sense hysteresis resistor still fits between
    # the row's end and the headroom resistors, which stand right-aligned under Cc.
    names = ["rheadroom_ref", "rhyst", "rheadroom", "rsense_hyst"]
    ref, rhyst, rheadroom, hyst = (width_of(devices["gate_driver_" + name]) for name in names)
    row = sum(width_of(devices["gate_driver_" + name]) for name in VNEG_LOGIC)
    row_end = vneg_bar[0] + 2 * STUB + row + ROW_GAP * (len(VNEG_LOGIC) - 1) + GATE_REACH + PAD / 2
    plate = shapes(devices["gate_driver_cc"], "met3")[0]
    x = zero_x + WIDE_PAD / 2 + CAPM_CLEAR
    arrays_left = (x + plate[2] - plate[0] - 3 * BAND_MARGIN - 2 * ARRAY_GAP
                   - ref - rhyst - rheadroom)
    x += max(0.0, row_end + hyst + 2 * RPM_SPACE + 0.05 - arrays_left)
    cc = mim(cell, devices["gate_driver_cc"], x, CAP_LEVEL)
    rect(cell, "met4", zero_x - WIDE_PAD / 2, zero_y - STUB / 2, cc["top"][0] + 1.0,
         zero_y + STUB / 2)

    # headroom resistors right-aligned under Cc, the VSS reference resistor in its own band
    arrays = {}
    x = cc["plate"][2] - BAND_MARGIN
    for name in ("rheadroom_ref", "rhyst", "rheadroom"):
        device = devices["gate_driver_" + name]
        x -= width_of(device)
        arrays[name] = Resistor(cell, device, x + Resistor.margin(device), sink[0].resistor.poly[1])
        x -= 2 * BAND_MARGIN + ARRAY_GAP if name == "rheadroom_ref" else ARRAY_GAP
    for name, nets in (("rheadroom", ("HEADROOM", "headroom_mid")),
                       ("rhyst", ("headroom_mid", "sense_mid")),
                       ("rheadroom_ref", ("HEADROOM_REF", "VSS"))):
        for net, pad in zip(nets, arrays[name].chain(cell, "top")):
            via(cell, *centre(pad), "met1", "met2")
            block.pins.append((net, *centre(pad), "met2"))

    # VNEG logic row along the top, over Cf and the left part of Cc. Its risers stay short,
    # because Magic books the fringe of metal over the isolated p-well to the substrate.
    row_y = cc["plate"][3] - max(outline_of(devices["gate_driver_" + name])[3]
                                 - outline_of(devices["gate_driver_" + name])[1]
                                 for name in VNEG_LOGIC + ["invert_p"])
    if row_y < clear + LOGIC_GAP:
        raise RuntimeError("the VNEG logic row reaches down to the climbs above Cf")
    units = logic_row(block, devices, VNEG_LOGIC, vneg_bar[0] + 2 * STUB, row_y)
    logic = bounds([unit.outline for unit in units.values()])
    if logic[2] > arrays["rheadroom"].outline[0]:
        raise RuntimeError("the VNEG logic row reaches the headroom resistor's pins")
    for name in VNEG_TIES:
        strip = units[name].strips[0]
        units[name].tie(cell, strip, strip[3] - PAD / 2)

    # sense hysteresis resistor under Cc, in the gap between the logic row's end and the
    # headroom resistor, so its ends climb past the row
    device = devices["gate_driver_rsense_hyst"]
    gap = (units[VNEG_LOGIC[-1]].outline[2] + GATE_REACH + PAD / 2, arrays["rheadroom"].outline[0])
    x = snap((gap[0] + gap[1] - width_of(device)) / 2)
    if x - gap[0] < RPM_SPACE:
        raise RuntimeError("no room for the sense hysteresis resistor beside the logic row")
    hyst = Resistor(cell, device, x + Resistor.margin(device), sink[0].resistor.poly[1])
    for net, pad in zip(("sense_source", "VNEG"), hyst.chain(cell, "top")):
        via(cell, *centre(pad), "met1", "met2")
        block.pins.append((net, *centre(pad), "met2"))

    # VSS band: the reference resistor and the inverter's PMOS, between the resistor's pins
    ref = arrays["rheadroom_ref"]
    invert = logic_row(block, devices, ["invert_p"], ref.x(2), row_y)["invert_p"]
    boxes["band"] = (ref.outline[0] - BAND_MARGIN, ref.outline[1] - BAND_MARGIN,
                     ref.outline[2], invert.outline[3] + BAND_MARGIN)

    # bottom plates on VNEG: their met4 strips climb to the channel
    for cap in (cf, cc):
        block.pins.append(("VNEG", centre(cap["strip"])[0], cap["strip"][3], "met4"))

    # extent of the content and the caps, for the deep n-well
    boxes["inner"] = bounds([column.transistor.outline for column in sink]
                            + [column.resistor.outline for column in sink]
                            + [unit.outline for unit in park.values()]
                            + [rz.outline, hyst.outline, logic, invert.outline, cf["plate"],
                               cc["plate"]]
                            + [array.outline for array in arrays.values()])
    boxes["left"] = bounds([column.transistor.outline for column in sink])
    boxes["sink_resistors"] = bounds([column.resistor.outline for column in sink])
    boxes["rz"] = rz.outline
    boxes["logic"] = logic
    boxes.update({"cf_capm": cf["capm"], "cc_capm": cc["capm"]})
    return block


def polygons(cell, layer):
    """Every polygon of one layer in a cell and its references."""
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def plate_shield(cell, plates, vss_ring, bare):
    """met1 on VSS under the plates and out to the VSS ring, in pieces that each reach the
    ring, clear of other met1, of transistor gates and of the boxes in bare. Magic books metal
    over the deep n-well to the substrate, so the bare plates put VNEG's ripple into VSUB;
    over a met1 plate it goes to VSS instead. Rz and the sink resistors stay under the VNEG
    plates, since poly coupled to VSS there would move GATE and the sink against VNEG."""
    boxes = [tuple(snap(value) for value in box) for box in ring(vss_ring, TAP_WIDTH)]
    sides = [gdstk.rectangle(*corners(box)) for box in boxes]
    met1 = [shape for shape in polygons(cell, LAYERS["met1"])
            if tuple(snap(v) for corner in shape.bounding_box() for v in corner) not in boxes]
    marker = polygons(cell, RPM)
    gates = [shape for shape in polygons(cell, LAYERS["poly"])
             if not gdstk.boolean(shape, marker, "and")]
    keep = ([grown for shape in met1 for grown in gdstk.offset(shape, SHIELD_SPACE, join="miter")]
            + [grown for shape in gates
               for grown in gdstk.offset(shape, SHIELD_POLY_SPACE, join="miter")]
            + [gdstk.rectangle(*corners(grow(box, SHIELD_CLEAR))) for box in bare])
    area = [gdstk.rectangle(*corners(grow(box, SHIELD_REACH))) for box in plates]
    inside = gdstk.rectangle(*corners(grow(vss_ring, -TAP_WIDTH / 2)))
    shield = gdstk.boolean(gdstk.boolean(area, inside, "and"), keep, "not")
    shield = gdstk.offset(gdstk.offset(shield, -SHIELD_MIN / 2, join="miter"), SHIELD_MIN / 2,
                          join="miter")
    for piece in shield:
        if gdstk.boolean(piece, sides, "and"):
            piece.layer, piece.datatype = LAYERS["met1"]
            cell.add(piece)


# channel

def free_x(pins, x0, x1, step=0.05):
    """The x between x0 and x1 farthest from every pin."""
    xs = [x for _, x, _, _ in pins]
    best, clearance = x0, -1.0
    x = x0
    while x <= x1:
        gap = min((abs(x - other) for other in xs), default=1e9)
        if gap > clearance:
            best, clearance = x, gap
        x += step
    return snap(best)


class Channel:
    """Horizontal met3 tracks from y0 up, each pin rising to its net's track on its metal."""

    def __init__(self, y0):
        self.y0 = y0
        self.pins = []
        self.reaches = {}

    def add(self, pins):
        self.pins += pins

    def reach(self, net, x):
        self.reaches.setdefault(net, []).append(x)

    def check(self):
        """Risers on the same metal must not meet, since they all run up into the channel."""
        for layer, width in (("met2", PAD), ("met4", STUB / 2)):
            xs = sorted((x, net) for net, x, _, pin_layer in self.pins if pin_layer == layer)
            for (xa, a), (xb, b) in zip(xs, xs[1:]):
                if a != b and xb - xa < JUNCTION / 2 + width / 2 + SPACING[layer]:
                    raise RuntimeError(f"{layer} risers of {a} and {b} at x = {xa}, {xb} collide")

    def draw(self, cell, groups=(), inside=None, floor=None):
        """Assign and draw the tracks. Each group (shield, nets) goes on top, every net of it
        between two tracks of the shield net over a met1 plate of that net, which stays within
        inside (x0, x1); the shield's own pins land on the group's lowest track. A met1 plate
        of the floor net lies under the ordinary tracks."""
        self.check()
        spans = {}
        for net, x, _, _ in self.pins:
            spans.setdefault(net, []).extend((x - TRACK_END, x + TRACK_END))
        for net, xs in self.reaches.items():
            spans.setdefault(net, []).extend(xs)
        extent = {net: (min(xs), max(xs)) for net, xs in spans.items()}

        # ordinary nets share tracks where their spans leave room
        grouped = {net for shield, nets in groups for net in (shield, *nets)}
        tracks = []
        for net in sorted((net for net in spans if net not in grouped),
                          key=lambda net: (net != floor, extent[net][0], net)):
            x0, x1 = extent[net]
            for track in tracks:
                if track[-1][2] + TRACK_PITCH - TRACK < x0:
                    track.append((net, x0, x1))
                    break
            else:
                tracks.append([(net, x0, x1)])
        plates = []
        for shield, nets in groups:
            x0 = min(extent[net][0] for net in (shield, *nets))
            x1 = max(extent[net][1] for net in (shield, *nets))
            first = len(tracks)
            tracks.append([(shield, x0, x1)])
            for net in nets:
                tracks += [[(net, *extent[net])], [(shield, x0, x1)]]
            plates.append((shield, nets, first, len(tracks) - 1))

        levels, boxes, drawn = {}, {}, []
        for number, track in enumerate(tracks):
            y = self.y0 + TRACK / 2 + number * TRACK_PITCH
            drawn.append([])
            for net, x0, x1 in track:
                box = rect(cell, "met3", x0, y - TRACK / 2, x1, y + TRACK / 2)
                drawn[-1].append((net, box))
                if net not in levels:
                    levels[net], boxes[net] = y, box
        for net, x, y, layer in self.pins:
            top = levels[net]
            vertical(cell, layer, x, y, top, PAD if layer == "met2" else STUB / 2)
            junction = (x - JUNCTION / 2, top - TRACK / 2, x + JUNCTION / 2, top + TRACK / 2)
            stack(cell, junction, *(("met2", "met3") if layer == "met2" else ("met3", "met4")))

        # Every met2 riser counts for the vias below, since any of them may pass a plate's lines.
        risers = [pin for pin in self.pins if pin[3] == "met2"]
        clear = cut_size("met1", "met3") / 2 + PAD / 2 + SPACING["met2"]
        margin = TRACK_PITCH / 2 - TRACK / 2 - SPACING["met2"]

        # shield plates, joined to their tracks where no met2 riser passes
        for shield, nets, first, last in plates:
            lines = [box for number in range(first, last + 1)
                     for net, box in drawn[number] if net == shield]
            x0, y0, x1, y1 = bounds(lines)
            if inside:
                x0, x1 = max(x0, inside[0]), min(x1, inside[1])
            plate = rect(cell, "met1", x0, y0 - margin, x1, y1 + margin)
            for x in (free_x(risers, plate[0] + STUB, plate[0] + 20),
                      free_x(risers, plate[2] - 20, plate[2] - STUB)):
                if min((abs(x - pin[1]) for pin in risers), default=clear) < clear:
                    raise RuntimeError(f"no room for {shield}'s plate vias near x = {x}")
                for box in lines:
                    if box[0] + PAD <= x <= box[2] - PAD:
                        via(cell, x, centre(box)[1], "met1", "met3", height=TRACK)

        # floor under the ordinary tracks, up to the first shield plate, joined to its own
        # tracks where no met2 riser passes
        if floor:
            x0, x1 = inside
            ordinary = len(tracks) - sum(last - first + 1 for _, _, first, last in plates)
            top = self.y0 + ordinary * TRACK_PITCH - margin - WIDE_SPACE
            plate = rect(cell, "met1", x0, self.y0 - CHANNEL_GAP / 2, x1, top)
            for number, track in enumerate(drawn):
                for net, box in track:
                    if net != floor or box[3] > top:
                        continue
                    for x in (free_x(risers, box[0] + STUB, box[0] + 20),
                              free_x(risers, box[2] - 20, box[2] - STUB)):
                        if min(abs(x - pin[1]) for pin in risers) >= clear:
                            via(cell, x, centre(box)[1], "met1", "met3", height=TRACK)
            self.floor = plate
        self.top = self.y0 + len(tracks) * TRACK_PITCH
        return boxes


# cell

def draw(devices):
    cell = gdstk.Cell("gate_driver")

    vdd = vdd_region(devices)
    vdd.merge(cell)
    logic_well = vdd.boxes["logic_well"]
    band = vdd.boxes["band"]

    # deep n-well region to the right at the kit's spacing, the GATE route under its sink row
    # just inside the VDD ring's bottom side
    wells = dnwell_region(devices)
    inner = wells.boxes["inner"]
    spine_y = -RING_GAP / 2
    dx = vdd.boxes["wells"][2] + DNWELL_SPACE + DNWELL_MARGIN - inner[0]
    wells.shift(dx, spine_y - SPINE_LEVEL)
    wells.merge(cell)
    rings = deep_well(cell, wells.boxes["inner"], (band[1], band[3]))
    vss = wells.boxes["band"]
    rect(cell, "nwell", vss[0], vss[1], rings["dnwell"][2], rings["dnwell"][3])
    rect(cell, "hvi", *grow(rings["nwell"], HVI_MARGIN))

    # the resistor band runs on into the deep n-well's ring, which carries VSS
    rect(cell, "nwell", band[2] - 0.01, band[1], rings["dnwell"][0], band[3])
    rect(cell, "hvi", band[2], band[1] - HVI_MARGIN, rings["nwell"][0], band[3] + HVI_MARGIN)

    # GATE: from the output cascode into the p-well, down beside the sink row and along the
    # bottom to the right edge, between two VNEG lines on met2. Magic gives a lone met2 line
    # 17 aF per um to the substrate even over the VNEG p-well and under the caps; met2
    # neighbours take that fringe.
    start = centre(vdd.boxes["GATE"])
    turn = snap(wells.boxes["left"][0] - STUB)
    horizontal(cell, "met2", start[1], start[0], turn + SPINE / 2, SPINE)
    vertical(cell, "met2", turn, start[1] + SPINE / 2, spine_y - SPINE / 2, SPINE)
    d = SPINE / 2 + SHIELD_GAP + SHIELD / 2
    x0 = start[0] - SPINE / 2
    horizontal(cell, "met2", start[1] + d, x0, turn + d + SHIELD / 2, SHIELD)
    vertical(cell, "met2", turn + d, start[1] + d, spine_y + d, SHIELD)
    horizontal(cell, "met2", start[1] - d, x0, turn - d + SHIELD / 2, SHIELD)
    vertical(cell, "met2", turn - d, start[1] - d, spine_y - d, SHIELD)
    for cap in ("cf_capm", "cc_capm"):
        x = wells.boxes[cap][2] + CAPM_VIA
        for y in (spine_y + d, spine_y - d):
            via(cell, x, y, "met2", "met3")

    # channel over both regions; VSS climbs from the top side of its ring
    channel = Channel(max(logic_well[3] + WIDE_PAD, rings["ptap"][3]) + CHANNEL_GAP)
    channel.add(vdd.pins + wells.pins)
    top = side(rings["ntap"], "top")
    x = free_x(channel.pins, top[0] + 2 * STUB, top[2] - 2 * STUB)
    via(cell, x, centre(top)[1], "met1", "met4")
    channel.add([("VSS", x, centre(top)[1], "met4")])

    # the outer substrate ring, its top side above the channel, its ports at both edges
    (x0, y0), (x1, y1) = cell.bounding_box()
    outer = [snap(x0 - OUTER_GAP - TAP_WIDTH), snap(y0 - OUTER_GAP - TAP_WIDTH),
             snap(x1 + OUTER_GAP + TAP_WIDTH)]
    left, right = snap(outer[0] - IMPLANT_MARGIN), snap(outer[2] + IMPLANT_MARGIN)
    channel.reach("PCAS5", left)
    for net in ("ICAS", "PARK", "RUN", "BIAS_OK", "VNEG"):
        channel.reach(net, right)
    inside = (outer[0] + TAP_WIDTH + OUTER_GAP / 2, outer[2] - TAP_WIDTH - OUTER_GAP / 2)
    tracks = channel.draw(cell, [("VDD", ["BIAS_OK"]), ("VNEG", ["SINK_REF", "ICAS", "RUN", "PARK"])],
                          inside, "VSS")
    outer = (*outer, snap(max(channel.top, y1) + OUTER_GAP + TAP_WIDTH))

    # VSS n-well under the channel, tied by an n-tap under the VSS floor. Magic books the
    # shield plates' metal over bare substrate to VSUB, which put VNEG's ripple into it.
    # Right of the VDD logic well it reaches down towards the deep n-well, under the risers,
    # and within the nwell.7 space of the deep n-well it keeps above it.
    split = min(logic_well[2] + WELL_SPACE, rings["dnwell"][0] - DNWELL_SPACE)
    top = channel.top + CHANNEL_WELL_OVER
    well = (inside[0] + CHANNEL_WELL_INSET, logic_well[3] + WELL_SPACE, split, top)
    low = rings["dnwell"][3] + DNWELL_SPACE
    if split < logic_well[2] + WELL_SPACE:
        low = max(low, well[1])
    low = (split, low, inside[1] - CHANNEL_WELL_INSET, top)
    for box in (well, low):
        rect(cell, "nwell", *box)
        rect(cell, "hvi", *grow(box, HVI_MARGIN))

    # The same n-well reaches down round the VDD logic row, to the space from its devices'
    # own wells, so the risers from the lower devices do not cross bare substrate.
    space = [gdstk.rectangle(*corners(grow(box, FINGER_SPACE))) for box in vdd.logic_boxes]
    reach = gdstk.rectangle((well[0], band[3]), (split, well[1] + 0.01))
    fingers = gdstk.boolean(reach, space, "not")
    fingers = gdstk.offset(gdstk.offset(fingers, -NWELL_WIDTH / 2, join="miter"),
                           NWELL_WIDTH / 2, join="miter")
    for finger in fingers:
        finger.layer, finger.datatype = LAYERS["nwell"]
        cell.add(finger)
        marker = gdstk.offset(finger, HVI_MARGIN, join="miter")[0]
        marker.layer, marker.datatype = LAYERS["hvi"]
        cell.add(marker)
    floor = max(well[1], low[1]) + CHANNEL_TAP_INSET
    tap = (well[0] + CHANNEL_TAP_INSET, floor, low[2] - CHANNEL_TAP_INSET, floor + TAP_WIDTH)
    if tap[3] > channel.floor[3]:
        raise RuntimeError("the channel's n-tap is not under the VSS floor")
    tap_strip(cell, tap, "n")
    tap_ring(cell, outer, "p")
    outline = tuple(snap(value) for value in grow(outer, IMPLANT_MARGIN))

    # substrate rings joined on met1 at the bottom and the right
    sub = rings["ptap"]
    x = centre(side(sub, "bottom"))[0]
    rect(cell, "met1", x - LANDING, outer[1], x + LANDING, sub[1] + TAP_WIDTH)
    y = centre(side(sub, "right"))[1]
    rect(cell, "met1", sub[2] - TAP_WIDTH, y - LANDING, outer[2], y + LANDING)

    # GATE and its shields out to the right edge
    horizontal(cell, "met2", spine_y, turn - SPINE / 2, outline[2], SPINE)
    horizontal(cell, "met2", spine_y + d, turn + d - SHIELD / 2, outline[2], SHIELD)
    horizontal(cell, "met2", spine_y - d, turn - d - SHIELD / 2, outline[2], SHIELD)
    label(cell, "GATE", "met2", outline[2] - STUB / 2, spine_y)

    # IOUT and PBIAS5 out to the left edge
    for net in ("IOUT", "PBIAS5"):
        box = vdd.boxes[net]
        horizontal(cell, "met3", centre(box)[1], outline[0], box[2])
        label(cell, net, "met3", outline[0] + STUB / 2, centre(box)[1])

    # channel ports
    for net in ("ICAS", "PARK", "RUN", "BIAS_OK", "VNEG"):
        label(cell, net, "met3", outline[2] - STUB / 2, centre(tracks[net])[1])
    label(cell, "PCAS5", "met3", outline[0] + STUB / 2, centre(tracks["PCAS5"])[1])

    # VSS on met1 under Cc's and Cf's bottom plates, joined to the deep n-well's ring
    spine = (turn, spine_y - d - SHIELD, outline[2], spine_y + d + SHIELD)
    plate_shield(cell, [wells.boxes["cc_capm"], wells.boxes["cf_capm"], wells.boxes["logic"]],
                 rings["ntap"], [wells.boxes["rz"], wells.boxes["sink_resistors"],
                                 wells.boxes["sink_ref_climb"], spine])

    # VDD from the strap out to the left edge, where the core's route arrives above the
    # error amplifier
    climb = vdd.boxes["climb"]
    y = outline[1] + VDD_PIN
    if not climb[1] + LANDING < y < climb[3] - LANDING:
        raise RuntimeError("the VDD pin is off the strap's climb")
    pad = (climb[2] - 2 * LANDING, y - LANDING / 2, climb[2], y + LANDING / 2)
    rect(cell, "met1", *pad)
    stack(cell, pad, "met1", "met2")
    rect(cell, "met2", outline[0], pad[1], pad[2], pad[3])
    label(cell, "VDD", "met2", outline[0] + LANDING / 2, y)

    # VSS down to the bottom edge, VSUB labelled on its ring
    bottom = side(rings["ntap"], "bottom")
    ring_pin(cell, "VSS", bottom, centre(bottom)[0], outline[1])
    box = side(outer, "left")
    label(cell, "VSUB", "met1", centre(box)[0], box[1] + 2 * TAP_WIDTH)

    return finish(cell, PORTS, outline)


if __name__ == "__main__":
    build("gate_driver", DEVICES, draw)
