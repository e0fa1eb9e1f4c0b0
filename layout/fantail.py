import os

import pya
from plot import render

CELL = "fantail"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"

LAYERS = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
        "TopMetal1": "TopVia2"}
# cut size, space in arrays, enclosure by the metal below and above
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.06, 0.06), "Via2": (0.19, 0.29, 0.06, 0.06), "Via3": (0.19, 0.29, 0.06, 0.06),
    "Via4": (0.19, 0.29, 0.06, 0.06), "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
}

# floorplan
# The control sits at the origin with its ring. The RF blocks stack on one axis right of
# it, buffer at the bottom by the outputs, then the bank, the core and the tail, so that
# LP and LN run straight up the column to the coil pads on the top edge. The keepers sit
# above the control, under the logic pins.
CTRL_W, CTRL_H = 93.12, 94.5
AXIS = 126.0
BUF_Y = 10.0
BANK_Y = 42.6
CORE_Y = 64.8
TAIL_Y = 86.2
KEEP_X, KEEP_Y = 14.7, 97.1
TOP = 104.0
RIGHT = AXIS + 35.0

# LP and LN on TopMetal2, over the bank's own plates
TRUNK = (9.0, 13.0)
PAD = (7.0, 15.0)
PAD_DEPTH = 8.0

# supplies: TopMetal1 trunks right of the column, fed by the control's TopMetal2 ring
VDD_TRUNK = (AXIS + 27.0, AXIS + 30.0)
VSS_TRUNK = (AXIS + 32.0, AXIS + 35.0)
VDD_STRAP = (2.4, 7.4)
VSS_STRAP = (9.4, 14.4)

# logic spines in the gap between the control and the column, on Metal4
SPINE = {"ENO": 94.4, "BANK_ON": 95.2, "ENB": 96.0, "EN": 96.8}
CTRL_PIN_Y = {"ENO": 45.78, "BANK_ON": 46.62, "ENB": 47.46, "EN": 48.3, "RANGE": 46.62, "KEY": 47.46}
WIRE = 0.3

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def snap(value):
    return int(round(value * 200)) * 5


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[name], 0)).insert(
        pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(name, x1, y1, x2, y2):
    size, space, below, above = CUT_RULES[name]
    margin = max(below, above)
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Metal on every level from lower to upper over the box, with cuts between."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cuts(CUTS[metal], x1, y1, x2, y2)


def via(lower, upper, x, y, size=0.4):
    stack(lower, upper, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, points, width=WIRE):
    """Manhattan path through the points, each segment a box of the given width."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(name, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(name, text, x, y, port=True):
    top.shapes(layout.layer(LAYERS[name], 2 if port else 25)).insert(pya.Text(text, snap(x), snap(y)))


def place(cell, x, y):
    source = pya.Layout()
    source.read(f"build/gds/{cell}.gds")
    block = layout.create_cell(cell)
    block.copy_tree(source.cell(cell))
    top.insert(pya.CellInstArray(block.cell_index(), pya.Trans(snap(x), snap(y))))


# blocks
place("fantail_ctrl", 0, 0)
place("fantail_buf", AXIS, BUF_Y)
place("fantail_bank", AXIS, BANK_Y)
place("fantail_core", AXIS, CORE_Y)
place("fantail_tail", AXIS - 19.13, TAIL_Y)
place("fantail_keep", KEEP_X, KEEP_Y)

# tank pair
# Both sides come from one loop with the side's sign, so LP and LN are equal in length.
for side, net in ((-1, "LP"), (1, "LN")):
    inner, outer = sorted((AXIS + side * TRUNK[0], AXIS + side * TRUNK[1]))
    box("TopMetal2", inner, BUF_Y + 13.08, outer, TOP)

    # buffer plate
    plate = sorted((AXIS + side * 2.88, AXIS + side * 7.92))
    box("TopMetal2", min(plate[0], inner), BUF_Y + 13.08, max(plate[1], outer), BUF_Y + 18.12)
    cuts("TopVia2", plate[0], BUF_Y + 13.08, plate[1], BUF_Y + 18.12)

    # bank plate
    cuts("TopVia2", inner, BANK_Y + 0.11, outer, BANK_Y + 16.49)

    # core: the Metal3 trunk up to Metal5, out to the side and up to TopMetal2
    strip = sorted((AXIS + side * 0.65, AXIS + side * 1.35))
    stack("Metal3", "Metal5", strip[0], CORE_Y + 5.0, strip[1], CORE_Y + 10.0)
    box("Metal5", min(strip[0], inner), CORE_Y + 5.0, max(strip[1], outer), CORE_Y + 10.0)
    stack("Metal5", "TopMetal2", inner, CORE_Y + 5.0, outer, CORE_Y + 10.0)

    # coil pad on the top edge
    pad = sorted((AXIS + side * PAD[0], AXIS + side * PAD[1]))
    box("TopMetal2", pad[0], TOP - PAD_DEPTH, pad[1], TOP)
    label("TopMetal2", net, (pad[0] + pad[1]) / 2, TOP - PAD_DEPTH / 2)

# tail to core
# A 16 um Metal2 bridge from the tail's output rail down onto the core's source rail.
box("Metal2", AXIS - 8.0, CORE_Y + 16.0, AXIS + 8.0, TAIL_Y + 2.7)
cuts("Via1", AXIS - 8.0, CORE_Y + 16.1, AXIS + 8.0, CORE_Y + 17.45)
label("Metal2", "TAIL", AXIS, CORE_Y + 19.0, port=False)

# supplies
box("TopMetal2", 86.86, VDD_STRAP[0], RIGHT, VDD_STRAP[1])
box("TopMetal2", 79.86, VSS_STRAP[0], RIGHT, VSS_STRAP[1])
box("TopMetal1", VDD_TRUNK[0], VDD_STRAP[0], VDD_TRUNK[1], TOP - 1.0)
box("TopMetal1", VSS_TRUNK[0], VDD_STRAP[0], VSS_TRUNK[1], TOP - 1.0)
cuts("TopVia2", VDD_TRUNK[0], VDD_STRAP[0], VDD_TRUNK[1], VDD_STRAP[1])
cuts("TopVia2", VSS_TRUNK[0], VSS_STRAP[0], VSS_TRUNK[1], VSS_STRAP[1])
label("TopMetal2", "VDD", 60.0, sum(VDD_STRAP) / 2)
label("TopMetal2", "VSS", 60.0, sum(VSS_STRAP) / 2)


def feed(lower, trunk, y1, y2, x_from):
    """Strap on the lower metal from x_from to the trunk, stacked up into it."""
    box(lower, x_from, y1, trunk[1], y2)
    middle = (y1 + y2) / 2
    stack(lower, "TopMetal1", trunk[0], min(y1, middle - 1.0), trunk[1], max(y2, middle + 1.0))


# buffer rails
cuts("Via1", AXIS + 5.5, BUF_Y - 5.4, AXIS + 8.3, BUF_Y - 4.4)
feed("Metal2", VSS_TRUNK, BUF_Y - 5.4, BUF_Y - 4.4, AXIS + 5.5)
cuts("Via1", AXIS + 5.5, BUF_Y + 10.4, AXIS + 8.3, BUF_Y + 11.4)
feed("Metal2", VDD_TRUNK, BUF_Y + 10.4, BUF_Y + 11.4, AXIS + 5.5)

# bank rails: VDD from its n-well band, VSS from the tap's Metal2 run
cuts("Via1", AXIS + 20.0, BANK_Y - 4.95, AXIS + 23.6, BANK_Y - 4.055)
feed("Metal2", VDD_TRUNK, BANK_Y - 4.95, BANK_Y - 4.055, AXIS + 20.0)
via("Metal2", "Metal3", AXIS + 12.9, BANK_Y - 4.67, 0.3)
box("Metal3", AXIS + 12.75, BANK_Y - 4.82, AXIS + 17.0, BANK_Y - 4.52)
box("Metal3", AXIS + 16.7, BANK_Y - 8.0, AXIS + 17.0, BANK_Y - 4.52)
feed("Metal3", VSS_TRUNK, BANK_Y - 8.3, BANK_Y - 7.7, AXIS + 16.7)

# core source rail, strapped across both trunks alike
cuts("Via1", AXIS - 7.1, CORE_Y - 1.9, AXIS - 2.0, CORE_Y - 0.5)
cuts("Via1", AXIS + 2.0, CORE_Y - 1.9, AXIS + 7.1, CORE_Y - 0.5)
feed("Metal2", VSS_TRUNK, CORE_Y - 1.9, CORE_Y - 0.5, AXIS - 14.0)

# tail ring
feed("Metal2", VDD_TRUNK, TAIL_Y + 9.2, TAIL_Y + 10.2, AXIS + 21.0)

# keeper rails
# Both rails reach the control's TopMetal1 ring, VDD over the keepers and VSS past
# their right end, under the ring's TopMetal2.
keep_right = KEEP_X + 34.62
box("Metal1", keep_right, KEEP_Y + 1.68, keep_right + 3.0, KEEP_Y + 2.2)
stack("Metal1", "TopMetal1", keep_right + 1.0, KEEP_Y + 1.4, keep_right + 3.0, KEEP_Y + 3.9)
box("TopMetal1", 1.26, KEEP_Y + 1.9, keep_right + 3.0, KEEP_Y + 3.9)
box("TopMetal1", 1.26, 92.0, 6.26, KEEP_Y + 3.9)
box("Metal1", keep_right, KEEP_Y - 0.8, 84.86, KEEP_Y - 0.2)
stack("Metal1", "TopMetal1", 79.86, KEEP_Y - 1.5, 84.86, KEEP_Y + 0.5)
box("TopMetal1", 79.86, 85.0, 84.86, KEEP_Y + 0.5)

# logic
# The control's outputs leave its right edge on Metal3, turn onto Metal4 spines in the
# gap and reach the blocks on Metal3 runs.
for net, spine in SPINE.items():
    y = CTRL_PIN_Y[net]
    box("Metal3", CTRL_W - 0.3, y - 0.15, spine + 0.2, y + 0.15)
    via("Metal3", "Metal4", spine, y)


def run(net, y, x_to, lower):
    """Metal3 from the net's spine to x_to at height y, then down to the block's metal."""
    spine = SPINE[net]
    via("Metal3", "Metal4", spine, y)
    box("Metal4", spine - 0.15, min(y, CTRL_PIN_Y[net]), spine + 0.15, max(y, CTRL_PIN_Y[net]))
    wire("Metal3", [(spine, y), (x_to, y)])
    if lower == "Metal2":
        via("Metal2", "Metal3", x_to, y)


# ENO to the buffer's EN track, the bank's EN gate and the tail's EN rail
run("ENO", BUF_Y + 0.9, AXIS - 7.5, "Metal2")
run("ENO", TAIL_Y + 8.17, AXIS - 5.7, "Metal2")
en_x = AXIS + 11.995
box("Via1", en_x - 0.095, BANK_Y - 4.165, en_x + 0.095, BANK_Y - 3.975)
box("Metal2", en_x - 0.15, BANK_Y - 4.22, en_x + 0.15, BANK_Y - 2.1)
via("Metal2", "Metal3", en_x, BANK_Y - 2.3, 0.3)
run("ENO", BANK_Y - 2.3, en_x, "Metal3")

# BANK_ON to the bank's Metal2 track, ENB to the buffer's ENB track
run("BANK_ON", BANK_Y - 4.8, AXIS - 11.9, "Metal3")
box("Metal3", AXIS - 12.05, BANK_Y - 4.8, AXIS - 11.75, BANK_Y - 4.07)
via("Metal2", "Metal3", AXIS - 11.9, BANK_Y - 4.07, 0.3)
run("ENB", BUF_Y + 3.9, AXIS - 3.6, "Metal2")

# outputs straight down to the bottom edge on Metal4
for side, net in ((1, "OUTP"), (-1, "OUTN")):
    # a Metal1 head on the 0.16 um output strip, for the cut
    x = AXIS + side * 2.32
    box("Metal1", x - 0.15, BUF_Y + 9.1, x + 0.15, BUF_Y + 9.8)
    via("Metal1", "Metal4", x, BUF_Y + 9.45)
    box("Metal4", x - 0.2, 0.0, x + 0.2, BUF_Y + 9.65)
    label("Metal4", net, x, 0.5)

# pins on the top edge: EN, RANGE and KEY over their keepers, IREF over the tail
pads = {"EN": KEEP_X - 0.235, "RANGE": KEEP_X + 11.705, "KEY": KEEP_X + 23.645}
for net, x in pads.items():
    box("Via1", x - 0.095, KEEP_Y + 1.255, x + 0.095, KEEP_Y + 1.445)
    via("Metal2", "Metal3", x, KEEP_Y + 1.35)
    box("Metal3", x - 0.15, KEEP_Y + 1.35, x + 0.15, TOP)
    label("Metal3", net, x, TOP - 0.3)

# RANGE and KEY round the control's left side into its pins
for net, offset in (("RANGE", 2.4), ("KEY", 1.6)):
    x = pads[net]
    y = TOP - 4.0 + offset
    via("Metal3", "Metal4", x, y)
    wire("Metal4", [(x, y), (-offset, y), (-offset, CTRL_PIN_Y[net])])
    via("Metal3", "Metal4", -offset, CTRL_PIN_Y[net])
    box("Metal3", -offset, CTRL_PIN_Y[net] - 0.15, 0.3, CTRL_PIN_Y[net] + 0.15)

# EN across the top to its spine and into the control's right edge
x = pads["EN"]
via("Metal3", "Metal4", x, TOP - 0.6)
wire("Metal4", [(x, TOP - 0.6), (SPINE["EN"], TOP - 0.6), (SPINE["EN"], CTRL_PIN_Y["EN"])])

# IREF from the tail's reference link, on Metal3 up to the top edge
# The landing stands above the link, clear of the GATE rail below.
iref_x = AXIS - 19.13 + 17.0
box("Via1", iref_x - 0.095, TAIL_Y + 7.105, iref_x + 0.095, TAIL_Y + 7.295)
box("Metal2", iref_x - 0.2, TAIL_Y + 7.04, iref_x + 0.2, TAIL_Y + 7.6)
box("Via2", iref_x - 0.095, TAIL_Y + 7.35, iref_x + 0.095, TAIL_Y + 7.54)
box("Metal3", iref_x - 0.15, TAIL_Y + 7.29, iref_x + 0.15, TOP)
label("Metal3", "IREF", iref_x, TOP - 0.3)

# probe labels
# The benches read these inner nets, and an extraction that fails to match keeps
# only the names labelled in this cell.
for layer, text, x, y in [
    ("Metal2", "xbank_sp", AXIS - 1.5, BANK_Y + 1.4),
    ("Metal2", "xbank_sn", AXIS + 1.5, BANK_Y + 1.4),
    ("Metal1", "xbank_gate", AXIS, BANK_Y + 0.35),
    ("Metal2", "xbuf_in_p", AXIS + 7.9, BUF_Y + 2.1),
    ("Metal2", "xbuf_in_n", AXIS - 7.9, BUF_Y + 2.1),
    ("Metal2", "xbuf_first_p", AXIS + 9.0, BUF_Y + 1.5),
    ("Metal2", "xbuf_first_n", AXIS - 9.0, BUF_Y + 1.5),
    ("Metal3", "BANK_ON", AXIS - 11.9, BANK_Y - 4.4),
    ("Metal4", "ENO", SPINE["ENO"], 30.0),
    ("Metal4", "ENB", SPINE["ENB"], 30.0),
]:
    label(layer, text, x, y, port=False)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# plot
render(GDS, PNG)
