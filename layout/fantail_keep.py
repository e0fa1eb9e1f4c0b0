import os

import pya
import pcells  # noqa: F401  registers the kit's PCells
from plot import render

CELL = "fantail_keep"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"

# device sizes, equal to spice/fantail_keep.sp
KEEP_W = 0.15
KEEP_L = 10.0

# pcell outline at w = 0.15 um: 0.3 um square heads at both ends, poly from x = 0.37
HEAD = 0.3
DEVICE = KEEP_L + 0.74
POLY = (0.37, KEEP_L + 0.37)
STRIP = (0.07, 0.23)

# floorplan
ROW_PITCH = 0.6
COLUMN_GAP = 1.2
PIN_REACH = 0.7
# rails wide enough for two rows of Via1 along the top's feeds
VDD_RAIL = (2 * ROW_PITCH + 0.48, 2 * ROW_PITCH + 2.0)
VSS_RAIL = (-1.5, -0.2)
TAP_Y = -1.5
CONTACT = 0.16

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(text, x, y1, y2):
    top.shapes(layer["metal1_text"]).insert(pya.DText(text, x, (y1 + y2) / 2))
    top.shapes(layer["metal1_pin"]).insert(pya.DBox(x - 0.1, y1, x + 0.1, y2))


# keepers
# Each keeper folds its three devices into rows, the pin device on top. One poly
# plate covers the three gates, because the pcells' own poly ends would sit
# 0.09 um apart, under the 0.18 um poly space.
keeper = {"w": f"{KEEP_W}u", "l": f"{KEEP_L}u", "ng": 1}
rows = [2 * ROW_PITCH, ROW_PITCH, 0]
column_pitch = DEVICE + COLUMN_GAP
left = -PIN_REACH
right = 2 * column_pitch + DEVICE

for index, pin in enumerate(["EN", "RANGE", "KEY"]):
    x = index * column_pitch
    for y in rows:
        place("nmos", keeper, x, y)

    # gate plate under the VDD rail
    plate_top = VDD_RAIL[0] + 0.3
    box("poly", x + POLY[0], rows[-1] - 0.105, x + POLY[1], plate_top)
    pitch = CONTACT + 0.18
    count = int((POLY[1] - POLY[0] - 0.6 - CONTACT) // pitch) + 1
    start = x + (POLY[0] + POLY[1] - count * pitch + 0.18) / 2
    for k in range(count):
        box("cont", start + k * pitch, VDD_RAIL[0] + 0.06, start + k * pitch + CONTACT, VDD_RAIL[0] + 0.22)

    # series links at alternate ends
    right_strip = (x + DEVICE - STRIP[1], x + DEVICE - STRIP[0])
    box("metal1", right_strip[0], rows[1] + 0.02, right_strip[1], rows[0] + HEAD - 0.02)
    box("metal1", x + STRIP[0], rows[2] + 0.02, x + STRIP[1], rows[1] + HEAD - 0.02)

    # pin pad and the drop to VSS
    box("metal1", x - PIN_REACH, rows[0] + 0.02, x + STRIP[1], rows[0] + HEAD - 0.02)
    box("metal1", right_strip[0], VSS_RAIL[0], right_strip[1], rows[2] + HEAD - 0.02)
    label(pin, x - PIN_REACH + 0.25, rows[0] + 0.02, rows[0] + HEAD - 0.02)

# rails and the substrate tie
box("metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
box("metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
tap_x = right / 2 - 0.5
place("ptap1", {"w": "1u", "l": "1u"}, tap_x, TAP_Y)
label("VDD", left + 0.5, *VDD_RAIL)
label("VSS", left + 0.5, *VSS_RAIL)

top.flatten(True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# plot
render(GDS, PNG, extra=40)
