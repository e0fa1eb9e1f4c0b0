import os

import pya
import pcells  # noqa: F401  registers the kit's PCells
from plot import render

CELL = "fantail_core"

# device sizes as in spice/fantail_core.sp (um)
NMOS_W = 50.0
NMOS_L = 0.4
NMOS_NG = 8
PMOS_W = 100.0
PMOS_L = 0.18
PMOS_NG = 16

# PCell geometry (nm)
FINGER_W = round(1000 * NMOS_W / NMOS_NG)
assert FINGER_W == round(1000 * PMOS_W / PMOS_NG), "both rows are drawn with one finger width"
NMOS_PITCH = 780
PMOS_PITCH = 560
STRIP_W = 160
STRIP_X = 70
GATE_X = 340
DIFF_END = 300

# floor plan (nm)
PMOS_Y = FINGER_W + 3100
WELL_Y = FINGER_W + 1550
TRUNK_X = 1000
TRUNK_W = 700

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def rect(name, xs, ys):
    top.shapes(layer[name]).insert(pya.Box(min(xs), min(ys), max(xs), max(ys)))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def label(metal, text, xs, ys):
    rect(metal + "_pin", xs, ys)
    top.shapes(layer[metal + "_text"]).insert(pya.Text(text, sum(xs) // 2, sum(ys) // 2))


def via1(x, y):
    rect("metal1", (x - 105, x + 105), (y - 145, y + 145))
    rect("via1", (x - 95, x + 95), (y - 95, y + 95))


def via2_pair(x, y):
    for offset in (-205, 205):
        rect("via2", (x + offset - 95, x + offset + 95), (y - 95, y + 95))


def middle(span):
    return sum(span) // 2


def draw_row(model, pitch, length_um, x0, y0, gate_side, half_ng, stack_x):
    # gate_side +1 puts the gate contacts above the row and the rail below, -1 the reverse.
    # The outer device's two halves straddle the inner device. The outer device gets full-width
    # tracks, and the inner one reaches its trunk at stack_x over its own fingers.
    length = round(1000 * length_um)
    fingers = 2 + 4 * half_ng
    gate_edge = y0 + FINGER_W if gate_side > 0 else y0
    rail_edge = y0 if gate_side > 0 else y0 + FINGER_W

    def toward_gate(d0, d1):
        return gate_edge + gate_side * d0, gate_edge + gate_side * d1

    def toward_rail(d0, d1):
        return rail_edge - gate_side * d0, rail_edge - gate_side * d1

    def strip(index):
        return x0 + STRIP_X + STRIP_W // 2 + index * pitch

    def gate(index):
        return x0 + GATE_X + index * pitch + length // 2

    # shorted dummies at both ends, halves in between on shared diffusion
    dummy = {"w": f"{FINGER_W / 1000}u", "l": f"{length_um}u", "ng": 1}
    place(model, dummy, x0, y0)
    place(model, dummy, x0 + (fingers - 1) * pitch, y0)
    first = 1
    drains = {}
    bars = []
    for device, ng in (("outer", half_ng), ("inner", 2 * half_ng), ("outer", half_ng)):
        place(model, {"w": f"{ng * FINGER_W / 1000}u", "l": f"{length_um}u", "ng": ng}, x0 + first * pitch, y0)
        for index in range(first + 1, first + ng, 2):
            drains[index] = device
        bar = (gate(first) - length // 2 - 70, gate(first + ng - 1) + length // 2 + 70)
        bars.append((device, range(first, first + ng), bar))
        first += ng

    # rail
    rail = toward_rail(250, 1950)
    rect("metal1", (x0, x0 + fingers * pitch + DIFF_END), rail)
    for index in range(fingers + 1):
        if index not in drains:
            rect("metal1", (strip(index) - STRIP_W // 2, strip(index) + STRIP_W // 2), (rail_edge, rail[0]))
    for index in (0, fingers - 1):
        center = gate(index)
        rect("poly", (center - length // 2, center + length // 2), toward_rail(100, 300))
        rect("poly", (center - 170, center + 170), toward_rail(200, 530))
        rect("cont", (center - 80, center + 80), toward_rail(300, 460))

    # gate bars
    # the outer track runs beyond the inner bar's metal rather than over it, to keep LP off LN
    outer_gate = toward_gate(900, 1300)
    inner_gate = toward_gate(205, 455)
    for device, gates, xs in bars:
        rect("poly", xs, toward_gate(150, 510))
        for index in gates:
            rect("cont", (gate(index) - 80, gate(index) + 80), toward_gate(250, 410))
        if device == "outer":
            rect("metal1", xs, toward_gate(180, 1350))
            for index in gates:
                via1(gate(index), middle(outer_gate))
        else:
            rect("metal1", xs, toward_gate(180, 480))
            for offset in (-205, 205):
                via1(stack_x + offset, middle(inner_gate))
            rect("metal2", (stack_x - 350, stack_x + 350), inner_gate)
    rect("metal2", (bars[0][2][0], bars[-1][2][1]), outer_gate)

    # drain tracks
    outer_drain = toward_rail(-2300, -1800)
    inner_drain = toward_rail(-4450, -3950)
    for index, device in drains.items():
        via1(strip(index), middle(outer_drain if device == "outer" else inner_drain))
    rect("metal2", (bars[0][2][0], bars[-1][2][1]), outer_drain)
    inner_strips = [strip(index) for index, device in drains.items() if device == "inner"]
    rect("metal2", (min(inner_strips) - 200, max(inner_strips) + 200), inner_drain)

    return {"outer_drain": outer_drain, "inner_drain": inner_drain,
            "outer_gate": outer_gate, "inner_gate": inner_gate, "rail": rail}


# nmos pair: xmn1 outside (drain LP, gate LN), xmn2 inside
nmos_x = -(18 * NMOS_PITCH + DIFF_END) // 2
nmos = draw_row("nmos", NMOS_PITCH, NMOS_L, nmos_x, 0, +1, NMOS_NG // 2, -TRUNK_X)
place("ptap1", {"w": f"{-2 * nmos_x / 1000}u", "l": "1u"}, nmos_x, -1900)

# pmos pair in its own n-well on TAIL: xmp2 outside (drain LN, gate LP), xmp1 inside
# so that LP and LN each get one full-width drain track and one full-width gate track
pmos_x = -(34 * PMOS_PITCH + DIFF_END) // 2
pmos = draw_row("pmos", PMOS_PITCH, PMOS_L, pmos_x, PMOS_Y, -1, PMOS_NG // 2, TRUNK_X)
tap_y = PMOS_Y + FINGER_W + 900
place("ntap1", {"w": f"{-2 * pmos_x / 1000}u", "l": "1u"}, pmos_x, tap_y)
rect("nwell", (pmos_x - 310, -pmos_x + 310), (WELL_Y, tap_y + 1000 + 310))

# cross-coupling trunks, mirrored about x = 0
trunk_y = (min(nmos["outer_drain"]), max(pmos["outer_drain"]))
for net, x, spans in (
    ("LP", -TRUNK_X, [nmos["outer_drain"], nmos["inner_gate"], pmos["inner_drain"], pmos["outer_gate"]]),
    ("LN", TRUNK_X, [nmos["inner_drain"], nmos["outer_gate"], pmos["outer_drain"], pmos["inner_gate"]]),
):
    xs = (x - TRUNK_W // 2, x + TRUNK_W // 2)
    rect("metal3", xs, trunk_y)
    for ys in spans:
        via2_pair(x, middle(ys))
    label("metal3", net, xs, trunk_y)

label("metal1", "VSS", (nmos_x, -nmos_x), nmos["rail"])
label("metal1", "TAIL", (pmos_x, -pmos_x), pmos["rail"])

# write and plot
layout.cleanup()
os.makedirs("build/gds", exist_ok=True)
layout.write(f"build/gds/{CELL}.gds")

# picture
render(f"build/gds/{CELL}.gds", "doc/fantail_core.png")
