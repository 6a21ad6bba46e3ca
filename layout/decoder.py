#-------------------------------------------------------------------------------
# decoder.py  4-to-16 wordline decoder with its driver header
#-------------------------------------------------------------------------------
import os
from types import SimpleNamespace

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

WIDTH, HEIGHT = 24.00, 87.63
ROW       = 2.48            # bitcell height, one wordline driver per row
MARGIN    = 0.75
PERIPHERY = (21.34, 66.29)  # address inverters, header and predecoders
STUB_X    = 23.45           # wordline stubs on Metal2
STRAPS    = {"VSS": (0.13, 87.50), "VDD": (0.58, 87.05)}

# row k: lower band edge, then the array's read and write wordline heights
ROWS = {
    0:  (0.75,  2.000,  2.585),    8:  (67.04, 68.290, 68.875),
    1:  (3.23,  4.460,  3.875),    9:  (69.52, 70.750, 70.165),
    2:  (5.71,  6.960,  7.545),    10: (72.00, 73.250, 73.835),
    3:  (8.19,  9.420,  8.835),    11: (74.48, 75.710, 75.125),
    4:  (10.67, 11.920, 12.505),   12: (76.96, 78.210, 78.795),
    5:  (13.15, 14.380, 13.795),   13: (79.44, 80.670, 80.085),
    6:  (15.63, 16.880, 17.465),   14: (81.92, 83.170, 83.755),
    7:  (18.11, 19.340, 18.755),   15: (84.40, 85.630, 85.045),
}

# Metal2 tracks, spread to cut coupling between the predecoder lines. Every track ends at
# its last via, so each PH pair shares a column, one half below its predecoder and one above.
TRACKS = {
    "PL0": 0.90, "PL1": 2.65, "PL2": 4.40, "PL3": 6.15,
    "PH0": 7.90, "PH2": 7.90, "PH1": 9.65, "PH3": 9.65,
    "EN": 13.70, "AB0": 14.40, "A0": 15.16, "A1": 15.91, "A2": 16.67,
    "AB1": 17.42, "A3": 18.18, "AB2": 18.94, "AB3": 19.69, "ENB": 20.45,
    "VDDW": 21.40,
}
INPUTS = ("A0", "A1", "A2", "A3", "EN")

# The address inputs cross the rows between the row supplies and step over to their
# periphery track just above row 7, each step higher than the one on its left.
INPUT_ROWS = {"A0": (15.75, 21.20), "A1": (17.79, 21.70), "A2": (18.81, 22.20),
              "A3": (20.64, 22.70)}

# Supply tracks over the device columns. The row-only ones stop short of the periphery,
# where the complement tracks take their x.
VDD_RIGHT = 22.40           # VDD over the driver PMOS, for their well and the header
SUPPLY = [("VSS", 10.75, "full"), ("VDD", 12.65, "full"), ("VDD", VDD_RIGHT, "full"),
          ("VDD", 14.75, "rows"), ("VSS", 16.75, "rows"), ("VSS", 19.85, "rows")]
TRACK_WIDTH, SUPPLY_WIDTH = 0.26, 0.30

# device columns of a row: kind, total w, l, ng, centre x, Activ bottom above the row edge
COLUMNS = {
    "N1": ("nmos", 0.8, 0.13, 2, 10.75, 0.58),          # XNS XNT
    "P1": ("pmos", 4.0, 0.18, 2, 12.65, 0.53),          # XPT XPS
    "P2": ("pmos", 1.0, 0.13, 1, 14.75, 1.09),          # XPD
    "N2": ("nmos", 2.0, 0.13, 2, 16.75, 0.58),          # XNE XND
    "N3": ("nmos", 1.4, 0.13, 2, 19.85, 0.58),          # XNW
    "P3": ("pmos", 4.0, 0.13, 2, 21.90, 0.58),          # XPW
}
# Gate pads left of the N column. The S and D pads keep 0.19 from the gate poly (Gat.b).
PAD_X     = 10.15
S_PAD     = (15.75, 0.58)
D_PAD     = (19.00, 1.90)
S_JOG_X   = 11.30
ROW_TAPS  = [(10.75, True), (12.65, False), (14.75, False), (16.75, True), (19.85, True),
             (VDD_RIGHT, False)]

# periphery: N column, P column, predecoder gate pads, header
XN, XP, NAND_XN = 10.75, 12.65, 10.30
INPUT_PAD_X = 13.50
OUT_JOG_X   = 11.55
HEADER      = (21.90, 44.00, 20.55)    # centre x, Activ bottom, gate pad x

# inverters: input, output, N width, P width, P length, gate height
INVERTERS   = [("A0", "AB0", 0.15, 0.30, 0.25, 22.60), ("A1", "AB1", 0.15, 0.30, 0.25, 24.30),
               ("A2", "AB2", 0.15, 0.30, 0.25, 26.00), ("A3", "AB3", 0.15, 0.30, 0.25, 27.70),
               ("EN", "ENB", 0.30, 1.00, 0.13, 29.40)]
# predecoders: output, low and high address input, Activ bottom
NANDS = [("PL0", "AB0", "AB1", 31.60), ("PL1", "A0", "AB1", 34.20),
         ("PL2", "AB0", "A1", 36.80), ("PL3", "A0", "A1", 39.40),
         ("PH0", "AB2", "AB3", 42.80), ("PH1", "A2", "AB3", 45.40),
         ("PH2", "AB2", "A3", 48.00), ("PH3", "A2", "A3", 50.60)]
PERIPHERY_TAPS = [(y, [(XN, True), (XP, False), (VDD_RIGHT, False)]) for y in (30.80, 42.00, 53.20)]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "boundary": (189, 0),
}
TEXT = {"m2": (10, 25), "m3": (30, 25)}
NWELLS = [(11.34, 15.56), (20.59, 23.21)]


def um(value):
    return int(round(value * 1000))


def mid(span):
    return (span[0] + span[1]) / 2


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.pcells = {}
        self.vias = {}              # track name: heights of its Via1

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            pya.Text(name, pya.Trans(pya.Point(um(x), um(y)))))

    def pcell(self, kind, width, length, fingers):
        key = (kind, width, length, fingers)
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {
                "w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)})
        return self.pcells[key]

    def device(self, kind, width, length, fingers, xc, ybot):
        """PCell turned by 90 degrees, so gates and contact strips run along x."""
        pcell = self.pcell(kind, width, length, fingers)
        activ = pcell.bbox_per_layer(self.layout.layer(1, 0))
        dx = xc + (activ.bottom + activ.top) / 2000.0
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(),
                                            pya.DCplxTrans(1, 90, False, dx, ybot)))
        metal = set(s.bbox().center().x for s in pcell.shapes(self.layout.layer(8, 0)).each())
        poly = sorted(set((s.bbox().left, s.bbox().right, s.bbox().bottom, s.bbox().top)
                          for s in pcell.shapes(self.layout.layer(5, 0)).each()))
        return SimpleNamespace(
            strips=[ybot + x / 1000.0 for x in sorted(metal)],
            gates=[(ybot + p[0] / 1000.0, ybot + p[1] / 1000.0) for p in poly],
            left=dx - poly[0][3] / 1000.0, right=dx - poly[0][2] / 1000.0,
            x1=dx - activ.top / 1000.0, x2=dx - activ.bottom / 1000.0)

    def gate_offset(self, kind, width, length):
        poly = self.pcell(kind, width, length, 1).bbox_per_layer(self.layout.layer(5, 0))
        return (poly.left + poly.right) / 2000.0

    def pad(self, x, y):
        self.centred("poly", x, y, 0.30, 0.30)
        self.centred("cont", x, y, 0.16, 0.16)
        self.centred("m1", x, y, 0.30, 0.30)

    def via1(self, x, y, net=None):
        self.centred("m1", x, y, 0.30, 0.30)
        self.centred("via1", x, y, 0.19, 0.19)
        if net:
            self.vias.setdefault(net, []).append(y)

    def m1h(self, x1, x2, y, height=0.16):
        self.box("m1", x1, y - height / 2, x2, y + height / 2)

    def m1v(self, x, y1, y2, width=0.16):
        self.box("m1", x - width / 2, min(y1, y2) - 0.08, x + width / 2, max(y1, y2) + 0.08)

    def tap(self, x, y, substrate):
        self.centred("activ", x, y, 0.36, 0.36)
        self.centred("cont", x, y, 0.16, 0.16)
        self.via1(x, y)
        if substrate:
            self.centred("psd", x, y, 0.42, 0.66)

    def to_track(self, net, x, y):
        """Metal1 from x to the track of net, with its via."""
        self.m1h(x, TRACKS[net], y)
        self.via1(TRACKS[net], y, net)


# ------------------------------------------------------------------
# Wordline rows: NOR of PH and PL, stacked inverter, driver under VDDW
# ------------------------------------------------------------------

def draw_row(draw, k):
    y = ROWS[k][0]
    devices = {name: draw.device(kind, w, l, ng, xc, y + bottom)
               for name, (kind, w, l, ng, xc, bottom) in COLUMNS.items()}
    n1, p1, p2, n2, n3, p3 = (devices[name] for name in ("N1", "P1", "P2", "N2", "N3", "P3"))

    # PL and PH pads, poly on to P1
    for gate, net in zip(n1.gates, ("PL%d" % (k % 4), "PH%d" % (k // 4))):
        draw.pad(PAD_X, mid(gate))
        draw.box("poly", PAD_X, gate[0], n1.left, gate[1])
        draw.to_track(net, PAD_X, mid(gate))
    for a, b in zip(n1.gates, p1.gates):
        draw.box("poly", n1.right, min(a[0], b[0]), p1.left, max(a[1], b[1]))

    # S under P2 to the inverter gates
    draw.m1h(n1.x2, S_JOG_X, n1.strips[1])
    draw.m1v(S_JOG_X, p1.strips[0], n1.strips[1])
    draw.m1h(S_JOG_X, S_PAD[0], p1.strips[0])
    pad_x, pad_y = S_PAD[0], y + S_PAD[1]
    draw.pad(pad_x, pad_y)
    draw.box("poly", pad_x - 0.065, pad_y, pad_x + 0.065, n2.gates[1][1])
    draw.box("poly", pad_x, n2.gates[0][0], n2.left, n2.gates[0][1])
    draw.box("poly", p2.right, n2.gates[1][0], n2.left, n2.gates[1][1])

    # D to the driver gates
    pad_x, pad_y = D_PAD[0], y + D_PAD[1]
    draw.m1h(p2.x2, pad_x, n2.strips[2])
    draw.pad(pad_x, pad_y)
    draw.box("poly", pad_x - 0.065, n3.gates[0][0], pad_x + 0.065, pad_y)
    for a, b in zip(n3.gates, p3.gates):
        draw.box("poly", pad_x, a[0], n3.left, a[1])
        draw.box("poly", n3.right, a[0], p3.left, a[1])

    # wordline stub
    draw.m1h(n3.x2, STUB_X, n3.strips[1])
    draw.via1(STUB_X, n3.strips[1])
    low, high = sorted(ROWS[k][1:])
    draw.box("m2", STUB_X - 0.14, low - 0.30, STUB_X + 0.14, high + 0.30)
    draw.text("m2", "WL%d" % k, STUB_X, (low + high) / 2)

    # supplies
    for name, strips in (("N1", (0, 2)), ("P1", (2,)), ("P2", (0,)), ("N2", (0,)), ("N3", (0, 2))):
        for index in strips:
            draw.via1(COLUMNS[name][4], devices[name].strips[index])
    for index in (0, 2):
        draw.via1(TRACKS["VDDW"], p3.strips[index], "VDDW")


# ------------------------------------------------------------------
# Periphery: address and enable inverters, NAND3 predecoders, header
# ------------------------------------------------------------------

def draw_inverter(draw, source, sink, wn, wp, lp, gate_y):
    n = draw.device("nmos", wn, 0.13, 1, XN, gate_y - draw.gate_offset("nmos", wn, 0.13))
    p = draw.device("pmos", wp, lp, 1, XP, gate_y - draw.gate_offset("pmos", wp, lp))

    # The output strip blocks the gate height on the right, so the input comes in under
    # the slice and up to a pad left of N.
    draw.pad(PAD_X, gate_y)
    draw.box("poly", PAD_X, n.gates[0][0], n.left, n.gates[0][1])
    draw.box("poly", n.right, p.gates[0][0], p.left, p.gates[0][1])
    jumper = gate_y - 0.80
    draw.m1v(PAD_X, jumper, gate_y)
    draw.to_track(source, PAD_X, jumper)

    # output to its track
    low, high = sorted((n.strips[1], p.strips[1]))
    draw.box("m1", XN, low - 0.08, XP, high + 0.08)
    draw.to_track(sink, p.x2, p.strips[1])
    draw.via1(XN, n.strips[0])
    draw.via1(XP, p.strips[0])


def draw_nand(draw, out, low, high, y0):
    n = draw.device("nmos", 3.9, 0.13, 3, NAND_XN, y0)
    p = draw.device("pmos", 3.0, 0.13, 3, XP, y0)

    # gate pads right of P, enable next to the output
    for a, net in zip(n.gates, (low, high, "EN")):
        draw.box("poly", n.right, a[0], p.left, a[1])
        draw.box("poly", p.right, a[0], INPUT_PAD_X, a[1])
        draw.pad(INPUT_PAD_X, mid(a))
        draw.to_track(net, INPUT_PAD_X, mid(a))

    # output to its track
    draw.m1h(n.x2, p.x1, n.strips[3])
    draw.m1h(OUT_JOG_X, p.x1, p.strips[1])
    draw.m1v(OUT_JOG_X, p.strips[1], p.strips[3])
    draw.to_track(out, n.x1, n.strips[3])
    draw.via1(XN, n.strips[0])
    for index in (0, 2):
        draw.via1(XP, p.strips[index])


def draw_header(draw):
    xc, bottom, pad_x = HEADER
    p = draw.device("pmos", 6.0, 0.18, 3, xc, bottom)
    draw.box("poly", p.left - 0.13, p.gates[0][0], p.left, p.gates[-1][1])
    draw.pad(pad_x, mid(p.gates[1]))
    draw.box("poly", pad_x, p.gates[1][0], p.left, p.gates[1][1])
    draw.to_track("ENB", pad_x, mid(p.gates[1]))
    for index, strip in enumerate(p.strips):
        if index % 2:
            draw.via1(TRACKS["VDDW"], strip, "VDDW")
        else:
            draw.via1(VDD_RIGHT, strip)


# ------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------

def draw_decoder(layout):
    cell = layout.create_cell("baulk_decoder")
    draw = Drawing(layout, cell)
    for k in range(16):
        draw_row(draw, k)
    for args in INVERTERS:
        draw_inverter(draw, *args)
    for args in NANDS:
        draw_nand(draw, *args)
    draw_header(draw)

    # taps between rows and in the periphery
    edges = [ROWS[k][0] for k in range(1, 16)] + [ROWS[7][0] + ROW]
    for y, taps in [(y, ROW_TAPS) for y in edges] + PERIPHERY_TAPS:
        for x, substrate in taps:
            draw.tap(x, y, substrate)

    # wells over the P columns, and the outline
    for x1, x2 in NWELLS:
        draw.box("nwell", x1, MARGIN, x2, HEIGHT - MARGIN)
    draw.box("boundary", 0, 0, WIDTH, HEIGHT)

    # signal tracks
    half = TRACK_WIDTH / 2
    for net, x in TRACKS.items():
        heights = draw.vias.get(net, [])
        if net == "VDDW":
            y1, y2 = MARGIN, HEIGHT - MARGIN
        else:
            y1, y2 = min(heights) - 0.145, max(heights) + 0.145
        if net in INPUTS:
            pin_x, step = INPUT_ROWS.get(net, (x, half))
            draw.box("m2", pin_x - half, 0, pin_x + half, step + half)
            draw.box("m2", min(x, pin_x) - half, step - half, max(x, pin_x) + half, step + half)
            draw.text("m2", net, pin_x, 0.30)
            y1 = step - half
        draw.box("m2", x - half, y1, x + half, y2)

    # supply tracks and straps
    for net, x, extent in SUPPLY:
        pieces = [(0.03, HEIGHT - 0.03)] if extent == "full" else \
                 [(0.03, PERIPHERY[0] - 0.50), (PERIPHERY[1] + 0.50, HEIGHT - 0.03)]
        for y1, y2 in pieces:
            draw.box("m2", x - SUPPLY_WIDTH / 2, y1, x + SUPPLY_WIDTH / 2, y2)
        for y in STRAPS[net]:
            draw.centred("via2", x, y, 0.19, 0.19)
    for net, heights in STRAPS.items():
        for y in heights:
            draw.box("m3", 0, y - 0.12, WIDTH, y + 0.12)
            draw.text("m3", net, WIDTH / 2, y)
    return cell


def main(build=os.path.join(ROOT, "build", "gds")):
    os.makedirs(build, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw_decoder(layout)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(build, "baulk_decoder.gds"), options)


if __name__ == "__main__":
    main()
