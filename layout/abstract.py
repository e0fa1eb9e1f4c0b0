import argparse
import math
import os
import re
import sys

import klayout.db as db

# routing layers of the kit's tech LEF, with their GDS numbers from sg13g2.map
METALS = [
    ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
    ("TopMetal1", 126), ("TopMetal2", 134),
]
DRAWING = 0
PIN_BOXES = 2
LABELS = (2, 25)
GRID_UM = 0.005
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")


def fail(message):
    sys.exit(f"abstract: {message}")


def names(text):
    return [name for name in re.split(r"[\s,]+", text or "") if name]


def subckt_ports(path, cell):
    with open(path) as handle:
        lines = handle.read().splitlines()
    for i, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != cell:
            continue
        for more in lines[i + 1:]:
            if not more.startswith("+"):
                break
            fields += more[1:].split()
        return [field for field in fields[2:] if "=" not in field]
    fail(f"no .subckt {cell} in {path}")


def directions(text, ports):
    found = {}
    for item in names(text):
        name, _, direction = item.partition("=")
        direction = direction.upper()
        if name not in ports or direction not in DIRECTIONS:
            fail(f"--direction {item}: want PORT=INPUT, OUTPUT, INOUT or FEEDTHRU for a port")
        found[name] = direction
    return found


def containing(region, point):
    return [polygon for polygon in region.each()
            if polygon.bbox().contains(point) and polygon.inside(point)]


def touches(box, frame):
    return (box.left <= frame.left or box.bottom <= frame.bottom
            or box.right >= frame.right or box.top >= frame.top)


def main():
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn analog block")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--ports", help="port names in order; other labels are probes")
    parser.add_argument("--schematic", help="SPICE file whose .subckt gives the ports")
    parser.add_argument("--direction", default="", help="NAME=INPUT,NAME=OUTPUT,...; others INOUT")
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--inner-pins", default="", help="ports whose pins may stay off the edge")
    args = parser.parse_args()

    # cell
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{args.gds} has {len(tops)} top cells, not one")
    top = tops[0]
    cell = top.name
    dbu = layout.dbu
    grid = max(1, round(GRID_UM / dbu))

    # ports
    if args.ports is not None:
        ports = names(args.ports)
    elif args.schematic:
        ports = subckt_ports(args.schematic, cell)
    else:
        ports = None
    power, ground = set(names(args.power)), set(names(args.ground))

    # metal, top-cell labels and pin boxes
    metal = {}
    boxes = {}
    labels = []
    for name, number in METALS:
        metal[name] = db.Region()
        boxes[name] = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer != number:
                continue
            if info.datatype == DRAWING:
                metal[name] += db.Region(top.begin_shapes_rec(index))
            if info.datatype == PIN_BOXES:
                boxes[name] += db.Region(top.shapes(index))
            if info.datatype in LABELS:
                for shape in top.shapes(index).each(db.Shapes.STexts):
                    text = shape.text
                    labels.append((text.string, name, db.Point(text.x, text.y)))
        metal[name].merge()
    if ports is None:
        ports = list(dict.fromkeys(string for string, _, _ in labels))
    if len(set(ports)) != len(ports):
        fail("a port is named twice")
    labelled = {port: [] for port in ports}
    for string, name, point in labels:
        if string in labelled:
            labelled[string].append((name, point))
    missing = [port for port, found in labelled.items() if not found]
    if missing:
        fail(f"no label in the top cell of {args.gds} for {' '.join(missing)}")
    direction = directions(args.direction, ports)
    inner = names(args.inner_pins)
    unknown = [port for port in inner if port not in ports]
    if unknown:
        fail(f"--inner-pins names {' '.join(unknown)}, which are no ports")

    # pin shapes
    # A pin box only cuts the labelled piece, so that other metal under the box stays
    # an obstruction instead of joining the pin of a net it does not carry.
    pins = {port: {} for port in ports}
    owner = {}
    for port, found in labelled.items():
        for name, point in found:
            polygons = containing(metal[name], point)
            if not polygons:
                fail(f"label {port} at {point.x * dbu:.3f} {point.y * dbu:.3f} lies on no {name}")
            pieces = db.Region()
            for polygon in polygons:
                key = (name, str(polygon))
                if owner.setdefault(key, port) != port:
                    fail(f"labels {owner[key]} and {port} lie on one piece of {name}")
                pieces.insert(polygon)
            pin_boxes = containing(boxes[name], point)
            if pin_boxes:
                pieces &= db.Region(pin_boxes)
            if pieces.is_empty():
                fail(f"the pin box at label {port} at {point.x * dbu:.3f} {point.y * dbu:.3f} "
                     f"holds none of its {name}")
            pins[port].setdefault(name, db.Region()).insert(pieces)

    # frame
    bbox = top.bbox()
    if bbox.empty():
        fail(f"{cell} is empty")
    left, bottom = math.floor(bbox.left / grid) * grid, math.floor(bbox.bottom / grid) * grid
    width = math.ceil((bbox.right - left) / grid) * grid
    height = math.ceil((bbox.top - bottom) / grid) * grid
    frame = db.Box(left, bottom, left + width, bottom + height)

    # grid
    # Every vertex is rounded to the manufacturing grid before pins and blockages are split,
    # so that the two still meet exactly; drawn cells are on the grid already.
    pinned = {name: db.Region() for name, _ in METALS}
    for port in ports:
        for name, region in pins[port].items():
            pins[port][name] = region.merged().snapped(grid, grid)
            pinned[name] += pins[port][name]

    # pins off the edge
    # Every metal is blocked over the whole frame, so a parent router cannot reach a pin
    # that stays inside it; such a pin is most likely a label or pin box in the wrong place.
    stranded = []
    for port in ports:
        reach = db.Region()
        for region in pins[port].values():
            reach += region
        if port not in inner and not touches(reach.bbox(), frame):
            stranded.append(port)
    if stranded:
        fail(f"pins {' '.join(stranded)} do not reach the edge of {cell}; "
             "name them in --inner-pins if meant")

    # blocked area
    # Each metal is blocked over the whole frame but for its pins, so that a parent
    # router keeps off the block and reaches the pins from the edge only.
    blocked = {name: db.Region(frame) - pinned[name] for name, _ in METALS}

    def um(value):
        return f"{value * dbu:.3f}"

    def shapes(region, indent):
        for piece in region.decompose_trapezoids_to_region().each():
            if piece.is_box():
                box = piece.bbox()
                coordinates = " ".join(um(v) for v in (box.left, box.bottom, box.right, box.top))
                lines.append(f"{indent}RECT {coordinates} ;")
            else:
                coordinates = " ".join(f"{um(p.x)} {um(p.y)}" for p in piece.each_point_hull())
                lines.append(f"{indent}POLYGON {coordinates} ;")

    # header
    # Shapes stay in the GDS cell's own coordinates, which is how signoff's lef check reads
    # them; ORIGIN moves the lower-left corner to the placement point, and FOREIGN gives that
    # corner in the GDS cell, as KLayout's DEF reader wants when it puts the GDS in a block.
    lines = [
        f"# generated by layout/abstract.py from {args.gds}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} {um(left)} {um(bottom)} ;",
        f"  ORIGIN {um(-left)} {um(-bottom)} ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins
    for port in ports:
        use = "POWER" if port in power else "GROUND" if port in ground else "SIGNAL"
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction.get(port, 'INOUT')} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for name, _ in METALS:
            if name in pins[port]:
                lines.append(f"      LAYER {name} ;")
                shapes(pins[port][name], "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    lines.append("  OBS")
    for name, _ in METALS:
        if not blocked[name].is_empty():
            lines.append(f"    LAYER {name} ;")
            shapes(blocked[name], "      ")
    lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    folder = os.path.dirname(args.lef)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.lef, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()
