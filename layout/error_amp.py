# Error amplifier: pair in its own n-well, cascoded loads in a p-well, tail and filter under the MIM

import math

import gdstk

from devices import (IMPLANT_MARGIN, LANDING, PAD_WIDTH, RING_GAP, TAP_WIDTH, TRACK, UNIT_SPACE,
                     Block, bounds, build, centre, common_centroid, connect, distance, finish,
                     gate_pad, grow, interleave, isolation, label, placed, rect, res_high_po,
                     ring_around, ring_pin, row, shapes, shifted, side, snap, square, stack,
                     tap_ring, tap_strip, tie, tie_gate, track, Unit)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# schematic sizes in um, W per schematic device
PAIR_WIDTH = 96
PAIR_LENGTH = 1
PAIR_UNITS = 8
PAIR_DUMMIES = 1

LOAD_WIDTH = 8
LOAD_LENGTH = 4
IOUT_COPIES = 2
LOAD_DUMMIES = 1

CASCODE_WIDTH = 8
CASCODE_LENGTH = 1
IOUT_CASCODE_WIDTH = 16

TAIL_WIDTH = 8
TAIL_LENGTH = 8
TAIL_UNITS = 4
TAIL_DUMMIES = 0
TAIL_CASCODE_WIDTH = 8
TAIL_CASCODE_LENGTH = 1

RPBIAS_WIDTH = 0.35
RPBIAS_LENGTH = 161
RPBIAS_UNITS = 4

CBIAS_SIDE = 64
CNWELL_SIDE = 10

# The IOUT cascode is split into load-cascode units, one above each IOUT copy.
IOUT_CASCODE_UNITS = round(IOUT_CASCODE_WIDTH / CASCODE_WIDTH)
if IOUT_CASCODE_UNITS != IOUT_COPIES:
    raise ValueError("the IOUT cascode needs one unit above each IOUT copy")

# The tail is two facing rows of fingers, each row ending in its dummies, if any. An even
# count of resistor units brings both ends of the PBIAS filter out on the same side.
TAIL_ROW_UNITS = TAIL_UNITS // 2
if TAIL_UNITS % 4:
    raise ValueError("each tail row needs an even number of units to end on VDD")
if RPBIAS_UNITS % 2:
    raise ValueError("the PBIAS resistor needs an even number of units")

# The pair sides, the tail, the IOUT cascode and the resistor are drawn as units, which LVS
# merges back into the schematic devices.
DEVICES = {
    "error_amp_pair": (PFET, {"w": PAIR_WIDTH / PAIR_UNITS, "l": PAIR_LENGTH,
                              "guard": 0, "botc": 0}),
    "error_amp_load": (NFET, {"w": LOAD_WIDTH, "l": LOAD_LENGTH, "guard": 0, "botc": 0}),
    "error_amp_cascode": (NFET, {"w": CASCODE_WIDTH, "l": CASCODE_LENGTH,
                                 "guard": 0, "botc": 0}),
    "error_amp_tail": (PFET, {"w": TAIL_WIDTH, "l": TAIL_LENGTH,
                              "nf": TAIL_ROW_UNITS + TAIL_DUMMIES, "guard": 0, "botc": 0}),
    "error_amp_tail_cascode": (PFET, {"w": TAIL_CASCODE_WIDTH, "l": TAIL_CASCODE_LENGTH,
                                      "guard": 0, "botc": 0}),
    "error_amp_rpbias": (res_high_po(RPBIAS_WIDTH),
                         {"w": RPBIAS_WIDTH, "l": RPBIAS_LENGTH / RPBIAS_UNITS,
                          "nx": RPBIAS_UNITS, "guard": 0}),
    "error_amp_cbias": (MIM, {"w": CBIAS_SIDE, "l": CBIAS_SIDE}),
    "error_amp_cnwell": (MIM, {"w": CNWELL_SIDE, "l": CNWELL_SIDE}),
}

PORTS = ["VDD", "VSS", "VSUB", "PBIAS", "PCAS", "NCAS", "TAP", "IOUT", "NWELL"]

LANDING_GAP = 0.3
STUB = 0.8
NWELL_MARGIN = 0.2
DNWELL_MARGIN = 1.5
NWELL_SPACE = 1.5
DNWELL_SPACE = 4.5
OUTER_GAP = 1.0

# loads row to cascode row, diffusion to diffusion
ROW_CHANNEL = 2.0
# A load's drain climbs to its cascode beside the strip, not on it, because the strip
# ends 0.05 um from the gate contact's met1.
LINK_OFFSET = 0.1
# The tail rows sit in two VDD n-wells of their own, each in a full n-tap ring because a
# 16 um row needs a tap along both long sides (LU.3). The PBIAS resistor lies between them
# on a VSS n-well, which also runs on under the capacitor's overhang.
WELL_GAP = 1.27
TAIL_NWELL_MARGIN = 0.18
RESISTOR_MARGIN = 0.3
RESISTOR_TAP_GAP = 0.6
JUNCTION_GAP = 0.3

# unrelated met3 must stay 1.34 um from the MIM's capm layer (Magic's capm.11)
CAPM = (89, 44)
CAPM_SPACE = 1.5
# via2 may land on a bottom plate only beside capm, in the margin of its met4 strip
VIA2_CAPM_GAP = 0.5


# blocks

def pair_block(devices):
    """Input pair with dummies, gates TAP on top and VSS below, in the NWELL n-well."""
    block = Block("error_amp_pair_block")
    cell = block.cell
    device = devices["error_amp_pair"]
    order = ["dummy"] * PAIR_DUMMIES + common_centroid(PAIR_UNITS) + ["dummy"] * PAIR_DUMMIES
    units = row(cell, [(device, group == "B") for group in order])

    # left strip drain, right strip source, for both orientations
    diff = units[0].diff
    height = diff[3] - diff[1]
    levels = {"NWELL": height / 4, "load_tap": 0.0, "load_ground": -height / 4}
    nets = {"A": "load_tap", "B": "load_ground"}
    strips = {net: [] for net in levels}
    for unit, group in zip(units, order):
        drain, source = unit.strips
        if group == "dummy":
            tie_gate(cell, unit, [0, 1])
            strips["NWELL"] += [drain, source]
        else:
            strips[nets[group]].append(drain)
            strips["NWELL"].append(source)

    # gate bars, TAP over the A units and VSS under the B units, each leaving on met2
    for group, net in (("A", "TAP"), ("B", "VSS")):
        gates = [unit.gates[0] for unit, g in zip(units, order) if g == group]
        rect(cell, "met1", *bounds(gates))
        block.boxes[net] = gate_pad(cell, gates[0])

    inner = bounds([unit.outline for unit in units] + [block.boxes["TAP"], block.boxes["VSS"]])
    ring = ring_around(block, inner, "n")
    nwell = rect(cell, "nwell", *grow(ring, NWELL_MARGIN))
    rect(cell, "psdm", *grow(bounds([unit.diff for unit in units]), IMPLANT_MARGIN))

    # drain tracks, and the NWELL track out to both sides of the ring
    for net in ("load_tap", "load_ground"):
        block.boxes[net] = connect(cell, strips[net], levels[net])
    y = levels["NWELL"]
    left, right = side(ring, "left"), side(ring, "right")
    connect(cell, strips["NWELL"], y)
    block.boxes["NWELL"] = track(cell, [centre(left)[0], centre(right)[0]], y)
    for ring_side in (left, right):
        stack(cell, (ring_side[0], y - TRACK / 2, ring_side[2], y + TRACK / 2), "met1", "met2")

    block.boxes.update({"ring": ring, "nwell": nwell})
    return block


def load_block(devices):
    """Diode loads and IOUT copies, their cascodes in a row above, on a VSS p-tap ring."""
    block = Block("error_amp_load_block")
    cell = block.cell
    groups = [("iout", IOUT_COPIES), ("load_tap", 1), ("load_ground", 1)]
    order = ["dummy"] * LOAD_DUMMIES + interleave(groups) + ["dummy"] * LOAD_DUMMIES
    loads = row(cell, [(devices["error_amp_load"], False) for _ in order])

    # cascodes, each with its source strip straight above a link beside its load's drain
    cascode = devices["error_amp_cascode"]
    probe = Unit(gdstk.Cell("probe"), cascode, 0, 0)
    source_offset = probe.strips[1][0]
    height = probe.diff[3] - probe.diff[1]
    y = loads[0].diff[3] + ROW_CHANNEL + height / 2
    cascodes = [Unit(cell, cascode, unit.strips[1][2] + LINK_OFFSET - source_offset, y)
                for unit in loads]

    # load sources and dummies to VSS, drains up to the cascodes, diodes from the cascode drains
    sources = []
    links = {}
    for index, (unit, upper, group) in enumerate(zip(loads, cascodes, order)):
        source, drain = unit.strips
        sources.append(source)
        if group == "dummy":
            tie_gate(cell, unit, [0, 1])
            tie_gate(cell, upper, [0, 1])
            sources.append(drain)
            continue
        link = upper.strips[1]
        rect(cell, "met1", drain[0], drain[3] - TRACK, link[2], drain[3])
        links[index] = rect(cell, "met1", link[0], drain[3] - TRACK, link[2], link[1] + 0.01)
        if group != "iout":
            gate, diode = unit.gates[0], upper.strips[0]
            rect(cell, "met1", diode[0], gate[1], diode[2], diode[1] + 0.01)

    # load_ground on a met2 track over the gate contacts, iout_source on one above it
    gates = [unit.gates[0] for unit, group in zip(loads, order) if group in ("iout", "load_ground")]
    y = centre(gates[0])[1]
    for gate in gates:
        gate_pad(cell, gate)
    track(cell, [centre(gate)[0] for gate in gates], y, PAD_WIDTH)
    y += PAD_WIDTH / 2 + LANDING_GAP + TRACK / 2
    iout = [index for index, group in enumerate(order) if group == "iout"]
    connect(cell, [links[index] for index in iout], y)

    # cascode drains: IOUT on a low track, the pair's drains dropping in on met3 near the top
    upper_diff = cascodes[0].diff
    drains = [cascodes[index].strips[0] for index in iout]
    y = upper_diff[1] + height / 5
    connect(cell, drains, y)
    iout_landing = square(centre(drains[-1])[0], y)
    stack(cell, iout_landing, "met2", "met3")
    y = upper_diff[3] - height / 5
    for upper, group in zip(cascodes, order):
        if group in ("load_tap", "load_ground"):
            drop = square(centre(upper.strips[0])[0], y)
            stack(cell, drop, "met1", "met3")
            block.boxes[group + "_drop"] = drop

    # NCAS bar over the active cascode gates, landing beyond its right end
    active = [upper for upper, group in zip(cascodes, order) if group != "dummy"]
    bar = rect(cell, "met1", *bounds([upper.gates[0] for upper in active]))
    ncas = square(bar[2] + STUB, bar[3] + LANDING_GAP + LANDING / 2)
    rect(cell, "met1", ncas[0], bar[1], ncas[2], ncas[1])
    rect(cell, "met1", bar[2], bar[1], ncas[2], bar[3])
    stack(cell, ncas, "met1", "met3")

    inner = bounds([unit.outline for unit in loads + cascodes] + [ncas])
    ring = ring_around(block, inner, "p")
    rect(cell, "nsdm", *grow(bounds([unit.diff for unit in loads + cascodes]), IMPLANT_MARGIN))
    bottom = side(ring, "bottom")
    for strip in sources:
        rect(cell, "met1", strip[0], bottom[1] + TAP_WIDTH / 2, strip[2], strip[1] + 0.01)

    # dummy cascodes across to the ring's nearer side
    for index, (upper, group) in enumerate(zip(cascodes, order)):
        if group != "dummy":
            continue
        y = centre(upper.diff)[1]
        if index < len(order) / 2:
            x0, x1 = centre(side(ring, "left"))[0], upper.strips[1][2]
        else:
            x0, x1 = upper.strips[0][0], centre(side(ring, "right"))[0]
        rect(cell, "met1", x0, y - TRACK / 2, x1, y + TRACK / 2)

    block.boxes.update({"IOUT": iout_landing, "NCAS": ncas, "ptap": ring})
    return block


def tail_block(devices):
    """Tail rows in two VDD n-wells facing across the PBIAS resistor, with the tail cascode,
    and the capacitor over all."""
    block = Block("error_amp_tail_block")
    cell = block.cell
    tail = devices["error_amp_tail"]
    diff = shapes(tail, "diff")[0]
    width, height = diff[2] - diff[0], diff[3] - diff[1]

    # lower row, gates on top
    lower = Unit(cell, tail, width / 2, height / 2)
    reach = bounds(lower.gates)[3] - lower.diff[3]
    lower_ring = ring_around(block, bounds([lower.diff] + lower.gates), "n")
    lower_well = rect(cell, "nwell", *grow(lower_ring, TAIL_NWELL_MARGIN))

    # resistor turned along the channel, the PBIAS pad's via just left of the gate junction
    junction = lower.gates[0][0]
    resistor = gdstk.Reference(devices["error_amp_rpbias"], (0, 0), rotation=math.pi / 2)
    (x0, y0), _ = resistor.bounding_box()
    pads = placed(resistor, "met1")
    resistor.origin = (snap(junction - JUNCTION_GAP - TRACK - min(p[0] for p in pads)),
                       snap(lower_well[3] + WELL_GAP + RESISTOR_MARGIN - y0))
    cell.add(resistor)
    (x0, y0), (x1, y1) = resistor.bounding_box()
    outline = tuple(snap(v) for v in (x0, y0, x1, y1))

    # VSS n-tap beyond the resistor's inner end
    tap = (outline[0] - RESISTOR_TAP_GAP - TAP_WIDTH, outline[1],
           outline[0] - RESISTOR_TAP_GAP, outline[3])
    tap_strip(cell, tap, "n")

    # upper row mirrored, gates down, the cascode at its left end sharing its top edge
    # The ring clears the deeper of the row's gates and the cascode's PCAS landing.
    device = devices["error_amp_tail_cascode"]
    probe = Unit(gdstk.Cell("probe"), device, 0, 0)
    cascode_width = probe.diff[2] - probe.diff[0]
    cascode_height = probe.diff[3] - probe.diff[1]
    cascode_reach = bounds(probe.gates)[3] - probe.diff[3] + LANDING_GAP + LANDING
    depth = max(reach, cascode_reach - (height - cascode_height))
    upper_well_y0 = outline[3] + RESISTOR_MARGIN + WELL_GAP
    y = upper_well_y0 + TAIL_NWELL_MARGIN + TAP_WIDTH + RING_GAP + depth
    upper = Unit(cell, tail, centre(lower.diff)[0], y + height / 2, flip=True)
    cascode = Unit(cell, device, upper.diff[0] - UNIT_SPACE - cascode_width / 2,
                   upper.diff[3] - cascode_height / 2, flip=True)
    gate = cascode.gates[0]
    pcas = square(centre(gate)[0], gate[1] - LANDING_GAP - LANDING / 2)
    rect(cell, "met1", pcas[0], pcas[3], pcas[2], gate[3])
    stack(cell, pcas, "met1", "met3")
    inner = bounds([upper.diff, cascode.diff, pcas] + upper.gates + cascode.gates)
    upper_ring = ring_around(block, inner, "n")
    upper_well = rect(cell, "nwell", *grow(upper_ring, TAIL_NWELL_MARGIN))
    for unit in (lower, upper):
        rect(cell, "psdm", *grow(unit.diff, IMPLANT_MARGIN))
    rect(cell, "psdm", *grow((cascode.diff[0], cascode.diff[1], upper.diff[2], cascode.diff[3]),
                             IMPLANT_MARGIN))

    # fingers alternate VDD and tail_drain, dummies all VDD
    supply = {"lower": [], "upper": []}
    drains = {"lower": [], "upper": []}
    for name, unit in (("lower", lower), ("upper", upper)):
        for index, strip in enumerate(unit.strips):
            if index <= TAIL_ROW_UNITS and index % 2:
                drains[name].append(strip)
            else:
                supply[name].append(strip)
        if TAIL_DUMMIES:
            dummies = bounds(unit.gates[TAIL_ROW_UNITS:])
            for strip in unit.strips[TAIL_ROW_UNITS + 1:]:
                tie(cell, dummies, strip)
    for strip in supply["lower"]:
        rect(cell, "met1", strip[0], lower_ring[1] + TAP_WIDTH / 2, strip[2], strip[1] + 0.01)
    for strip in supply["upper"]:
        rect(cell, "met1", strip[0], strip[3] - 0.01, strip[2], upper_ring[3] - TAP_WIDTH / 2)

    # pbias_filtered: a met2 bridge joins both gate bars over the rings and the resistor's end
    pads = []
    for unit in (lower, upper):
        bar = rect(cell, "met1", *bounds(unit.gates[:TAIL_ROW_UNITS]))
        y = centre(bar)[1]
        pads.append((junction, y - PAD_WIDTH / 2, junction + TRACK, y + PAD_WIDTH / 2))
        stack(cell, pads[-1], "met1", "met2")
    bridge = rect(cell, "met2", junction, pads[0][1], junction + TRACK, pads[1][3])

    # series links, alternating ends; the top unit's left end is pbias_filtered, the bottom's PBIAS
    pads = placed(resistor, "met1")
    middle = centre(outline)[0]
    ends = {"left": sorted((p for p in pads if p[2] < middle), key=lambda p: -p[1]),
            "right": sorted((p for p in pads if p[0] > middle), key=lambda p: -p[1])}
    for index in range(RPBIAS_UNITS - 1):
        end = ends["right" if index % 2 == 0 else "left"]
        top, bottom = end[index], end[index + 1]
        rect(cell, "met1", top[0], bottom[1], top[2], top[3])
    first, last = ends["left"][0], ends["left"][-1]
    if not (first[0] <= bridge[0] and bridge[2] <= first[2]):
        raise RuntimeError("the gate junction misses the resistor's pad")
    y = centre(first)[1]
    stack(cell, (bridge[0], y - PAD_WIDTH / 2, bridge[2], y + PAD_WIDTH / 2), "met1", "met2")
    y = centre(last)[1]
    pbias_via = (last[0], y - PAD_WIDTH / 2, last[0] + TRACK, y + PAD_WIDTH / 2)
    stack(cell, pbias_via, "met1", "met2")

    # capacitor over both wells, as far left as the met3 of PCAS and PBIAS allows
    mim = devices["error_amp_cbias"]
    plate = shapes(mim, "met3")[0]
    capm = [p.bounding_box() for p in mim.get_polygons(layer=CAPM[0], datatype=CAPM[1])][0]
    top_plate = max(shapes(mim, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    column = centre(pcas)[0]
    mx = snap(column + STUB / 2 + CAPM_SPACE - capm[0][0])
    my = snap((lower_well[1] + upper_well[3]) / 2 - (plate[1] + plate[3]) / 2)
    cell.add(gdstk.Reference(mim, (mx, my)))
    plate = shifted(plate, mx, my)
    top_plate = shifted(top_plate, mx, my)

    # pbias_filtered up to the top plate below the PCAS landing, PBIAS up beside it
    y = centre(first)[1]
    filtered = square(column, y)
    stack(cell, filtered, "met2", "met4")
    rect(cell, "met2", filtered[0], y - TRACK / 2, bridge[2], y + TRACK / 2)
    rect(cell, "met4", filtered[0], filtered[1], top_plate[0] + 1.0, filtered[3])
    y = centre(last)[1]
    pbias = square(column - STUB - LANDING_GAP, y)
    stack(cell, pbias, "met2", "met3")
    rect(cell, "met2", pbias[0], y - TRACK / 2, pbias_via[2], y + TRACK / 2)

    # VSS n-well under the resistor and the capacitor's overhang
    channel = rect(cell, "nwell", min(upper_well[0], tap[0] - TAIL_NWELL_MARGIN),
                   lower_well[3] + WELL_GAP, outline[2] + RESISTOR_MARGIN,
                   outline[3] + RESISTOR_MARGIN)
    apron = (max(lower_well[2], upper_well[2]) + WELL_GAP, lower_well[1],
             max(plate[2], channel[2]), upper_well[3])
    if apron[2] > apron[0]:
        rect(cell, "nwell", *apron)

    # rings joined across the channel on met1, and to the bottom plate beside capm, since
    # no via2 may lie under it
    rect(cell, "met1", *bounds([side(lower_ring, "right"), side(upper_ring, "right")]))
    box = side(lower_ring, "left")
    y = centre(box)[1]
    landing = (box[0], y - LANDING / 2, box[2], y + LANDING / 2)
    stack(cell, landing, "met1", "met3")
    rect(cell, "met3", box[0], y - LANDING / 2, plate[0] + STUB, y + LANDING / 2)
    block.boxes["VDD"] = landing

    # tail_drain: the lower drain climbs on met2 to the track over the upper row
    levels = {"tail_drain": centre(cascode.diff)[1] - cascode_height / 4,
              "NWELL": centre(cascode.diff)[1] + cascode_height / 4}
    y = levels["tail_drain"]
    connect(cell, drains["upper"] + [cascode.strips[1]], y)
    low = centre(lower.diff)[1] + height / 4
    for strip in drains["lower"]:
        x = centre(strip)[0]
        stack(cell, (x - PAD_WIDTH / 2, low - TRACK / 2, x + PAD_WIDTH / 2, low + TRACK / 2),
              "met1", "met2")
        rect(cell, "met2", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, y + TRACK / 2)

    # NWELL leaves the upper ring to the left on met2
    drain = connect(cell, cascode.strips[:1], levels["NWELL"])
    block.boxes["NWELL"] = rect(cell, "met2", upper_well[0], drain[1], drain[2], drain[3])
    block.boxes.update({"PBIAS": pbias, "PCAS": pcas, "VSS": tap, "ring": upper_ring,
                        "lower_well": lower_well, "upper_well": upper_well, "channel": channel,
                        "plate": plate})
    return block


def draw(devices):
    cell = gdstk.Cell("error_amp")

    # loads at the origin, inside the deep n-well on VSS
    loads = load_block(devices)
    loads.merge(cell)
    wells = isolation(cell, loads.boxes["ptap"], margin=DNWELL_MARGIN)
    ntap = wells["ntap"]
    ptap = loads.boxes["ptap"]

    # the p-well's VSS taps joined to the deep n-well's n-tap ring
    for which in ("left", "right"):
        outer, inner = side(ntap, which), side(ptap, which)
        y = centre(inner)[1]
        x0, x1 = sorted((centre(outer)[0], centre(inner)[0]))
        rect(cell, "met1", x0, y - LANDING, x1, y + LANDING)

    # pair above, far enough from the deep n-well
    pair = pair_block(devices)
    nwell = pair.boxes["nwell"]
    pair.shift(wells["outline"][0] - nwell[0], wells["dnwell"][3] + DNWELL_SPACE - nwell[1])
    pair.merge(cell)

    # tail beside the pair and clear of the deep n-well, its NWELL exit in line with the pair's
    tail = tail_block(devices)
    nwells = ("lower_well", "upper_well", "channel")
    tx = max(pair.boxes["nwell"][2] + NWELL_SPACE,
             wells["dnwell"][2] + DNWELL_SPACE) - min(tail.boxes[key][0] for key in nwells)
    ty = centre(pair.boxes["NWELL"])[1] - centre(tail.boxes["NWELL"])[1]
    tail.shift(tx, ty)
    nwells = [tail.boxes[key] for key in nwells]
    if min(distance(box, wells["dnwell"]) for box in nwells) < DNWELL_SPACE:
        raise RuntimeError("a tail n-well is too close to the deep n-well")
    if tail.boxes["plate"][0] < pair.boxes["nwell"][2]:
        raise RuntimeError("the capacitor reaches over the pair's n-well")
    tail.merge(cell)

    # VSS to the resistor's n-well from the deep n-well's n-tap ring, on met2, climbing the
    # last stretch on met1 where the tap stands above the ring, since PBIAS leaves on met2 there
    tap = tail.boxes["VSS"]
    right = side(ntap, "right")
    y = centre(tap)[1]
    if right[1] + LANDING <= y <= right[3] - LANDING:
        for box in (tap, right):
            stack(cell, (box[0], y - TRACK / 2, box[2], y + TRACK / 2), "met1", "met2")
        rect(cell, "met2", right[0], y - TRACK / 2, tap[2], y + TRACK / 2)
    elif right[1] + LANDING <= right[3] - LANDING < tap[1]:
        y = right[3] - LANDING
        x = centre(tap)[0]
        corner = square(x, y, TAP_WIDTH)
        stack(cell, (right[0], y - TRACK / 2, right[2], y + TRACK / 2), "met1", "met2")
        stack(cell, corner, "met1", "met2")
        rect(cell, "met2", right[0], y - TRACK / 2, corner[2], y + TRACK / 2)
        rect(cell, "met1", corner[0], corner[1], corner[2], tap[1] + TAP_WIDTH)
    else:
        raise RuntimeError("the resistor's n-tap is out of reach of the n-tap ring")

    # NWELL: the pair's track runs on to the tail cascode
    route = tail.boxes["NWELL"]
    rect(cell, "met2", pair.boxes["NWELL"][2], route[1], route[2], route[3])

    # Cnwell over the pair's right end: bottom plate on NWELL through a via2 beside capm,
    # top plate on VDD on met4 from the bottom-plate landing of the tail
    mim = devices["error_amp_cnwell"]
    capm = [p.bounding_box() for p in mim.get_polygons(layer=CAPM[0], datatype=CAPM[1])][0]
    plate = shapes(mim, "met3")[0]
    top_plate = max(shapes(mim, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    drops = max(centre(loads.boxes[net + "_drop"])[0] for net in ("load_tap", "load_ground"))
    nwell_track = pair.boxes["NWELL"]
    mx = snap(drops + STUB / 2 + CAPM_SPACE - capm[0][0])
    my = snap(centre(pair.boxes["ring"])[1] - (capm[0][1] + capm[1][1]) / 2)
    cell.add(gdstk.Reference(mim, (mx, my)))
    plate = shifted(plate, mx, my)
    top_plate = shifted(top_plate, mx, my)
    if plate[2] + CAPM_SPACE > min(box[0] for box in nwells):
        raise RuntimeError("Cnwell reaches the tail")
    x = capm[1][0] + mx + VIA2_CAPM_GAP
    if not (plate[1] <= nwell_track[1] and nwell_track[3] <= plate[3] and x + TRACK <= plate[2]):
        raise RuntimeError("the NWELL track misses Cnwell's bottom plate")
    stack(cell, (x, nwell_track[1], x + TRACK, nwell_track[3]), "met2", "met3")
    vdd = tail.boxes["VDD"]
    stack(cell, vdd, "met3", "met4")
    x = centre(top_plate)[0]
    rect(cell, "met4", x - STUB / 2, vdd[1], vdd[2], vdd[3])
    rect(cell, "met4", x - STUB / 2, vdd[1], x + STUB / 2, top_plate[1] + 1.0)

    # pair drains straight down to the loads on met3
    for net in ("load_tap", "load_ground"):
        source = pair.boxes[net]
        target = loads.boxes[net + "_drop"]
        x = centre(target)[0]
        y = centre(source)[1]
        if not source[0] + TRACK / 2 <= x <= source[2] - TRACK / 2:
            rect(cell, "met2", min(source[0], x - TRACK / 2), source[1],
                 max(source[2], x + TRACK / 2), source[3])
        stack(cell, square(x, y), "met2", "met3")
        rect(cell, "met3", x - STUB / 2, target[1], x + STUB / 2, y + LANDING / 2)

    # VSS from the pair's lower gates down to the n-tap ring on met2
    vss = pair.boxes["VSS"]
    top = side(ntap, "top")
    rect(cell, "met2", vss[0], top[1], vss[2], vss[3])
    stack(cell, (vss[0], top[1], vss[2], top[3]), "met1", "met2")

    # substrate ring round everything, joined to the deep n-well's own p-tap ring
    (x0, y0), (x1, y1) = cell.bounding_box()
    outer = tuple(snap(v) for v in grow((x0, y0, x1, y1), OUTER_GAP + TAP_WIDTH))
    tap_ring(cell, outer, "p")
    outline = tuple(snap(v) for v in grow(outer, IMPLANT_MARGIN))
    sub = wells["ptap"]
    for which in ("left", "bottom"):
        a, b = side(outer, which), side(sub, which)
        if which == "left":
            y = centre(b)[1]
            rect(cell, "met1", a[0], y - LANDING, b[2], y + LANDING)
        else:
            x = centre(b)[0]
            rect(cell, "met1", x - LANDING, a[1], x + LANDING, b[3])

    # signal ports out to the edges on met3
    tap = pair.boxes["TAP"]
    x, y = centre(side(pair.boxes["ring"], "left"))[0], centre(tap)[1]
    rect(cell, "met2", x - LANDING / 2, tap[1], tap[2], tap[3])
    stack(cell, square(x, y), "met2", "met3")
    rect(cell, "met3", outline[0], y - STUB / 2, x + LANDING / 2, y + STUB / 2)
    label(cell, "TAP", "met3", outline[0] + STUB / 2, y)
    for net in ("PBIAS", "PCAS"):
        box = tail.boxes[net]
        x = centre(box)[0]
        rect(cell, "met3", x - STUB / 2, box[1], x + STUB / 2, outline[3])
        label(cell, net, "met3", x, outline[3] - STUB / 2)
    for net in ("IOUT", "NCAS"):
        box = loads.boxes[net]
        x = centre(box)[0]
        rect(cell, "met3", x - STUB / 2, outline[1], x + STUB / 2, box[3])
        label(cell, net, "met3", x, outline[1] + STUB / 2)

    # VDD up from the tail's ring beside the PCAS stub, VSS down from the deep n-well's ring
    top = side(tail.boxes["ring"], "top")
    ring_pin(cell, "VDD", top, centre(tail.boxes["PCAS"])[0] + STUB / 2 + LANDING, outline[3])
    bottom = side(ntap, "bottom")
    ring_pin(cell, "VSS", bottom, centre(bottom)[0], outline[1])

    # ring labels on met1, near each ring's lower left corner
    for net, ring in (("NWELL", pair.boxes["ring"]), ("VSUB", outer)):
        box = side(ring, "left")
        label(cell, net, "met1", centre(box)[0], box[1] + 2 * TAP_WIDTH)

    return finish(cell, PORTS, outline)


if __name__ == "__main__":
    build("error_amp", DEVICES, draw)
