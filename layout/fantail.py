import os
import sys

import pya
from plot import render

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fantail import routes  # noqa: E402

CELL = "fantail"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}.png"
TABLE = f"build/gds/{CELL}_routes.csv"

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
# The RF blocks stack on one axis, buffer at the bottom by the outputs, then the bank,
# the core and the tail, so that LP and LN run straight up the column to the coil pads on
# the top edge. The control sits right of the column under its own TopMetal1 straps, which
# are the IP's supply trunks, and the keepers stand on end at the right edge. Supply feeds
# rise in the pocket between the column and the control. The logic runs over the tail and
# down spines at the column's left edge to the blocks' enables.
AXIS = 25.2
BUF_Y = 7.5
BANK_Y = BUF_Y + 32.6
CORE_Y = BUF_Y + 54.8
TAIL_Y = BUF_Y + 76.2
TOP = BUF_Y + 91.0
CTRL_X, CTRL_Y = 55.7, 6.0
KEEP_X, KEEP_Y = 77.5, 8.0

# LP and LN on TopMetal2 over the bank's plates
TRUNK = (7.0, 15.0)
PAD_DEPTH = 5.0

# pocket right of the column, clear of the tank's TopMetal1 and TopMetal2; the VDD
# feeds keep 7 um off LN's trunk and plates above Metal1, which LP has
# nothing to match
POCKET = (AXIS + 17.0, AXIS + 30.2)
CROSSING = AXIS + 22.0

# logic spines on Metal4 at the column's left edge, and their runs over the tail on Metal5
SPINE = {"ENO": 1.2, "BANK_ON": 2.0, "ENB": 2.8}
OVER = {"ENO": TOP - 3.9, "BANK_ON": TOP - 3.1, "ENB": TOP - 2.3}
WIRE = 0.3

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
table = []


def snap(value):
    return int(round(value * 200)) * 5


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[name], 0)).insert(
        pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pin(name, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[name], 2)).insert(
        pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(name, x1, y1, x2, y2):
    """Array of the cut filling the box within its enclosures; returns the count."""
    size, space, below, above = CUT_RULES[name]
    margin = max(below, above)
    pitch = size + space
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if x2 - x1 < size + 2 * margin - 1e-6 or y2 - y1 < size + 2 * margin - 1e-6:
        raise SystemExit(f"layout: no room for {name} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    columns = int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    shapes = top.shapes(layout.layer(LAYERS[name], 0))
    side = snap(size)
    for i in range(columns):
        for j in range(rows):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            shapes.insert(pya.Box(x, y, x + side, y + side))
    return columns * rows


def array(name, x1, y1, x2, y2):
    return routes.via_array(name, cuts(name, x1, y1, x2, y2))


def via(lower, upper, x, y, size=0.4):
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in levels[:-1]:
        cut = CUT_RULES[CUTS[metal]][0]
        box(CUTS[metal], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def wire(name, points, width=WIRE):
    """Manhattan path through the points, each segment a box of the given width."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(name, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(name, text, x, y, port=True):
    top.shapes(layout.layer(LAYERS[name], 2 if port else 25)).insert(pya.Text(text, snap(x), snap(y)))


def place(cell, x, y, rotation=0):
    source = pya.Layout()
    source.read(f"build/gds/{cell}.gds")
    block = layout.create_cell(cell)
    block.copy_tree(source.cell(cell))
    top.insert(pya.CellInstArray(block.cell_index(), pya.Trans(rotation, False, snap(x), snap(y))))
    return source


def strip(name, length, width):
    return routes.strip(name, abs(length), abs(width))


def sheets(names, length, width):
    """The same strip on several metals in parallel."""
    parts = [strip(name, length, width) for name in names]
    return parts[0] if len(parts) == 1 else routes.parallel(*parts)


def record(name, kind, parts):
    table.append(routes.Route(name, kind, parts))


# blocks
buf = place("fantail_buf", AXIS, BUF_Y)
place("fantail_bank", AXIS, BANK_Y)
place("fantail_core", AXIS, CORE_Y)
place("fantail_tail", AXIS - 19.13, TAIL_Y)
ctrl = place("fantail_ctrl", CTRL_X, CTRL_Y)
# the keepers stand on end, VDD toward the control
place("fantail_keep", KEEP_X, KEEP_Y, 1)
# the buffer's top edge is its coupling capacitors' Metal5 bottom plates
BUF_TOP = BUF_Y + buf.top_cell().dbbox().top

# control pins and straps, from its own GDS
ctrl_cell = ctrl.top_cell()
CTRL_TOP = CTRL_Y + ctrl_cell.dbbox().height()
ctrl_pins = {}
for index in ctrl.layer_indexes():
    info = ctrl.get_info(index)
    for shape in ctrl_cell.shapes(index).each(pya.Shapes.STexts):
        ctrl_pins[shape.text.string] = (CTRL_X + shape.dtext.x, CTRL_Y + shape.dtext.y, info.layer)
straps = {}
for net in ("VDD", "VSS"):
    if net not in ctrl_pins or ctrl_pins[net][2] != LAYERS["TopMetal1"]:
        raise SystemExit(f"layout: the control's GDS has no {net} label on TopMetal1")
    x, y, number = ctrl_pins[net]
    region = pya.Region(ctrl_cell.begin_shapes_rec(ctrl.layer(number, 0))).merged()
    for polygon in region.each():
        if polygon.bbox().contains(pya.Point(snap(x - CTRL_X), snap(y - CTRL_Y))):
            straps[net] = (CTRL_X + polygon.bbox().left * ctrl.dbu, CTRL_X + polygon.bbox().right * ctrl.dbu)
if set(straps) != {"VDD", "VSS"} or not straps["VSS"][1] < straps["VDD"][0]:
    raise SystemExit("layout: want the control's VSS strap left of its VDD strap on TopMetal1")
VSS_STRAP, VDD_STRAP = straps["VSS"], straps["VDD"]
STRAP_WIDTH = VDD_STRAP[1] - VDD_STRAP[0]

# keepers: local x runs up the edge, local y across it
KEEP_VDD = (KEEP_X - 3.2, KEEP_X - 1.68)
KEEP_VSS = (KEEP_X + 0.2, KEEP_X + 1.5)
KEEP_TOP = KEEP_Y + 34.62
KEEP_TAP = {"EN": KEEP_Y - 0.235, "RANGE": KEEP_Y + 11.705, "KEY": KEEP_Y + 23.645}
KEEP_TAP_X = KEEP_X - 1.35
RIGHT = KEEP_X + 1.9

# tank pair
# Both sides come from one loop with the side's sign, so LP and LN are equal in length.
# Each route runs from the pad's lower edge down the TopMetal2 trunk alone, and counts
# its landing array whole.
for side, net in ((-1, "LP"), (1, "LN")):
    def span(a, b):
        return sorted((AXIS + side * a, AXIS + side * b))

    pad_edge = TOP - PAD_DEPTH
    trunk_width = TRUNK[1] - TRUNK[0]
    trunk = span(*TRUNK)
    box("TopMetal2", trunk[0], BUF_Y + 13.08, trunk[1], TOP)
    pin("TopMetal2", trunk[0], pad_edge, trunk[1], TOP)
    label("TopMetal2", net, sum(trunk) / 2, TOP - PAD_DEPTH / 2)

    # buffer plate, widened out under the trunk
    plate = span(2.88, TRUNK[1])
    plate_y = (BUF_Y + 13.08, BUF_Y + 18.12)
    box("TopMetal1", plate[0], plate_y[0], plate[1], plate_y[1])
    box("TopMetal2", plate[0], plate_y[0], plate[1], plate_y[1])
    record(f"{net}_buffer", "tank", [
        strip("TopMetal2", pad_edge - plate_y[1], trunk_width),
        array("TopVia2", plate[0], plate_y[0], plate[1], plate_y[1]),
    ])

    # bank plates, the trunk widened over the outer half
    bank = span(8.2, 24.0)
    bank_y = (BANK_Y + 0.3, BANK_Y + 16.3)
    box("TopMetal2", bank[0], bank_y[0], bank[1], bank_y[1])
    record(f"{net}_bank", "tank", [
        strip("TopMetal2", pad_edge - bank_y[1], trunk_width),
        array("TopVia2", bank[0], bank_y[0], bank[1], bank_y[1]),
    ])

    # core: TopMetal1 and TopMetal2 in over the core's half, down through Metal5 and Metal4
    # onto a Metal3 plate that widens the core's own trunk outward
    core_y = (CORE_Y + 1.8, CORE_Y + 13.8)
    plate = span(0.82, TRUNK[1])
    box("TopMetal1", plate[0], core_y[0], plate[1], core_y[1])
    high = span(1.0, TRUNK[1])
    box("TopMetal2", high[0], core_y[0], high[1], core_y[1])
    middle = span(0.65, 9.0)
    box("Metal5", middle[0], core_y[0], middle[1], core_y[1])
    box("Metal4", middle[0], core_y[0], middle[1], core_y[1])
    low = span(0.65, 5.0)
    box("Metal3", low[0], core_y[0], low[1], core_y[1])
    drop = span(0.82, 9.0)
    record(f"{net}_core", "tank", [
        strip("TopMetal2", pad_edge - core_y[1], trunk_width),
        array("TopVia2", high[0], core_y[0], high[1], core_y[1]),
        array("TopVia1", drop[0], core_y[0], drop[1], core_y[1]),
        array("Via4", middle[0], core_y[0], middle[1], core_y[1]),
        array("Via3", low[0], core_y[0], low[1], core_y[1]),
    ])

# tail to core
# A 16 um Metal2 bridge from the tail's output rail down onto the core's source rail.
box("Metal2", AXIS - 8.0, CORE_Y + 16.0, AXIS + 8.0, TAIL_Y + 2.7)
cuts("Via1", AXIS - 8.0, CORE_Y + 16.1, AXIS + 8.0, CORE_Y + 17.45)
label("Metal2", "TAIL", AXIS, CORE_Y + 19.0, port=False)

# supply feeds
# VSS comes in at the bottom edge on the control's left strap and VDD at the top edge on
# its right strap. VSS feeds reach their strap on TopMetal1; VDD feeds cross over it on
# TopMetal2 into a TopMetal2 trunk that doubles the VDD strap. Each feed runs from its
# pin's inner edge along the trunk, and counts every array whole.
vdd_bars = []
vss_feeds = []


def vss_feed(name, riser, parts):
    """Rise from Metal5 to TopMetal1 over the riser box, and across to the VSS strap; the
    strap's part waits for the VDD bars."""
    x1, y1, x2, y2 = riser
    box("TopMetal1", x1, y1, VSS_STRAP[1], y2)
    vss_feeds.append((name, (y1 + y2) / 2, [
        strip("TopMetal1", VSS_STRAP[0] - x2, y2 - y1),
        array("TopVia1", x1, y1, x2, y2),
        *parts,
    ]))


def vdd_feed(name, riser, parts):
    """Rise from TopMetal1 to TopMetal2 over the riser box, and across to the VDD trunk."""
    x1, y1, x2, y2 = riser
    x1 = max(x1, CROSSING)
    box("TopMetal1", x1, y1, x2, y2)
    box("TopMetal2", x1, y1, VDD_STRAP[1], y2)
    vdd_bars.append((y1, y2))
    middle = (y1 + y2) / 2
    record(name, "supply", [
        sheets(("TopMetal1", "TopMetal2"), TOP - 2.0 - middle, STRAP_WIDTH),
        strip("TopMetal2", VDD_STRAP[0] - x2, y2 - y1),
        array("TopVia2", x1, y1, x2, y2),
        *parts,
    ])


vss_sections = []


# buffer VSS
# Metal1 under the bottom rail for more Via1, then Metal2, Metal3 and Metal5 over it and
# out into the pocket; Metal4 only right of the outputs' drops.
rail = (0.2, BUF_Y - 4.4)
band = (0.2, BUF_Y + 0.45)
box("Metal1", AXIS - 8.3, rail[0], AXIS + 8.3, rail[1])
for metal in ("Metal2", "Metal3", "Metal5"):
    box(metal, AXIS - 8.3, band[0], POCKET[1], band[1])
box("Metal4", AXIS + 2.9, band[0], POCKET[1], band[1])
box("Metal5", POCKET[0], band[0], POCKET[1], band[1])
reach = POCKET[0] - AXIS - 8.3
vss_feed("VSS_buffer", (POCKET[0], band[0], POCKET[1], band[1]), [
    sheets(("Metal2", "Metal3", "Metal5"), reach, band[1] - band[0]),
    array("Via4", AXIS + 2.9, band[0], POCKET[1], band[1]),
    array("Via3", AXIS + 2.9, band[0], POCKET[1], band[1]),
    array("Via2", AXIS - 8.3, band[0], POCKET[1], band[1]),
    array("Via1", AXIS - 8.3, rail[0], AXIS + 8.3, rail[1]),
])
# the same TopMetal1 carries the keepers' VSS along the bottom edge
box("TopMetal1", VSS_STRAP[0], 0.0, RIGHT, CTRL_Y - 1.7)

# buffer VDD
# Metal1 over the upper rail, clear of the outputs' heads below it; Metal5 starts past
# the coupling capacitors' bottom plates.
# The band reaches as far beyond LP's plate as beyond LN's, on every metal.
rail = (BUF_Y + 10.4, BUF_Y + 13.4)
band = (BUF_Y + 9.9, BUF_Y + 14.5)
reach_left = 2 * AXIS - CROSSING
box("Metal1", AXIS - 8.3, BUF_Y + 11.4, AXIS + 8.3, rail[1])
for metal in ("Metal2", "Metal3", "Metal4"):
    box(metal, reach_left, band[0], POCKET[1], band[1])
box("Metal5", AXIS + 9.3, band[0], POCKET[1], band[1])
box("Metal5", reach_left, band[0], AXIS - 9.3, band[1])
cuts("Via4", reach_left, band[0], AXIS - 9.3, band[1])
riser = (POCKET[0], 10.0, POCKET[1], BUF_Y + 14.8)
reach = POCKET[0] - AXIS - 9.3
vdd_feed("VDD_buffer", riser, [
    array("TopVia1", CROSSING, band[0], POCKET[1], band[1]),
    sheets(("Metal2", "Metal3", "Metal4", "Metal5"), reach, band[1] - band[0]),
    array("Via4", AXIS + 9.3, band[0], POCKET[1], band[1]),
    array("Via3", reach_left, band[0], POCKET[1], band[1]),
    array("Via2", reach_left, band[0], POCKET[1], band[1]),
    array("Via1", AXIS - 8.2, rail[0], AXIS + 8.2, rail[1]),
])

# bank VSS
# A Metal2 plate inside the bank's follower-bias loop joins its VSS run. Metal3 and Metal4
# take it down under the bank, with a twin under LP's side, and Metal3 to Metal5 carry it
# along the gap under both trunks into the pocket. Metal5 passes along the top edge of
# the buffer's coupling capacitors, so its band starts 0.3 um above their 7.2 um wide
# bottom plates, beside which Mn.e asks 0.24 um.
plate = (AXIS + 9.0, BANK_Y - 10.75, AXIS + 14.8, BANK_Y - 4.82)
box("Metal2", *plate)
under = (BANK_Y - 13.18, BANK_Y - 11.5)
under5 = (BUF_TOP + 0.3, under[1])
bands = (("Metal3", under), ("Metal4", under), ("Metal5", under5))
twin = (2 * AXIS - plate[2], 2 * AXIS - plate[0])
riser = (POCKET[0], BUF_Y + 16.5, POCKET[1], under[1])
for metal in ("Metal3", "Metal4"):
    box(metal, plate[0], under[0], plate[2], plate[3])
    box(metal, twin[0], under[0], twin[1], BANK_Y - 5.5)
for metal, band in bands:
    box(metal, twin[0], band[0], POCKET[1], band[1])
    box(metal, *riser)
drop = [cuts("Via3", plate[0], under[1] + 0.3, plate[2], plate[3])]
for name, band in (("Via3", under), ("Via4", under5)):
    cuts(name, twin[0], band[0], plate[0] - 0.3, band[1])
    drop.append(cuts(name, plate[0], band[0], POCKET[1], band[1]) + cuts(name, *riser[:3], under[0] - 0.3))
cuts("Via3", twin[0], under[1] + 0.3, twin[1], BANK_Y - 5.5)
vss_feed("VSS_bank", (POCKET[0], riser[1], POCKET[1], BANK_Y - 12.7), [
    routes.parallel(*(strip(metal, POCKET[0] - plate[2], band[1] - band[0]) for metal, band in bands)),
    routes.via_array("Via4", drop[2]),
    routes.via_array("Via3", drop[0] + drop[1]),
    sheets(("Metal3", "Metal4"), plate[3] - under[1], plate[2] - plate[0]),
    array("Via2", *plate),
])

# bank VDD
# Metal1 from the VDD rail's right end fills the bank's empty corner and the pocket;
# the stack above it keeps 7 um off LN's trunk.
plate = (AXIS + 16.0, BANK_Y - 11.0, POCKET[1], BANK_Y - 4.055)
box("Metal1", *plate)
high = (CROSSING, BANK_Y - 11.0, POCKET[1], BANK_Y - 4.3)
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    box(metal, *high)
vdd_feed("VDD_bank", high, [
    array("TopVia1", *high),
    array("Via4", *high),
    array("Via3", *high),
    array("Via2", *high),
    array("Via1", *high),
])

# core VSS
# Metal1 under the source rail for more Via1, then Metal2 to Metal5 out into the pocket.
# Metal5 stays 0.6 um off the bank's wide plate below
rail = (CORE_Y - 4.35, CORE_Y - 0.5)
band = (CORE_Y - 4.35, CORE_Y - 0.5)
box("Metal1", AXIS - 7.17, rail[0], AXIS + 7.17, CORE_Y - 1.95)
# The band runs as far under LP's trunk as under LN's.
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    box(metal, AXIS - 16.0, band[0], POCKET[1], band[1])
reach = POCKET[0] - AXIS - 7.17
vss_feed("VSS_core", (POCKET[0], BANK_Y + 18.2, POCKET[1], band[1]), [
    sheets(("Metal2", "Metal3", "Metal4", "Metal5"), reach, band[1] - band[0]),
    array("Via4", AXIS - 16.0, band[0], POCKET[1], band[1]),
    array("Via3", AXIS - 16.0, band[0], POCKET[1], band[1]),
    array("Via2", AXIS - 16.0, band[0], POCKET[1], band[1]),
    array("Via1", AXIS - 7.1, rail[0], AXIS + 7.1, rail[1]),
])

# tail VDD
# Metal2 from the right side of the tail's ring, Metal3 to Metal5 over the pocket 7 um off
# LN's trunk.
plate = (AXIS + 22.0, TAIL_Y + 3.3, POCKET[1], TAIL_Y + 10.2)
box("Metal2", *plate)
riser = (CROSSING, TAIL_Y + 3.3, POCKET[1], TAIL_Y + 10.2)
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, *riser)
vdd_feed("VDD_tail", riser, [
    array("TopVia1", *riser),
    array("Via4", *riser),
    array("Via3", *riser),
    array("Via2", AXIS + 22.5, plate[1], POCKET[1], plate[3]),
])

# keepers
# Each rail takes Metal2 to Metal5 along its length, with gaps on Metal2 and Metal3 where
# the taps' wires cross, and TopMetal1 over it: VDD's joins the control's VDD strap beside
# it, VSS's runs down to the bottom edge.
keep_y = (KEEP_Y + 0.3, KEEP_TOP - 0.3)
gaps = sorted(KEEP_TAP.values())
for net, rail, metal_box, top_box in (
    ("VDD", KEEP_VDD, (KEEP_VDD[0] - 0.1, KEEP_VDD[1] - 0.08), (VDD_STRAP[0], KEEP_VDD[1] + 0.14)),
    ("VSS", KEEP_VSS, (KEEP_VSS[0] - 0.1, KEEP_VSS[1] + 0.1), (KEEP_VSS[0] - 0.1, RIGHT)),
):
    counts = {name: 0 for name in ("Via1", "Via2", "Via3", "Via4")}
    edges = [keep_y[0]] + [g for tap in gaps for g in (tap - 0.6, tap + 0.6)] + [keep_y[1]]
    pieces = [(a, b) for a, b in zip(edges[::2], edges[1::2]) if b - a > 1.0]
    for y1, y2 in pieces:
        for metal in ("Metal2", "Metal3"):
            box(metal, metal_box[0], y1, metal_box[1], y2)
        counts["Via1"] += cuts("Via1", rail[0], y1, min(rail[1], metal_box[1]), y2)
        counts["Via2"] += cuts("Via2", metal_box[0], y1, metal_box[1], y2)
        counts["Via3"] += cuts("Via3", metal_box[0], y1, metal_box[1], y2)
    for metal in ("Metal4", "Metal5"):
        box(metal, metal_box[0], keep_y[0], metal_box[1], keep_y[1])
    counts["Via4"] = cuts("Via4", metal_box[0], keep_y[0], metal_box[1], keep_y[1])
    low = 0.0 if net == "VSS" else keep_y[0]
    box("TopMetal1", top_box[0], low, top_box[1], keep_y[1])
    top_via1 = array("TopVia1", max(metal_box[0], top_box[0]), keep_y[0], min(metal_box[1], top_box[1]), keep_y[1])
    parts = [top_via1] + [routes.via_array(name, counts[name]) for name in ("Via4", "Via3", "Via2", "Via1")]
    if net == "VDD":
        record("VDD_keepers", "supply", [
            sheets(("TopMetal1", "TopMetal2"), TOP - 2.0 - keep_y[1], STRAP_WIDTH),
            strip("TopMetal1", rail[0] - VDD_STRAP[1], keep_y[1] - keep_y[0]),
            *parts,
        ])
    else:
        record("VSS_keepers", "supply", [
            strip("TopMetal1", top_box[0] - VSS_STRAP[1], CTRL_Y - 1.7),
            strip("TopMetal1", keep_y[0], top_box[1] - top_box[0]),
            *parts,
        ])

# control: its straps are the trunks
record("VSS_control", "supply", [strip("TopMetal1", CTRL_Y - 2.0, STRAP_WIDTH)])
record("VDD_control", "supply", [sheets(("TopMetal1", "TopMetal2"), TOP - 2.0 - CTRL_TOP, STRAP_WIDTH)])

# trunks
# VSS's strap reaches the bottom edge and is doubled on TopMetal2 between the VDD bars;
# VDD's reaches the top edge and is doubled on TopMetal2 from its lowest bar up, with
# TopVia2 only under that TopMetal2.
box("TopMetal1", VSS_STRAP[0], 0.0, VSS_STRAP[1], CTRL_Y + 1.0)
box("TopMetal1", VDD_STRAP[0], CTRL_TOP - 1.0, VDD_STRAP[1], TOP)
lowest = min(y1 for y1, _ in vdd_bars)
box("TopMetal2", VDD_STRAP[0], lowest, VDD_STRAP[1], TOP)
cuts("TopVia2", VDD_STRAP[0], lowest, VDD_STRAP[1], TOP)
pin("TopMetal2", VDD_STRAP[0], TOP - 2.0, VDD_STRAP[1], TOP)
label("TopMetal2", "VDD", sum(VDD_STRAP) / 2, TOP - 1.0)
edges = [0.0] + [y for y1, y2 in sorted(vdd_bars) for y in (y1 - 2.0, y2 + 2.0)] + [CTRL_TOP - 1.0]
for y1, y2 in zip(edges[::2], edges[1::2]):
    if y2 - y1 >= 2.0:
        box("TopMetal2", VSS_STRAP[0], y1, VSS_STRAP[1], y2)
        cuts("TopVia2", VSS_STRAP[0], max(y1, CTRL_Y), VSS_STRAP[1], y2)
        vss_sections.append((y1, y2))
pin("TopMetal2", VSS_STRAP[0], 0.0, VSS_STRAP[1], 2.0)
label("TopMetal2", "VSS", sum(VSS_STRAP) / 2, 1.0)


def vss_strap(y):
    """The VSS strap from its pin's inner edge up to y, doubled where a section runs."""
    double = sum(max(0.0, min(y, y2) - max(2.0, y1)) for y1, y2 in vss_sections)
    single = y - 2.0 - double
    parts = []
    if single > 1e-6:
        parts.append(strip("TopMetal1", single, STRAP_WIDTH))
    if double > 1e-6:
        parts.append(sheets(("TopMetal1", "TopMetal2"), double, STRAP_WIDTH))
    return parts


for name, middle, parts in vss_feeds:
    record(name, "supply", [*vss_strap(middle), *parts])

# logic
# The control's outputs leave its top edge on Metal4, cross over the tail on Metal5 to
# the spines and reach the blocks on Metal3 runs.
for net, spine in SPINE.items():
    x, y, _ = ctrl_pins[net]
    wire("Metal4", [(x, y), (x, OVER[net])])
    via("Metal4", "Metal5", x, OVER[net])
    wire("Metal5", [(x, OVER[net]), (spine, OVER[net])])
    via("Metal4", "Metal5", spine, OVER[net])


def run(net, y, x_to, lower):
    """Metal3 from the net's spine to x_to at height y, then down to the block's metal."""
    spine = SPINE[net]
    via("Metal3", "Metal4", spine, y)
    box("Metal4", spine - 0.15, y, spine + 0.15, OVER[net])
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

# keepers' taps: into the control's right edge and out to the IP's right edge
for net, y in KEEP_TAP.items():
    box("Via1", KEEP_TAP_X - 0.095, y - 0.095, KEEP_TAP_X + 0.095, y + 0.095)
    via("Metal2", "Metal3", KEEP_TAP_X, y)
    x, pin_y, _ = ctrl_pins[net]
    edge = CTRL_X + ctrl_cell.dbbox().width()
    box("Metal3", edge, min(y, pin_y) - 0.15, KEEP_TAP_X, max(y, pin_y) + 0.15)
    box("Metal3", KEEP_TAP_X, y - 0.15, RIGHT, y + 0.15)
    pin("Metal3", RIGHT - 0.5, y - 0.15, RIGHT, y + 0.15)
    label("Metal3", net, RIGHT - 0.25, y)

# outputs straight down to the bottom edge on Metal4
for side, net in ((1, "OUTP"), (-1, "OUTN")):
    # a Metal1 head on the 0.16 um output strip, for the cut
    x = AXIS + side * 2.32
    box("Metal1", x - 0.15, BUF_Y + 9.1, x + 0.15, BUF_Y + 9.8)
    via("Metal1", "Metal4", x, BUF_Y + 9.45)
    box("Metal4", x - 0.2, 0.0, x + 0.2, BUF_Y + 9.65)
    pin("Metal4", x - 0.2, 0.0, x + 0.2, 1.0)
    label("Metal4", net, x, 0.5)

# IREF from the tail's reference link, on Metal3 up to the top edge
# The landing stands above the link, clear of the GATE rail below.
iref_x = AXIS - 19.13 + 17.0
box("Via1", iref_x - 0.095, TAIL_Y + 7.105, iref_x + 0.095, TAIL_Y + 7.295)
box("Metal2", iref_x - 0.2, TAIL_Y + 7.04, iref_x + 0.2, TAIL_Y + 7.6)
box("Via2", iref_x - 0.095, TAIL_Y + 7.35, iref_x + 0.095, TAIL_Y + 7.54)
box("Metal3", iref_x - 0.15, TAIL_Y + 7.29, iref_x + 0.15, TOP)
pin("Metal3", iref_x - 0.15, TOP - 0.5, iref_x + 0.15, TOP)
label("Metal3", "IREF", iref_x, TOP - 0.25)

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
routes.write_table(TABLE, table)

# plot
render(GDS, PNG)
