# Divider: interleaved res_high_po units over a deep n-well on VSS

import gdstk

from devices import (TAP_WIDTH, build, centre, finish, grow, isolation, label, rect, res_high_po,
                     ring_pin, shapes, side, snap, stack)

UNIT_WIDTH = 2.85
UNIT_LENGTH = 42.6
R1_UNITS = 7
R2_UNITS = 6
DUMMIES = 1

UNITS = R1_UNITS + R2_UNITS + 2 * DUMMIES
DEVICES = {
    "divider_units": (res_high_po(UNIT_WIDTH),
                      {"w": UNIT_WIDTH, "l": UNIT_LENGTH, "nx": UNITS, "guard": 0}),
}

PORTS = ["VREF", "TAP", "VOUT", "VSS", "VSUB"]

# The deep n-well ends 2 um beyond the poly, not the usual 3 um: nothing in it
# is a transistor, and 2 um still leaves room for the port landings.
DNWELL_MARGIN = 2.0
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.3
VIA_REACH = 1.0
LANDING = 0.8
LANDING_GAP = 0.3
STUB_WIDTH = 0.8


def interleave(first, second):
    """Order of two unit groups across the array, each spread as evenly as its count allows."""
    keys = [((index + 0.5) / first, 0, "R1") for index in range(first)]
    keys += [((index + 0.5) / second, 1, "R2") for index in range(second)]
    return [group for _, _, group in sorted(keys)]


def opposite(end):
    return "bottom" if end == "top" else "top"


def chain(ends, positions, first, last, start, prefix):
    """Nets on the ends of units in series, and the end the chain leaves from."""
    end = start
    net = first
    for index, position in enumerate(positions):
        ends[position, end] = net
        end = opposite(end)
        net = last if index == len(positions) - 1 else f"{prefix}{index + 1}"
        ends[position, end] = net
    return end


def tracks(spans):
    """Greedy assignment of (left, right, net) spans to the fewest met2 tracks."""
    assigned = []
    for left, right, net in sorted(spans):
        for track in assigned:
            if track[-1][1] < left:
                track.append((left, right, net))
                break
        else:
            assigned.append([(left, right, net)])
    return assigned


def draw(devices):
    units = devices["divider_units"]
    cell = gdstk.Cell("divider")
    cell.add(gdstk.Reference(units))

    # unit terminals from the generator's metal 1 pads
    pads = sorted(shapes(units, "met1"))
    centres = sorted({snap((box[0] + box[2]) / 2) for box in pads})
    if len(centres) != UNITS:
        raise RuntimeError(f"expected {UNITS} units, found {len(centres)}")
    pad = {}
    for box in pads:
        position = centres.index(snap((box[0] + box[2]) / 2))
        pad[position, "top" if box[1] > 0 else "bottom"] = box
    (array_x0, array_y0), (array_x1, array_y1) = units.bounding_box()

    # nets on every unit end
    order = ["dummy"] * DUMMIES + interleave(R1_UNITS, R2_UNITS) + ["dummy"] * DUMMIES
    r1 = [position for position, group in enumerate(order) if group == "R1"]
    r2 = [position for position, group in enumerate(order) if group == "R2"]
    ends = {}
    turn = chain(ends, r1, "VREF", "TAP", "top", "r1_")
    chain(ends, r2[::-1], "TAP", "VOUT", turn, "r2_")
    for position, group in enumerate(order):
        if group == "dummy":
            ends[position, "top"] = ends[position, "bottom"] = "VSS"

    # series links and TAP on met2 tracks over the pads
    for end in ("top", "bottom"):
        nets = {}
        for (position, which), net in ends.items():
            if which == end and net != "VSS":
                nets.setdefault(net, []).append(centres[position])
        spans = [(min(xs), max(xs), net) for net, xs in nets.items() if len(xs) > 1]
        assigned = tracks(spans)
        y0, y1 = pad[0, end][1], pad[0, end][3]
        pitch = (y1 - y0) / max(len(assigned), 1)
        width = min(TRACK_WIDTH, pitch - TRACK_SPACE)
        if width < 0.32:
            raise RuntimeError(f"{len(assigned)} met2 tracks do not fit over the {end} pads")
        for index, track in enumerate(assigned):
            middle = y0 + (index + 0.5) * pitch
            bottom, top = middle - width / 2, middle + width / 2
            for left, right, net in track:
                rect(cell, "met2", left - VIA_REACH, bottom, right + VIA_REACH, top)
                for x in nets[net]:
                    stack(cell, (x - VIA_REACH, bottom, x + VIA_REACH, top), "met1", "met2")

    rings = isolation(cell, (array_x0, array_y0, array_x1, array_y1), fill=True,
                      margin=DNWELL_MARGIN)
    outline = rings["outline"]
    ntap_inner = grow(rings["ntap"], -TAP_WIDTH)
    overlap = TAP_WIDTH / 2

    # dummies to the n-tap ring on met1
    for position, group in enumerate(order):
        if group != "dummy":
            continue
        for end in ("top", "bottom"):
            x0, y0, x1, y1 = pad[position, end]
            if end == "top":
                rect(cell, "met1", x0, y1, x1, ntap_inner[3] + overlap)
            else:
                rect(cell, "met1", x0, ntap_inner[1] - overlap, x1, y0)

    # ports out to the cell's edge on met3, over both rings
    for net in ("VREF", "TAP", "VOUT"):
        position, end = next(key for key, value in sorted(ends.items()) if value == net)
        x0, y0, x1, y1 = pad[position, end]
        x = snap((x0 + x1) / 2)
        if end == "top":
            base = array_y1 + LANDING_GAP
            landing = (x - LANDING / 2, base, x + LANDING / 2, base + LANDING)
            rect(cell, "met1", x - LANDING / 2, y1, x + LANDING / 2, base)
            edge = outline[3]
            rect(cell, "met3", x - STUB_WIDTH / 2, landing[1], x + STUB_WIDTH / 2, edge)
            label(cell, net, "met3", x, edge - STUB_WIDTH / 2)
        else:
            base = array_y0 - LANDING_GAP
            landing = (x - LANDING / 2, base - LANDING, x + LANDING / 2, base)
            rect(cell, "met1", x - LANDING / 2, base, x + LANDING / 2, y0)
            edge = outline[1]
            rect(cell, "met3", x - STUB_WIDTH / 2, edge, x + STUB_WIDTH / 2, landing[3])
            label(cell, net, "met3", x, edge + STUB_WIDTH / 2)
        stack(cell, landing, "met1", "met3")

    # VSS out to the bottom edge, VSUB labelled on its ring
    ntap, ptap = rings["ntap"], rings["ptap"]
    edge = side(ntap, "bottom")
    ring_pin(cell, "VSS", edge, centre(edge)[0], outline[1])
    label(cell, "VSUB", "met1", ptap[0] + 0.3, ptap[1] + 0.4 * (ptap[3] - ptap[1]))

    return finish(cell, PORTS, outline)


if __name__ == "__main__":
    build("divider", DEVICES, draw)
