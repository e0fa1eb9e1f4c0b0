import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# device sizes, as in spice/fantail_bank.sp
FIXED_SIDE = 3.0
SWITCHED_SIDE = 16.6
SWITCH_W, SWITCH_NG = 30.0, 5
PULL_W = 0.5
BIAS_W = 1.0
L_MIN = 0.13
DIVIDER_L = 9.2
FEED_L = 12.3
RES_W = 0.5

# floorplan, the axis at x = 0 and the switched MIMs from y = 0
GAP = 16.0           # between the switched MIMs
FIXED_Y = 10.0       # centre of the fixed MIM, with room for a larger one down to the switch
SWITCH_Y = 0.8       # bottom of the switch active
PULL_X = 5.0         # outer edge of each pull-down active
FEED_Y = -1.6        # feed resistor bodies
DIVIDER_Y = -3.4     # divider resistor bodies
RES_INNER = 1.0      # inner ends of the resistor bodies, either side of the axis
BIAS_X = 12.4        # outer edge of the bias transistors

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
VIAS = {
    "Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22),
    "Via4": (0.19, 0.22), "TopVia1": (0.42, 0.42),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("fantail_bank")


def snap(value):
    return int(round(value * 200)) * 5


def box(name, x1, y1, x2, y2, mirror=False):
    shapes = top.shapes(layout.layer(*LAYERS[name]))
    shapes.insert(pya.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
    if mirror:
        shapes.insert(pya.Box(snap(-x2), snap(y1), snap(-x1), snap(y2)))


def vias(name, x1, y1, x2, y2, margin, mirror=False):
    size, space = VIAS[name]
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(name, x, y, x + size, y + size, mirror)


def stack(bottom, upper, x1, y1, x2, y2, mirror=False):
    for name in STACK[STACK.index(bottom):STACK.index(upper) + 1]:
        if name.startswith("Metal"):
            box(name, x1, y1, x2, y2, mirror)
        else:
            vias(name, x1, y1, x2, y2, 0.06, mirror)


def label(name, text, x, y, port=True):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 2 if port else 25)).insert(pya.Text(text, snap(x), snap(y)))


def device(pcell, params, x, y, rotation=0, mirror=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.Trans(rotation, False, 0, 0)
    if mirror:
        trans = pya.Trans(2, True, 0, 0) * trans
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y)) * trans))
    return cell


def right_edge(cell, name):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).bbox().right * layout.dbu


def um(value):
    return f"{value:g}u"


# switched MIMs, LP and LN on the top plates
switched = {"w": um(SWITCHED_SIDE), "l": um(SWITCHED_SIDE)}
mim_left = -GAP / 2 - SWITCHED_SIDE
cap = device("cmim", switched, mim_left, 0)
device("cmim", switched, -mim_left, 0, mirror=True)
plate_inner = GAP / 2 + SWITCHED_SIDE - right_edge(cap, "TopMetal1")
label("TopMetal1", "LP", mim_left + SWITCHED_SIDE / 2, SWITCHED_SIDE / 2)
label("TopMetal1", "LN", -mim_left - SWITCHED_SIDE / 2, SWITCHED_SIDE / 2)

# fixed MIM on the axis, LP on top and LN below
fixed = device("cmim", {"w": um(FIXED_SIDE), "l": um(FIXED_SIDE)}, -FIXED_SIDE / 2, FIXED_Y - FIXED_SIDE / 2)
fixed_plate = right_edge(fixed, "TopMetal1") - FIXED_SIDE / 2
box("TopMetal1", -plate_inner - 0.4, FIXED_Y - 1.25, -fixed_plate + 0.3, FIXED_Y + 1.25)
landing = fixed_plate + 1.64
box("Metal5", FIXED_SIDE / 2, FIXED_Y - 1.25, landing + 2.8, FIXED_Y + 1.25)
vias("TopVia1", landing, FIXED_Y - 1.25, landing + 2.6, FIXED_Y + 1.25, 0.42)
box("TopMetal1", landing, FIXED_Y - 1.25, plate_inner + 0.4, FIXED_Y + 1.25)

# switch, fingers along x so that SP leaves left and SN right
finger = SWITCH_W / SWITCH_NG
half = finger / 2
pitch = 0.51
device("nmos", {"w": um(SWITCH_W), "l": um(L_MIN), "ng": SWITCH_NG}, half, SWITCH_Y, rotation=1)
for k in range(SWITCH_NG + 1):
    centre = SWITCH_Y + 0.15 + k * pitch
    x1, x2 = (-half + 0.05, -0.32) if k % 2 == 0 else (0.32, half - 0.05)
    box("Metal1", x1, centre - 0.145, x2, centre + 0.145)
    box("Metal2", x1, centre - 0.145, x2, centre + 0.145)
    vias("Via1", x1, centre - 0.145, x2, centre + 0.145, 0.05)
switch_top = SWITCH_Y + 0.3 + SWITCH_NG * pitch

# comb, not a plate, to keep SP and SN apart
box("Metal2", -half + 0.05, SWITCH_Y + 0.005, -half + 0.45, switch_top - 0.005 - pitch)
box("Metal2", half - 0.45, SWITCH_Y + 0.005 + pitch, half - 0.05, switch_top - 0.005)
label("Metal2", "SP", -half / 2, SWITCH_Y + 0.6, port=False)
label("Metal2", "SN", half / 2, SWITCH_Y + 0.6, port=False)

# switch gate, contacted at both ends and closed above and below
box("GatPoly", half + 0.15, SWITCH_Y + 0.2, half + 0.6, switch_top - 0.2, mirror=True)
for k in range(SWITCH_NG):
    centre = SWITCH_Y + 0.405 + k * pitch
    box("Cont", half + 0.35, centre - 0.08, half + 0.51, centre + 0.08, mirror=True)
strap = (half + 0.24, half + 0.62)
box("Metal1", strap[0], SWITCH_Y - 0.6, strap[1], switch_top + 0.6, mirror=True)
box("Metal1", -strap[1], SWITCH_Y - 0.6, strap[1], SWITCH_Y - 0.3)
box("Metal1", -strap[1], switch_top + 0.3, strap[1], switch_top + 0.6)
label("Metal1", "BANK_ON", 0, SWITCH_Y - 0.45)

# switch nodes up to the bottom plates
arm = (SWITCH_Y + 1.0, SWITCH_Y + 1.9)
tab = (-GAP / 2 + 0.7, -GAP / 2 + 1.5)
box("Metal3", tab[0], arm[0], -0.32, arm[1], mirror=True)
for k, x1, x2 in ((2, -half + 0.05, -0.32), (3, 0.32, half - 0.05)):
    centre = SWITCH_Y + 0.15 + k * pitch
    vias("Via2", x1, centre - 0.145, x2, centre + 0.145, 0.05)
stack("Metal3", "Metal5", tab[0], arm[0], tab[1], arm[1], mirror=True)
box("Metal5", tab[0] - 0.3, arm[0], tab[1], arm[1], mirror=True)

# pull-downs, drain on the inner strip
pull_y = SWITCH_Y + 1.0
pull = {"w": um(PULL_W), "l": um(L_MIN), "ng": 1}
device("nmos", pull, -PULL_X, pull_y)
device("nmos", pull, PULL_X, pull_y, mirror=True)
drain = -PULL_X + 0.66
box("Metal1", drain - 0.145, pull_y, drain + 0.145, pull_y + PULL_W, mirror=True)
vias("Via1", drain - 0.145, pull_y, drain + 0.145, pull_y + PULL_W, 0.05, mirror=True)
box("Metal2", drain - 0.2, pull_y - 0.05, drain + 0.2, arm[1], mirror=True)
vias("Via2", drain - 0.2, arm[0], drain + 0.2, arm[1], 0.06, mirror=True)
gate = -PULL_X + 0.405
box("GatPoly", gate - 0.2, pull_y - 0.6, gate + 0.2, pull_y - 0.15, mirror=True)
box("Cont", gate - 0.08, pull_y - 0.5, gate + 0.08, pull_y - 0.34, mirror=True)
box("Metal1", gate - 0.15, pull_y - 0.57, -strap[0], pull_y - 0.27, mirror=True)

# substrate taps beside the pull-downs, VSS rail under the switch
tap = {"w": "1u", "l": "1u"}
tap_x = -PULL_X - 1.4
rail = (SWITCH_Y - 1.4, SWITCH_Y - 1.0)
device("ptap1", tap, tap_x, pull_y - 0.25)
device("ptap1", tap, -tap_x, pull_y - 0.25, mirror=True)
box("Metal1", tap_x + 0.8, pull_y, -PULL_X + 0.2, pull_y + PULL_W, mirror=True)
box("Metal1", tap_x + 0.1, rail[0], tap_x + 0.9, pull_y, mirror=True)
box("Metal1", tap_x + 0.1, rail[0], -tap_x - 0.1, rail[1])
label("Metal1", "VSS", -2.0, sum(rail) / 2)

# feeds and divider, MID at the inner ends
feed = {"w": um(RES_W), "l": um(FEED_L), "b": 0}
divider = {"w": um(RES_W), "l": um(DIVIDER_L), "b": 0}
device("rhigh", feed, -RES_INNER, FEED_Y, rotation=1)
device("rhigh", feed, RES_INNER, FEED_Y, rotation=1, mirror=True)
device("rhigh", divider, -RES_INNER, DIVIDER_Y, rotation=1)
device("rhigh", divider, RES_INNER, DIVIDER_Y, rotation=1, mirror=True)
box("Metal1", -RES_INNER + 0.15, DIVIDER_Y + 0.02, RES_INNER - 0.15, FEED_Y + 0.48)
label("Metal1", "MID", 0, (DIVIDER_Y + FEED_Y) / 2 + 0.25, port=False)

# feed outer ends up into the bottom plates
feed_end = -RES_INNER - FEED_L - 0.28
box("Metal1", feed_end - 0.2, FEED_Y + 0.05, feed_end + 0.2, FEED_Y + 0.45, mirror=True)
vias("Via1", feed_end - 0.2, FEED_Y + 0.05, feed_end + 0.2, FEED_Y + 0.45, 0.06, mirror=True)
stack("Metal2", "Metal5", feed_end - 0.2, FEED_Y + 0.05, feed_end + 0.2, -0.15, mirror=True)

# bias transistors at the divider's outer ends, PMOS drain on TOP and NMOS drain on BOT
bias = {"w": um(BIAS_W), "l": um(L_MIN), "ng": 1}
bias_y = DIVIDER_Y + RES_W / 2 - BIAS_W / 2
device("pmos", bias, -BIAS_X, bias_y)
device("nmos", bias, BIAS_X, bias_y, mirror=True)
divider_end = -RES_INNER - DIVIDER_L - 0.41
box("Metal1", -BIAS_X + 0.58, DIVIDER_Y + 0.1, divider_end + 0.26, DIVIDER_Y + 0.4, mirror=True)
gate = -BIAS_X + 0.405
box("GatPoly", gate - 0.2, bias_y - 0.6, gate + 0.2, bias_y - 0.15, mirror=True)
box("Cont", gate - 0.08, bias_y - 0.5, gate + 0.08, bias_y - 0.34, mirror=True)
box("Metal1", gate - 0.15, bias_y - 0.57, gate + 0.15, bias_y - 0.27, mirror=True)
label("Metal1", "EN", -gate, bias_y - 0.42)

# PMOS gate to the switch gate along the bottom and up the axis
gate_via = (bias_y - 0.515, bias_y - 0.325)
box("Via1", gate - 0.095, gate_via[0], gate + 0.095, gate_via[1])
box("Metal2", gate - 0.15, bias_y - 0.57, 0.15, bias_y - 0.27)
box("Metal2", -0.15, bias_y - 0.57, 0.15, SWITCH_Y - 0.3)
box("Via1", -0.095, SWITCH_Y - 0.545, 0.095, SWITCH_Y - 0.355)

# n-well tap on VDD, substrate tap on VSS
well_tap = -BIAS_X - 2.0
device("ntap1", tap, well_tap, bias_y)
device("ptap1", tap, -well_tap, bias_y, mirror=True)
box("NWell", well_tap - 0.24, bias_y - 0.31, -BIAS_X + 1.12, bias_y + BIAS_W + 0.31)
box("Metal1", well_tap + 0.8, bias_y + 0.25, -BIAS_X + 0.2, bias_y + 0.75, mirror=True)
label("Metal1", "VDD", well_tap + 0.5, bias_y + 0.5)

# bias ground back to the rail
box("Via1", -well_tap - 0.595, bias_y + 0.405, -well_tap - 0.405, bias_y + 0.595)
box("Metal2", -well_tap - 0.65, bias_y - 0.57, -well_tap - 0.35, bias_y + 0.65)
box("Metal2", 0.45, bias_y - 0.57, -well_tap - 0.35, bias_y - 0.27)
box("Metal2", 0.45, bias_y - 0.57, 0.75, rail[1])
box("Via1", 0.505, rail[0] + 0.105, 0.695, rail[0] + 0.295)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/fantail_bank.gds")

# picture
view = pya.LayoutView()
view.load_layout("build/gds/fantail_bank.gds")
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/fantail_bank.png", 800, 420)
