#-------------------------------------------------------------------------------
# write_driver.py  cross-coupled write-bitline driver under one column
#-------------------------------------------------------------------------------
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

PITCH  = 5.00
HEIGHT = 7.10
EDGE   = 0.40      # shapes stay this far below the column edge

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

# device columns
XC = 1.30          # pull-down chain, gate pads on its left
XN = 1.45          # inverter NMOS under VSS
XP = 3.55          # inverter PMOS and cross pair under VDD
XH = 3.70          # header PMOS

# vertical Metal2: column tracks, then the lanes of local nets
TRACKS = {"WBL": 0.45, "VSS": 1.45, "VDD": 3.55, "WBLB": 4.55}
TRACK_WIDTH = 0.30
LANE_WIDTH = 0.22
LANE = {"DIN": 0.45, "WCLK": 1.95, "DINB": 2.40, "WCLKB": 2.85, "HEAD": 4.05}
LOOP = {"WBL": 2.85, "WBLB": 4.55}     # Metal1 risers of the cross-coupled gates

# bottoms of the device rows
TAP_Y   = 0.75     # tap centres
INV_Y   = 1.30
CHAIN_Y = 2.95
HEAD_Y  = 5.45

# ------------------------------------------------------------------
# Devices: kind, width, length, x centre, Activ bottom
# ------------------------------------------------------------------

# Each chain shares diffusion: the next PCell starts on the last contact
# of the one below, so the contacts coincide.
DEVICES = [
    ("nmos", 0.15, 0.13, XN, INV_Y),               # XNI0  DINB | DIN | VSS
    ("nmos", 0.15, 0.13, XN, INV_Y + 0.57),        # XNI1  VSS | WCLK | WCLKB
    ("pmos", 0.30, 0.18, XP, INV_Y + 0.005),       # XPI0  DINB | DIN | VDD
    ("pmos", 0.30, 0.18, XP, INV_Y + 0.565),       # XPI1  VDD | WCLK | WCLKB
    ("nmos", 1.00, 0.13, XC, CHAIN_Y),             # XNB1  WBLB | DIN | NB1
    ("nmos", 1.00, 0.13, XC, CHAIN_Y + 0.51),      # XNC1  NB1 | WCLK | VSS
    ("nmos", 1.00, 0.13, XC, CHAIN_Y + 1.02),      # XNC0  VSS | WCLK | NB0
    ("nmos", 1.00, 0.13, XC, CHAIN_Y + 1.53),      # XNB0  NB0 | DINB | WBL
    ("pmos", 0.50, 0.18, XP, CHAIN_Y),             # XPX1  WBLB | WBL | HEAD
    ("pmos", 0.50, 0.18, XP, CHAIN_Y + 0.56),      # XPX0  HEAD | WBLB | WBL
    ("pmos", 1.00, 0.18, XH, HEAD_Y),              # XPH   HEAD | WCLKB | VDD
]

# contact rows and gate lines
DINB_ROW  = INV_Y + 0.15
SUPPLY    = INV_Y + 0.72
WCLKB_ROW = INV_Y + 1.28
DIN_GATE  = INV_Y + 0.435
WCLK_GATE = INV_Y + 1.005

WBLB_ROW  = CHAIN_Y + 0.15
VSS_ROW   = CHAIN_Y + 1.17
WBL_ROW   = CHAIN_Y + 2.19
HEAD_ROW  = CHAIN_Y + 0.71
PAIR_TOP  = CHAIN_Y + 1.27
CHAIN_GATES = {"DIN": CHAIN_Y + 0.405, "WCLK": (CHAIN_Y + 0.915, CHAIN_Y + 1.425),
               "DINB": CHAIN_Y + 1.935}
PAIR_GATES = {"WBL": CHAIN_Y + 0.43, "WBLB": CHAIN_Y + 0.99}

HEADER_HEAD = HEAD_Y + 0.15
HEADER_GATE = HEAD_Y + 0.43
HEADER_VDD  = HEAD_Y + 0.71

# horizontal Metal3 lines across the pitch: centre, width
LINES = {"VSS": (1.00, 0.40), "WCLK": (VSS_ROW, 0.30), "VDD": (6.40, 0.40)}

# gate pads: where the poly of a gate line ends in a contact
LEFT = LANE["DIN"]     # pad column left of the chain
PADS = {
    "DIN_INV":  (LEFT, DIN_GATE),
    "WCLK_INV": (LANE["WCLK"], INV_Y + 0.85),
    "DIN":      (LEFT, CHAIN_GATES["DIN"]),
    "WCLK":     (LEFT, VSS_ROW),
    "DINB":     (LANE["DINB"], CHAIN_Y + 1.75),
    "WBL":      (LOOP["WBL"], CHAIN_Y + 0.60),
    "WBLB":     (LOOP["WBLB"], PAIR_GATES["WBLB"]),
    "WCLKB":    (LANE["WCLKB"], HEADER_GATE),
}


def across(x1, x2, y, width=0.13):
    return (x1, y - width / 2, x2, y + width / 2)


def down(x, y1, y2, width=0.13):
    return (x - width / 2, y1, x + width / 2, y2)


# poly from the device gates to the pads
WCLK_LOW, WCLK_HIGH = CHAIN_GATES["WCLK"]
POLY = [
    across(LEFT, XP, DIN_GATE),
    across(XN, XP, WCLK_GATE),
    down(LANE["WCLK"], INV_Y + 0.85, WCLK_GATE),
    across(LEFT, XC, CHAIN_GATES["DIN"]),
    across(LEFT, XC, WCLK_LOW),
    across(LEFT, XC, WCLK_HIGH),
    down(LEFT, WCLK_LOW, WCLK_HIGH, 0.30),
    across(XC, LANE["DINB"] + 0.15, CHAIN_GATES["DINB"]),
    down(LANE["DINB"], CHAIN_Y + 1.75, CHAIN_GATES["DINB"], 0.30),
    across(LOOP["WBL"] - 0.15, XP, PAIR_GATES["WBL"], 0.18),
    across(XP, LOOP["WBLB"], PAIR_GATES["WBLB"], 0.18),
    across(LANE["WCLKB"], XH, HEADER_GATE, 0.18),
]

# Metal1 strips and risers: (x1, y1, x2, y2)
M1 = [
    (XN, DINB_ROW - 0.10, XP, DINB_ROW + 0.10),                     # DINB
    (XN - 0.13, WCLKB_ROW - 0.09, XP + 0.15, WCLKB_ROW + 0.09),     # WCLKB
    (XC - 0.50, WBLB_ROW - 0.10, PITCH - 0.30, WBLB_ROW + 0.10),    # WBLB strip
    (LOOP["WBLB"] - 0.15, WBLB_ROW - 0.10, LOOP["WBLB"] + 0.15,
     PAIR_GATES["WBLB"] + 0.15),                                    # WBLB riser
    (0.30, WBL_ROW - 0.10, LOOP["WBL"] + 0.10, WBL_ROW + 0.10),      # WBL strip
    (LOOP["WBL"] - 0.10, CHAIN_Y + 0.45, LOOP["WBL"] + 0.10, WBL_ROW + 0.10),
    (LOOP["WBL"], PAIR_TOP - 0.10, XP + 0.25, PAIR_TOP + 0.10),     # WBL from the pair
    (XP + 0.25, HEAD_ROW - 0.08, LANE["HEAD"] + 0.15, HEAD_ROW + 0.08),
]

# vias: Via1 on Metal1 pads, Via2 on Metal2
VIA1 = [
    (TRACKS["VSS"], TAP_Y), (TRACKS["VDD"], TAP_Y),
    (TRACKS["VSS"], SUPPLY), (TRACKS["VDD"], SUPPLY - 0.005),
    (TRACKS["VSS"], VSS_ROW), (TRACKS["VDD"], HEADER_VDD),
    (LANE["DINB"], DINB_ROW), (LANE["WCLKB"], WCLKB_ROW),
    PADS["DIN_INV"], PADS["WCLK_INV"], PADS["DIN"], PADS["WCLK"], PADS["DINB"],
    PADS["WCLKB"],
    (TRACKS["WBL"], WBL_ROW), (TRACKS["WBLB"], CHAIN_Y + 0.50),
    (LANE["HEAD"], HEAD_ROW), (LANE["HEAD"], HEADER_HEAD),
]
VIA2 = [
    (TRACKS["VSS"], LINES["VSS"][0]), (TRACKS["VDD"], LINES["VDD"][0]),
    PADS["WCLK"], (LANE["WCLK"], VSS_ROW),
]

# Metal2 verticals: x, bottom, top, width
M2 = [
    (TRACKS["WBL"], WBL_ROW - 0.145, HEIGHT, TRACK_WIDTH),
    (TRACKS["VSS"], TAP_Y - 0.145, HEIGHT, TRACK_WIDTH),
    (TRACKS["VDD"], TAP_Y - 0.145, HEIGHT, TRACK_WIDTH),
    (TRACKS["WBLB"], CHAIN_Y + 0.355, HEIGHT, TRACK_WIDTH),
    (LANE["DIN"], 0.00, CHAIN_GATES["DIN"] + 0.145, TRACK_WIDTH),   # DIN pin
    (LEFT, VSS_ROW - 0.28, VSS_ROW + 0.28, 0.26),                    # WCLK landing
    (LANE["WCLK"], PADS["WCLK_INV"][1] - 0.145, VSS_ROW + 0.145, LANE_WIDTH),
    (LANE["DINB"], DINB_ROW - 0.145, PADS["DINB"][1] + 0.145, LANE_WIDTH),
    (LANE["WCLKB"], WCLKB_ROW - 0.145, HEADER_GATE + 0.145, LANE_WIDTH),
    (LANE["HEAD"], HEAD_ROW - 0.145, HEADER_HEAD + 0.145, LANE_WIDTH),
]


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(
        pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def place(cell, kind, width, length, xc, ybot):
    """Kit PCell turned by 90 degrees: channel across x, contacts in rows."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {
        "w": "%gu" % width, "l": "%gu" % length, "ng": "1"})
    activ = pcell.bbox_per_layer(layout.layer(1, 0))
    dx = xc + (activ.bottom + activ.top) / 2000.0
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DCplxTrans(1, 90, False, dx, ybot)))


def draw_taps(cell):
    for x, net in ((TRACKS["VSS"], "VSS"), (TRACKS["VDD"], "VDD")):
        square(cell, "activ", x, TAP_Y, 0.36)
        square(cell, "cont", x, TAP_Y, 0.16)
        if net == "VSS":
            square(cell, "psd", x, TAP_Y, 0.66)


def draw_driver(layout):
    cell = layout.create_cell("baulk_write_driver")
    for device in DEVICES:
        place(cell, *device)
    draw_taps(cell)

    # gates and pads
    for x1, y1, x2, y2 in POLY:
        box(cell, "poly", x1, y1, x2, y2)
    for x, y in PADS.values():
        square(cell, "poly", x, y, 0.30)
        square(cell, "cont", x, y, 0.16)
        square(cell, "m1", x, y, 0.30)

    # metal
    for x1, y1, x2, y2 in M1:
        box(cell, "m1", x1, y1, x2, y2)
    for x, y in VIA1:
        square(cell, "m1", x, y, 0.30)
        square(cell, "via1", x, y, 0.19)
    for x, y in VIA2:
        square(cell, "via2", x, y, 0.19)
    for x, y1, y2, width in M2:
        box(cell, "m2", x - width / 2, y1, x + width / 2, y2)
    for y, width in LINES.values():
        box(cell, "m3", 0, y - width / 2, PITCH, y + width / 2)

    # well over every PMOS and the tap
    box(cell, "nwell", 2.40, TAP_Y - 0.42, PITCH - 0.30, HEIGHT - EDGE)

    # ports
    for name, x in TRACKS.items():
        label(cell, "m2", name, x, HEIGHT - EDGE / 2)
    for name, (y, _) in LINES.items():
        label(cell, "m3", name, PITCH / 2, y)
    label(cell, "m2", "DIN", LANE["DIN"], 0.20)
    return cell


def main(build=os.path.join(ROOT, "build", "gds")):
    os.makedirs(build, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw_driver(layout)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(build, "baulk_write_driver.gds"), options)


if __name__ == "__main__":
    main()
