# Pass device: pass NMOS and cascode, VCAS reference and VOUT clamps in one deep n-well under Ccas

import math

import gdstk

from devices import (TAP_WIDTH, Block, bounds, build, centre, finish, grow, isolation, label, placed,
                     rect, res_high_po, ring_around, ring_pin, row, shapes, shifted, side, snap,
                     square, stack, tie, Unit)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# schematic sizes in um, W per schematic device
PASS_WIDTH = 100
PASS_LENGTH = 0.5
PASS_FINGERS = 10

CASCODE_WIDTH = 200
CASCODE_LENGTH = 1
CASCODE_FINGERS = 20

DIODE_WIDTH = 0.42
DIODE_LENGTH = 1

RCAS_WIDTH = 0.35
RCAS_LENGTH = 268
RCAS_UNITS = 10

CCAS_SIDE = 32

CLAMP_WIDTH = 4
CLAMP_LENGTH = 0.5
PCLAMP_WIDTH = 16
PCLAMP_LENGTH = 0.5

# Both ends of the pass device are sources on VNEG and both ends of the cascode are
# sources on drain, so each needs an even finger count. An even count of resistor units
# brings both ends of xrcas out on the left, next to the diode.
if PASS_FINGERS % 2 or CASCODE_FINGERS % 2:
    raise ValueError("the pass device and the cascode need an even number of fingers")
if RCAS_UNITS % 2:
    raise ValueError("xrcas needs an even number of units")

DEVICES = {
    "pass_device_pass": (NFET, {"w": PASS_WIDTH / PASS_FINGERS, "l": PASS_LENGTH,
                                "nf": PASS_FINGERS, "guard": 0, "botc": 0}),
    "pass_device_cascode": (NFET, {"w": CASCODE_WIDTH / CASCODE_FINGERS, "l": CASCODE_LENGTH,
                                   "nf": CASCODE_FINGERS, "guard": 0, "botc": 0}),
    "pass_device_diode": (NFET, {"w": DIODE_WIDTH, "l": DIODE_LENGTH, "guard": 0, "botc": 0}),
    "pass_device_rcas": (res_high_po(RCAS_WIDTH),
                         {"w": RCAS_WIDTH, "l": RCAS_LENGTH / RCAS_UNITS, "nx": RCAS_UNITS,
                          "guard": 0}),
    "pass_device_ccas": (MIM, {"w": CCAS_SIDE, "l": CCAS_SIDE}),
    "pass_device_clamp": (NFET, {"w": CLAMP_WIDTH, "l": CLAMP_LENGTH, "guard": 0, "botc": 0}),
    "pass_device_pclamp": (PFET, {"w": PCLAMP_WIDTH, "l": PCLAMP_LENGTH, "guard": 0,
                                  "botc": 0}),
}

PORTS = ["VOUT", "GATE", "VNEG", "VSS", "VSUB", "ICAS", "PARK", "RUN", "BIAS_OK"]

HVNTM = (125, 20)
NSDM = (93, 44)
HVNTM_MARGIN = 0.185
NSDM_MARGIN = 0.125
# hvi covers the deep n-well's n-well ring and all inside it, and stops in the 1 um gap
# to the substrate's p-tap ring: 0.8 um clear of that tap (at least 0.18 um).
HVI_MARGIN = 0.2
CAPM = (89, 44)

BAR = 0.5
LANDING = 0.6
PAD = 0.32
TRACK = 0.5
GAP = 0.3

# wide metal for the 215 uA path
VOUT_BUS = 2.0
VOUT_TRUNK = 2.0
# The drain track's current enters and leaves along its length, so 1 um carries it, and
# each um more adds about 2 fF from drain to VOUT and ICAS.
DRAIN_TRACK = 1.0
# the cascode's source strips end this far above the VOUT bus
BUS_GAP = 0.2

BAND_GAP = 2.0
SPLIT_WELL = 1.0
DNWELL_MARGIN = 1.5
RESISTOR_GAP = 0.6
COLUMN_GAP = 0.6
PCLAMP_GAP = 1.5
CLAMP_BUS = 1.0
PCLAMP_NWELL = 0.5
PORT_PITCH = 1.0
SHIELD = 3.0
VNEG_PORT = 2.0

# unrelated met3 must stay 1.34 um from the MIM's capm layer (Magic's capm.11)
CAPM_SPACE = 1.5
# met3 wider than 3 um, such as Ccas's bottom plate, keeps 0.4 um from other met3
WIDE_SPACE = 0.4


class Lying:
    """A generated device turned a quarter turn anticlockwise, its diffusion centred on (x, y).

    The generator's top gate contact comes out at the left end. strips are the two met1
    strips from bottom to top, gates the met1 of the poly contacts.
    """

    def __init__(self, cell, device, x, y):
        diff = shapes(device, "diff")[0]
        cx, cy = (diff[0] + diff[2]) / 2, (diff[1] + diff[3]) / 2
        ox, oy = snap(x + cy), snap(y - cx)
        cell.add(gdstk.Reference(device, (ox, oy), rotation=math.pi / 2))

        def place(box):
            u0, v0, u1, v1 = box
            return shifted((-v1, u0, -v0, u1), ox, oy)

        met1 = shapes(device, "met1")
        self.strips = sorted((place(b) for b in met1 if b[3] - b[1] > b[2] - b[0]),
                             key=lambda b: b[1])
        self.gates = [place(b) for b in met1 if b[3] - b[1] <= b[2] - b[0]]
        self.diff = place(diff)
        (bx0, by0), (bx1, by1) = device.bounding_box()
        self.outline = place((bx0, by0, bx1, by1))


def implant(cell, layer, boxes, margin):
    """One implant box over several units' diffusions, so no notch is left between them."""
    number, datatype = layer
    x0, y0, x1, y1 = grow(bounds(boxes), margin)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=datatype))


def pad(cell, strip, y, height):
    """Via from a vertical met1 strip up to met2, centred on the strip at height y."""
    x = centre(strip)[0]
    box = (x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2)
    stack(cell, box, "met1", "met2")
    return box


# blocks

def pass_block(devices):
    """Pass device and cascode side by side in their own p-tap ring on VNEG."""
    block = Block("pass_device_pass_block")
    cell = block.cell
    main, cascode = row(cell, [(devices["pass_device_pass"], True),
                               (devices["pass_device_cascode"], False)])
    implant(cell, NSDM, [main.diff, cascode.diff], NSDM_MARGIN)
    implant(cell, HVNTM, [main.diff, cascode.diff], HVNTM_MARGIN)

    # the pass device's gates face down and the cascode's up, both with sources at the ends
    sources = main.strips[0::2]
    drains = main.strips[1::2] + cascode.strips[0::2]
    outputs = cascode.strips[1::2]
    top = main.diff[3]
    bottom = main.diff[1]

    # GATE bar under the pass gates, out to a landing at the left
    gates = bounds(main.gates)
    gate_bar = rect(cell, "met1", gates[0], gates[3] - BAR, gates[2], gates[3])
    y = centre(gate_bar)[1]
    x = sources[0][0] - GAP - LANDING / 2
    gate = square(x, y)
    rect(cell, "met1", gate[2], gate_bar[1], gate_bar[0], gate_bar[3])
    stack(cell, gate, "met1", "met3")

    # ICAS bar over the cascode gates, on met2 over the pass to the left
    gates = bounds(cascode.gates)
    icas_bar = rect(cell, "met1", gates[0], gates[1], gates[2], gates[1] + BAR)
    stack(cell, icas_bar, "met1", "met2")
    icas = rect(cell, "met2", gate[0], icas_bar[1], icas_bar[0], icas_bar[3])

    # drain track across the middle
    for strip in drains:
        pad(cell, strip, centre(strip)[1], DRAIN_TRACK)
    track = rect(cell, "met2", drains[0][0], -DRAIN_TRACK / 2, drains[-1][2], DRAIN_TRACK / 2)

    # VOUT bus under the cascode
    bus = (outputs[0][0], bottom - BUS_GAP - VOUT_BUS, cascode.diff[2], bottom - BUS_GAP)
    for strip in outputs:
        rect(cell, "met1", strip[0], bus[3] - 0.01, strip[2], strip[1] + 0.01)
    stack(cell, bus, "met1", "met2")

    inner = bounds([main.outline, cascode.outline, gate_bar, gate, icas_bar, bus])
    ring = ring_around(block, inner, "p")

    # VNEG over the pass sources and down their left side, with the port's landing
    rect(cell, "met1", ring[0], top + BUS_GAP, sources[-1][2], ring[3] - TAP_WIDTH / 2)
    rect(cell, "met1", ring[0], gate[3] + GAP, sources[0][2], top + BUS_GAP)
    for strip in sources:
        rect(cell, "met1", strip[0], strip[3] - 0.01, strip[2], top + BUS_GAP + 0.01)
    vneg = (ring[0], -VNEG_PORT / 2, sources[0][0] - LANDING, VNEG_PORT / 2)
    stack(cell, vneg, "met1", "met3")

    # VOUT leaves through the ring's right side
    vout = rect(cell, "met2", bus[0], bus[1], ring[2], bus[3])

    block.boxes.update({"GATE": gate, "ICAS": icas, "VOUT": vout, "drain": track, "ring": ring,
                        "vneg": vneg})
    return block


def reference_block(devices):
    """VCAS diode over xrcas, and the NMOS VOUT clamp, in a second p-tap ring on VNEG."""
    block = Block("pass_device_reference_block")
    cell = block.cell

    # resistor turned to run along the band, units from bottom to top
    resistor = gdstk.Reference(devices["pass_device_rcas"], (0, 0), rotation=math.pi / 2)
    cell.add(resistor)
    (x0, y0), (x1, y1) = resistor.bounding_box()
    outline = (x0, y0, x1, y1)
    pads = placed(resistor, "met1")
    middle = centre(outline)[0]
    ends = {"left": sorted((p for p in pads if p[2] < middle), key=lambda p: p[1]),
            "right": sorted((p for p in pads if p[0] > middle), key=lambda p: p[1])}
    for index in range(RCAS_UNITS - 1):
        end = ends["right" if index % 2 == 0 else "left"]
        lower, upper = end[index], end[index + 1]
        rect(cell, "met1", lower[0], lower[1], lower[2], upper[3])
    first, last = ends["left"][0], ends["left"][-1]

    # diode level with the first unit's end, to its left
    diode_cell = devices["pass_device_diode"]
    probe = Unit(gdstk.Cell("probe"), diode_cell, 0, 0)
    x = outline[0] - RESISTOR_GAP - (probe.outline[2] - probe.outline[0]) / 2
    diode = Unit(cell, diode_cell, x, centre(first)[1])
    drain, source = diode.strips
    tie(cell, diode.gates[0], drain)
    rect(cell, "met1", source[0], first[1], first[0], first[3])
    rect(cell, "met1", source[0], min(source[1], first[1]), source[2], max(source[3], first[3]))
    icas = square(drain[0] - LANDING / 2, centre(drain)[1])
    stack(cell, icas, "met1", "met2")

    # NMOS clamp above the diode, its gate below
    clamp_cell = devices["pass_device_clamp"]
    probe = Unit(gdstk.Cell("probe"), clamp_cell, 0, 0, flip=True)
    height = probe.outline[3] - probe.outline[1]
    y = diode.outline[3] + COLUMN_GAP + LANDING + height / 2
    clamp = Unit(cell, clamp_cell, centre(diode.diff)[0], y, flip=True)
    vss_strip, vout_strip = clamp.strips
    gate_pad = clamp.gates[0]
    park = square(vss_strip[0] - GAP - LANDING / 2, centre(gate_pad)[1])
    rect(cell, "met1", park[2], gate_pad[1], gate_pad[0], gate_pad[3])
    stack(cell, park, "met1", "met2")
    y = clamp.diff[3] - LANDING
    vss = pad(cell, vss_strip, y, LANDING)
    clamp_out = pad(cell, vout_strip, y, LANDING)
    implant(cell, HVNTM, [diode.diff, clamp.diff], HVNTM_MARGIN)
    implant(cell, NSDM, [diode.diff, clamp.diff], NSDM_MARGIN)

    inner = bounds([grow(outline, RESISTOR_GAP - GAP), diode.outline, clamp.outline, icas, park])
    ring = ring_around(block, inner, "p")

    # the last unit's end to the ring's top side
    rect(cell, "met1", last[0], last[1], last[2], ring[3] - TAP_WIDTH / 2)

    block.boxes.update({"ICAS": icas, "PARK": park, "vss": vss, "clamp_out": clamp_out,
                        "ring": ring})
    return block


def clamp_block(devices):
    """The two PMOS clamps lying end to end, sources on a VOUT bus below them."""
    block = Block("pass_device_clamp_block")
    cell = block.cell
    device = devices["pass_device_pclamp"]
    probe = Lying(gdstk.Cell("probe"), device, 0, 0)
    length = probe.diff[2] - probe.diff[0]
    run = Lying(cell, device, length / 2, 0)
    idle = Lying(cell, device, length * 1.5 + PCLAMP_GAP, 0)

    # VOUT under the lower strips, clear of the idle clamp's gate contact
    lower = [unit.strips[0] for unit in (run, idle)]
    bus = rect(cell, "met1", lower[0][0], lower[0][1] - CLAMP_BUS, lower[1][2], lower[0][1])

    # gate pads at each clamp's left end
    for name, unit in (("RUN", run), ("BIAS_OK", idle)):
        contact = unit.gates[0]
        x = centre(contact)[0]
        block.boxes[name] = (x - PAD / 2, contact[1], x + PAD / 2, contact[3])
        stack(cell, block.boxes[name], "met1", "met2")

    block.boxes.update({"VOUT": bus, "run_drain": run.strips[1], "idle_drain": idle.strips[1],
                        "diff": bounds([run.diff, idle.diff]),
                        "outline": bounds([run.outline, idle.outline])})
    return block


def draw(devices):
    cell = gdstk.Cell("pass_device")

    # pass device at the bottom, the reference band above it, the PMOS clamps on top
    power = pass_block(devices)
    power.merge(cell)
    reference = reference_block(devices)
    ring = reference.boxes["ring"]
    reference.shift(power.boxes["ring"][0] - ring[0], power.boxes["ring"][3] + BAND_GAP - ring[1])
    reference.merge(cell)
    clamps = clamp_block(devices)
    outline = clamps.boxes["outline"]
    clamps.shift(reference.boxes["ring"][0] - outline[0],
                 reference.boxes["ring"][3] + BAND_GAP - outline[1])
    clamps.merge(cell)

    lower, upper = power.boxes["ring"], reference.boxes["ring"]
    wells = isolation(cell, bounds([lower, upper, clamps.boxes["outline"]]),
                      margin=DNWELL_MARGIN)
    nwell, ntap = wells["nwell"], wells["ntap"]
    outline = wells["outline"]

    # n-well strip between the two p-wells, and the PMOS clamps' n-well
    y = (lower[3] + upper[1]) / 2
    rect(cell, "nwell", nwell[0], y - SPLIT_WELL / 2, nwell[2], y + SPLIT_WELL / 2)
    rect(cell, "nwell", nwell[0], clamps.boxes["diff"][1] - PCLAMP_NWELL, nwell[2], nwell[3])
    rect(cell, "hvi", *grow(nwell, HVI_MARGIN))

    # PMOS drains up to the n-tap ring
    top = side(ntap, "top")
    for strip in (clamps.boxes["run_drain"], clamps.boxes["idle_drain"]):
        rect(cell, "met1", strip[0], strip[1], strip[2], centre(top)[1])

    # the reference band's ring joins the pass band's on VNEG
    x = centre(side(lower, "left"))[0]
    rect(cell, "met1", x - LANDING / 2, lower[3] - TAP_WIDTH, x + LANDING / 2, upper[1] + TAP_WIDTH)

    # NMOS clamp drain to the n-tap ring on the left
    left = side(ntap, "left")
    vss = reference.boxes["vss"]
    rect(cell, "met2", left[0], vss[1], vss[2], vss[3])
    stack(cell, (left[0], vss[1], left[2], vss[3]), "met1", "met2")

    # NMOS clamp source up to the PMOS sources' bus
    source = reference.boxes["clamp_out"]
    bus = clamps.boxes["VOUT"]
    rect(cell, "met2", source[0], source[1], source[2], bus[3])
    stack(cell, (source[0], bus[1], source[2], bus[3]), "met1", "met2")

    # VOUT trunk on the right, from the cascode drains to the clamps
    route = power.boxes["VOUT"]
    x0 = power.boxes["drain"][2] + GAP
    trunk = rect(cell, "met2", x0, route[1], x0 + VOUT_TRUNK, bus[3])
    rect(cell, "met2", route[0], route[1], trunk[2], route[3])
    junction = (x0, bus[1], x0 + VOUT_TRUNK / 2, bus[3])
    rect(cell, "met1", bus[0], bus[1], junction[2], bus[3])
    stack(cell, junction, "met1", "met2")

    # PARK and RUN out to landings over the n-tap ring
    x_land = centre(left)[0]
    landings = {}
    for net, box in (("PARK", reference.boxes["PARK"]), ("RUN", clamps.boxes["RUN"])):
        rect(cell, "met2", x_land - LANDING / 2, box[1], box[2], box[3])
        landings[net] = square(x_land, centre(box)[1])

    # BIAS_OK over the RUN clamp
    idle = clamps.boxes["BIAS_OK"]
    y = centre(clamps.boxes["RUN"])[1] + PORT_PITCH
    rect(cell, "met2", idle[0], idle[1], idle[2], y + TRACK / 2)
    rect(cell, "met2", x_land - LANDING / 2, y - TRACK / 2, idle[2], y + TRACK / 2)
    landings["BIAS_OK"] = square(x_land, y)

    # ICAS from the cascode's bar, its landing up to met4 for Ccas
    icas = power.boxes["ICAS"]
    rect(cell, "met2", x_land - LANDING / 2, icas[1], icas[2], icas[3])
    landings["ICAS"] = square(x_land, centre(icas)[1])

    # each landing to the left edge on met3
    for net, box in landings.items():
        stack(cell, box, "met2", "met4" if net == "ICAS" else "met3")
        y = centre(box)[1]
        rect(cell, "met3", outline[0], y - LANDING / 2, box[2], y + LANDING / 2)
        label(cell, net, "met3", outline[0] + LANDING / 2, y)

    # GATE leaves on met3 over a VNEG met2 shield tied to the pass band's ring
    gate = power.boxes["GATE"]
    y = centre(gate)[1]
    ring_left = side(lower, "left")
    shield = rect(cell, "met2", outline[0], y - SHIELD / 2, ring_left[2], y + SHIELD / 2)
    stack(cell, (ring_left[0], shield[1], ring_left[2], shield[3]), "met1", "met2")
    rect(cell, "met3", outline[0], y - LANDING / 2, gate[2], y + LANDING / 2)
    label(cell, "GATE", "met3", outline[0] + LANDING / 2, y)

    # ICAS up the pass band's ring to the diode
    x = centre(side(lower, "left"))[0]
    diode = reference.boxes["ICAS"]
    rect(cell, "met2", x - TRACK / 2, icas[1], x + TRACK / 2, diode[3])
    rect(cell, "met2", x - TRACK / 2, diode[1], diode[2], diode[3])

    # Ccas over the bands, clear of the met3 landings on both sides
    mim = devices["pass_device_ccas"]
    capm = [p.bounding_box() for p in mim.get_polygons(layer=CAPM[0], datatype=CAPM[1])][0]
    plate = shapes(mim, "met3")[0]
    top_plate = max(shapes(mim, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    mx = snap(max(x_land + LANDING / 2, gate[2]) + CAPM_SPACE - capm[0][0])
    my = snap((lower[1] + clamps.boxes["outline"][3]) / 2 - (capm[0][1] + capm[1][1]) / 2)
    cell.add(gdstk.Reference(mim, (mx, my)))
    capm = shifted((*capm[0], *capm[1]), mx, my)
    plate = shifted(plate, mx, my)
    top_plate = shifted(top_plate, mx, my)

    # top plate to the ICAS landing on met4, bottom plate to the pass band's ring
    landing = landings["ICAS"]
    rect(cell, "met4", landing[0], landing[1], top_plate[0] + LANDING, landing[3])
    ring_top = side(lower, "top")
    x = capm[2] + GAP
    stack(cell, (x, ring_top[1], x + LANDING, ring_top[3]), "met1", "met3")

    # VOUT out to the right edge on met3
    route = power.boxes["VOUT"]
    landing = (max(trunk[0], plate[2] + WIDE_SPACE), route[1], trunk[2], route[3])
    if landing[0] < capm[2] + CAPM_SPACE or landing[2] - landing[0] < LANDING:
        raise RuntimeError("the VOUT landing is too close to Ccas")
    stack(cell, landing, "met2", "met3")
    rect(cell, "met3", landing[0], route[1], outline[2], route[3])
    label(cell, "VOUT", "met3", outline[2] - LANDING / 2, centre(route)[1])

    # VNEG out to the left edge on met3
    vneg = power.boxes["vneg"]
    rect(cell, "met3", outline[0], vneg[1], vneg[2], vneg[3])
    label(cell, "VNEG", "met3", outline[0] + LANDING / 2, centre(vneg)[1])

    # VSS out to the bottom edge, VSUB labelled on its ring
    bottom = side(ntap, "bottom")
    ring_pin(cell, "VSS", bottom, centre(bottom)[0], outline[1])
    box = side(wells["ptap"], "left")
    label(cell, "VSUB", "met1", centre(box)[0], box[1] + 2 * TAP_WIDTH)

    return finish(cell, PORTS, outline)


if __name__ == "__main__":
    build("pass_device", DEVICES, draw)
