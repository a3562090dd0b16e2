# Bias block: NMOS and resistors in a VSS p-well in a deep n-well, PMOS in two small VDD n-wells

import math

import gdstk

from devices import (IMPLANT_MARGIN, TAP_WIDTH, bounds, build, centre, distance, finish, grow,
                     isolation, label, placed, rect, res_high_po, shapes, side, snap, square, stack,
                     tap_ring, tap_strip, tie, Unit)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
PFET5 = "sky130_fd_pr__pfet_g5v0d10v5"
NFET5 = "sky130_fd_pr__nfet_g5v0d10v5"

RESISTOR_WIDTH = 0.35

# NMOS row, left to right: every W=12 L=6 unit shares the NBIAS gate bar, the unit and the
# copy stand in the middle with four wide units on each side
NMOS_ROW = ["dummy", "pcas_low", "pcas_high", "start_sense", "wide", "wide", "wide", "wide",
            "unit", "copy", "wide", "wide", "wide", "wide", "pcas5_high", "pcas5_low", "dummy"]

# drain and source of each unit, left strip first
UNIT_STRIPS = {
    "dummy": ("VSS", "VSS"),
    "pcas_low": ("VSS", "pcas_n1"),
    "pcas_high": ("pcas_n1", "PCAS"),
    "start_sense": ("START", "VSS"),
    "wide": ("PBIAS", "DEGEN"),
    "unit": ("NBIAS", "VSS"),
    "copy": ("VSS", "copy_drain"),
    "pcas5_high": ("PCAS5", "pcas5_n1"),
    "pcas5_low": ("pcas5_n1", "VSS"),
}

def chain(first, last, prefix, count):
    """Nets on the (left, right) ends of units in series, the links alternating sides."""
    nets = [first] + [f"{prefix}{index}" for index in range(1, count)] + [last]
    units = []
    for index in range(count):
        pair = (nets[index], nets[index + 1])
        units.append(pair if index % 2 == 0 else pair[::-1])
    return units


# resistor chains, each an array of units lying along x: length and the (left, right) nets of
# each unit from the bottom of the array
DEGEN_UNITS = [("DEGEN", "degen1"), ("degen2", "degen1"), ("degen2", "degen3"), ("VSS", "degen3")]

RESISTORS = {
    "degen": (17.95, DEGEN_UNITS),
    "ncas": (100, chain("NCAS_FOOT", "VSS", "ncas_r", 4)),
    "pcas": (92, chain("VDD", "PCAS_TOP", "pcas_r", 6)),
    "pcas5": (101, chain("VDD", "PCAS5_TOP", "pcas5_r", 8)),
    "diode": (53.75, chain("VDD", "pbias5_source", "diode_r", 4)),
}

# nets routed through the channel between the NMOS row and the resistors, lowest first
# Nets that follow VSS lie below VDD and those that follow VDD above it, because PBIAS moving
# against VDD moves the tail current, and VOUT with it (0.9 dB of VDD rejection at ss_cold
# with NBIAS and NCAS_FOOT beside PBIAS).
TRUNKS = ["VSS", "DEGEN", "copy_drain", "START", "NBIAS", "NCAS_FOOT", "NCAS", "VDD", "PBIAS",
          "PCAS", "PBIAS5", "PCAS5", "pbias5_source", "PCAS5_TOP", "PCAS_TOP"]
LEFT_PORTS = ["PBIAS", "PCAS", "NCAS"]
RIGHT_PORTS = ["PBIAS5", "PCAS5"]

DEVICES = {
    "bias_unit": (NFET, {"w": 12, "l": 6, "guard": 0, "botc": 0}),
    "bias_start": (NFET, {"w": 0.42, "l": 2, "guard": 0, "botc": 0}),
    "bias_copy_cas": (NFET, {"w": 8, "l": 1, "guard": 0, "botc": 0}),
    "bias_ncas_replica": (NFET, {"w": 4, "l": 1, "nf": 8, "guard": 0, "botc": 0}),
    "bias_mirror": (PFET, {"w": 8, "l": 8, "nf": 2, "guard": 0, "botc": 0}),
    "bias_ncas_source": (PFET, {"w": 4, "l": 10, "guard": 0, "botc": 0}),
    "bias_pcas_replica": (PFET, {"w": 8, "l": 1, "nf": 8, "guard": 0, "botc": 0}),
    "bias_pbias5_diode": (PFET5, {"w": 16, "l": 2, "guard": 0, "botc": 0}),
    "bias_pbias5_cas": (PFET5, {"w": 8, "l": 1, "guard": 0, "botc": 0}),
    "bias_pcas5_replica": (PFET5, {"w": 8, "l": 1, "nf": 4, "guard": 0, "botc": 0}),
    "bias_start_pull": (PFET5, {"w": 0.42, "l": 8, "guard": 0, "botc": 0}),
    "bias_ncas_reset": (NFET5, {"w": 0.42, "l": 20, "guard": 0, "botc": 0}),
}
DEVICES.update({f"bias_r_{name}": (res_high_po(RESISTOR_WIDTH),
                                   {"w": RESISTOR_WIDTH, "l": length, "nx": len(units),
                                    "guard": 0})
                for name, (length, units) in RESISTORS.items()})

PORTS = ["VDD", "VSS", "VSUB", "PBIAS", "PCAS", "NCAS", "PBIAS5", "PCAS5"]

# spacings in um
NMOS_SPACE = 1.0
PMOS_SPACE = 0.4
PMOS5_SPACE = 1.0
RING_GAP = 0.3
RING_GAP5 = 0.4
NWELL_MARGIN = 0.18
NWELL_MARGIN5 = 0.2
TAP_ENCLOSURE5 = 0.33
HVI_MARGIN = 0.2
WELL_SPACE = 2.5
DNWELL_SPACE = 4.5
OUTER_GAP = 1.0
CHANNEL_GAP = 1.2
TRUNK_PITCH = 0.8
TRUNK = 0.4
RISER = 0.4
PIN = 0.6
POOL_GAP = 1.5
POOL_PITCH = 1.0
BAND_GAP = 1.6
ARRAY_GAP = 1.2
STUB = 0.8
SMALL_PIN_DROP = 0.7
# the pull-up's gate rises between the PCAS5 replica's pins
PULL_PIN = 2.4
# NCAS reset beside the source resistor: its gap from that array, between its two devices
# diffusions (their hvntm 0.7 apart), and from its p-tap
RESET_GAP = 3.0
RESET_SPACE = 1.2
RESET_TAP_GAP = 0.6

# NMOS strips: track levels from the row's centre, and the level of single pins
PBIAS_LEVEL = 3.0
DEGEN_LEVEL = -3.0
LOCAL_LEVEL = -1.5
PIN_LEVEL = 0.0


class Router:
    """Pins of each net rise on met3 to the net's met2 trunk in the channel."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}

    def pin(self, net, x, y, bottom="met1"):
        box = square(x, y, PIN)
        stack(self.cell, box, bottom, "met3")
        self.pins.setdefault(net, []).append((snap(x), snap(y)))

    def draw(self, levels, reach):
        risers = []
        for net, points in self.pins.items():
            y = levels[net]
            xs = [x for x, _ in points] + list(reach.get(net, []))
            rect(self.cell, "met2", min(xs) - PIN / 2, y - TRUNK / 2, max(xs) + PIN / 2,
                 y + TRUNK / 2)
            for x, py in points:
                stack(self.cell, square(x, y, PIN), "met2", "met3")
                box = (x - RISER / 2, min(y, py), x + RISER / 2, max(y, py))
                rect(self.cell, "met3", *box)
                risers.append((net, grow(box, PIN / 2 - RISER / 2)))
        # risers of one net may overlap, but never stand closer than the met3 spacing
        clashes = [f"{net} {box} against {other} {box2}"
                   for index, (net, box) in enumerate(risers)
                   for other, box2 in risers[index + 1:]
                   if distance(box, box2) < 0.3 and (other != net or distance(box, box2) > 0)]
        if clashes:
            raise RuntimeError("risers too close:\n" + "\n".join(clashes))


def strip_pin(router, net, strip, y):
    router.pin(net, centre(strip)[0], y)


def small_pin(cell, router, net, strip, below):
    """A narrow device's strip carried below its diffusion to a pin."""
    x = centre(strip)[0]
    y = below - SMALL_PIN_DROP
    rect(cell, "met1", x - 0.15, y, x + 0.15, strip[3])
    router.pin(net, x, y)


# NMOS row

def nmos_row(cell, devices, router):
    device = devices["bias_unit"]
    diff = shapes(device, "diff")[0]
    width = diff[2] - diff[0]
    units = []
    x = 0.0
    for _ in NMOS_ROW:
        units.append(Unit(cell, device, x + width / 2, 0.0))
        x += width + NMOS_SPACE

    # NBIAS gate bar over every active unit, the unit itself tied to it as a diode
    active = [unit for unit, name in zip(units, NMOS_ROW) if name != "dummy"]
    bar = rect(cell, "met1", *bounds([unit.gates[0] for unit in active]))
    tracks = {"PBIAS": [], "DEGEN": [], "pcas_n1": [], "pcas5_n1": []}
    vss = []
    for unit, name in zip(units, NMOS_ROW):
        nets = UNIT_STRIPS[name]
        if name == "dummy":
            for strip in unit.strips:
                tie(cell, unit.gates[0], strip)
        if name == "unit":
            tie(cell, unit.gates[0], unit.strips[0])
        for net, strip in zip(nets, unit.strips):
            if net == "VSS":
                vss.append(strip)
            elif net in tracks:
                tracks[net].append(strip)
            elif net != "NBIAS":
                strip_pin(router, net, strip, PIN_LEVEL)
    levels = {"PBIAS": PBIAS_LEVEL, "DEGEN": DEGEN_LEVEL, "pcas_n1": LOCAL_LEVEL,
              "pcas5_n1": LOCAL_LEVEL}
    for net, strips in tracks.items():
        y = levels[net]
        for strip in strips:
            stack(cell, square(centre(strip)[0], y, 0.5), "met1", "met2")
        xs = [centre(strip)[0] for strip in strips]
        rect(cell, "met2", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
    router.pin("PBIAS", centre(tracks["PBIAS"][0])[0], PBIAS_LEVEL, "met2")
    router.pin("DEGEN", centre(tracks["DEGEN"][-1])[0], DEGEN_LEVEL, "met2")
    middle = units[NMOS_ROW.index("unit")]
    router.pin("NBIAS", centre(middle.gates[0])[0], centre(bar)[1])

    # start injector, copy cascode and NCAS replica beyond the right dummy
    x = units[-1].diff[2] + NMOS_SPACE
    small = {}
    for name in ("bias_start", "bias_copy_cas", "bias_ncas_replica"):
        device = devices[name]
        diff = shapes(device, "diff")[0]
        w, h = diff[2] - diff[0], diff[3] - diff[1]
        small[name] = Unit(cell, device, x + w / 2, units[0].diff[3] - h / 2)
        x += w + NMOS_SPACE
    start = small["bias_start"]
    below = start.diff[1]
    small_pin(cell, router, "PBIAS", start.strips[0], below)
    small_pin(cell, router, "NBIAS", start.strips[1], below)
    gate = start.gates[0]
    router.pin("START", centre(gate)[0], gate[3] + 0.5)
    rect(cell, "met1", gate[0], gate[1], gate[2], gate[3] + 0.5)

    copy_cas = small["bias_copy_cas"]
    replica = small["bias_ncas_replica"]
    ncas_bar = rect(cell, "met1", *bounds(copy_cas.gates + replica.gates))
    tie(cell, replica.gates[0], replica.strips[0])
    y = centre(copy_cas.diff)[1]
    strip_pin(router, "copy_drain", copy_cas.strips[0], y)
    strip_pin(router, "PBIAS5", copy_cas.strips[1], y)
    strip_pin(router, "NCAS_FOOT", replica.strips[-1], centre(replica.diff)[1])
    router.pin("NCAS", centre(replica.gates[2])[0], centre(ncas_bar)[1])

    outlines = [unit.outline for unit in units + list(small.values())]
    inner = bounds(outlines + [bar, ncas_bar, square(centre(gate)[0], gate[3] + 0.5, PIN)])
    ring = tap_ring_around(cell, inner, "p", RING_GAP)
    bottom = side(ring, "bottom")
    for strip in vss:
        rect(cell, "met1", strip[0], bottom[1] + TAP_WIDTH / 2, strip[2], strip[1] + 0.01)
    return ring


def tap_ring_around(cell, inner, kind, gap):
    outer = tuple(snap(v) for v in grow(grow(inner, gap), TAP_WIDTH))
    tap_ring(cell, outer, kind)
    return outer


# resistors

def resistor_band(cell, devices, router, x0, y0, external):
    """Arrays stacked upwards from (x0, y0), left ends in line; returns the band's box and
    each array's box."""
    y = y0
    boxes = {}
    pool = {"left": 0, "right": 0}
    ends_at = []
    for name, (length, units) in RESISTORS.items():
        device = devices[f"bias_r_{name}"]
        reference = gdstk.Reference(device, (0, 0), rotation=math.pi / 2)
        (bx0, by0), _ = reference.bounding_box()
        reference.origin = (snap(x0 - bx0), snap(y - by0))
        cell.add(reference)
        (bx0, by0), (bx1, by1) = reference.bounding_box()
        box = tuple(snap(v) for v in (bx0, by0, bx1, by1))
        boxes[name] = box
        pads = placed(reference, "met1")
        middle = centre(box)[0]
        ends = {"left": sorted((p for p in pads if p[2] < middle), key=lambda p: p[1]),
                "right": sorted((p for p in pads if p[0] > middle), key=lambda p: p[1])}
        found = {}
        for index, (left, right) in enumerate(units):
            for end, net in (("left", left), ("right", right)):
                found.setdefault(net, []).append((end, index, ends[end][index]))
        for net, places in found.items():
            if net in external:
                for end, index, pad in places:
                    ends_at.append((net, end, pad))
            elif len(places) == 2:
                (end, first, a), (end2, second, b) = places
                if end != end2 or abs(first - second) != 1:
                    raise RuntimeError(f"{name}: {net} does not join neighbouring ends")
                rect(cell, "met1", a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
        y = box[3] + ARRAY_GAP

    band = bounds(boxes.values())
    for net, end, pad in ends_at:
        py = centre(pad)[1]
        if end == "left":
            x = band[0] - POOL_GAP - pool["left"] * POOL_PITCH
            rect(cell, "met1", x, pad[1], pad[2], pad[3])
        else:
            x = band[2] + POOL_GAP + pool["right"] * POOL_PITCH
            rect(cell, "met1", pad[0], pad[1], x, pad[3])
        pool[end] += 1
        router.pin(net, x, py)
    return band, boxes


def ncas_reset(cell, devices, router, x0, y0, top):
    """The NCAS reset's two 5 V devices in series on a line from (x0, y0), VSS end first,
    under a p-tap that runs along them and down their left end, all under one thick-oxide
    marker below top. The tap keeps every n-diffusion within the LU.2.1 distance."""
    device = devices["bias_ncas_reset"]
    first = place(cell, device, x0 + TAP_WIDTH + RESET_TAP_GAP, y0)
    second = place(cell, device, first.diff[2] + RESET_SPACE, y0)
    low = first.diff[1]
    strip_y = max(first.outline[3], second.outline[3]) + RESET_TAP_GAP
    column = (x0, low - 0.2, x0 + TAP_WIDTH, strip_y)
    strip = (x0, strip_y, second.outline[2], strip_y + TAP_WIDTH)
    for box in (column, strip):
        tap_strip(cell, box, "p")

    # VSS: the first device's source to the tap; the link between the two on met1
    source = first.strips[0]
    rect(cell, "met1", column[0], source[1], source[2], source[3])
    link = (first.strips[1][0], first.strips[1][1], second.strips[0][2], first.strips[1][3])
    rect(cell, "met1", *link)
    small_pin(cell, router, "VSS", source, low)
    small_pin(cell, router, "NCAS", second.strips[1], low)

    # PBIAS on both gates, joined over the link, its pin on the second gate, clear of the
    # risers that come down from the PMOS wells over the first
    gate = bounds(first.gates + second.gates)
    rect(cell, "met1", *gate)
    router.pin("PBIAS", centre(second.gates[0])[0], centre(gate)[1])

    marker = grow(bounds([column, strip, first.outline, second.outline]), HVI_MARGIN)
    if marker[3] > top:
        raise RuntimeError(f"the NCAS reset reaches {marker[3]:.2f}, above {top:.2f}")
    rect(cell, "hvi", *marker)
    return marker


# PMOS wells

def place(cell, device, x, y):
    """Unit with its diffusion's lower left corner at (x, y)."""
    diff = shapes(device, "diff")[0]
    return Unit(cell, device, x + (diff[2] - diff[0]) / 2, y + (diff[3] - diff[1]) / 2)


def low_well(cell, devices, router, x0, y0):
    """1.8 V PMOS over an n-tap strip: NCAS source, the PBIAS pair, the PCAS replica."""
    y = y0 + TAP_WIDTH + RING_GAP
    x = x0 + NWELL_MARGIN
    ncas = place(cell, devices["bias_ncas_source"], x, y)
    x = ncas.diff[2] + PMOS_SPACE
    pair = place(cell, devices["bias_mirror"], x, y)
    x = pair.diff[2] + PMOS_SPACE
    replica = place(cell, devices["bias_pcas_replica"], x, y)
    x1 = replica.diff[2] + NWELL_MARGIN
    tap = (x0, y0, x1, y0 + TAP_WIDTH)
    tap_strip(cell, tap, "n")

    # sources down to the tap
    for strip in (ncas.strips[1], pair.strips[1]):
        rect(cell, "met1", strip[0], y0 + TAP_WIDTH / 2, strip[2], strip[1] + 0.01)

    # PBIAS pair, diode on the left finger
    bar = rect(cell, "met1", *bounds(pair.gates))
    tie(cell, bar, pair.strips[0])
    router.pin("PBIAS", centre(pair.gates[0])[0], centre(bar)[1])
    router.pin("PBIAS", centre(ncas.gates[0])[0], centre(ncas.gates[0])[1])
    router.pin("NBIAS", centre(pair.strips[2])[0], centre(pair.diff)[1])
    router.pin("NCAS", centre(ncas.strips[0])[0], centre(ncas.diff)[1])

    # PCAS replica, diode at its drain end
    bar = rect(cell, "met1", *bounds(replica.gates))
    tie(cell, bar, replica.strips[0])
    router.pin("PCAS", centre(replica.gates[3])[0], centre(bar)[1])
    router.pin("PCAS_TOP", centre(replica.strips[-1])[0], centre(replica.diff)[1])

    nwell = rect(cell, "nwell", *bounds([grow(tap, NWELL_MARGIN)]
                                        + [unit.outline for unit in (ncas, pair, replica)]))
    rect(cell, "psdm", *grow(bounds([ncas.diff, pair.diff, replica.diff]), IMPLANT_MARGIN))
    router.pin("VDD", centre(ncas.strips[1])[0], centre(tap)[1])
    return tap, nwell


def high_well(cell, devices, router, x0, y0):
    """5 V PMOS beside an n-tap strip: the PBIAS5 diode and cascode, the PCAS5 replica and
    the start-up pull-up below them."""
    diode = place(cell, devices["bias_pbias5_diode"], x0, y0)
    top = diode.diff[3]
    device = devices["bias_pbias5_cas"]
    height = shapes(device, "diff")[0]
    height = height[3] - height[1]
    cas = place(cell, device, diode.diff[2] + PMOS5_SPACE, top - height)
    replica = place(cell, devices["bias_pcas5_replica"], cas.diff[2] + PMOS5_SPACE, top - height)
    pull = place(cell, devices["bias_start_pull"], cas.diff[0], y0)
    x1 = max(replica.diff[2], pull.diff[2]) + RING_GAP5 + 0.18
    tap = (x1, y0, x1 + TAP_WIDTH, top)
    tap_strip(cell, tap, "n")

    # diode drain to the cascode's source
    link_y = cas.diff[1] + 1.0
    rect(cell, "met1", diode.strips[1][0], link_y - 0.25, cas.strips[0][2], link_y + 0.25)
    router.pin("pbias5_source", centre(diode.strips[0])[0], centre(diode.diff)[1] - 3.0)
    router.pin("PBIAS5", centre(diode.gates[0])[0], centre(diode.gates[0])[1])
    router.pin("PBIAS5", centre(cas.strips[1])[0], centre(cas.diff)[1])

    # PCAS5 bar over the cascode and the replica, the replica's drain end tied to it
    bar = rect(cell, "met1", *bounds(cas.gates + replica.gates))
    tie(cell, bar, replica.strips[0])
    router.pin("PCAS5", centre(replica.gates[1])[0], centre(bar)[1])
    router.pin("PCAS5_TOP", centre(replica.strips[-1])[0], centre(replica.diff)[1] - 2.0)

    # pull-up: source to the tap, drain START, gate NCAS
    source = pull.strips[1]
    rect(cell, "met1", source[0], source[1], tap[0] + TAP_WIDTH / 2, source[1] + 0.3)
    rect(cell, "met1", source[0], source[1], source[2], source[3])
    drain = pull.strips[0]
    small_pin(cell, router, "START", drain, pull.diff[1])
    gate = pull.gates[0]
    x = centre(gate)[0] + PULL_PIN
    router.pin("NCAS", x, centre(gate)[1] + 0.15)
    rect(cell, "met1", x - 0.4, gate[1], x + 0.4, gate[3] + 0.3)

    outlines = [grow(unit.outline, NWELL_MARGIN5) for unit in (diode, cas, replica, pull)]
    nwell = rect(cell, "nwell", *bounds(outlines + [grow(tap, TAP_ENCLOSURE5)]))
    rect(cell, "hvi", *grow(nwell, HVI_MARGIN))
    rect(cell, "psdm", *grow(bounds([diode.diff, cas.diff, replica.diff, pull.diff]),
                             IMPLANT_MARGIN))
    router.pin("VDD", centre(tap)[0], tap[1] + 1.0)
    return tap, nwell


def draw(devices):
    cell = gdstk.Cell("bias")
    router = Router(cell)

    ring_box = nmos_row(cell, devices, router)

    # channel, then the resistors above it
    base = ring_box[3] + CHANNEL_GAP
    levels = {net: snap(base + TRUNK_PITCH * (index + 0.5)) for index, net in enumerate(TRUNKS)}
    channel_top = base + TRUNK_PITCH * len(TRUNKS)
    external = set(TRUNKS)
    band, arrays = resistor_band(cell, devices, router, ring_box[0] + 11.0,
                                 channel_top + BAND_GAP, external)
    degen, above = arrays["degen"], arrays["ncas"]
    ncas_reset(cell, devices, router, degen[2] + RESET_GAP, degen[1] + 0.6, above[1] - 0.6)

    # the deep n-well round all of it
    inner = bounds([ring_box, band, (ring_box[0], band[1], band[2] + 3.0, band[3])])
    wells = isolation(cell, inner)
    ntap = wells["ntap"]
    for which in ("left", "right"):
        outer, inside = side(ntap, which), side(ring_box, which)
        y = centre(inside)[1]
        x0, x1 = sorted((centre(outer)[0], centre(inside)[0]))
        rect(cell, "met1", x0, y - 0.6, x1, y + 0.6)

    # PMOS wells above, clear of the deep n-well
    y0 = wells["dnwell"][3] + DNWELL_SPACE + 1.0
    low_tap, low_nwell = low_well(cell, devices, router, band[0] + 2.0, y0)
    high_tap, high_nwell = high_well(cell, devices, router,
                                     low_nwell[2] + WELL_SPACE + NWELL_MARGIN5, y0)

    # trunks, VSS joined to both sides of the n-tap ring, ports out to the edges
    reach = {"VSS": [centre(side(ntap, "left"))[0], centre(side(ntap, "right"))[0]]}
    router.draw(levels, reach)
    y = levels["VSS"]
    for which in ("left", "right"):
        box = side(ntap, which)
        stack(cell, (box[0], y - TRUNK / 2, box[2], y + TRUNK / 2), "met1", "met2")

    # substrate ring round everything, joined to the deep n-well's own
    (x0, y0), (x1, y1) = cell.bounding_box()
    outer = tuple(snap(v) for v in grow((x0, y0, x1, y1), OUTER_GAP + TAP_WIDTH))
    tap_ring(cell, outer, "p")
    outline = tuple(snap(v) for v in grow(outer, IMPLANT_MARGIN))
    sub = wells["ptap"]
    for which in ("left", "bottom", "right"):
        a, b = side(outer, which), side(sub, which)
        if which == "bottom":
            x = centre(b)[0]
            rect(cell, "met1", x - 0.6, a[1], x + 0.6, b[3])
        else:
            y = centre(b)[1]
            x0, x1 = sorted((centre(a)[0], centre(b)[0]))
            rect(cell, "met1", x0, y - 0.6, x1, y + 0.6)

    for net in LEFT_PORTS + RIGHT_PORTS:
        y = levels[net]
        xs = [x for x, _ in router.pins[net]]
        if net in LEFT_PORTS:
            rect(cell, "met2", outline[0], y - TRUNK / 2, min(xs), y + TRUNK / 2)
            label(cell, net, "met2", outline[0] + STUB / 2, y)
        else:
            rect(cell, "met2", max(xs), y - TRUNK / 2, outline[2], y + TRUNK / 2)
            label(cell, net, "met2", outline[2] - STUB / 2, y)

    for net, box in (("VDD", low_tap), ("VSS", side(ntap, "left")), ("VSUB", side(outer, "left"))):
        label(cell, net, "met1", box[0] + 0.3, centre(box)[1])
    return finish(cell, PORTS, outline)


if __name__ == "__main__":
    build("bias", DEVICES, draw)
