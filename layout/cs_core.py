import os

import pya

GDS = "build/layout/cs_core.gds"
PNG = "doc/cs_core_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cs_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1_text": (8, 25), "m3_text": (30, 25),
}


def um(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])


def shapes_of(cell, name):
    # a PCell's layers carry names, so match by number and datatype
    region = pya.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LAYERS[name]:
            region += pya.Region(cell.begin_shapes_rec(index))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.merged().each()))


# local coordinates and net names of a block, mirrored and moved into the top cell
class Frame:

    def __init__(self, sx=1, sy=1, ox=0.0, oy=0.0, nets=None):
        self.sx, self.sy, self.ox, self.oy = sx, sy, ox, oy
        self.nets = nets or {}

    def x(self, x):
        return self.sx * x + self.ox

    def y(self, y):
        return self.sy * y + self.oy

    def net(self, name):
        return self.nets.get(name, name)

    def box(self, name, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((self.y(y1), self.y(y2)))
        top.shapes(layer(name)).insert(pya.Box(um(xa), um(ya), um(xb), um(yb)))

    def place(self, cell, x, y):
        rotation = {(1, 1): pya.Trans.R0, (-1, 1): pya.Trans.M90,
                    (1, -1): pya.Trans.M0, (-1, -1): pya.Trans.R180}[(self.sx, self.sy)]
        top.insert(pya.CellInstArray(cell.cell_index(),
                                     pya.Trans(rotation, um(self.x(x)), um(self.y(y)))))


GLOBAL = Frame()
PCELLS = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


# a kit transistor with its Metal1 strips and gate fingers in frame coordinates
class Device:

    def __init__(self, frame, kind, w, l, x, y, ng=1):
        cell = pcell(kind, w=w, l=l, ng=ng)
        frame.place(cell, x, y)
        self.frame, self.x, self.y = frame, x, y
        self.strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes_of(cell, "m1")]
        self.gates = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes_of(cell, "poly")]
        a, b, c, d = shapes_of(cell, "activ")[0]
        self.width, self.height = c - a, d - b

    def strip(self, index):
        return self.strips[index]

    def centre(self, index):
        x1, _, x2, _ = self.strips[index]
        return (x1 + x2) / 2

    def gate_centre(self, index=0):
        x1, _, x2, _ = self.gates[index]
        return (x1 + x2) / 2

    def extend(self, index, y):
        # run a source or drain strip up or down to a rail or link
        x1, y1, x2, y2 = self.strips[index]
        self.frame.box("m1", x1, min(y1, y), x2, max(y2, y))


# pins, stubs and tracks
PINS = []
SEGMENTS = []


def contact(frame, x, y):
    frame.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    frame.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    frame.box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def landing(frame, x, y):
    frame.box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    frame.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# a Metal1 pad taken by a Metal2 stub up or down to the net's Metal3 track
def pin(frame, net, x, y, level):
    landing(frame, x, y)
    PINS.append((frame.net(net), frame.x(x), frame.y(y), frame.y(level)))


def jog(net, x, level1, level2):
    PINS.append((net, x, level1, level2))
    PINS.append((net, x, level2, level1))


def via1(x, y):
    GLOBAL.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def metal2(net, x1, y1, x2, y2):
    GLOBAL.box("m2", x1, y1, x2, y2)
    SEGMENTS.append(("m2", net, x1, y1, x2, y2))


def draw_routing():
    tracks = {}
    for net, x, y, level in PINS:
        low, high = sorted((y, level))
        if high - low < 0.43:
            high = low + 0.43
        GLOBAL.box("m2", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        SEGMENTS.append(("m2", net, x - 0.1, low - 0.145, x + 0.1, high + 0.145))
        GLOBAL.box("via2", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        tracks.setdefault((net, level), []).append(x)
    for (net, level), xs in tracks.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < 0.8:
            high = low + 0.8
        GLOBAL.box("m3", low, level - 0.1, high, level + 0.1)
        SEGMENTS.append(("m3", net, low, level - 0.1, high, level + 0.1))


def check_routing():
    # spacing of stubs and tracks of different nets, so that a slip shows before DRC and LVS
    clashes = []
    for index, (name, net, x1, y1, x2, y2) in enumerate(SEGMENTS):
        for other, onet, u1, v1, u2, v2 in SEGMENTS[index + 1:]:
            if other == name and onet != net:
                if x1 < u2 + 0.21 and u1 < x2 + 0.21 and y1 < v2 + 0.21 and v1 < y2 + 0.21:
                    clashes.append(f"{name} {net} ({x1:.2f},{y1:.2f}) and {onet} ({u1:.2f},{v1:.2f})")
    if clashes:
        raise RuntimeError("routing clash: " + "; ".join(clashes))


# half: NOR, its delay path and one driver, drawn for the right side
XO = 0.8
Y_LONG = 0.5
VSS_RAIL = (1.2, 2.1)
Y_N = 2.5
Y_P = 7.4
L_PAD = 6.355
PH_BAR = (5.9, 6.8)
PH_STRAP = (5.1, 8.0)
VIN_RAIL = (15.4, 16.5)
BAND = {"P": 3.3, "E": 3.75, "D1": 4.2, "D2": 4.65, "CK": 5.1, "VSS": 5.55, "STOP": 6.0}


def connector(frame, device, top, bottom, width=None):
    x1, _, x2, _ = device.gates[0]
    if width:
        centre = (x1 + x2) / 2
        x1, x2 = centre - width / 2, centre + width / 2
    frame.box("poly", x1, bottom, x2, top)


def gate_bar(frame, device):
    # join the fingers of a multi-finger PMOS below its channel
    frame.box("poly", device.gates[0][0], Y_P - 0.48, device.gates[-1][2], Y_P - 0.18)


def draw_half(frame, own_d, other_d):
    levels = dict(BAND, D=BAND[own_d], DIN=BAND[other_d])

    # nor: three stacked PMOS, three parallel NMOS
    ps = Device(frame, "pmos", "0.8u", "0.5u", XO + 0.25, Y_P)
    pc = Device(frame, "pmos", "1.6u", "1u", XO + 1.98, Y_P)
    pd = Device(frame, "pmos", "1.6u", "1u", XO + 3.96, Y_P)
    ns = Device(frame, "nmos", "0.3u", "0.13u", XO + 0.84 - 0.405, Y_N)
    nc = Device(frame, "nmos", "0.3u", "1u", XO + 1.98, Y_N)
    nd = Device(frame, "nmos", "0.3u", "1u", XO + 3.96, Y_N)
    ps.extend(0, VIN_RAIL[0])
    for left, right in ((ps, pc), (pc, pd)):
        frame.box("m1", left.strip(1)[0], Y_P, right.strip(0)[2], Y_P + left.height)
    ns.extend(0, VSS_RAIL[1])
    nc.extend(0, VSS_RAIL[1])
    nd.extend(1, VSS_RAIL[1])
    frame.box("m1", nc.strip(1)[0], Y_N, nd.strip(0)[2], Y_N + 0.3)
    for p, n, net in ((ps, ns, "STOP"), (pc, nc, "CK"), (pd, nd, "DIN")):
        centre = p.gate_centre()
        frame.box("poly", centre - 0.065, Y_N + 0.3, centre + 0.065, Y_P - 0.1)
        if n is not ns:
            connector(frame, p, Y_P - 0.1, Y_N + 0.3, width=0.5)
        contact(frame, centre, L_PAD)
        pin(frame, net, centre, L_PAD, levels[net])
    pin(frame, "P", ns.centre(1), Y_N + 0.15, levels["P"])
    pin(frame, "P", (nc.centre(1) + nd.centre(0)) / 2, Y_N + 0.15, levels["P"])
    pd.extend(1, Y_P - 0.4)
    pin(frame, "P", pd.centre(1), Y_P - 0.4, levels["P"])

    # delay path: two inverters with long-channel NMOS in the bottom row
    pda = Device(frame, "pmos", "0.8u", "1u", XO + 6.3, Y_P)
    pdb = Device(frame, "pmos", "0.8u", "1u", XO + 8.28, Y_P)
    nda = Device(frame, "nmos", "0.15u", "12u", XO, Y_LONG)
    ndb = Device(frame, "nmos", "0.15u", "12u", XO + 13.3, Y_LONG)
    for p, gate, out in ((pda, "P", "E"), (pdb, "E", "D")):
        p.extend(0, VIN_RAIL[0])
        connector(frame, p, Y_P - 0.1, L_PAD - 0.2, width=0.3)
        contact(frame, p.gate_centre(), L_PAD)
        pin(frame, gate, p.gate_centre(), L_PAD, levels[gate])
        p.extend(1, Y_P - 0.4)
        pin(frame, out, p.centre(1), Y_P - 0.4, levels[out])
    nda.extend(1, VSS_RAIL[0])
    ndb.extend(0, VSS_RAIL[0])
    for n, gate, out, strip, tab in ((nda, "P", "E", 0, XO + 3.0), (ndb, "E", "D", 1, XO + 14.5)):
        frame.box("poly", tab - 0.15, Y_LONG - 0.295, tab + 0.15, Y_LONG)
        contact(frame, tab, Y_LONG - 0.145)
        pin(frame, gate, tab, Y_LONG - 0.145, levels[gate])
        pin(frame, out, n.centre(strip), Y_LONG + 0.15, levels[out])

    # driver: four inverters tapered up to the phase output
    x1 = XO + 10.6
    x2 = x1 + 2.1
    x3 = x2 + 2.1
    x4 = x3 + 4.3
    stages = [
        (Device(frame, "pmos", "0.6u", "0.5u", x1 + 0.28, Y_P), Device(frame, "nmos", "0.15u", "1u", x1, Y_N)),
        (Device(frame, "pmos", "4u", "0.5u", x2 + 0.28, Y_P), Device(frame, "nmos", "0.15u", "1u", x2, Y_N)),
        (Device(frame, "pmos", "24u", "0.5u", x3, Y_P, ng=4), Device(frame, "nmos", "0.6u", "1u", x3, Y_N)),
        (Device(frame, "pmos", "150u", "0.5u", x4, Y_P, ng=20), Device(frame, "nmos", "3u", "1u", x4, Y_N)),
    ]
    pads = []
    for p, n in stages:
        centre = p.gate_centre()
        if len(p.gates) > 1:
            gate_bar(frame, p)
            connector(frame, p, Y_P - 0.3, Y_N + n.height + 0.1)
        else:
            connector(frame, p, Y_P - 0.1, Y_N + 0.3)
        contact(frame, centre, L_PAD)
        pads.append(centre)
        for index in range(0, len(p.strips), 2):
            p.extend(index, VIN_RAIL[0])
        n.extend(0, VSS_RAIL[1])
    pin(frame, "P", pads[0], L_PAD, levels["P"])

    # stage outputs on Metal1 at the pad level, the last one on the wide phase bar
    for stage, (p, n) in enumerate(stages[:3]):
        drains = range(1, len(p.strips), 2)
        for index in drains:
            p.extend(index, L_PAD - 0.155)
        n.extend(1, L_PAD + 0.155)
        frame.box("m1", p.strip(1)[0], L_PAD - 0.155, pads[stage + 1] + 0.155, L_PAD + 0.155)
    p, n = stages[3]
    for index in range(1, len(p.strips), 2):
        p.extend(index, PH_BAR[0])
    for index in range(3, len(p.strips), 2):
        x = p.centre(index)
        frame.box("via1", x - 0.095, L_PAD - 0.095, x + 0.095, L_PAD + 0.095)
    n.extend(1, PH_BAR[0])
    bar_end = p.strip(-1)[2] + 0.3
    frame.box("m1", p.strip(1)[0], PH_BAR[0], bar_end, PH_BAR[1])
    frame.box("m2", p.strip(1)[0], PH_STRAP[0], bar_end, PH_STRAP[1])
    xa, xb = sorted((frame.x(p.strip(1)[0]), frame.x(bar_end)))
    SEGMENTS.append(("m2", frame.net("PH"), xa, PH_STRAP[0], xb, PH_STRAP[1]))
    return frame.x(bar_end), (frame.x(bar_end - 1.0), (PH_BAR[0] + PH_BAR[1]) / 2), frame.x(pc.gate_centre())


# ring: five stages and the clock column, drawn upright and flipped above the halves
RA, RB, RP = 1.3, 2.2, 3.2
RING_VSS = (0.0, 0.9)
RING_VIN = (4.55, 5.65)
RING_LEVELS = {"n1": 3.3, "n3": 3.3, "n2": 3.75, "n5": 3.75, "n4": 4.2, "CLK": 4.65, "CLKB": 5.1}
PITCH = 13.3


def draw_stage(frame, c, width, inp, out):
    na = Device(frame, "nmos", "0.15u", "12u", c, RA)
    nb = Device(frame, "nmos", "0.15u", "12u", c, RB)
    pb = Device(frame, "pmos", width, "1u", c + 0.1, RP)
    pa = Device(frame, "pmos", width, "1u", c + 0.1 + pb.width + 0.3, RP)
    na.extend(0, RING_VSS[1])
    frame.box("m1", c + 12.51, RA + 0.02, c + 12.67, RB + 0.28)
    frame.box("poly", c + 0.37, RA + 0.405, c + 12.37, RB - 0.105)
    for p in (pb, pa):
        connector(frame, p, RP - 0.1, RB + 0.3)
    contact(frame, c + 5.0, 1.9)
    pin(frame, inp, c + 5.0, 1.9, RING_LEVELS[inp])
    frame.box("m1", c + 0.07, RB + 0.02, c + 0.33, RP + 0.3)
    pin(frame, out, c + 0.2, 2.85, RING_LEVELS[out])
    frame.box("m1", pb.strip(1)[0], RP, pa.strip(0)[2], RP + min(pb.height, 0.3))
    pa.extend(1, RING_VIN[0])


def draw_clock(frame, c):
    nb = Device(frame, "nmos", "0.15u", "12u", c, RA)
    ni = Device(frame, "nmos", "0.15u", "12u", c, RB)
    pi = Device(frame, "pmos", "0.8u", "1u", c + 0.1, RP)
    pb = Device(frame, "pmos", "0.8u", "1u", c + 2.08, RP)
    nb.extend(0, RING_VSS[1])
    frame.box("m1", c + 12.51, RB + 0.02, c + 13.16, RB + 0.28)
    frame.box("m1", c + 13.0, RING_VSS[1], c + 13.16, RB + 0.28)
    pin(frame, "CLK", c + 12.59, RA + 0.15, RING_LEVELS["CLK"])

    # buffer gate tabs up from the lower stripe, inverter gate tab down from the upper one
    frame.box("poly", c + 4.85, RA + 0.3, c + 5.15, RA + 0.595)
    contact(frame, c + 5.0, RA + 0.445)
    pin(frame, "n3", c + 5.0, RA + 0.445, RING_LEVELS["n3"])
    frame.box("poly", c + 6.85, RB - 0.295, c + 7.15, RB + 0.1)
    contact(frame, c + 7.0, RB - 0.145)
    pin(frame, "CLK", c + 7.0, RB - 0.145, RING_LEVELS["CLK"])

    connector(frame, pi, RP - 0.1, RB + 0.3)
    frame.box("m1", c + 0.07, RB + 0.02, c + 0.33, RP + 0.3)
    pin(frame, "CLKB", c + 0.2, 2.85, RING_LEVELS["CLKB"])
    pi.extend(1, RING_VIN[0])
    centre = pb.gate_centre()
    frame.box("poly", centre - 0.15, RP - 0.39, centre + 0.15, RP - 0.1)
    contact(frame, centre, RP - 0.24)
    pin(frame, "n3", centre, RP - 0.24, RING_LEVELS["n3"])
    pin(frame, "CLK", pb.centre(0), RP + 0.4, RING_LEVELS["CLK"])
    pb.extend(1, RING_VIN[0])


def draw_ring(frame, c0):
    # folded order, so that no stage output runs more than two columns
    stages = [("0.8u", "n5", "n1"), ("0.24u", "n4", "n5"), ("0.8u", "n1", "n2"),
              ("0.8u", "n3", "n4"), ("0.8u", "n2", "n3")]
    for index, (width, inp, out) in enumerate(stages):
        draw_stage(frame, c0 + PITCH * index, width, inp, out)
    draw_clock(frame, c0 + PITCH * 5)

    # stop switch beside the first column, next to the last stage output
    xs = c0 - 1.5
    stop = Device(frame, "nmos", "0.3u", "0.13u", xs, RA)
    stop.extend(1, RING_VSS[1])
    frame.box("m1", xs - 0.45, RA + 0.02, xs + 0.23, RA + 0.28)
    pin(frame, "n5", xs - 0.3, RA + 0.15, RING_LEVELS["n5"])
    centre = stop.gate_centre()
    frame.box("poly", centre - 0.15, RA + 0.45, centre + 0.15, RA + 0.83)
    contact(frame, centre, RA + 0.68)
    landing(frame, centre, RA + 0.68)
    return xs - 0.455, c0 + PITCH * 5 + 13.16, (frame.x(centre), frame.y(RA + 0.68))


# floorplan: left half mirrored about x = 0, ring flipped so that both VIN rails meet
RING_TOP = VIN_RAIL[0] + RING_VIN[1]
C0 = -1.3 - 3 * PITCH
left = Frame(sx=-1, nets={"P": "P1", "E": "E1", "D": "D1", "DIN": "D2", "CK": "CLK", "PH": "PH1"})
right = Frame(nets={"P": "P2", "E": "E2", "D": "D2", "DIN": "D1", "CK": "CLKB", "PH": "PH2"})
half_end, ph1_label, _ = draw_half(left, "D1", "D2")
_, ph2_label, clkb_x = draw_half(right, "D2", "D1")
ring = Frame(sy=-1, oy=RING_TOP, nets={"STOP": "STOP"})
ring_start, ring_end, (stop_x, stop_y) = draw_ring(ring, C0)

x_min, x_max = ring_start - 1.2, max(ring_end, -half_end) + 1.2
ring_level = {net: ring.y(level) for net, level in RING_LEVELS.items()}
# CLKB comes down at its own gate column, which leaves the middle to STOP
jog("CLK", -0.45, ring_level["CLK"], BAND["CK"])
jog("CLKB", clkb_x, ring_level["CLKB"], BAND["CK"])

# STOP runs on Metal2 over the ring VSS rail beside a VSS line, then drops between two VSS columns
# and over a VSS spine to a track of its own, which a VSS track screens from the band. READY has no
# driver at power-up, so any coupling from VIN or a clock raises its false level.
drop = 0.65
stop_level, shield_level = ring.y(0.3), ring.y(0.75)
metal2("STOP", stop_x - 0.1, stop_y - 0.145, stop_x + 0.1, stop_level + 0.1)
metal2("STOP", stop_x - 0.1, stop_level - 0.1, drop + 0.1, stop_level + 0.1)
PINS.append(("STOP", drop, stop_level, BAND["STOP"]))
metal2("VSS", stop_x + 0.35, shield_level - 0.1, drop - 0.45, shield_level + 0.1)
for x in range(int(stop_x) + 1, 0, 6):
    via1(x, shield_level)
GLOBAL.box("m1", drop - 0.24, VSS_RAIL[1], drop + 0.24, VIN_RAIL[0] - 0.55)
for x, bottom in ((drop - 0.45, VSS_RAIL[0]), (drop + 0.45, BAND["VSS"] - 0.145)):
    metal2("VSS", x - 0.1, bottom, x + 0.1, shield_level + 0.1)
    GLOBAL.box("via2", x - 0.095, BAND["VSS"] - 0.095, x + 0.095, BAND["VSS"] + 0.095)
via1(drop - 0.45, VSS_RAIL[0] + 0.2)
via1(drop - 0.45, VSS_RAIL[0] + 0.7)
GLOBAL.box("m3", -1.785, BAND["VSS"] - 0.1, 1.785, BAND["VSS"] + 0.1)
SEGMENTS.append(("m3", "VSS", -1.785, BAND["VSS"] - 0.1, 1.785, BAND["VSS"] + 0.1))

# rails, wells and ties; the rails that feed the drivers are widened between the rows
GLOBAL.box("m1", x_min, VSS_RAIL[0] - 0.15, x_max, VSS_RAIL[1] + 0.15)
GLOBAL.box("m1", x_min, VIN_RAIL[0] - 0.25, x_max, VIN_RAIL[1] + 0.3)
GLOBAL.box("m1", x_min, ring.y(RING_VSS[1]), x_max, ring.y(RING_VSS[0]))
GLOBAL.box("nwell", x_min - 0.2, Y_P - 0.5, x_max + 0.2, ring.y(2.85))
GLOBAL.box("psd", x_min, Y_P - 0.3, x_max, VIN_RAIL[0] - 0.2)
GLOBAL.box("psd", x_min, ring.y(RP + 1.1), x_max, ring.y(RP - 0.3))
for x in [x_min + 1.0 + 6.0 * k for k in range(int((x_max - x_min - 2.0) / 6.0) + 1)]:
    GLOBAL.place(pcell("ptap1", w="0.78u", l="0.78u"), x, VSS_RAIL[0] + 0.06)
    GLOBAL.place(pcell("ptap1", w="0.78u", l="0.78u"), x, ring.y(RING_VSS[1]) + 0.06)
    GLOBAL.place(pcell("ntap1", w="1u", l="1u"), x, VIN_RAIL[0] + 0.05)

# supply straps between the two VSS rails at both ends
for x in (x_min + 0.4, x_max - 0.4):
    metal2("VSS", x - 0.3, VSS_RAIL[0], x + 0.3, ring.y(RING_VSS[0]))
    for y in (VSS_RAIL[0] + 0.45, ring.y(RING_VSS[0]) - 0.45):
        via1(x, y - 0.25)
        via1(x, y + 0.25)

draw_routing()
check_routing()

# port labels
labels = [("m1_text", "VIN", 0.0, sum(VIN_RAIL) / 2), ("m1_text", "VSS", 0.0, sum(VSS_RAIL) / 2),
          ("m3_text", "STOP", 0.0, BAND["STOP"]),
          ("m1_text", "PH1", *ph1_label), ("m1_text", "PH2", *ph2_label)]
for name, text, x, y in labels:
    top.shapes(layer(name)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.dbbox()
print(f"cs_core: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

# picture
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 300)
