#-------------------------------------------------------------------------------
# periphery.py  keepers, merge and latch row of one column
#-------------------------------------------------------------------------------
import pya

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

PITCH = 5.00
XN, XP = 1.45, 3.55            # NMOS under VSS, PMOS under VDD
GAP = 0.80                     # Activ to Activ between slices; gate pads sit in it
EDGE = 0.40                    # shapes stay this far inside the row edges
THROUGH = {"WBL": 0.45, "VSS": 1.45, "VDD": 3.55, "WBLB": 4.55}
LBL_X = 2.50
TRACK_WIDTH = 0.30

# vertical Metal4 lines of the row, and the gate pads of the phase lines
M4 = {"N0": 0.95, "G": 3.025}
PAD_X = {"KEN": 0.95, "PCHB": 4.05}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
}

# Slices from the row edge inwards. A device is (width, length, outer net, inner net),
# a gate is (net, pad x) for both devices or one each for N and P. 'strip' joins the
# inner terminals of N and P; 'join' ties an outer terminal to the slice before it.

LBL_END = [
    dict(n=(0.15, 0.13, "VSS", "X"), p=(0.15, 0.13, "VDD", "X"), gate=("KEN", 0.95), strip=True),
    dict(n=(0.15, 0.13, "X", "DK"), p=(0.15, 0.13, "VDD", "DK"), gate=("LBL", LBL_X), strip=True,
         join="n"),
    dict(p=(0.15, 0.13, "DK", "VDD"), gate=("PCHB", 4.05), join="p"),
    dict(p=(0.15, 0.70, "VDD", "LBL"), gate=("DK", 3.025)),
    dict(p=(0.50, 0.13, "LBL", "VDD"), gate=("PCHB", 4.05), join="p"),
]

MERGE_END = {
    0: dict(n=(0.30, 0.13, "N0", "G"), p=(0.60, 0.13, "VDD", "G"), gate=("LBL", LBL_X), strip=True),
    1: dict(n=(0.30, 0.13, "VSS", "N0"), p=(0.60, 0.13, "VDD", "G"), gate=("LBL", LBL_X)),
}

# The single DOUT driver is shorter than the stacked pair it replaced, so the
# row keeps its height, and the array its wordline heights, with this space.
SPACE = 0.81

MIDDLE = [
    dict(n=(0.80, 0.13, "VSS", "NG"), gate=("G", 3.025)),
    dict(n=(0.80, 0.13, "NG", "GBL"), gate=("G", 3.025), join="n"),
    dict(n=(0.30, 0.13, "VSS", "GN"), p=(0.30, 0.13, "VDD", "GN"), gate=("GBL", 3.025), strip=True),
    dict(p=(0.15, 0.50, "VDD", "GBL"), gate=("GN", LBL_X)),
    dict(p=(0.50, 0.13, "GBL", "VDD"), gate=("PCHB", 4.05), join="p"),
    dict(tap=True),
    dict(n=(0.15, 0.13, "VSS", "LATB"), p=(0.30, 0.13, "VDD", "LATB"), gate=("LAT", 0.95), strip=True),
    dict(n=(0.30, 0.13, "GN", "S"), p=(0.30, 0.13, "GN", "S"), ngate=("LAT", 0.95),
         pgate=("LATB", 3.025), strip=True, outer_strip=True),
    dict(n=(0.60, 0.13, "VSS", "SB"), p=(0.60, 0.13, "VDD", "SB"), gate=("S", LBL_X), strip=True),
    dict(n=(0.15, 0.13, "S", "NF"), p=(0.15, 0.13, "S", "PF"), ngate=("LATB", 1.975),
         pgate=("LAT", 4.05), outer_strip=True),
    dict(n=(0.15, 0.13, "NF", "VSS"), p=(0.15, 0.13, "PF", "VDD"), gate=("SB", 3.025), join="np"),
    dict(n=(0.50, 0.13, "VSS", "DOUT"), p=(0.75, 0.13, "VDD", "DOUT"), gate=("SB", 2.375),
         strip=True),
    dict(space=SPACE),
]

# phase lines on Metal3 across the pitch, in the gap below these middle slices
PHASE_LINES = {"PCHB": 4, "LAT": 7}


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------
# Drawing in row coordinates, with the upper end mirrored
# ------------------------------------------------------------------

class Row:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.flip = None            # row height while the upper end is drawn
        self.pcells = {}
        self.m4 = {}                # Metal4 line x: heights of its vias

    def y(self, value):
        return value if self.flip is None else self.flip - value

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(um(x1), um(ya), um(x2), um(yb)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pcell(self, kind, width, length):
        key = (kind, width, length)
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {
                "w": "%gu" % width, "l": "%gu" % length, "ng": "1"})
        return self.pcells[key]

    def gate_offset(self, kind, width, length):
        poly = self.pcell(kind, width, length).bbox_per_layer(self.layout.layer(5, 0))
        return (poly.left + poly.right) / 2000.0

    def device(self, kind, width, length, xc, ybot):
        pcell = self.pcell(kind, width, length)
        activ = pcell.bbox_per_layer(self.layout.layer(1, 0))
        poly = pcell.bbox_per_layer(self.layout.layer(5, 0))
        dx = xc + (activ.bottom + activ.top) / 2000.0
        local = pya.DCplxTrans(1, 90, False, dx, ybot)
        if self.flip is not None:
            local = pya.DCplxTrans(1, 0, True, 0, self.flip) * local
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), local))
        return dict(
            length=activ.width() / 1000.0,
            half=activ.height() / 2000.0,
            gate=(ybot + poly.left / 1000.0, ybot + poly.right / 1000.0),
            poly=(dx - poly.top / 1000.0, dx - poly.bottom / 1000.0),
            outer=ybot + 0.15,
            inner=ybot + activ.width() / 1000.0 - 0.15,
        )

    # contacts and vias
    def pad(self, x, y):
        self.centred("poly", x, y, 0.30, 0.30)
        self.centred("cont", x, y, 0.16, 0.16)
        self.centred("m1", x, y, 0.30, 0.30)

    def via1(self, x, y, landing=True):
        self.centred("m1", x, y, 0.30, 0.30)
        self.centred("via1", x, y, 0.19, 0.19)
        if landing:
            self.centred("m2", x, y, 0.26, 0.56)

    def stack(self, x, y, top):
        self.via1(x, y)
        self.centred("via2", x, y, 0.19, 0.19)
        self.centred("m3", x, y, 0.30, 0.60)
        if top == "m4":
            self.via3(x, y)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.19, 0.19)
        if x in M4.values():
            self.m4.setdefault(x, []).append(self.y(y))

    def m1h(self, x1, x2, y, height=0.20):
        self.box("m1", min(x1, x2), y - height / 2, max(x1, x2), y + height / 2)

    def m1v(self, x, y1, y2, width=0.30):
        self.box("m1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def m2v(self, x, y1, y2):
        self.box("m2", x - 0.13, min(y1, y2) - 0.145, x + 0.13, max(y1, y2) + 0.145)


# ------------------------------------------------------------------
# Nets: every point where a net meets a vertical wire
# ------------------------------------------------------------------

class Nets:
    def __init__(self):
        self.points = {}

    def add(self, net, x, y):
        self.points.setdefault(net, []).append((x, y))


def draw_slice(row, spec, ybot, nets, previous):
    """Draw one slice with its Activ bottom at ybot (outer side); return its length.

    previous holds the inner contact row of each side of the slice before, for joins.
    """
    if spec.get("tap"):
        return draw_taps(row, ybot)
    if "space" in spec:
        return spec["space"]

    # gate lines of N and P in line: the narrower device moves out
    kinds = {"n": "nmos", "p": "pmos"}
    sides = [s for s in ("n", "p") if s in spec]
    offsets = {s: row.gate_offset(kinds[s], spec[s][0], spec[s][1]) for s in sides}
    common = max(offsets.values())
    devices = {}
    for s in sides:
        devices[s] = row.device(kinds[s], spec[s][0], spec[s][1], XN if s == "n" else XP,
                                ybot + common - offsets[s])
    top = max(d["inner"] + 0.15 for d in devices.values())
    pad_y = ybot - GAP / 2

    # gates
    if "gate" in spec:
        gates = [(spec["gate"], sides)]
    else:
        gates = [(spec["ngate"], ["n"]), (spec["pgate"], ["p"])]
    for (net, x), owners in gates:
        gate_y = sum(devices[owners[0]]["gate"]) / 2
        left = min([x - 0.065] + [devices[s]["poly"][0] for s in owners])
        right = max([x + 0.065] + [devices[s]["poly"][1] for s in owners])
        row.box("poly", left, gate_y - 0.065, right, gate_y + 0.065)
        row.box("poly", x - 0.065, pad_y, x + 0.065, gate_y)
        row.pad(x, pad_y)
        nets.add(net, x, pad_y)

    # terminals
    for s, device in devices.items():
        _, _, outer, inner = spec[s]
        rail = XN if s == "n" else XP
        for net, y in ((outer, device["outer"]), (inner, device["inner"])):
            if net in ("VSS", "VDD"):
                row.via1(rail, y, landing=False)
            else:
                nets.add(net, rail, y)

    # joins to the slice before, and strips between N and P
    for s in spec.get("join", ""):
        rail = XN if s == "n" else XP
        row.m1v(rail, previous[s], devices[s]["outer"])
    if spec.get("strip"):
        row.m1h(XN, XP, devices["n"]["inner"])
        row.m1v(XP, devices["n"]["inner"], devices["p"]["inner"], width=0.26)
    if spec.get("outer_strip"):
        row.m1h(XN, XP, devices["n"]["outer"])
        row.m1v(XP, devices["n"]["outer"], devices["p"]["outer"], width=0.26)
    previous.clear()
    previous.update({s: d["inner"] for s, d in devices.items()})
    return top - ybot


def draw_taps(row, ybot):
    for x, net in ((XN, "VSS"), (XP, "VDD")):
        row.centred("activ", x, ybot + 0.18, 0.36, 0.36)
        row.centred("cont", x, ybot + 0.18, 0.16, 0.16)
        row.via1(x, ybot + 0.18, landing=False)
        if net == "VSS":
            row.centred("psd", x, ybot + 0.18, 0.66, 0.66)
    return 0.36


def draw_slices(row, specs, ystart, nets, marks=None):
    """Slices one after the other from ystart; return the top and the gap centres."""
    y = ystart
    previous = {}
    gaps = []
    for spec in specs:
        gaps.append(y - GAP / 2)
        y += draw_slice(row, spec, y, nets, previous) + GAP
    return y - GAP, gaps


# ------------------------------------------------------------------
# Wiring by hand: each net gets its own vertical wire and stubs
# ------------------------------------------------------------------

def at(nets, net, x):
    return sorted(y for px, y in nets.points.get(net, []) if px == x)


def draw_end(row, index, ystart):
    """Taps, keeper and merge input of LBL index, outer edge first."""
    nets = Nets()
    draw_taps(row, ystart)
    top, _ = draw_slices(row, LBL_END + [MERGE_END[index]], ystart + 0.36 + GAP, nets)

    # KEN and PCHB: a phase line of their own at the first pad, Metal2 to the others
    lines = {}
    for net in ("KEN", "PCHB"):
        x = PAD_X[net]
        pads = at(nets, net, x)
        lines[net] = pads[0]
        row.box("m3", 0, pads[0] - 0.15, PITCH, pads[0] + 0.15)
        for y in pads:
            row.stack(x, y, "m4" if len(pads) > 1 else "m3")
        if len(pads) > 1:
            row.box("m4", x - 0.13, pads[0] - 0.145, x + 0.13, pads[-1] + 0.145)

    # DK: Metal2 at 3.025 from the strip to the keeper gate
    strip = at(nets, "DK", XN)[0]
    gate = at(nets, "DK", 3.025)[0]
    row.via1(3.025, strip, landing=False)
    row.via1(3.025, gate, landing=False)
    row.m2v(3.025, strip, gate)

    # LBL: Metal2 track from the row edge to the merge gate
    pads = at(nets, "LBL", LBL_X)
    drain = at(nets, "LBL", XP)[0]
    row.box("m2", LBL_X - TRACK_WIDTH / 2, 0, LBL_X + TRACK_WIDTH / 2, max(pads) + 0.145)
    for y in pads + [drain]:
        row.via1(LBL_X, y, landing=False)
    row.m1h(XP, LBL_X, drain)

    # merge input: N0 and G to their Metal4 lines
    for net in ("N0", "G"):
        for x, y in nets.points.get(net, []):
            if net == "G" and index == 0 and x == XP:
                continue
            row.m1h(x, M4[net], y)
            row.stack(M4[net], y, "m4")
    return top, {net: row.y(y) for net, y in lines.items()}


def wire_middle(row, nets, lines):
    # G pads to the Metal4 line
    for y in at(nets, "G", 3.025):
        row.stack(3.025, y, "m4")

    # GBL: Metal2 at 3.025 from the pull-down to the precharge
    points = nets.points["GBL"]
    row.m2v(3.025, min(y for _, y in points), max(y for _, y in points))
    for x, y in points:
        row.m1h(x, 3.025, y)
        row.via1(3.025, y, landing=False)

    # GN and S: Metal2 at 2.5, one after the other
    for net in ("GN", "S"):
        heights = sorted(set(y for _, y in nets.points[net]))
        row.m2v(LBL_X, heights[0], heights[-1])
        for y in heights:
            row.via1(LBL_X, y, landing=False)

    # PCHB pad to its line
    for y in at(nets, "PCHB", 4.05):
        row.stack(4.05, y, "m3")

    # LAT: inverter pad up to the line at the transmission gate, Metal2 at 4.05 to PF1
    inverter, transmission = at(nets, "LAT", 0.95)
    row.via1(0.95, inverter)
    row.m2v(0.95, inverter, transmission)
    row.via1(0.95, transmission, landing=False)
    row.centred("via2", 0.95, transmission, 0.19, 0.19)
    clocked = at(nets, "LAT", 4.05)[0]
    row.via1(4.05, clocked, landing=False)
    row.m2v(4.05, lines["LAT"], clocked)
    row.centred("via2", 4.05, lines["LAT"], 0.19, 0.19)

    # LATB: Metal2 at 1.975 to NF1, Metal1 jog to PT
    strip = at(nets, "LATB", XN)[0]
    nf1 = at(nets, "LATB", 1.975)[0]
    row.via1(1.975, strip, landing=False)
    row.via1(1.975, nf1, landing=False)
    row.m2v(1.975, strip, nf1)
    row.m1v(3.025, strip, at(nets, "LATB", 3.025)[0])

    # SB: Metal2 at 3.025 to the clocked inverter, Metal1 at 2.375 to the driver
    strip = at(nets, "SB", XN)[0]
    clocked = at(nets, "SB", 3.025)[0]
    driver = at(nets, "SB", 2.375)
    row.via1(3.025, strip, landing=False)
    row.via1(3.025, clocked, landing=False)
    row.m2v(3.025, strip, clocked)
    row.m1h(3.025, 2.375, clocked, height=0.30)
    row.m1v(2.375, clocked, max(driver))


def draw_periphery(layout):
    cell = layout.create_cell("baulk_column_periphery")
    row = Row(layout, cell)

    # lower LBL end, the middle, and the upper end as the mirror of the lower
    end_top, lower = draw_end(row, 0, EDGE + 0.30)
    nets = Nets()
    middle_top, gaps = draw_slices(row, MIDDLE, end_top + GAP, nets)
    lines = {name: gaps[index] for name, index in PHASE_LINES.items()}
    for name, y in lines.items():
        row.box("m3", 0, y - 0.15, PITCH, y + 0.15)
    wire_middle(row, nets, lines)
    height = middle_top + GAP + end_top
    row.flip = height
    _, upper = draw_end(row, 1, EDGE + 0.30)
    row.flip = None

    # Metal4 lines between their outermost vias
    for x, heights in row.m4.items():
        row.box("m4", x - 0.13, min(heights) - 0.145, x + 0.13, max(heights) + 0.145)

    # through tracks and well
    for name, x in THROUGH.items():
        row.box("m2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, height)
    row.box("nwell", 2.40, EDGE, PITCH - 0.30, height - EDGE)

    # every piece of a phase line is labelled; the array joins them at its edge
    labels = {name: [(30, 0, PITCH / 2, y)] for name, y in lines.items()}
    for end in (lower, upper):
        for name, y in end.items():
            labels.setdefault(name, []).append((30, 0, PITCH / 2, y))
    labels["DOUT"] = [(8, 0, PITCH / 2, at(nets, "DOUT", XN)[0])]
    return cell, height, labels
