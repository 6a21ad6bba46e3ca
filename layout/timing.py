#-------------------------------------------------------------------------------
# timing.py  clock phase drivers for PCHB, RCLK and WCLK
#-------------------------------------------------------------------------------
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------
# Device widths (um), as in cells/baulk_timing.spice
# ------------------------------------------------------------------

WIDTH = {
    "XPA0": 1.00, "XPA1": 1.00, "XPA2": 1.00, "XNA0": 2.00, "XNA1": 2.00, "XNA2": 1.00,
    "XPC": 4.00, "XNC1": 2.00,
    "XPR0": 1.00, "XPR1": 1.00, "XPR2": 1.00, "XNR0": 1.50, "XNR1": 1.50, "XNR2": 1.50,
    "XPR3": 3.00, "XNR3": 1.50,
    "XPW0": 0.80, "XPW1": 0.80, "XNW0": 0.80, "XNW1": 0.80,
    "XPW2": 3.00, "XPW3": 3.00, "XNW2": 1.50,
}
LENGTH = 0.13

# kind, drain, gate, source
DEVICES = {
    "XPA0": ("pmos", "PA",   "CLK",   "VDD"),  "XPA1": ("pmos", "PA",   "RE",    "VDD"),
    "XPA2": ("pmos", "P1",   "WLOFF", "PA"),   "XNA0": ("nmos", "P1",   "CLK",   "NA"),
    "XNA1": ("nmos", "NA",   "RE",    "VSS"),  "XNA2": ("nmos", "P1",   "WLOFF", "VSS"),
    "XPC":  ("pmos", "PCHB", "P1",    "VDD"),  "XNC1": ("nmos", "PCHB", "P1",    "VSS"),
    "XPR0": ("pmos", "R0",   "CLK",   "VDD"),  "XPR1": ("pmos", "R0",   "RE",    "VDD"),
    "XPR2": ("pmos", "R0",   "PCHB",  "VDD"),  "XNR0": ("nmos", "R0",   "PCHB",  "NR0"),
    "XNR1": ("nmos", "NR0",  "RE",    "NR1"),  "XNR2": ("nmos", "NR1",  "CLK",   "VSS"),
    "XPR3": ("pmos", "RCLK", "R0",    "VDD"),  "XNR3": ("nmos", "RCLK", "R0",    "VSS"),
    "XPW0": ("pmos", "W0",   "CLK",   "VDD"),  "XPW1": ("pmos", "W0",   "WE",    "VDD"),
    "XNW0": ("nmos", "W0",   "CLK",   "NW"),   "XNW1": ("nmos", "NW",   "WE",    "VSS"),
    "XPW2": ("pmos", "WH",   "W0",    "VDD"),  "XPW3": ("pmos", "WCLK", "W0",    "WH"),
    "XNW2": ("nmos", "WCLK", "W0",    "VSS"),
}

# ------------------------------------------------------------------
# Layers and floorplan (um)
# ------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),
}
TEXT = {"m2": (10, 25), "m3": (30, 25)}

EDGE = 0.40            # shapes stay this far inside the cell edges
ROW_HEIGHT = 7.10      # the write-driver row beside the block
PITCH = 0.51           # strip to strip; gates sit half way
X0 = 1.87              # strip index 0
ENDCAP = 0.18          # gate poly beyond Activ
TRACK = 0.40           # channel track pitch
TRACK_WIDTH = 0.22     # Metal1 tracks and bars, Metal2 risers
LEVELS = 4             # channel tracks, 1 next to the PMOS row

# Device chains from their first strip index: one net per strip, one device per
# finger. Neighbouring fingers of one device form one PCell; chains share end strips.
CHAINS = [
    ("n", 0,  "P1 NA VSS NA P1 VSS",               "XNA0 XNA1 XNA1 XNA0 XNA2"),
    ("n", 7,  "VSS PCHB VSS",                      "XNC1 XNC1"),
    ("n", 16, "R0 NR0 NR1 VSS RCLK",               "XNR0 XNR1 XNR2 XNR3"),
    ("n", 27, "W0 NW VSS",                         "XNW0 XNW1"),
    ("n", 30, "VSS WCLK",                          "XNW2"),
    ("p", 2,  "PA VDD PA P1",                      "XPA1 XPA0 XPA2"),
    ("p", 7,  "VDD PCHB VDD",                      "XPC XPC"),
    ("p", 16, "R0 VDD R0 VDD",                     "XPR2 XPR1 XPR0"),
    ("p", 20, "RCLK VDD RCLK",                     "XPR3 XPR3"),
    ("p", 27, "VDD W0 VDD",                        "XPW0 XPW1"),
    ("p", 30, "WH WCLK WH VDD WH",                 "XPW3 XPW3 XPW2 XPW2"),
]

# nets joined by a Metal1 bar beside the Activ, below the NMOS and on the channel
# side of the PMOS; every other net rises in Metal2 to its channel track
BARS = ("PA", "WH", "NA")
LEVEL = {"WLOFF": 1, "PCHB": 1, "RCLK": 1, "W0": 1, "RE": 2,
         "P1": 3, "R0": 3, "WE": 3, "CLK": 4}

# gate contacts (net, gate index); N and P gates of one net in line share a poly line
CONTACTS = [
    ("CLK", 0.5), ("RE", 2.5), ("CLK", 3.5), ("WLOFF", 4.5), ("P1", 7.5),
    ("PCHB", 16.5), ("RE", 17.5), ("CLK", 18.5), ("R0", 19.5), ("R0", 20.5),
    ("CLK", 27.5), ("WE", 28.5), ("W0", 30.5),
]

PINS = {
    "CLK": ("bottom", 1), "RE": ("bottom", 3), "WE": ("bottom", 28),
    "WLOFF": ("top", 4), "PCHB": ("top", 8), "RCLK": ("top", 20), "WCLK": ("top", 31),
}
TAPS = (-2, 36)


def um(value):
    return int(round(value * 1000))


def x_of(index):
    return X0 + index * PITCH


# ------------------------------------------------------------------
# Heights follow the widest finger of each row
# ------------------------------------------------------------------

COUNT = {}
for _, _, _, names in CHAINS:
    for name in names.split():
        COUNT[name] = COUNT.get(name, 0) + 1
FINGER = {name: WIDTH[name] / COUNT[name] for name in WIDTH}

N_TOP = EDGE + ENDCAP + max(FINGER[d] for d in DEVICES if DEVICES[d][0] == "nmos")
TRACK_Y = {level: N_TOP + 0.29 + TRACK * (LEVELS - level) for level in range(1, LEVELS + 1)}
BAR_Y = TRACK_Y[1] + TRACK                      # PMOS bars
P_BOTTOM = BAR_Y + 0.29
P_TOP = P_BOTTOM + max(FINGER[d] for d in DEVICES if DEVICES[d][0] == "pmos")
HEIGHT = max(ROW_HEIGHT, P_TOP + 0.31 + EDGE)
CELL_WIDTH = round(x_of(TAPS[-1]) + 0.42 + EDGE, 2)
N_VIA = N_TOP - 0.15                            # contact row of the NMOS strips, VSS strap
P_VIA = P_BOTTOM + 0.15                         # contact row of the PMOS strips, VDD strap


# ------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------

class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("baulk_timing")
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))

    def device(self, kind, finger, fingers, x, y):
        key = (kind, round(finger * fingers, 4), fingers)
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {
                "w": "%gu" % key[1], "l": "%gu" % LENGTH, "ng": str(fingers)})
        pcell = self.pcells[key]
        activ = pcell.bbox_per_layer(self.layout.layer(*LAYERS["activ"]))
        trans = pya.DTrans(x - activ.left / 1000.0, y - activ.bottom / 1000.0)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def via1(self, x, y, pad=True):
        if pad:
            self.centred("m1", x, y, TRACK_WIDTH, 0.30)
        self.centred("via1", x, y, 0.19, 0.19)

    def stack(self, x, y):
        self.via1(x, y)
        self.centred("m2", x, y, 0.26, 0.56)
        self.centred("via2", x, y, 0.19, 0.19)

    def poly_pad(self, x, y):
        self.centred("poly", x, y, 0.30, 0.30)
        self.centred("cont", x, y, 0.16, 0.16)

    def poly_line(self, x, y1, y2):
        self.box("poly", x - 0.065, min(y1, y2), x + 0.065, max(y1, y2))


# ------------------------------------------------------------------
# Chains: PCells, supply stacks and bars
# ------------------------------------------------------------------

def draw_chains(block):
    strips, gates = {}, {}
    for row, first, nets, names in CHAINS:
        nets, names = nets.split(), names.split()
        kind = "nmos" if row == "n" else "pmos"

        # Abutted fingers share their strips, so one chain needs one finger width.
        # A changed device width that breaks this needs the chain split in two.
        assert len(set(FINGER[name] for name in names)) == 1, nets
        for index, name in enumerate(names):
            device_kind, drain, gate, source = DEVICES[name]
            assert device_kind == kind and {drain, source} == {nets[index], nets[index + 1]}, name
            gates[row, first + index + 0.5] = gate
        for index, net in enumerate(nets):
            strips[row, first + index] = net

        # one PCell for each run of fingers of one device
        start = 0
        while start < len(names):
            end = start
            while end + 1 < len(names) and names[end + 1] == names[start]:
                end += 1
            finger = FINGER[names[start]]
            y = N_TOP - finger if row == "n" else P_BOTTOM
            block.device(kind, finger, end - start + 1, x_of(first + start) - 0.15, y)
            start = end + 1

        # supply strips to their strap, bar nets to their bar
        finger = FINGER[names[0]]
        for net in set(nets):
            xs = [x_of(first + i) for i, n in enumerate(nets) if n == net]
            if net in ("VDD", "VSS"):
                for x in xs:
                    block.stack(x, N_VIA if row == "n" else P_VIA)
            elif net in BARS:
                edge = N_TOP - finger if row == "n" else P_BOTTOM
                centre = edge - 0.29 if row == "n" else BAR_Y
                for x in xs:
                    block.box("m1", x - 0.08, min(edge, centre), x + 0.08, max(edge, centre))
                block.box("m1", xs[0] - 0.08, centre - TRACK_WIDTH / 2,
                          xs[-1] + 0.08, centre + TRACK_WIDTH / 2)

        # gates of one net side by side are joined beyond the channel-side end caps
        bar_y = N_TOP + ENDCAP if row == "n" else P_BOTTOM - ENDCAP - 0.13
        for index in range(len(names) - 1):
            here, there = (row, first + index + 0.5), (row, first + index + 1.5)
            if gates[here] == gates[there]:
                block.box("poly", x_of(here[1]) - 0.065, bar_y, x_of(there[1]) + 0.065,
                          bar_y + 0.13)
    return strips, gates


# ------------------------------------------------------------------
# Channel: gate lines and contacts, Metal2 risers, Metal1 tracks
# ------------------------------------------------------------------

def draw_channel(block, strips, gates):
    track_points = {}

    # N and P gates of one net in line
    for (row, index), net in gates.items():
        if row == "n" and gates.get(("p", index)) == net:
            block.poly_line(x_of(index), N_TOP + 0.10, P_BOTTOM - 0.10)

    for net, index in CONTACTS:
        y = TRACK_Y[LEVEL[net]]
        x = x_of(index)
        if gates.get(("n", index)) == net:
            block.poly_line(x, N_TOP + 0.10, y)
        if gates.get(("p", index)) == net:
            block.poly_line(x, y, P_BOTTOM - 0.10)
        block.poly_pad(x, y)
        track_points.setdefault(net, []).append(x)

    # risers: every strip end, track via and pin of one net at one index
    risers = {}
    for (row, index), net in strips.items():
        if net not in ("VDD", "VSS") and net not in BARS:
            risers.setdefault((net, index), []).append((N_VIA if row == "n" else P_VIA, "strip"))
    for net, (edge, index) in PINS.items():
        risers.setdefault((net, index), []).append((HEIGHT if edge == "top" else 0.0, "edge"))
    for (net, index), points in risers.items():
        x = x_of(index)
        if net in LEVEL:
            points.append((TRACK_Y[LEVEL[net]], "track"))
            track_points.setdefault(net, []).append(x)
        if len(points) < 2:
            continue
        for y, kind in points:
            if kind != "edge":
                block.via1(x, y, pad=kind == "strip")
        bottom = min(y - (0 if kind == "edge" else 0.145) for y, kind in points)
        top = max(y + (0 if kind == "edge" else 0.145) for y, kind in points)
        block.box("m2", x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, top)

    for net, xs in track_points.items():
        y = TRACK_Y[LEVEL[net]]
        block.box("m1", min(xs) - 0.15, y - TRACK_WIDTH / 2, max(xs) + 0.15, y + TRACK_WIDTH / 2)


# ------------------------------------------------------------------
# Taps, well, straps and ports
# ------------------------------------------------------------------

def draw_supplies(block):
    for index in TAPS:
        x = x_of(index)
        for y, implant in ((N_VIA, "psd"), (P_VIA, None)):
            block.centred("activ", x, y, 0.36, 0.36)
            block.centred("cont", x, y, 0.16, 0.16)
            block.centred("m1", x, y, 0.30, 0.30)
            block.stack(x, y)
            if implant:
                block.centred(implant, x, y, 0.66, 0.66)
    block.box("nwell", x_of(TAPS[0]) - 0.42, P_BOTTOM - 0.31, x_of(TAPS[-1]) + 0.42, P_TOP + 0.31)

    for name, y in (("VSS", N_VIA), ("VDD", P_VIA)):
        block.box("m3", 0, y - 0.25, CELL_WIDTH, y + 0.25)
        block.label("m3", name, CELL_WIDTH / 2, y)
    for net, (edge, index) in PINS.items():
        block.label("m2", net, x_of(index), HEIGHT - 0.20 if edge == "top" else 0.20)


def main(path=os.path.join(ROOT, "build", "gds", "baulk_timing.gds")):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    block = Block(layout)
    strips, gates = draw_chains(block)
    draw_channel(block, strips, gates)
    draw_supplies(block)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(block.cell.cell_index())
    layout.write(path, options)
    print("baulk_timing %.2f x %.2f um" % (CELL_WIDTH, HEIGHT))


main()
