import os

import pya
import pcells  # noqa: F401  registers the kit's PCells
from plot import render

CELL = "fantail_tail"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"

# device sizes, equal to spice/fantail_tail.sp
UNIT_W = 12.0
UNIT_FINGERS = 2
MIRROR_L = 0.35
TAIL_UNITS = 25
FILTER_W = 0.5
FILTER_L = 6.0
PULLUP_W = 1.0
PULLUP_L = 0.13

FINGER_W = UNIT_W / UNIT_FINGERS
PITCH = 0.73  # source/drain pitch of the kit's pmos at l = 0.35 um
CONTACT = 0.16
VIA = 0.19

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "nwell": (31, 0), "psd": (14, 0), "metal1_pin": (8, 2), "metal2_pin": (10, 2),
    "metal1_text": (8, 25), "metal2_text": (10, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def contacts(x1, y1, x2, y2, size, space, name):
    columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(name, x, y, x + size, y + size)


def via_stack(x1, y1, x2, y2):
    contacts(x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, VIA, 0.25, "via1")


def label(name, text, x, y):
    top.shapes(layer[name + "_text"]).insert(pya.DText(text, x, y))


def pmos(width, length, fingers):
    return {"w": f"{width}u", "l": f"{length}u", "ng": fingers}


# mirror row
# One diffusion strip of 52 fingers, symmetric about the reference drain.
# The 25th tail unit is split into two single fingers at the strip ends,
# so that every drain inside the strip is shared by two fingers of one device.
side_units = (TAIL_UNITS - 1) // 2
nodes = ["TAIL"] + ["VDD", "TAIL"] * side_units + ["VDD", "IREF"] + ["VDD", "TAIL"] * side_units + ["VDD", "TAIL"]
fingers = len(nodes) - 1
owner = ["tail"] * fingers
owner[fingers // 2 - 1] = owner[fingers // 2] = "ref"
node_x = [k * PITCH for k in range(len(nodes))]
finger_x = [x + 0.34 for x in node_x[:-1]]

unit = pmos(UNIT_W, MIRROR_L, UNIT_FINGERS)
single = pmos(FINGER_W, MIRROR_L, 1)
place("pmos", single, node_x[0], 0)
for k in range(1, fingers - 1, 2):
    place("pmos", unit, node_x[k], 0)
place("pmos", single, node_x[fingers - 1], 0)

# dummies
dummy_gap = 0.4
dummy_left = -dummy_gap - 1.03
dummy_right = node_x[-1] + 0.3 + dummy_gap
place("pmos", single, dummy_left, 0)
place("pmos", single, dummy_right, 0)
box("psd", dummy_left - 0.18, -0.3, dummy_right + 1.21, FINGER_W + 0.3)
dummy_nodes = [dummy_left, dummy_left + PITCH, dummy_right, dummy_right + PITCH]
dummy_fingers = [dummy_left + 0.34, dummy_right + 0.34]

# rails
rail_left = dummy_left - 1.9
rail_right = dummy_right + 1.03 + 1.9
tail_rail = (0.3, 2.7)
vdd_rail = (3.3, 5.7)
gate_rail = (6.22, 6.82)
box("metal2", node_x[0] - 0.2, tail_rail[0], node_x[-1] + 0.5, tail_rail[1])
box("metal2", rail_left, vdd_rail[0], rail_right, vdd_rail[1])

# source and drain straps
for x, net in zip(node_x + dummy_nodes, nodes + ["VDD"] * 4):
    box("metal1", x + 0.02, 0, x + 0.28, FINGER_W)
    rail = {"TAIL": tail_rail, "VDD": vdd_rail}.get(net)
    if rail:
        for j in range(5):
            y = rail[0] + 0.2 + j * 0.45
            box("via1", x + 0.055, y, x + 0.245, y + VIA)

# gate bars
bar = (6.18, 6.58)
groups = {
    "tail_left": [x for x, who in zip(finger_x, owner) if who == "tail" and x < node_x[fingers // 2]],
    "ref": [x for x, who in zip(finger_x, owner) if who == "ref"],
    "tail_right": [x for x, who in zip(finger_x, owner) if who == "tail" and x > node_x[fingers // 2]],
    "dummy_left": dummy_fingers[:1],
    "dummy_right": dummy_fingers[1:],
}
for name, xs in groups.items():
    x1, x2 = min(xs), max(xs) + MIRROR_L
    if len(xs) == 1:
        x1, x2 = x1 - 0.1, x2 + 0.1
    box("poly", x1, bar[0], x2, bar[1])
    for x in xs:
        box("poly", x, FINGER_W, x + MIRROR_L, bar[1])
    if name.startswith("dummy"):
        box("metal1", xs[0] - 0.32, gate_rail[0], xs[0] + 0.67, gate_rail[1])
    else:
        box("metal1", x1, gate_rail[0], x2, gate_rail[1])
    contacts(x1 + 0.07, bar[0] + 0.07, x2 - 0.07, bar[1] - 0.07, CONTACT, 0.2, "cont")
    if name.startswith("tail"):
        via_stack(x1, gate_rail[0], x2, gate_rail[1])
box("metal2", finger_x[0], gate_rail[0], finger_x[-1] + MIRROR_L, gate_rail[1])

# diode connection and dummy ties
center = node_x[fingers // 2]
box("metal1", center + 0.02, FINGER_W, center + 0.28, gate_rail[0] + 0.1)
for x in dummy_nodes:
    box("metal1", x + 0.02, FINGER_W, x + 0.28, gate_rail[0] + 0.1)

# well taps
for x in (rail_left + 0.2, rail_right - 1.2):
    place("ntap1", {"w": "1u", "l": "1u"}, x, 4.0)
    box("metal1", x + 0.08, 4.03, x + 0.92, 4.97)
    via_stack(x + 0.08, 4.03, x + 0.92, 4.97)

# filter and pull-ups
# The filter sits centred over the array, with the IREF pull-up at its left
# end and the GATE pull-up at its right end.
top_rail = (9.2, 10.2)
link_y = (7.05, 7.35)
filter_x = center + 0.15 - FILTER_L / 2
filter_y = 8.1
place("rppd", {"w": f"{FILTER_W}u", "l": f"{FILTER_L}u", "b": 0}, filter_x, filter_y, 3)
head_y = (filter_y - 0.48, filter_y - 0.02)
head_left = filter_x - 0.43
head_right = filter_x + FILTER_L + 0.13

pullup = pmos(PULLUP_W, PULLUP_L, 1)
pullup_y = 8.6
pullup_x = {"IREF": filter_x - 2.26, "GATE": filter_x + FILTER_L + 1.26}
drain_y = (pullup_y - 0.81, pullup_y - 0.51)
for net, x in pullup_x.items():
    place("pmos", pullup, x, pullup_y, 3)
    poly_y = pullup_y - 0.47
    pad = x - 0.62 if net == "IREF" else x + 1.32
    box("poly", min(x, pad), poly_y, max(x + 1.0, pad + 0.3), poly_y + PULLUP_L)
    box("poly", pad, poly_y - 0.085, pad + 0.3, poly_y + 0.215)
    box("cont", pad + 0.07, poly_y - 0.015, pad + 0.23, poly_y + 0.145)
    box("metal1", pad, poly_y - 0.135, pad + 0.3, poly_y + 0.265)
    box("via1", pad + 0.055, poly_y - 0.03, pad + 0.245, poly_y + 0.16)
    box("metal1", x + 0.2, pullup_y - 0.23, x + 0.8, top_rail[1])
    via_stack(x + 0.2, top_rail[0], x + 0.8, top_rail[1])
en_y = (pullup_y - 0.6, pullup_y - 0.26)
box("metal2", pullup_x["IREF"] - 0.65, en_y[0], pullup_x["GATE"] + 1.65, en_y[1])
box("metal2", rail_left, top_rail[0], rail_right, top_rail[1])
for x in (rail_left, rail_right - 1.4):
    box("metal2", x, vdd_rail[0], x + 1.4, top_rail[1])

# iref and gate wiring
box("metal1", center - 0.1, gate_rail[0], center + 0.4, link_y[1])
box("metal1", head_left, link_y[0], center + 0.4, link_y[1])
box("metal1", head_left, link_y[0], head_left + 0.3, head_y[1])
box("metal1", pullup_x["IREF"], drain_y[0], head_left + 0.3, drain_y[1])
box("metal1", head_right, gate_rail[0], head_right + 0.3, head_y[1])
box("metal1", head_right, drain_y[0], pullup_x["GATE"] + 1.0, drain_y[1])

# well
# The centre tap keeps the middle of the row within the 20 um latch-up reach.
place("ntap1", {"w": "1u", "l": "1u"}, center - 0.35, top_rail[0])
via_stack(center - 0.27, top_rail[0] + 0.03, center + 0.57, top_rail[1] - 0.03)
box("nwell", rail_left - 0.1, -0.6, rail_right + 0.1, top_rail[1] + 0.3)

# ports and the gate net
for name, text, x, y1, y2 in [
    ("metal2", "VDD", rail_left + 0.7, *top_rail),
    ("metal2", "TAIL", center, *tail_rail),
    ("metal2", "GATE", finger_x[2], *gate_rail),
    ("metal2", "EN", pullup_x["IREF"] - 0.3, *en_y),
    ("metal1", "IREF", center + 0.15, *link_y),
]:
    label(name, text, x, (y1 + y2) / 2)
    top.shapes(layer[name + "_pin"]).insert(pya.DBox(x - 0.1, y1, x + 0.1, y2))

top.flatten(True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# plot
render(GDS, PNG, extra=40)
