import os

import pya
import pcells  # noqa: F401  registers the kit's PCells
from plot import render

CELL = "fantail_buf"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"

# device sizes, as in spice/fantail_buf.sp
COUPLING_SIDE = 6.0
BIAS_W, BIAS_L = 0.5, 60.0
L_MIN, FIRST_L = 0.13, 0.2
FIRST_N_W, FIRST_P_W = 2.0, 4.0
FOOT_W, HOLD_W = 4.0, 0.3
SECOND_N_W, SECOND_P_W = 1.4, 2.8
NOR_N_W, NOR_P_W, NOR_ENB_N_W = 1.0, 5.0, 0.3
KEEP_N_W, KEEP_P_W, HEAD_W = 0.3, 0.6, 1.2

# floorplan
# The outp chain is drawn right of the axis at x = 0 and mirrored into the outn chain.
# NMOS tops sit on y = 0 and PMOS bottoms on PMOS_Y, and every inverter pair shares one
# vertical gate line across the band between them, which also carries the M2 tracks.
PMOS_Y = 4.6
VSS_RAIL = (-5.4, -4.4)
VDD_RAIL = (10.4, 11.4)
RAIL_X = 8.3
TAP_X = (3.9, 7.3)
KEEP_X, NOR_X, NOR_ENB_X, SECOND_X, FIRST_X, FOOT_X = 1.0, 2.2, 3.4, 4.6, 5.9, 7.3
BIAS_X, BIAS_Y = 9.3, 2.6
BIAS_SEGMENTS, BIAS_PITCH = 4, 1.4
COUPLING_X, COUPLING_Y = 2.4, 12.6
STACK_X = (8.2, 9.0)

# M2 track centres in the band
EN_Y = 0.9
FIRST_Y = 1.5
IN_Y = 2.1
SECOND_Y = 2.7
CROSS_Y = 3.3
ENB_Y = 3.9
KEEP_Y = 4.9

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "Via4": (66, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
}
VIAS = {"Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22)}
STACK = ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def snap(value):
    return int(round(value * 200)) * 5


def box(name, x1, y1, x2, y2, mirror=True):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    shapes = top.shapes(layout.layer(*LAYERS[name]))
    shapes.insert(pya.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
    if mirror:
        shapes.insert(pya.Box(snap(-x2), snap(y1), snap(-x1), snap(y2)))


def vias(name, x1, y1, x2, y2, margin, mirror=True):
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


def label(name, text, x, y, port=True):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 2 if port else 25)).insert(pya.Text(text, snap(x), snap(y)))


def device(pcell, params, x, y, mirror=True):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))
    if mirror:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(2, True, -snap(x), snap(y))))


def um(value):
    return f"{value:g}u"


def fet(pcell, width, length, x, y, mirror=True):
    device(pcell, {"w": um(width), "l": um(length), "ng": 1}, x, y, mirror)


def strips(x, length):
    return x + 0.15, x + 0.53 + length


def strip(centre, y1, y2, mirror=True):
    box("Metal1", centre - 0.08, y1, centre + 0.08, y2, mirror)


def via1(x, y, mirror=True):
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145, mirror)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)


def track(y, x1, x2, mirror=True):
    box("Metal2", x1, y - 0.15, x2, y + 0.15, mirror)


def gate_line(x, length, mirror=True):
    box("GatPoly", x + 0.34, 0, x + 0.34 + length, PMOS_Y, mirror)


def gate_pad(x, length, y, side, mirror=True):
    # on the side away from the slot's drain line, 0.19 um clear of it
    left, right = x + 0.34, x + 0.34 + length
    centre = right + 0.1 if side > 0 else left - 0.1
    box("GatPoly", min(left, centre - 0.15), y - 0.15, max(right, centre + 0.15), y + 0.15, mirror)
    box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08, mirror)
    box("Metal1", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15, mirror)
    box("Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095, mirror)
    return centre


# transistor pairs, NMOS below the band and PMOS above it
fet("nmos", KEEP_N_W, L_MIN, KEEP_X, -KEEP_N_W)
fet("pmos", KEEP_P_W, L_MIN, KEEP_X, PMOS_Y)
fet("nmos", NOR_N_W, L_MIN, NOR_X, -NOR_N_W)
fet("pmos", NOR_P_W, L_MIN, NOR_X, PMOS_Y)
fet("nmos", NOR_ENB_N_W, L_MIN, NOR_ENB_X, -NOR_ENB_N_W)
fet("pmos", NOR_P_W, L_MIN, NOR_ENB_X, PMOS_Y)
fet("nmos", SECOND_N_W, L_MIN, SECOND_X, -SECOND_N_W)
fet("pmos", SECOND_P_W, L_MIN, SECOND_X, PMOS_Y)
fet("nmos", FIRST_N_W, FIRST_L, FIRST_X, -FIRST_N_W)
fet("pmos", FIRST_P_W, FIRST_L, FIRST_X, PMOS_Y)
fet("nmos", FOOT_W, L_MIN, FOOT_X, -FOOT_W)
fet("pmos", HOLD_W, L_MIN, FOOT_X, PMOS_Y)

# keeper header on the axis, two fingers so that its drain is the middle strip
device("pmos", {"w": um(HEAD_W), "l": um(L_MIN), "ng": 2}, -0.66, PMOS_Y, mirror=False)

# one implant over the PMOS row, as the PCells' own ones stand 0.03 um apart
box("pSD", -FOOT_X - 0.99, PMOS_Y - 0.3, FOOT_X + 0.99, PMOS_Y + NOR_P_W + 0.3, mirror=False)

# rails and taps
box("Metal1", -RAIL_X, VSS_RAIL[0], RAIL_X, VSS_RAIL[1], mirror=False)
box("Metal1", -RAIL_X, VDD_RAIL[0], RAIL_X, VDD_RAIL[1], mirror=False)
tap = {"w": "1u", "l": "1u"}
for x, mirror in ((0, False), *((x, True) for x in TAP_X)):
    device("ptap1", tap, x - 0.5, VSS_RAIL[0], mirror)
    device("ntap1", tap, x - 0.5, VDD_RAIL[0], mirror)
box("NWell", -RAIL_X - 0.25, PMOS_Y - 0.35, RAIL_X + 0.25, VDD_RAIL[1] + 0.25, mirror=False)

# sources to the rails
keep_left, keep_right = strips(KEEP_X, L_MIN)
nor_left, nor_right = strips(NOR_X, L_MIN)
enb_left, enb_right = strips(NOR_ENB_X, L_MIN)
second_left, second_right = strips(SECOND_X, L_MIN)
first_left, first_right = strips(FIRST_X, FIRST_L)
foot_left, foot_right = strips(FOOT_X, L_MIN)
for centre, bottom in ((keep_left, -KEEP_N_W), (nor_right, -NOR_N_W), (enb_right, -NOR_ENB_N_W),
                       (second_right, -SECOND_N_W), (foot_right, -FOOT_W)):
    strip(centre, VSS_RAIL[1], bottom)
for centre, top_edge in ((enb_right, NOR_P_W), (second_right, SECOND_P_W), (first_right, FIRST_P_W),
                         (foot_right, HOLD_W)):
    strip(centre, PMOS_Y + top_edge, VDD_RAIL[0])
for centre in (-0.51, 0.51):
    strip(centre, PMOS_Y + HEAD_W / 2, VDD_RAIL[0], mirror=False)

# gate lines and pads
for x, length in ((KEEP_X, L_MIN), (NOR_X, L_MIN), (NOR_ENB_X, L_MIN), (SECOND_X, L_MIN),
                  (FIRST_X, FIRST_L), (FOOT_X, L_MIN)):
    gate_line(x, length)
keep_pad = gate_pad(KEEP_X, L_MIN, CROSS_Y, -1)
gate_pad(NOR_X, L_MIN, SECOND_Y, 1)
enb_pad = gate_pad(NOR_ENB_X, L_MIN, ENB_Y, 1)
second_pad = gate_pad(SECOND_X, L_MIN, FIRST_Y, 1)
first_pad = gate_pad(FIRST_X, FIRST_L, IN_Y, 1)
foot_pad = gate_pad(FOOT_X, L_MIN, EN_Y, 1)

# header gates joined below its fingers
for x in (-0.32, 0.19):
    box("GatPoly", x, ENB_Y, x + L_MIN, PMOS_Y, mirror=False)
box("GatPoly", -0.32, ENB_Y - 0.15, 0.32, ENB_Y + 0.15, mirror=False)
box("Cont", -0.08, ENB_Y - 0.08, 0.08, ENB_Y + 0.08, mirror=False)
box("Metal1", -0.15, ENB_Y - 0.15, 0.15, ENB_Y + 0.15, mirror=False)
box("Via1", -0.095, ENB_Y - 0.095, 0.095, ENB_Y + 0.095, mirror=False)

# drain lines across the band
strip(keep_right, 0, PMOS_Y)
strip(nor_left, 0, PMOS_Y)
strip(second_left, 0, PMOS_Y)
strip(first_left, 0, PMOS_Y)
strip(foot_left, FIRST_Y, PMOS_Y)
via1(keep_right, SECOND_Y)
via1(second_left, SECOND_Y)
via1(first_left, FIRST_Y)
via1(foot_left, FIRST_Y)

# foot_p from the first-stage NMOS to its footer
box("Metal1", first_right - 0.08, -1.3, foot_left + 0.08, -1.0)

# OUTP from the ENB NMOS over to the NOR's drain line, under the band's tracks
strip(enb_left, 0, 0.6)
box("Metal1", nor_left - 0.08, 0.3, enb_left + 0.08, 0.6)

# stack_p between the series PMOS
box("Metal1", nor_right - 0.08, PMOS_Y + 2.4, enb_left + 0.08, PMOS_Y + 2.7)

# keep_head from the header's middle strip to both keeper PMOS
via1(keep_left, KEEP_Y)
via1(0, KEEP_Y, mirror=False)
box("Metal2", -keep_left - 0.15, KEEP_Y - 0.15, keep_left + 0.15, KEEP_Y + 0.15, mirror=False)

# band tracks
track(EN_Y, -foot_pad - 0.15, foot_pad + 0.15, mirror=False)
track(ENB_Y, -enb_pad - 0.15, enb_pad + 0.15, mirror=False)
track(SECOND_Y, 0.3, second_left + 0.145)

# keeper crossing
# second_p reaches the left keeper gate on M2 and second_n the right one on M3. This is
# the only place where the two halves differ.
box("Metal2", 0.3, SECOND_Y - 0.15, 0.6, CROSS_Y + 0.15, mirror=False)
box("Metal2", -keep_pad - 0.15, CROSS_Y - 0.15, 0.6, CROSS_Y + 0.15, mirror=False)
box("Metal3", -0.6, SECOND_Y - 0.15, -0.3, CROSS_Y + 0.15, mirror=False)
box("Metal3", -0.6, CROSS_Y - 0.15, keep_pad + 0.25, CROSS_Y + 0.15, mirror=False)
box("Metal2", keep_pad - 0.25, CROSS_Y - 0.15, keep_pad + 0.25, CROSS_Y + 0.15, mirror=False)
box("Via2", -0.545, SECOND_Y - 0.095, -0.355, SECOND_Y + 0.095, mirror=False)
box("Via2", keep_pad - 0.095, CROSS_Y - 0.095, keep_pad + 0.095, CROSS_Y + 0.095, mirror=False)

# bias resistor
# Four straight 15 um segments in series, which the PCell links at alternate ends, so that
# both ends land in the band beside the first stage. A bent PCell was not used, because
# Magic extracts its bends longer than the kit's model counts them (1.5 um over 60 um
# with three bends), while LVS joins series segments exactly. The 1.4 um pitch keeps the
# segments' salicide blocks 0.5 um apart (Sal.b asks 0.42 um).
segment = {"w": um(BIAS_W), "l": um(BIAS_L / BIAS_SEGMENTS), "b": 0, "NumberOfSegments": BIAS_SEGMENTS,
           "SegmentConnection": "Serial", "SegmentSpacing": um(BIAS_PITCH)}
device("rhigh", segment, BIAS_X, BIAS_Y)
head_y = BIAS_Y - 0.28
in_end = BIAS_X + 0.25
first_end = BIAS_X + 0.25 + (BIAS_SEGMENTS - 1) * BIAS_PITCH

# in_p from the first-stage gate to the resistor and up to the coupling MIM
track(IN_Y, first_pad - 0.15, in_end + 0.15)
box("Metal2", in_end - 0.15, IN_Y - 0.15, in_end + 0.15, head_y + 0.15)
box("Via1", in_end - 0.095, head_y - 0.095, in_end + 0.095, head_y + 0.095)
stack_y = (IN_Y - 0.15, IN_Y + 0.65)
for name in STACK:
    if name.startswith("Metal"):
        box(name, STACK_X[0], stack_y[0], STACK_X[1], stack_y[1])
    else:
        vias(name, STACK_X[0], stack_y[0], STACK_X[1], stack_y[1], 0.06)
box("Metal5", STACK_X[0], stack_y[0], STACK_X[1], COUPLING_Y)

# first_p from the second-stage gate to the resistor's far end
track(FIRST_Y, second_pad - 0.15, first_end + 0.15)
box("Metal1", first_end - 0.15, FIRST_Y - 0.15, first_end + 0.15, head_y + 0.13)
box("Via1", first_end - 0.095, FIRST_Y - 0.095, first_end + 0.095, FIRST_Y + 0.095)

# coupling MIM, LN on the outp chain's top plate
device("cmim", {"w": um(COUPLING_SIDE), "l": um(COUPLING_SIDE)}, COUPLING_X, COUPLING_Y)
plate = (COUPLING_X + COUPLING_SIDE / 2, COUPLING_Y + COUPLING_SIDE / 2)

# ports and probed nets
label("TopMetal1", "LN", *plate)
label("TopMetal1", "LP", -plate[0], plate[1])
label("Metal2", "EN", 0, EN_Y)
label("Metal2", "ENB", 2.0, ENB_Y)
label("Metal1", "OUTP", nor_left, 1.8)
label("Metal1", "OUTN", -nor_left, 1.8)
label("Metal1", "VDD", 2.0, sum(VDD_RAIL) / 2)
label("Metal1", "VSS", 2.0, sum(VSS_RAIL) / 2)
label("Metal2", "in_p", 7.9, IN_Y, port=False)
label("Metal2", "in_n", -7.9, IN_Y, port=False)
label("Metal2", "first_p", 9.0, FIRST_Y, port=False)
label("Metal2", "first_n", -9.0, FIRST_Y, port=False)
label("Metal2", "second_p", 3.3, SECOND_Y, port=False)
label("Metal2", "second_n", -3.3, SECOND_Y, port=False)

top.flatten(True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture
render(GDS, PNG, extra=40)
