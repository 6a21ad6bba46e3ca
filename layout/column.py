#-------------------------------------------------------------------------------
# column.py  critical column, its bitcell and three-column tile
#-------------------------------------------------------------------------------
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

# ------------------------------------------------------------------
# Layers and pitch (um)
# ------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),
    "via2": (29, 0),   "m3": (30, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

PITCH  = 5.00
HEIGHT = 2.48      # bitcell, S edge at 0, T edge at HEIGHT
MARGIN = 0.75      # group end, keeps Activ 0.60 inside the boundary
WORDS  = 8         # cells on each LBL
TRACKS = {"WBL": 0.45, "VSS": 1.45, "LBL": 2.50, "VDD": 3.55, "WBLB": 4.55}
TRACK_WIDTH = 0.30


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        pya.Box(um(x1), um(y1), um(x2), um(y2)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(
        pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------

# write column on the WBL side; the WBLB side is its mirror about x = 2.5
WRITE_SIDE = [
    ("activ", 0.30, -0.15, 0.60, 0.15),
    ("activ", 0.375, 0.15, 0.525, 1.82),
    ("activ", 0.30, 1.82, 0.60, 2.63),
    ("cont", 0.37, -0.08, 0.53, 0.08),
    ("cont", 0.37, 1.89, 0.53, 2.05),
    ("cont", 0.37, 2.40, 0.53, 2.56),
    ("poly", 0.12, 2.16, 0.73, 2.29),          # pass gate
    ("poly", 0.73, 2.08, 1.03, 2.38),
    ("cont", 0.80, 2.15, 0.96, 2.31),
    ("m1", 0.80, 1.955, 1.095, 2.36),
    ("via1", 0.855, 2.005, 1.045, 2.195),
    ("m2", 0.82, 1.69, 1.08, 2.245),
    ("via2", 0.855, 1.74, 1.045, 1.93),
    ("m1", 0.345, 2.26, 0.555, 2.70),          # bitline contact
    ("via1", 0.355, 2.385, 0.545, 2.575),
    ("m1", 0.32, 1.89, 0.58, 2.05),            # storage node contact
]

BITCELL = [
    # read stack
    ("activ", 1.85, -0.15, 2.15, 2.63),
    ("cont", 1.92, -0.08, 2.08, 0.08),
    ("cont", 1.92, 2.40, 2.08, 2.56),
    ("poly", 1.34, 2.16, 2.33, 2.29),          # RA, gate RWL
    ("poly", 1.34, 1.00, 1.47, 2.16),          # down in poly, so no RWL metal runs beside the LBL
    ("poly", 1.20, 0.70, 1.50, 1.00),
    ("cont", 1.27, 0.77, 1.43, 0.93),
    ("m1", 0.805, 0.72, 1.43, 0.98),
    ("via1", 0.855, 0.755, 1.045, 0.945),
    ("m2", 0.82, 0.705, 1.08, 1.395),
    ("via2", 0.855, 1.155, 1.045, 1.345),
    ("m1", 1.92, 2.35, 2.645, 2.61),           # RBL to LBL
    ("via1", 2.405, 2.385, 2.595, 2.575),

    # pull-ups, VDD contact and butted well tie
    ("activ", 3.40, 0.19, 3.70, 0.49),
    ("activ", 3.40, 0.49, 3.55, 1.13),
    ("activ", 2.75, 1.13, 3.70, 1.43),
    ("activ", 3.40, 1.43, 3.55, 2.07),
    ("activ", 3.40, 2.07, 3.70, 2.37),
    ("cont", 3.47, 0.26, 3.63, 0.42),
    ("cont", 3.47, 1.20, 3.63, 1.36),
    ("cont", 2.82, 1.20, 2.98, 1.36),
    ("cont", 3.47, 2.14, 3.63, 2.30),
    ("m1", 2.82, 1.15, 3.70, 1.41),
    ("via1", 3.455, 1.185, 3.645, 1.375),
    ("psd", 3.10, -0.20, 3.95, HEIGHT + 0.20),
    ("nwell", 2.46, -0.20, 4.09, HEIGHT + 0.20),

    # gate Q: RD, PU1 and PD1 in one piece
    ("poly", 1.67, 1.85, 3.22, 1.98),
    ("poly", 3.22, 1.50, 3.73, 2.00),
    ("poly", 3.73, 1.62, 4.805, 1.75),
    ("poly", 3.99, 1.30, 4.12, 1.62),
    ("poly", 3.91, 1.00, 4.21, 1.30),
    ("cont", 3.98, 1.07, 4.14, 1.23),

    # gate QB: PU0 and PD0
    ("poly", 2.71, 0.56, 3.73, 1.06),
    ("poly", 2.41, 0.66, 2.71, 0.96),
    ("cont", 2.48, 0.73, 2.64, 0.89),
    ("poly", 0.195, 1.62, 0.80, 1.75),
    ("poly", 0.80, 1.53, 1.10, 1.83),
    ("cont", 0.87, 1.60, 1.03, 1.76),

    # node Q
    ("m1", 0.37, 0.285, 0.53, 2.05),
    ("m1", 0.37, 0.285, 4.14, 0.45),
    ("m1", 3.42, 0.26, 3.68, 0.42),
    ("m1", 3.98, 0.285, 4.14, 1.28),

    # node QB
    ("m1", 0.82, 1.60, 4.63, 1.76),
    ("m1", 2.48, 0.68, 2.64, 1.76),
    ("m1", 3.47, 1.60, 3.63, 2.35),
    ("m1", 4.42, 1.60, 4.68, 2.05),

    # substrate tie and VSS rail
    ("activ", 1.00, -0.15, 1.45, 0.15),
    ("cont", 1.10, -0.08, 1.26, 0.08),
    ("psd", 0.80, -0.20, 1.65, 0.20),
    ("m1", 0.30, -0.08, 4.70, 0.08),
    ("m1", 1.305, -0.105, 1.595, 0.105),
    ("via1", 1.355, -0.095, 1.545, 0.095),

    # wordlines
    ("m3", 0.00, 1.715, PITCH, 1.955),         # WWL
    ("m3", 0.00, 1.13, PITCH, 1.37),           # RWL
]


def draw_bitcell(layout):
    cell = layout.create_cell("baulk_bitcell")
    for layer, x1, y1, x2, y2 in BITCELL + WRITE_SIDE:
        box(cell, layer, x1, y1, x2, y2)
    for layer, x1, y1, x2, y2 in WRITE_SIDE:
        box(cell, layer, PITCH - x2, y1, PITCH - x1, y2)
    for name, x in TRACKS.items():
        if name != "LBL":
            box(cell, "m2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, HEIGHT)
    return cell


# ------------------------------------------------------------------
# Word group: eight cells mirrored in pairs, end margins, tracks
# ------------------------------------------------------------------

def draw_group(layout, bitcell):
    cell = layout.create_cell("baulk_column_words")
    for word in range(WORDS):
        if word % 2 == 0:
            trans = pya.Trans(0, False, 0, um(MARGIN + word * HEIGHT))
        else:
            trans = pya.Trans(pya.Trans.M0, 0, um(MARGIN + (word + 1) * HEIGHT))
        cell.insert(pya.CellInstArray(bitcell.cell_index(), trans))
    top = 2 * MARGIN + WORDS * HEIGHT
    for name, x in TRACKS.items():
        bottom = 0
        if name == "LBL":
            # the LBL stops at the lowest RBL contact; below it would only add load
            bottom = MARGIN + HEIGHT - 0.20
        box(cell, "m2", x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, top)

    # supply straps in the outer margin join the columns of an array
    for name, y in (("VSS", 0.13), ("VDD", 0.58)):
        box(cell, "m3", 0, y - 0.12, PITCH, y + 0.12)
        square(cell, "via2", TRACKS[name], y, 0.19)
    return cell, top


def wordlines(total):
    """Name and centre height of every wordline in a column of the given height."""
    offsets = {"WWL": 1.835, "RWL": 1.25}
    for word in range(2 * WORDS):
        index = word if word < WORDS else 2 * WORDS - 1 - word
        base = MARGIN + index * HEIGHT
        for line, offset in offsets.items():
            y = base + offset if index % 2 == 0 else base + HEIGHT - offset
            yield "%s%d" % (line, word), y if word < WORDS else total - y


def row_text(cell, row_labels, port, name, x0, y0):
    for layer, _, x, y in row_labels[port]:
        cell.shapes(cell.layout().layer(layer, 25)).insert(
            pya.Text(name, pya.Trans(pya.Point(um(x0 + x), um(y0 + y)))))


# ------------------------------------------------------------------
# Column: lower words, periphery row, upper words mirrored
# ------------------------------------------------------------------

def draw_column(layout, draw_periphery):
    bitcell = draw_bitcell(layout)
    group, group_height = draw_group(layout, bitcell)
    row, row_height, row_labels = draw_periphery(layout)
    total = 2 * group_height + row_height

    cell = layout.create_cell("baulk_column")
    cell.insert(pya.CellInstArray(group.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(row.cell_index(), pya.Trans(0, um(group_height))))
    cell.insert(pya.CellInstArray(group.cell_index(), pya.Trans(pya.Trans.M0, 0, um(total))))

    # ports
    for name, y in wordlines(total):
        label(cell, "m3", name, PITCH / 2, y)
    for name in ("WBL", "WBLB", "VDD", "VSS"):
        label(cell, "m2", name, TRACKS[name], MARGIN / 2)
    for name in ("PCHB", "KEN", "LAT", "DOUT"):
        row_text(cell, row_labels, name, name, 0, group_height)
    return cell, total, group_height, row_labels


# ------------------------------------------------------------------
# Tile: critical column between two neighbours
# ------------------------------------------------------------------

def draw_tile(layout, column, total, group_height, row_labels):
    cell = layout.create_cell("baulk_column_tile")
    for index in range(3):
        cell.insert(pya.CellInstArray(column.cell_index(), pya.Trans(um(index * PITCH), 0)))

    # The column's own port names would appear three times on different nets once the
    # tile is flattened, so the tile takes a label-free column (its GDS is written already).
    for layer in layout.layer_indexes():
        if layout.get_info(layer).datatype == 25:
            column.shapes(layer).clear()

    # ports
    for name, y in wordlines(total):
        label(cell, "m3", name, 1.5 * PITCH, y)
    for index in range(3):
        x0 = index * PITCH
        label(cell, "m2", "WBL%d" % index, x0 + TRACKS["WBL"], MARGIN / 2)
        label(cell, "m2", "WBLB%d" % index, x0 + TRACKS["WBLB"], MARGIN / 2)
        row_text(cell, row_labels, "DOUT", "DOUT%d" % index, x0, group_height)
    for name in ("VDD", "VSS"):
        label(cell, "m2", name, PITCH + TRACKS[name], MARGIN / 2)
    for name in ("PCHB", "KEN", "LAT"):
        row_text(cell, row_labels, name, name, PITCH, group_height)
    return cell


# ------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------

def save_picture(layout, cell, png, build):
    """The tile turned on its side, so the picture is wide and short."""
    view_cell = layout.create_cell("baulk_column_view")
    view_cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
    gds = os.path.join(build, "baulk_column_view.gds")
    write(layout, view_cell, gds)

    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    width = 1000
    view.save_image(png, width, int(width * extent.height() / extent.width()) + 20)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main(draw_periphery, build=os.path.join(ROOT, "build", "gds"), png=None):
    os.makedirs(build, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    column, total, group_height, row_labels = draw_column(layout, draw_periphery)
    write(layout, column, os.path.join(build, "baulk_column.gds"))
    tile = draw_tile(layout, column, total, group_height, row_labels)
    write(layout, tile, os.path.join(build, "baulk_column_tile.gds"))
    if png:
        save_picture(layout, tile, png, build)


if __name__ == "__main__":
    from periphery import draw_periphery

    # klayout -rd picture=FILE also draws the tile as a PNG
    main(draw_periphery, png=globals().get("picture"))
