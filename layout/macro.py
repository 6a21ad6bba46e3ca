#-------------------------------------------------------------------------------
# macro.py  whole macro: blocks, joining tracks and LEF
#-------------------------------------------------------------------------------
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BUILD = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
TEXT = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
LEF_LAYER = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}

# ------------------------------------------------------------------
# Blocks (um)
# ------------------------------------------------------------------

PITCH        = 5.00
ARRAY_HEIGHT = 87.63
DECODER      = 24.00
DRIVER       = 7.10
TIMING       = (21.05, 7.10)          # width, height
REPLICA      = 22.30                  # width

# pins of the blocks in their own coordinates
DECODER_PIN  = {"EN": 13.70, "A0": 15.75, "A1": 17.79, "A2": 18.81, "A3": 20.64}
DECODER_STUB = 23.45
TIMING_PIN   = {"WLOFF": 3.91, "PCHB": 5.95, "RCLK": 12.07, "WCLK": 17.68}  # Metal2 at the top edge
TIMING_INPUT = {"CLK": 2.38, "RE": 3.40, "WE": 16.15}                      # Metal2 at the bottom edge
TIMING_RAIL  = {"VSS": 1.93, "VDD": 4.41}                                  # Metal3 strap centres
REPLICA_PIN  = {"RCLK": 6.50, "WLOFF": 11.40}                               # Metal2 at the bottom edge
DRIVER_RAIL  = {"VSS": 1.00, "VDD": 6.40}
DRIVER_WCLK  = 4.12
DRIVER_DIN   = 0.45

# column ports
WORDLINES = {
    0: (2.000, 2.585),   1: (4.460, 3.875),   2: (6.960, 7.545),   3: (9.420, 8.835),
    4: (11.920, 12.505), 5: (14.380, 13.795), 6: (16.880, 17.465), 7: (19.340, 18.755),
    8: (68.290, 68.875), 9: (70.750, 70.165), 10: (73.250, 73.835), 11: (75.710, 75.125),
    12: (78.210, 78.795), 13: (80.670, 80.085), 14: (83.170, 83.755), 15: (85.630, 85.045),
}
PCHB_LINES = (26.14, 40.14, 61.49)
REPLICA_LINES = {"PCHB": (40.14,), "KEN": (22.80, 64.83), "LAT": (44.58,)}
ARRAY_RAILS = {"VSS": (0.13, 87.50), "VDD": (0.58, 87.05)}
DOUT_NODE = (2.25, 52.20)             # Metal1 strip of the column's DOUT
DOUT_X = 1.90                         # its Metal5 run, clear of the row's Metal4

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

SUPPLY_X = {"VSS": 0.60, "VDD": 1.40}     # Metal4 supply lines at the left edge
PIN_X0   = 2.60                           # address pins, left of the timing block
X_TIMING = 9.40
X_WDEC   = 2.00
X_RDEC   = X_WDEC + DECODER + 0.60
X_COL    = X_RDEC + DECODER + 2.00
X_PCHB   = X_COL - 1.60                   # Metal2 riser of PCHB beside column 0
X_WCLK   = X_COL - 0.80                   # Metal2 riser of WCLK to the driver row
X_REP    = X_COL + 16 * PITCH + 1.00

# joining tracks on Metal3 above the timing block, bottom up
TRACKS = ["WLOFF", "RCLK", "PCHB", "WCLK", "RA0", "RA1", "RA2", "RA3", "WA0", "WA1", "WA2", "WA3"]
TRACK_PITCH = 0.80
TRACK_Y0 = TIMING[1] + 0.80
Y_DRIVER = TRACK_Y0 + (len(TRACKS) - 1) * TRACK_PITCH + 0.80
Y_ARRAY = Y_DRIVER + DRIVER
WIDTH = X_REP + REPLICA
HEIGHT = Y_ARRAY + ARRAY_HEIGHT


def track(name):
    return TRACK_Y0 + TRACKS.index(name) * TRACK_PITCH


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

class Macro:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("baulk_macro")
        self.pins = []                 # (name, layer, box) for the LEF

    def place(self, name, x, y):
        path = os.path.join(BUILD, name + ".gds")
        if not os.path.exists(path) and os.environ.get("MACRO_PARTIAL"):
            return
        source = pya.Layout()
        source.read(path)
        if not hasattr(self, "cells"):
            self.cells = {}
        if name not in self.cells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            self.cells[name] = cell
        self.top.insert(pya.CellInstArray(self.cells[name].cell_index(), pya.Trans(um(x), um(y))))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def hline(self, layer, x1, x2, y, width=0.30):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.30):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, cut, x, y):
        lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
                        "via4": ("m4", "m5")}[cut]
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in (lower, upper):
            self.box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def pin(self, name, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        text = pya.Text(name, pya.Trans(pya.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(text)
        self.pins.append((name, layer, (x1, y1, x2, y2)))


def place_blocks(macro):
    macro.place("baulk_timing", X_TIMING, 0)
    macro.place("baulk_decoder", X_WDEC, Y_ARRAY)
    macro.place("baulk_decoder", X_RDEC, Y_ARRAY)
    for bit in range(16):
        macro.place("baulk_write_driver", X_COL + bit * PITCH, Y_DRIVER)
        macro.place("baulk_column", X_COL + bit * PITCH, Y_ARRAY)
    macro.place("baulk_replica", X_REP, Y_ARRAY)


# ------------------------------------------------------------------
# Joining tracks
# ------------------------------------------------------------------

def join_signals(macro):
    ends = {name: [] for name in TRACKS}

    # timing block to its tracks
    for name, x in TIMING_PIN.items():
        x += X_TIMING
        macro.vline("m2", x, TIMING[1] - 0.30, track(name), width=0.26)
        macro.via("via2", x, track(name))
        ends[name].append(x)

    # address pins at the bottom edge
    for index, name in enumerate(TRACKS[4:]):
        x = PIN_X0 + index * 0.80
        macro.vline("m2", x, 0, track(name), width=0.26)
        macro.pin(name, "m2", x - 0.13, 0, x + 0.13, 0.60)
        macro.via("via2", x, track(name))
        ends[name].append(x)

    # decoder inputs
    for x0, port, clock in ((X_WDEC, "WA", "WCLK"), (X_RDEC, "RA", "RCLK")):
        for pin, x in DECODER_PIN.items():
            name = clock if pin == "EN" else port + pin[1]
            x += x0
            macro.vline("m2", x, track(name), Y_ARRAY + 0.80, width=0.26)
            macro.via("via2", x, track(name))
            ends[name].append(x)

    # WCLK to the driver row, PCHB to the array
    macro.vline("m2", X_WCLK, track("WCLK"), Y_DRIVER + DRIVER_WCLK, width=0.26)
    macro.via("via2", X_WCLK, track("WCLK"))
    macro.via("via2", X_WCLK, Y_DRIVER + DRIVER_WCLK)
    macro.hline("m3", X_WCLK, X_COL + 0.20, Y_DRIVER + DRIVER_WCLK)
    ends["WCLK"].append(X_WCLK)
    macro.vline("m2", X_PCHB, track("PCHB"), Y_ARRAY + max(PCHB_LINES), width=0.26)
    macro.via("via2", X_PCHB, track("PCHB"))
    ends["PCHB"].append(X_PCHB)
    for y in PCHB_LINES:
        macro.via("via2", X_PCHB, Y_ARRAY + y)
        macro.hline("m3", X_PCHB, X_COL + 0.20, Y_ARRAY + y)

    # replica clock in and wordline-off out, under the array
    for name, x in REPLICA_PIN.items():
        x += X_REP
        macro.vline("m2", x, track(name), Y_ARRAY + 0.80, width=0.26)
        macro.via("via2", x, track(name))
        ends[name].append(x)

    for name, xs in ends.items():
        macro.hline("m3", min(xs) - 0.15, max(xs) + 0.15, track(name))

    # wordlines: read decoder beside the array, write decoder beyond it
    for word, (read_y, write_y) in WORDLINES.items():
        for x0, y in ((X_RDEC, read_y), (X_WDEC, write_y)):
            macro.via("via2", x0 + DECODER_STUB, Y_ARRAY + y)
            macro.hline("m3", x0 + DECODER_STUB, X_COL + 0.20, Y_ARRAY + y, width=0.24)

    # replica phase lines across the gap
    for ys in REPLICA_LINES.values():
        for y in ys:
            macro.hline("m3", X_COL + 16 * PITCH - 0.20, X_REP + 0.20, Y_ARRAY + y)


def join_bits(macro):
    for bit in range(16):
        x0 = X_COL + bit * PITCH
        name = "DOUT%d" % bit
        x, y = x0 + DOUT_NODE[0], Y_ARRAY + DOUT_NODE[1]
        macro.via("via1", x, y)
        macro.via("via2", x, y)
        macro.vline("m2", x, y - 0.25, y + 0.25)          # Metal2 minimum area
        macro.hline("m3", x0 + DOUT_X - 0.15, x + 0.15, y)
        macro.via("via3", x0 + DOUT_X, y)
        macro.via("via4", x0 + DOUT_X, y)
        macro.vline("m4", x0 + DOUT_X, y - 0.25, y + 0.25)     # Metal4 minimum area

        # Metal5 at its narrowest, far above the array, keeps the 77 um run light
        macro.vline("m5", x0 + DOUT_X, 0.60, y, width=0.20)
        macro.pin(name, "m5", x0 + DOUT_X - 0.10, 0, x0 + DOUT_X + 0.10, 0.60)
        macro.vline("m2", x0 + DRIVER_DIN, 0, Y_DRIVER + 0.30)
        macro.pin("DIN%d" % bit, "m2", x0 + DRIVER_DIN - 0.15, 0, x0 + DRIVER_DIN + 0.15, 0.60)


# ------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------

def join_supply(macro):
    rails = {"VSS": [], "VDD": []}
    for name, ys in ARRAY_RAILS.items():
        rails[name] += [Y_ARRAY + y for y in ys]
    for name, y in DRIVER_RAIL.items():
        rails[name].append(Y_DRIVER + y)
    for name, y in TIMING_RAIL.items():
        rails[name].append(y)

    for name, heights in rails.items():
        x = SUPPLY_X[name]
        macro.pin(name, "m4", x - 0.25, 0, x + 0.25, HEIGHT)
        for y in heights:
            macro.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # array straps across the gaps, driver and timing straps to the left edge
    for name, ys in ARRAY_RAILS.items():
        for y in ys:
            macro.hline("m3", SUPPLY_X["VSS"] - 0.25, X_REP + 0.20, Y_ARRAY + y, width=0.24)
    for name, y in DRIVER_RAIL.items():
        macro.hline("m3", SUPPLY_X["VSS"] - 0.25, X_COL + 0.20, Y_DRIVER + y, width=0.40)
    for name, y in TIMING_RAIL.items():
        macro.hline("m3", SUPPLY_X["VSS"] - 0.25, X_TIMING + 0.20, y, width=0.40)


# ------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------

def write_lef(macro, path):
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO baulk_macro", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (WIDTH, HEIGHT)]
    supply = ("VDD", "VSS")
    for name, layer, (x1, y1, x2, y2) in macro.pins:
        direction = "OUTPUT" if name.startswith("DOUT") else "INOUT" if name in supply else "INPUT"
        lines += ["  PIN %s" % name, "    DIRECTION %s ;" % direction]
        if name in supply:
            lines.append("    USE %s ;" % ("POWER" if name == "VDD" else "GROUND"))
        lines += ["    PORT", "      LAYER %s ;" % LEF_LAYER[layer],
                  "        RECT %.3f %.3f %.3f %.3f ;" % (x1, y1, x2, y2), "    END", "  END %s" % name]
    lines.append("  OBS")
    for layer in ("m1", "m2", "m3", "m4", "m5"):
        lines += ["    LAYER %s ;" % LEF_LAYER[layer],
                  "      RECT 0 0 %.3f %.3f ;" % (WIDTH, HEIGHT)]
    lines += ["  END", "END baulk_macro", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    macro = Macro()
    place_blocks(macro)
    join_signals(macro)
    join_bits(macro)
    join_supply(macro)
    for name in ("CLK", "RE", "WE"):
        x = X_TIMING + TIMING_INPUT[name]
        macro.pin(name, "m2", x - 0.13, 0, x + 0.13, 0.60)

    # block labels would name nets of the flattened macro twice over
    for layer in macro.layout.layer_indexes():
        if macro.layout.get_info(layer).datatype == 25:
            for cell in macro.layout.each_cell():
                if cell.cell_index() != macro.top.cell_index():
                    cell.shapes(layer).clear()
    macro.top.write(os.path.join(BUILD, "baulk_macro.gds"))
    write_lef(macro, os.path.join(BUILD, "baulk_macro.lef"))
    print("baulk_macro %.2f x %.2f um" % (WIDTH, HEIGHT))


def save_picture(png):
    view = pya.LayoutView()
    view.load_layout(os.path.join(BUILD, "baulk_macro.gds"), True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    width = 1000
    view.save_image(png, width, int(width * HEIGHT / WIDTH) + 20)


main()

# klayout -rd picture=FILE also draws the macro as a PNG
if globals().get("picture"):
    save_picture(picture)
