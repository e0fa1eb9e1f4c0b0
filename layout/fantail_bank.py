import os

import pya
import pcells  # noqa: F401  registers the kit's PCells
from plot import render

# device sizes, as in spice/fantail_bank.sp
FIXED_SIDE = 2.0
SWITCHED_SIDE = 16.6
SWITCH_W, SWITCH_NG = 30.0, 5
PULL_W = 0.3
FOLLOWER_W = 8.0
BIAS_W = 1.0
L_MIN = 0.13
DIVIDER_L = 9.2
FEED_L = 12.3
RES_W = 0.5
DELAY_P_W, DELAY_N_W = 1.0, 2.0
HEAD_L = 4.0
DELAY_SIDE = 2.0
GATE_P_W, GATE_N_W, GATE_N_L = 4.0, 0.3, 1.0
PULSE_P_W, PULSE_N_W = 2.0, 0.5

# floorplan, the axis at x = 0 and the switched MIMs from y = 0
GAP = 16.0           # between the switched MIMs
FIXED_Y = 10.0       # centre of the fixed MIM, with room for a larger one down to the switch
SWITCH_Y = 0.8       # bottom of the switch active
PULL_X = 5.0         # outer edge of each pull-down active
FEED_Y = -1.6        # feed resistor bodies
DIVIDER_Y = -3.4     # divider resistor bodies
RES_INNER = 1.0      # inner ends of the resistor bodies, either side of the axis
BIAS_X = 12.4        # outer edge of the bias transistors
FOLLOWER_X = 15.6    # inner end of each follower, under the switched MIMs
RAIL_Y = -4.95       # bottom of the VDD rail below the bias row
ROW_Y = RAIL_Y - 4.6  # bottom of the driver row; the head resistor sets its height
VSS_LINE = RAIL_Y - 0.45  # M2 under the VDD rail, for the NMOS sources
BANK_X = -7.6        # BANK_ON riser, left of the driver row

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "pSD": (14, 0),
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


def fet(pcell, width, length, x):
    device(pcell, {"w": um(width), "l": um(length), "ng": 1}, x, ROW_Y)
    return {"left": x + 0.15, "right": x + 0.53 + length, "top": ROW_Y + width}


def gate_tab(centre, toward, track):
    reach = (0.07 * (toward < 0), 0.07 * (toward > 0))
    box("GatPoly", centre - 0.15 - reach[0], ROW_Y - 0.57, centre + 0.15 + reach[1], ROW_Y - 0.15)
    box("Cont", centre - 0.08, ROW_Y - 0.5, centre + 0.08, ROW_Y - 0.34)
    box("Metal1", centre - 0.14, min(track - 0.145, ROW_Y - 0.6), centre + 0.14, ROW_Y - 0.27)
    box("Via1", centre - 0.095, track - 0.095, centre + 0.095, track + 0.095)


def drain_drop(strip, away, track):
    box("Metal1", strip - 0.08, track - 0.145, strip + 0.08, ROW_Y)
    x1, x2 = (strip - 0.21, strip + 0.08) if away < 0 else (strip - 0.08, strip + 0.21)
    box("Metal1", x1, track - 0.145, x2, track + 0.145)
    box("Via1", (x1 + x2) / 2 - 0.095, track - 0.095, (x1 + x2) / 2 + 0.095, track + 0.095)


def source_up(strip, top, net):
    if net == "VDD":
        box("Metal1", strip - 0.08, top, strip + 0.08, RAIL_Y)
    else:
        box("Metal1", strip - 0.08, top, strip + 0.08, VSS_LINE)
        box("Metal1", strip - 0.145, VSS_LINE - 0.145, strip + 0.145, VSS_LINE + 0.145)
        box("Via1", strip - 0.095, VSS_LINE - 0.095, strip + 0.095, VSS_LINE + 0.095)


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
# the PCell's plate is narrower than TopMetal1's 1.64 um minimum on a 2 um MIM
fixed_plate = max(right_edge(fixed, "TopMetal1") - FIXED_SIDE / 2, 0.82)
box("TopMetal1", -fixed_plate, FIXED_Y - fixed_plate, fixed_plate, FIXED_Y + fixed_plate)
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
label("Metal1", "GATE", 0, SWITCH_Y - 0.45, port=False)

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
box("Metal1", drain - 0.145, pull_y, drain + 0.145, pull_y + max(PULL_W, 0.32), mirror=True)  # M1.d area
vias("Via1", drain - 0.145, pull_y, drain + 0.145, pull_y + PULL_W, 0.05, mirror=True)
box("Metal2", drain - 0.2, pull_y - 0.05, drain + 0.2, arm[1], mirror=True)
vias("Via2", drain - 0.2, arm[0], drain + 0.2, arm[1], 0.06, mirror=True)
gate = -PULL_X + 0.405
box("GatPoly", gate - 0.2, pull_y - 0.6, gate + 0.2, pull_y - 0.15, mirror=True)
box("Cont", gate - 0.08, pull_y - 0.5, gate + 0.08, pull_y - 0.34, mirror=True)
box("Metal1", gate - 0.15, pull_y - 0.57, gate + 0.15, pull_y - 0.27, mirror=True)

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

# n-well tap on VDD, substrate tap on VSS
well_tap = -BIAS_X - 2.0
device("ntap1", tap, well_tap, bias_y)
device("ptap1", tap, -well_tap, bias_y, mirror=True)
box("NWell", well_tap - 0.24, bias_y - 0.31, -BIAS_X + 1.12, bias_y + BIAS_W + 0.31)
box("Metal1", well_tap + 0.8, bias_y + 0.25, -BIAS_X + 0.2, bias_y + 0.75, mirror=True)
label("Metal1", "VDD", well_tap + 0.5, bias_y + 0.5)

# bias and driver ground back to the rail
box("Via1", -well_tap - 0.595, bias_y + 0.405, -well_tap - 0.405, bias_y + 0.595)
# The run steps down 0.6 um past the EN gate pad, so that the top can reach the pad
# from Metal2.
step = BIAS_X - 2.4
box("Metal2", -well_tap - 0.65, bias_y - 1.17, -well_tap - 0.35, bias_y + 0.65)
box("Metal2", 0.45, bias_y - 0.57, step + 0.3, bias_y - 0.27)
box("Metal2", step, bias_y - 1.17, step + 0.3, bias_y - 0.27)
box("Metal2", step, bias_y - 1.17, -well_tap - 0.35, bias_y - 0.87)
box("Metal2", 0.45, RAIL_Y - 0.6, 0.75, rail[1])
box("Via1", 0.505, rail[0] + 0.105, 0.695, rail[0] + 0.295)

# VDD rail under the bias row, from follower to follower
follower_end = FOLLOWER_X + FOLLOWER_W
box("Metal1", -follower_end, RAIL_Y, follower_end, RAIL_Y + 0.5)
box("Metal1", well_tap + 0.08, RAIL_Y + 0.5, well_tap + 0.92, bias_y + 0.03)

# followers under the switched MIMs, drain on the rail and source up into the bottom plate
# They carry only the precharge current, so one narrow stack at the middle is enough and
# adds the least capacitance to SP and SN.
follower_y = RAIL_Y + 0.6
follower = {"w": um(FOLLOWER_W), "l": um(L_MIN), "ng": 1}
device("nmos", follower, -FOLLOWER_X, follower_y, rotation=1)
device("nmos", follower, FOLLOWER_X, follower_y, rotation=1, mirror=True)
box("Metal1", -follower_end, RAIL_Y + 0.4, -FOLLOWER_X, follower_y + 0.295, mirror=True)
source = (follower_y + 0.53, follower_y + 0.79)
middle = -FOLLOWER_X - FOLLOWER_W / 2
stack("Metal1", "Metal5", middle - 0.5, source[0], middle + 0.5, source[1], mirror=True)
box("Metal5", middle - 0.5, source[0], middle + 0.5, -0.5, mirror=True)
follower_gate = -FOLLOWER_X + 0.4
box("GatPoly", -FOLLOWER_X + 0.1, follower_y + 0.255, follower_gate + 0.15, follower_y + 0.555, mirror=True)
box("Cont", follower_gate - 0.08, follower_y + 0.325, follower_gate + 0.08, follower_y + 0.485, mirror=True)
box("Metal1", follower_gate - 0.15, follower_y + 0.255, follower_gate + 0.15, follower_y + 0.555, mirror=True)
box("Via1", follower_gate - 0.095, follower_y + 0.31, follower_gate + 0.095, follower_y + 0.5, mirror=True)

# driver row
# PMOS left of the axis and NMOS right, all bottoms on ROW_Y. Sources run up, to the
# VDD rail or to the VSS line under it; drains run down to M2 tracks under the row.
# Each gate is contacted below the source side of its device, clear of the drain.
delay_track, bank_track, pulse_track = ROW_Y - 0.42, ROW_Y - 1.02, ROW_Y - 1.62
delay_p = fet("pmos", DELAY_P_W, L_MIN, -4.8)
pulse_pa = fet("pmos", PULSE_P_W, L_MIN, -3.6)
pulse_pb = fet("pmos", PULSE_P_W, L_MIN, -2.4)
gate_p = fet("pmos", GATE_P_W, L_MIN, -1.2)
gate_n = fet("nmos", GATE_N_W, GATE_N_L, 0.4)
pulse_nb = fet("nmos", PULSE_N_W, L_MIN, 2.5)
pulse_na = fet("nmos", PULSE_N_W, L_MIN, 3.7)
delay_n = fet("nmos", DELAY_N_W, L_MIN, 4.9)
gate_tab(delay_p["left"] + 0.1, 1, bank_track)
gate_tab(pulse_pa["left"] + 0.1, 1, bank_track)
gate_tab(pulse_pb["left"] + 0.1, 1, delay_track)
gate_tab(gate_p["left"] + 0.1, 1, delay_track)
gate_tab(gate_n["right"] - 0.1, -1, delay_track)
gate_tab(pulse_nb["right"] - 0.1, -1, delay_track)
gate_tab(pulse_na["right"] - 0.1, -1, bank_track)
gate_tab(delay_n["right"] - 0.1, -1, bank_track)
drain_drop(delay_p["right"], 1, delay_track)
drain_drop(pulse_pb["right"], 1, pulse_track)
drain_drop(pulse_nb["left"], -1, pulse_track)
drain_drop(pulse_na["left"], -1, pulse_track)
drain_drop(delay_n["left"], -1, delay_track)
source_up(pulse_pa["left"], pulse_pa["top"], "VDD")
source_up(gate_p["left"], gate_p["top"], "VDD")
for nmos in (gate_n, pulse_nb, pulse_na, delay_n):
    source_up(nmos["right"], nmos["top"], "VSS")
# one implant over the row, as the PCells' own ones stand 0.03 um apart (pSD.b)
box("pSD", delay_p["left"] - 0.33, ROW_Y - 0.3, gate_p["right"] + 0.33, ROW_Y + PULSE_P_W + 0.3)

# PULSE_MID between the series PMOS, GATE across the axis at the row bottom
box("Metal1", pulse_pa["right"] - 0.08, pulse_pb["top"] - 0.3, pulse_pb["left"] + 0.08, pulse_pb["top"])
box("Metal1", gate_p["right"] - 0.08, ROW_Y, gate_n["left"] + 0.08, ROW_Y + 0.3)

# head resistor beside the delay PMOS, VDD at the top head
head = delay_p["left"] - 1.75
device("rhigh", {"w": um(RES_W), "l": um(HEAD_L), "b": 0}, head, ROW_Y + 0.45)
box("Metal1", head + 0.02, ROW_Y + 0.04, delay_p["left"] + 0.08, ROW_Y + 0.3)

# n-well with its tap above a NOR PMOS, substrate tap above the NOR NMOS
# The tap's buried layer lies wholly over the one the deck derives from the well, as
# a partial overlap leaves a neck under 1 um (NBL.a).
device("ntap1", tap, pulse_pa["left"] - 0.15, RAIL_Y - 0.97)
box("NWell", delay_p["left"] - 0.39, ROW_Y - 0.31, gate_p["right"] + 0.46, RAIL_Y + 0.27)
device("ptap1", tap, pulse_nb["right"] - 0.6, RAIL_Y - 1.2)
box("Metal2", 0.45, VSS_LINE - 0.15, delay_n["right"] + 0.2, VSS_LINE + 0.15)

# delay MIM over the NMOS, VSS plate down to the VSS line, DELAY plate onto the delay NMOS drain
# TopMetal1 must be 1.64 um wide (TM1.a), wider than the PCell's plate on a 2 um MIM.
delay_x, delay_y = 1.1, ROW_Y + 0.6
delay_mid = delay_y + DELAY_SIDE / 2
device("cmim", {"w": um(DELAY_SIDE), "l": um(DELAY_SIDE)}, delay_x, delay_y)
box("Metal5", delay_x - 0.6, delay_y + DELAY_SIDE, delay_x + 0.4, VSS_LINE + 0.15)
stack("Metal2", "Metal5", delay_x - 0.25, VSS_LINE - 0.15, delay_x + 0.35, VSS_LINE + 0.15)
landing = delay_n["left"]
stack("Metal1", "Metal5", landing - 0.2, delay_mid - 0.2, landing + 0.2, delay_mid + 0.2)
box("Metal5", landing - 0.5, delay_mid - 0.5, landing + 0.5, delay_mid + 0.5)
box("TopVia1", landing - 0.21, delay_mid - 0.21, landing + 0.21, delay_mid + 0.21)
box("TopMetal1", delay_x + 0.37, delay_mid - 0.82, landing + 0.63, delay_mid + 0.82)

# tracks under the row
box("Metal2", delay_p["right"] - 0.08, delay_track - 0.15, delay_n["left"] + 0.08, delay_track + 0.15)
box("Metal2", BANK_X, bank_track - 0.15, delay_n["right"] + 0.04, bank_track + 0.15)
box("Metal2", -FOLLOWER_X + 0.25, pulse_track - 0.15, FOLLOWER_X - 0.25, pulse_track + 0.15)

# PULSE up to the follower gates
box("Metal2", follower_gate - 0.15, pulse_track - 0.15, follower_gate + 0.15, follower_y + 0.555, mirror=True)

# GATE up the axis to the switch gate
box("Via1", -0.095, ROW_Y + 0.055, 0.095, ROW_Y + 0.245)
box("Metal2", -0.15, ROW_Y, 0.15, SWITCH_Y - 0.3)
box("Via1", -0.095, SWITCH_Y - 0.545, 0.095, SWITCH_Y - 0.355)

# BANK_ON up the left of the row, to the bias PMOS and across to the pull-downs
gate = -BIAS_X + 0.405
box("Via1", gate - 0.095, bias_y - 0.515, gate + 0.095, bias_y - 0.325)
box("Metal2", gate - 0.15, bias_y - 0.57, BANK_X + 0.3, bias_y - 0.27)
label("Metal1", "BANK_ON", gate, bias_y - 0.42)
bar = (rail[0] - 0.45, rail[0] - 0.15)
box("Metal2", BANK_X, bank_track - 0.15, BANK_X + 0.3, bar[1])
box("Metal3", BANK_X, bar[0], PULL_X - 0.255, bar[1])
box("Via2", BANK_X + 0.055, bar[0] + 0.055, BANK_X + 0.245, bar[1] - 0.055)
gate = -PULL_X + 0.405
box("Metal2", gate - 0.15, bar[0], gate + 0.15, pull_y - 0.27, mirror=True)
box("Via1", gate - 0.095, pull_y - 0.515, gate + 0.095, pull_y - 0.325, mirror=True)
box("Via2", gate - 0.095, bar[0] + 0.055, gate + 0.095, bar[1] - 0.055, mirror=True)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/fantail_bank.gds")

# picture
render("build/gds/fantail_bank.gds", "doc/fantail_bank.png", extra=40)
