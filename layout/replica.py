#-------------------------------------------------------------------------------
# replica.py  replica wordline and bitlines for LAT, KEN and WLOFF
#-------------------------------------------------------------------------------
import math
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from column import HEIGHT, TEXT, write                      # noqa: E402
from periphery import Nets, Row, XN, XP, draw_slices       # noqa: E402

# ------------------------------------------------------------------
# Driver widths (um), split into parallel pieces when drawn
# ------------------------------------------------------------------

DRIVERS = {
    # LAT: NAND of GN8 and RCLK, then the inverter, its PMOS in two halves
    "XPL0": 1.00,  "XPL1": 1.00,  "XNL0": 1.40,  "XNL1": 1.40,
    "XPL2": 1.50,  "XPL2B": 1.50, "XNL2": 1.50,

    # KEN: NAND of DET and RCLK, then the stacked inverter
    "XPK0": 0.30,  "XPK1": 0.30,  "XNK0": 0.40,  "XNK1": 0.40,
    "XPK2": 1.50,  "XPK3": 1.50,  "XNK2": 0.60,

    # replica wordline driver
    "XPI1": 2.00,  "XPI2": 2.00,  "XNI1": 0.80,
}

# widest piece: NMOS gated from the pad column at 0.95 must stay clear of it
PIECE = {"p": 1.50, "n": 1.00, "n_left": 0.70}
LOOSE = set()          # nets of NMOS pieces that found no PMOS terminal to strap to

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

TOTAL   = 87.63
WIDTH   = 22.30
EDGE    = 0.75                 # outer cell edge sits this far inside, as in the column
STRIP_A = 2.00                 # LBL64 run with the active stack at the top
STRIP_B = 4.90                 # LBL64 return run, detector end at the top
LOGIC2  = 7.60                 # KEN and WLOFF drivers, both detectors
LOADS_X = 13.30                # RWLR track, XG loads to its right
LOGIC1  = 14.20                # wordline driver, GBL8 end and LAT driver, merge
STRIP_C = 20.50                # LBL8
RUNS    = {"LBL64": 32, "LBL8": 12}

# long tracks below the enable strip, spaced apart: (net, x, jog height)
DESCENTS = {"RCLK": (6.50, 67.00), "PCHB": (8.40, 66.50), "KEN": (9.90, 66.00),
            "WLOFF": (11.40, 65.50)}

# Metal3 lines (y) and the supply straps of the column
KEN_LOW, KEN_HIGH, PCHB_Y, LAT_Y = 22.80, 64.83, 40.14, 44.58
JOIN_Y, LBL64_Y = 6.80, 84.75
RWLR_Y = TOTAL - EDGE - 1.25   # over the access pads of the top row
STRAPS = [("VSS", 0.13), ("VDD", 0.58), ("VDD", TOTAL - 0.58), ("VSS", TOTAL - 0.13)]

# logic zones: the LAT NAND and GBL8 end below PCHB, the LAT driver above it, the
# merge right above that to keep GBL8 as short as a column's, the enable strip hung
# from the top
WORDLINE_START, LATCH_TOP, DRIVER_START, ENABLE_TOP = 1.00, 39.60, 41.20, 83.50

# ------------------------------------------------------------------
# Read stack of the bitcell (column.BITCELL), x from the Activ centre
# ------------------------------------------------------------------

READ_STACK = [
    ("activ", -0.15, -0.15, 0.15, 2.63),
    ("cont", -0.08, -0.08, 0.08, 0.08),
    ("cont", -0.08, 2.40, 0.08, 2.56),
    ("poly", -0.66, 2.16, 0.33, 2.29),        # access gate
    ("poly", -0.66, 1.00, -0.53, 2.16),
    ("poly", -0.80, 0.70, -0.50, 1.00),
    ("cont", -0.73, 0.77, -0.57, 0.93),
    ("m1", -0.08, 2.35, 0.645, 2.61),         # drain to LBL
    ("via1", 0.405, 2.385, 0.595, 2.575),

    # substrate tie and VSS rail
    ("activ", -1.00, -0.15, -0.55, 0.15),
    ("cont", -0.90, -0.08, -0.74, 0.08),
    ("psd", -1.20, -0.20, -0.35, 0.20),
    ("m1", -1.295, -0.105, 0.13, 0.105),
    ("via1", -1.245, -0.095, -1.055, 0.095),
]
DATA_TO_ACCESS = [("poly", -0.66, 1.85, 0.33, 1.98)]
ACCESS_TO_RAIL = [("m1", -0.80, -0.08, -0.50, 0.98)]
ACCESS_TO_LINE = [("m1", -0.80, 0.72, -0.50, 1.40), ("via1", -0.745, 1.155, -0.555, 1.345)]
DATA_TO_PAD = [
    ("poly", -0.33, 1.85, 1.30, 1.98), ("poly", 1.00, 1.765, 1.30, 2.065),
    ("cont", 1.07, 1.835, 1.23, 1.995), ("m1", 1.00, 1.30, 1.30, 2.065),
    ("via1", 1.055, 1.355, 1.245, 1.545),
]
THIRD_GATE = [
    ("poly", -0.33, 1.54, 1.30, 1.67), ("poly", 1.00, 1.455, 1.30, 1.755),
    ("cont", 1.07, 1.525, 1.23, 1.685), ("m1", 1.00, 1.00, 1.30, 1.755),
    ("via1", 1.055, 1.055, 1.245, 1.245),
]
STACKS = {
    "load": READ_STACK + DATA_TO_ACCESS + ACCESS_TO_RAIL,
    "pair": READ_STACK + ACCESS_TO_LINE + DATA_TO_PAD,
    "triple": READ_STACK + DATA_TO_ACCESS + ACCESS_TO_LINE + THIRD_GATE,
}
VIA_Y = {"pair": 1.45, "triple": 1.15}      # data-gate via, tied up to the VDD strap


def row_y(base, index, y):
    """Cells mirrored in pairs as in the column: odd rows flipped about their top."""
    if index % 2 == 0:
        return base + index * HEIGHT + y
    return base + (index + 1) * HEIGHT - y


def draw_run(top, x0, base, rows, active, low=0):
    for index in range(rows):
        kind = active if index == rows - 1 else "load"
        for layer, x1, y1, x2, y2 in STACKS[kind]:
            top.box(layer, x0 + x1, row_y(base, index, y1), x0 + x2, row_y(base, index, y2))

    # VSS track, LBL track and the tie of the data gate
    top.box("m2", x0 - 1.30, low, x0 - 1.00, TOTAL)
    for y in (0.13, TOTAL - 0.13)[0 if low == 0 else 1:]:
        top.centred("via2", x0 - 1.15, y, 0.19, 0.19)
    if active in VIA_Y:
        pad = row_y(base, rows - 1, VIA_Y[active])
        top.m2v(x0 + 1.15, pad, TOTAL - 0.58)
        top.centred("via2", x0 + 1.15, TOTAL - 0.58, 0.19, 0.19)
    return row_y(base, rows - 1, HEIGHT)


# ------------------------------------------------------------------
# Slices: series pairs folded into pieces, other devices attached
# ------------------------------------------------------------------

def limit(side, pad):
    return PIECE["p" if side == "p" else ("n_left" if pad < XN else "n")]


def count(width, side, pad):
    return math.ceil(round(width * 100) / round(limit(side, pad) * 100))


def split(width, pieces):
    """Pieces on the 10 nm grid that add up to width exactly."""
    units = round(width * 100)
    return [(units // pieces + (index < units % pieces)) / 100 for index in range(pieces)]


def chain(side, ends, gates, names, pad):
    """Series pair ends[0] - names[0] - ends[1] - names[1] - ends[2], folded."""
    outer, middle, inner = ends
    pieces = max(count(DRIVERS[name], side, pad) for name in names)
    widths = [split(DRIVERS[name], pieces) for name in names]
    specs = []
    for piece in range(pieces):
        first = ((widths[0][piece], 0.13, outer, middle), gates[0])
        second = ((widths[1][piece], 0.13, middle, inner), gates[1])
        if piece % 2:
            first, second = (((second[0][0], 0.13, inner, middle), gates[1]),
                             ((first[0][0], 0.13, middle, outer), gates[0]))
        for device, gate in (first, second):
            spec = {side: device, "gate": (gate, pad)}
            if specs:
                spec["join"] = side
            specs.append(spec)
    return specs


def attach(specs, side, name, supply, net, gate):
    """Put the pieces of a device beside the chain, strapped where the nets allow."""
    other = "p" if side == "n" else "n"
    pad = specs[0]["gate"][1]
    width = DRIVERS[name]
    for piece in split(width, count(width, side, pad)):
        free = [s for s in specs if side not in s and other in s and s["gate"][0] == gate]
        strapped = [s for s in free if net in s[other][2:]]
        if strapped and strapped[0][other][3] == net:
            strapped[0].update({side: (piece, 0.13, supply, net), "strip": True})
        elif strapped:
            strapped[0].update({side: (piece, 0.13, net, supply), "outer_strip": True})
        else:
            if side == "n":
                LOOSE.add(net)
            spec = free[0] if free else {"gate": (gate, pad)}
            spec[side] = (piece, 0.13, supply, net)
            if not free:
                specs.append(spec)
    return specs


def tap():
    return [dict(tap=True)]


def wordline_slices():
    nand = [
        dict(n=(0.60, 0.13, "VSS", "ND1"), p=(0.30, 0.13, "VDD", "RA3"), gate=("VDD", 2.50)),
        dict(n=(0.60, 0.13, "ND1", "ND0"), p=(0.30, 0.13, "VDD", "RA3"), gate=("VDD", 2.50),
             join="n"),
        dict(n=(0.60, 0.13, "ND0", "RA3"), p=(0.30, 0.13, "VDD", "RA3"), gate=("RCLK", 2.50),
             join="n", strip=True),
    ]
    nor = [
        dict(n=(0.30, 0.13, "VSS", "RN2"), p=(0.60, 0.13, "VDD", "PO"), gate=("RA3", 4.05)),
        dict(n=(0.30, 0.13, "VSS", "RN2"), p=(0.60, 0.13, "PO", "RN2"), gate=("VSS", 0.95),
             join="p", strip=True),
        dict(n=(0.30, 0.13, "VSS", "RI1"), p=(0.60, 0.13, "VDD", "RI1"), gate=("RN2", 0.95),
             strip=True),
    ]
    driver = chain("p", ("VDD", "RH", "RWLR"), ("RI1", "RI1"), ("XPI1", "XPI2"), 2.50)
    attach(driver, "n", "XNI1", "VSS", "RWLR", "RI1")
    return tap() + nand + nor + driver + tap()


def latch_slices():
    nand = chain("n", ("VSS", "NL", "L0"), ("RCLK", "GN8"), ("XNL1", "XNL0"), 0.95)
    attach(nand, "p", "XPL1", "VDD", "L0", "RCLK")
    attach(nand, "p", "XPL0", "VDD", "L0", "GN8")
    keeper = [
        dict(n=(0.30, 0.13, "VSS", "GN8"), p=(0.30, 0.13, "VDD", "GN8"), gate=("GBL8", 3.025),
             strip=True),
        dict(p=(0.15, 0.50, "VDD", "GBL8"), gate=("GN8", 2.50)),
        dict(p=(0.50, 0.13, "GBL8", "VDD"), gate=("PCHB", 4.05), join="p"),
    ]
    return tap() + nand + keeper


def lat_driver_slices():
    driver = chain("p", ("VDD", "LAT", "VDD"), ("L0", "L0"), ("XPL2", "XPL2B"), 2.50)
    attach(driver, "n", "XNL2", "VSS", "LAT", "L0")
    return tap() + driver + tap()


def merge_slices():
    return tap() + [
        dict(p=(0.50, 0.13, "VDD", "LBL8"), gate=("PCHB", 4.05)),
        dict(n=(0.80, 0.13, "GBL8", "NG"), gate=("G8", 2.50)),
        dict(n=(0.80, 0.13, "NG", "VSS"), gate=("G8", 2.50), join="n"),
        dict(n=(0.30, 0.13, "VSS", "NM0"), p=(0.60, 0.13, "VDD", "G8"), gate=("VDD", 2.50)),
        dict(n=(0.30, 0.13, "NM0", "G8"), p=(0.60, 0.13, "VDD", "G8"), gate=("LBL8", 2.50),
             join="n", strip=True),
    ] + tap()


def ken_slices():
    driver = chain("p", ("VDD", "KH", "KEN"), ("K0", "K0"), ("XPK2", "XPK3"), 2.50)
    attach(driver, "n", "XNK2", "VSS", "KEN", "K0")
    nand = chain("n", ("VSS", "NK", "K0"), ("RCLK", "DET"), ("XNK1", "XNK0"), 0.95)
    attach(nand, "p", "XPK1", "VDD", "K0", "RCLK")
    attach(nand, "p", "XPK0", "VDD", "K0", "DET")
    detectors = [
        dict(n=(0.60, 0.13, "VSS", "WDET"), p=(0.15, 0.30, "VDD", "WDET"), gate=("RWLR", 0.95),
             strip=True),
        dict(n=(0.50, 0.13, "VSS", "WLOFF"), p=(1.00, 0.13, "VDD", "WLOFF"), gate=("WDET", 2.50),
             strip=True),
        dict(n=(0.60, 0.13, "VSS", "DET"), p=(0.15, 0.30, "VDD", "DET"), gate=("LBL64", 3.025),
             strip=True),
        dict(p=(0.50, 0.13, "VDD", "LBL64"), gate=("PCHB", 4.05)),
    ]
    return tap() + driver + nand + tap() + detectors + tap()


# ------------------------------------------------------------------
# Wiring inside a logic strip
# ------------------------------------------------------------------

def side_of(x):
    return {XN: "n", XP: "p"}.get(x, "g")


def route(row, nets, net, x, lo=0, hi=TOTAL, sides="npg", extend=(), split_only=False):
    """Metal1 stubs from every point of net in [lo, hi] to a Metal2 track at x.

    split_only: the net joins the pieces of a folded chain, and one piece needs no track.
    """
    points = [(px, py) for px, py in nets.points.get(net, [])
              if lo <= py <= hi and side_of(px) in sides]
    if split_only and max(y for _, y in points) - min(y for _, y in points) < 1.5:
        return points
    for px, py in points:
        if px != x:
            row.m1h(px, x, py)
        row.via1(x, py, landing=False)
    heights = [py for _, py in points] + list(extend)
    row.box("m2", x - 0.13, max(0, min(heights) - 0.145), x + 0.13, max(heights) + 0.145)
    return points


def tie_gates(row, nets):
    for net, rail in (("VDD", XP), ("VSS", XN)):
        for x, y in nets.points.get(net, []):
            row.m1h(x, rail, y)
            row.via1(rail, y, landing=False)


def pads(nets, net, x, lo=0, hi=TOTAL):
    return sorted(y for px, y in nets.points.get(net, []) if px == x and lo <= y <= hi)


def measure(layout, specs):
    """Height of a zone and its net points, from a trial drawing at 0."""
    trial = layout.create_cell("baulk_replica_trial")
    nets = Nets()
    top, _ = draw_slices(Row(layout, trial), specs, 0, nets)
    layout.delete_cell(trial.cell_index())
    return top, nets


class Strip:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.row = Row(layout, self.cell)
        self.nets = Nets()
        self.spans = []

    def zone(self, specs, start):
        top, _ = draw_slices(self.row, specs, start, self.nets)
        self.spans.append((start, top))
        return start, top

    def finish(self):
        tie_gates(self.row, self.nets)
        self.row.box("nwell", 2.40, self.spans[0][0] - 0.30, 4.70, self.spans[-1][1] + 0.30)
        low = 0 if self.spans[0][0] < TOTAL / 2 else self.spans[0][0] - 0.30
        high = TOTAL if self.spans[-1][1] > TOTAL / 2 else self.spans[-1][1] + 0.30
        for x, net in ((XN, "VSS"), (XP, "VDD")):
            self.row.box("m2", x - 0.15, low, x + 0.15, high)
            for name, y in STRAPS:
                if name == net and low <= y <= high:
                    self.row.centred("via2", x, y, 0.19, 0.19)


# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

def draw_replica(layout):
    cell = layout.create_cell("baulk_replica")
    top = Row(layout, cell)

    # read stacks: LBL64 in two runs joined at the bottom
    base64 = TOTAL - EDGE - RUNS["LBL64"] * HEIGHT
    drain_a = draw_run(top, STRIP_A, base64, RUNS["LBL64"], "triple")
    draw_run(top, STRIP_B, base64, RUNS["LBL64"], "load")
    top.m2v(STRIP_A + 0.50, JOIN_Y, drain_a)
    top.m2v(STRIP_B + 0.50, JOIN_Y, LBL64_Y)

    # logic strips
    strip1, strip2 = Strip(layout, "baulk_replica_logic"), Strip(layout, "baulk_replica_enable")
    row1, nets1, row2, nets2 = strip1.row, strip1.nets, strip2.row, strip2.nets
    wordline = strip1.zone(wordline_slices(), WORDLINE_START)
    specs = latch_slices()
    latch = strip1.zone(specs, LATCH_TOP - measure(layout, specs)[0])
    lat = strip1.zone(lat_driver_slices(), DRIVER_START)
    specs = merge_slices()
    merge = strip1.zone(specs, lat[1] + 1.20)
    specs = ken_slices()
    strip2.zone(specs, ENABLE_TOP - measure(layout, specs)[0])
    assert wordline[1] + 1.0 < latch[0]
    for strip, x in ((strip1, LOGIC1), (strip2, LOGIC2)):
        strip.finish()
        cell.insert(pya.DCellInstArray(strip.cell.cell_index(), pya.DTrans(x, 0)))

    # wordline driver
    route(row1, nets1, "RA3", 4.55, *wordline, sides="pg")
    route(row1, nets1, "RN2", 0.45, *wordline, sides="ng")
    route(row1, nets1, "RI1", 2.50, *wordline, sides="ng")
    route(row1, nets1, "RH", 4.55, *wordline, sides="p", split_only=True)
    drives = route(row1, nets1, "RWLR", LOADS_X - LOGIC1, *wordline, sides="np")
    rclk_low = pads(nets1, "RCLK", 2.50, *wordline)[0]
    row1.stack(2.50, rclk_low, "m3")

    # LAT NAND, GBL8 end and LAT driver
    gbl8 = route(row1, nets1, "GBL8", 4.55)
    route(row1, nets1, "GN8", 0.45, *latch, sides="ng")
    rclk_mid = route(row1, nets1, "RCLK", 0.95, *latch, sides="g")[0][1]
    row1.centred("via2", 0.95, rclk_mid, 0.19, 0.19)
    route(row1, nets1, "NL", 1.975, *latch, sides="n", split_only=True)
    route(row1, nets1, "L0", 2.50, latch[0], lat[1])
    route(row1, nets1, "LAT", 4.05, *lat, sides="p", extend=[LAT_Y])
    if "LAT" in LOOSE:
        route(row1, nets1, "LAT", 0.45, *lat, sides="n", extend=[LAT_Y])
        row1.centred("via2", 0.45, LAT_Y, 0.19, 0.19)
    pchb = pads(nets1, "PCHB", 4.05, *latch)[0]
    route(row1, nets1, "PCHB", 4.05, *latch, sides="g", extend=[PCHB_Y])
    assert pchb < PCHB_Y - 0.5 < min(y for _, y in nets1.points["LAT"]) - 1.0

    # merge, GBL8 pull-down and LBL8 precharge
    route(row1, nets1, "G8", 3.025, *merge, sides="pg")
    link8 = pads(nets1, "LBL8", 2.50)[0]
    route(row1, nets1, "LBL8", 2.50, *merge, sides="pg")
    pchb8 = pads(nets1, "PCHB", 4.05, *merge)[0]

    # LBL8 run hung from the merge, its active row tied up to the wordline
    base8 = link8 - 0.30
    drain_c = draw_run(top, STRIP_C, base8, RUNS["LBL8"], "pair", low=base8 - 0.30)
    top.box("m2", STRIP_C + 0.35, base8, STRIP_C + 0.65, base8 + RUNS["LBL8"] * HEIGHT)
    top.m2v(STRIP_C - 0.65, row_y(base8, RUNS["LBL8"] - 1, 1.25), RWLR_Y)
    row1.stack(4.05, pchb8, "m3")

    # KEN NAND and driver, detectors, WLOFF driver
    route(row2, nets2, "K0", 2.50)
    route(row2, nets2, "KEN", 4.55, sides="p", extend=[DESCENTS["KEN"][1]])
    if "KEN" in LOOSE:
        route(row2, nets2, "KEN", 1.975, sides="n", extend=[KEN_HIGH])
        row2.centred("via2", 1.975, KEN_HIGH, 0.19, 0.19)
    route(row2, nets2, "KH", 3.025, sides="p", split_only=True)
    route(row2, nets2, "NK", 1.975, sides="n", split_only=True)
    route(row2, nets2, "RCLK", 0.45, sides="g", extend=[DESCENTS["RCLK"][1]])
    route(row2, nets2, "DET", 0.95, sides="ng")
    route(row2, nets2, "LBL64", 3.025, sides="pg", extend=[LBL64_Y])
    route(row2, nets2, "PCHB", 4.05, sides="g", extend=[DESCENTS["PCHB"][1]])
    route(row2, nets2, "RWLR", 0.45, sides="g", extend=[RWLR_Y])
    route(row2, nets2, "WDET", 2.50, sides="ng")
    route(row2, nets2, "WLOFF", 5.05, sides="p", extend=[DESCENTS["WLOFF"][1]])

    # long tracks: jog left under the enable strip, the rightmost lowest
    column = {"RCLK": 0.45, "PCHB": 4.05, "KEN": 4.55, "WLOFF": 5.05}
    bottom = {"RCLK": 0, "PCHB": PCHB_Y, "KEN": KEN_LOW, "WLOFF": 0}
    down = {}
    for net, (x, jog) in DESCENTS.items():
        top.box("m2", x - 0.13, jog - 0.13, LOGIC2 + column[net] + 0.13, jog + 0.13)
        top.box("m2", x - 0.13, max(0, bottom[net] - 0.145), x + 0.13, jog + 0.13)
        down[net] = x

    # replica wordline: driver, 16 XG loads, far end
    low = min(y for _, y in drives)
    top.m2v(LOADS_X, low, RWLR_Y)
    top.box("m2", LOADS_X + 0.60, 0, LOADS_X + 0.90, TOTAL)
    for net, y in STRAPS:
        if net == "VSS":
            top.centred("via2", LOADS_X + 0.75, y, 0.19, 0.19)
    first, last = low + 4.0, RWLR_Y - 2.0
    for index in range(16):
        ybot = round(first + index * (last - first) / 15, 2)
        device = top.device("nmos", 0.30, 0.13, LOADS_X + 0.75, ybot)
        gate = sum(device["gate"]) / 2
        pad = ybot - 0.40
        top.box("poly", LOADS_X - 0.065, gate - 0.065, device["poly"][1], gate + 0.065)
        top.box("poly", LOADS_X - 0.065, pad, LOADS_X + 0.065, gate)
        top.pad(LOADS_X, pad)
        top.via1(LOADS_X, pad, landing=False)
        for y in (device["outer"], device["inner"]):
            top.via1(LOADS_X + 0.75, y, landing=False)

    # Metal3 lines: (net, y, x from, via2 x list)
    x1, x2 = LOGIC1, LOGIC2
    lines = [
        ("KEN", KEN_LOW, 0, [down["KEN"]]),
        ("KEN", KEN_HIGH, 0, [down["KEN"]]),
        ("PCHB", PCHB_Y, 0, [x1 + 4.05, down["PCHB"]]),
        ("LAT", LAT_Y, 0, [x1 + 4.05]),
        ("LBL64", JOIN_Y, STRIP_A + 0.50, [STRIP_A + 0.50, STRIP_B + 0.50]),
        ("LBL64", LBL64_Y, STRIP_B + 0.50, [STRIP_B + 0.50, x2 + 3.025]),
        ("RWLR", RWLR_Y, STRIP_A - 0.65, [STRIP_A - 0.65, STRIP_C - 0.65, LOADS_X, x2 + 0.45]),
        ("RCLK", rclk_low, x1 + 2.50, [down["RCLK"]]),
        ("RCLK", rclk_mid, x1 + 0.95, [down["RCLK"]]),
        ("LBL8", link8, STRIP_C + 0.50, [STRIP_C + 0.50, x1 + 2.50]),
        ("PCHB", pchb8, x1 + 4.05, [down["PCHB"]]),
    ]
    for net, y, start, vias in lines:
        left = min([start] + vias) - (0 if start == 0 else 0.15)
        top.box("m3", left, y - 0.15, max([start] + vias) + 0.15, y + 0.15)
        for x in vias:
            top.centred("via2", x, y, 0.19, 0.19)
    top.centred("m2", STRIP_A - 0.65, RWLR_Y, 0.26, 0.56)

    # supply straps
    for net, y in STRAPS:
        top.box("m3", 0, y - 0.12, WIDTH, y + 0.12)

    # ports
    labels = [("m3", "KEN", 0.20, KEN_LOW), ("m3", "KEN", 0.20, KEN_HIGH),
              ("m3", "PCHB", 0.20, PCHB_Y), ("m3", "LAT", 0.20, LAT_Y),
              ("m2", "RCLK", down["RCLK"], 0.30), ("m2", "WLOFF", down["WLOFF"], 0.30),
              ] + [("m3", net, WIDTH / 2, y) for net, y in STRAPS]
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*TEXT[layer])).insert(
            pya.Text(text, pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))

    print("GBL8 %.2f um, LBL8 %.2f um, LBL64 runs %.2f and %.2f um" % (
        max(y for _, y in gbl8) - min(y for _, y in gbl8), RUNS["LBL8"] * HEIGHT,
        drain_a - JOIN_Y, LBL64_Y - JOIN_Y))
    return cell


def main(build=os.path.join(ROOT, "build", "gds")):
    os.makedirs(build, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw_replica(layout)
    write(layout, cell, os.path.join(build, "baulk_replica.gds"))


if __name__ == "__main__":
    main()
