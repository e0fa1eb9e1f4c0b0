import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "abstract.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
PORTS = "VDD VSS EN OUT RANGE"
INNER = "EN,RANGE"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TOP_GDS = ROOT / "build" / "gds" / "fantail.gds"
TOP_LEF = ROOT / "build" / "lef" / "fantail.lef"

# A small block with its lower-left corner away from the origin. The EN wire ends in a
# subcell, whose own EN and IREF labels must not count, and mid and TAP are probe labels.
# RANGE sits inside the bounding box of the L-shaped Metal1 wire, and OUT and the Metal4
# wire are off the manufacturing grid.
CELL = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
stub = layout.create_cell("stub")


def layer(number, datatype):
    return layout.layer(number, datatype)


top.shapes(layer(8, 0)).insert(db.Box(-2000, -1000, 8000, -600))
top.shapes(layer(8, 2)).insert(db.Text("VSS", 0, -800))
top.shapes(layer(8, 25)).insert(db.Text("TAP", 6000, -800))
top.shapes(layer(8, 0)).insert(db.Box(-2000, 3000, 8000, 3400))
top.shapes(layer(8, 25)).insert(db.Text("VDD", 7000, 3200))
top.shapes(layer(8, 0)).insert(db.Polygon([
    db.Point(1000, 0), db.Point(4000, 0), db.Point(4000, 200),
    db.Point(1200, 200), db.Point(1200, 2000), db.Point(1000, 2000)]))
top.shapes(layer(8, 0)).insert(db.Box(2000, 800, 2400, 1200))
top.shapes(layer(8, 2)).insert(db.Text("RANGE", 2200, 1000))
top.shapes(layer(10, 0)).insert(db.Box(0, 1000, 3000, 1200))
top.shapes(layer(10, 2)).insert(db.Text("EN", 500, 1100))
top.shapes(layer(10, 0)).insert(db.Box(5000, 0, 5200, 2500))
top.shapes(layer(10, 25)).insert(db.Text("mid", 5100, 1000))
top.shapes(layer(126, 0)).insert(db.Box(3999, 4002, 6001, 5998))
top.shapes(layer(126, 25)).insert(db.Text("OUT", 5000, 5000))
top.shapes(layer(63, 0)).insert(db.Text("nmos", 1100, 1000))
top.shapes(layer(30, 25)).insert(db.Text("KEY", 0, 5000))
top.shapes(layer(50, 0)).insert(db.Box(1001, 4002, 3003, 4198))
stub.shapes(layer(10, 0)).insert(db.Box(0, 0, 200, 1000))
stub.shapes(layer(10, 2)).insert(db.Text("EN", 100, 500))
stub.shapes(layer(10, 2)).insert(db.Text("IREF", 100, 500))
top.insert(db.CellInstArray(stub.cell_index(), db.Trans(db.Point(3000, 1000))))
layout.write(sys.argv[1])
"""

# A Metal5 wire whose BIAS pin box holds its left end and the end of a second wire, a
# TopMetal2 trunk under the LP pad, whose pin box is a polygon, and a Metal1 wire whose TAP
# label lies outside the pin box drawn at its other end. EDGE's pin box only touches its wire.
BOXED = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("boxed")


def layer(number, datatype):
    return layout.layer(number, datatype)


top.shapes(layer(67, 0)).insert(db.Box(0, 0, 20000, 500))
top.shapes(layer(67, 0)).insert(db.Box(0, 600, 20000, 700))
top.shapes(layer(67, 2)).insert(db.Box(0, -200, 1000, 700))
top.shapes(layer(67, 2)).insert(db.Text("BIAS", 500, 250))
top.shapes(layer(67, 0)).insert(db.Box(2000, 1500, 3000, 1800))
top.shapes(layer(67, 2)).insert(db.Box(3000, 1500, 4000, 1800))
top.shapes(layer(67, 25)).insert(db.Text("EDGE", 3000, 1650))
top.shapes(layer(134, 0)).insert(db.Box(5000, 2000, 7000, 10000))
top.shapes(layer(134, 0)).insert(db.Box(4000, 8000, 8000, 10000))
top.shapes(layer(134, 2)).insert(db.Polygon([
    db.Point(4000, 8000), db.Point(8000, 8000), db.Point(8000, 10000), db.Point(4000, 10000)]))
top.shapes(layer(134, 2)).insert(db.Text("LP", 6000, 9000))
top.shapes(layer(8, 0)).insert(db.Box(0, 3000, 20000, 3300))
top.shapes(layer(8, 2)).insert(db.Box(0, 3000, 1000, 3300))
top.shapes(layer(8, 25)).insert(db.Text("TAP", 19500, 3150))
layout.write(sys.argv[1])
"""

# Flattened metal per layer, rounded to the manufacturing grid, against the LEF's shapes,
# which are in the GDS cell's coordinates.
CHECK = """
import json
import sys
import klayout.db as db

gds, abstract = sys.argv[1], json.loads(sys.argv[2])
numbers = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
           "TopMetal1": 126, "TopMetal2": 134}
layout = db.Layout()
layout.read(gds)
top = layout.top_cells()[0]


def region(shapes):
    result = db.Region()
    for points in shapes:
        result.insert(db.Polygon([db.Point(round(x / layout.dbu), round(y / layout.dbu)) for x, y in points]))
    return result.merged()


def area(region):
    return region.area() * layout.dbu ** 2


report = {"uncovered": {}, "pin_overlaps_obs": {}, "pins": {}}
for name, number in numbers.items():
    index = layout.find_layer(number, 0)
    metal = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    metal = metal.snapped(5, 5)
    pins = db.Region()
    for pin, layers in abstract["pins"].items():
        if name not in layers:
            continue
        shapes = region(layers[name])
        points = []
        for datatype in (2, 25):
            label = layout.find_layer(number, datatype)
            if label is not None:
                points += [db.Point(s.text.x, s.text.y) for s in top.shapes(label).each(db.Shapes.STexts)
                           if s.text.string == pin]
        labelled = db.Region([p for p in metal.each() if any(p.inside(q) for q in points)])
        report["pins"].setdefault(pin, {})[name] = {
            "area": area(shapes),
            "off_metal": area(shapes - metal),
            "off_label": area(shapes - labelled),
            "label_uncovered": area(labelled - shapes),
        }
        pins += shapes
    obs = region(abstract["obs"].get(name, []))
    report["uncovered"][name] = area(metal - pins - obs)
    report["pin_overlaps_obs"][name] = area(pins & obs)
print(json.dumps(report))
"""

# One instance placed by DEF, read once with the LEF's shapes and once with the GDS in their
# place. The pins must land on the placed metal, and pins and obstructions fill the frame.
PLACE = """
import sys
import klayout.db as db

gds, lef, place = sys.argv[1:4]
numbers = {"Metal1": 8, "Metal2": 10, "TopMetal1": 126}


def read(resolution):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [lef]
    config.macro_resolution_mode = resolution
    cells = db.Layout()
    cells.read(gds)
    config.macro_layouts = [cells]
    layout = db.Layout()
    layout.read(place, options)
    return layout


def flat(layout, match):
    top = layout.top_cells()[0]
    result = db.Region()
    for index in layout.layer_indexes():
        if match(layout.get_info(index)):
            result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


from_lef, from_gds = read(1), read(2)
frame = db.Region(db.Box(10000, 20000, 20000, 27000))
for name, number in numbers.items():
    drawn = flat(from_gds, lambda info: (info.layer, info.datatype) == (number, 0)).snapped(5, 5)
    pins = flat(from_lef, lambda info: info.name == name + ".PIN")
    abstract = flat(from_lef, lambda info: info.name in (name + ".PIN", name + ".OBS"))
    assert not drawn.is_empty() and not pins.is_empty(), name
    assert (pins - drawn).is_empty(), name
    assert (abstract ^ frame).is_empty(), name
print("placed")
"""

# Placed blocks and the LP and LN pieces of the top, less their pin boxes, as 1 um grids of
# points in nanometres. The grids stand 2 nm inside each area's box, off the 5 nm grid, so
# that no point lies on the edge between a pin and an obstruction.
TOP_AREAS = """
import json
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
nm = round(0.001 / layout.dbu)
step = 1000 * nm


def grid(region):
    box = region.bbox()
    inset = 2 * nm
    xs = list(range(box.left + inset, box.right - inset, step)) + [box.right - inset]
    ys = list(range(box.bottom + inset, box.top - inset, step)) + [box.top - inset]
    polygons = list(region.each())
    return [[x // nm, y // nm] for x in xs for y in ys
            if any(polygon.inside(db.Point(x, y)) for polygon in polygons)]


areas = {}
for instance in top.each_inst():
    name = instance.cell.name
    if name in ("fantail_core", "fantail_bank"):
        box = instance.bbox()
        areas[f"{name} at {box.left * layout.dbu:g} {box.bottom * layout.dbu:g}"] = grid(db.Region(box))

metal = db.Region(top.begin_shapes_rec(layout.layer(134, 0))).merged()
boxes = db.Region(top.shapes(layout.layer(134, 2)))
for datatype in (2, 25):
    for shape in top.shapes(layout.layer(134, datatype)).each(db.Shapes.STexts):
        if shape.text.string not in ("LP", "LN"):
            continue
        point = db.Point(shape.text.x, shape.text.y)
        pieces = db.Region([polygon for polygon in metal.each() if polygon.inside(point)])
        pads = db.Region([polygon for polygon in boxes.each() if polygon.inside(point)])
        areas[f"{shape.text.string} trunk"] = grid(pieces - pads)
print(json.dumps(areas))
"""

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN placed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 1 ;
- u0 tiny + PLACED ( 10000 20000 ) N ;
END COMPONENTS
END DESIGN
"""


def run(*args):
    return subprocess.run([PYTHON_EXE, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def klayout(code, *args):
    assert Path(PYTHON_EXE).exists(), f"PYTHON_EXE {PYTHON_EXE} is missing; the abstract needs KLayout"
    done = run("-c", code, *args)
    assert done.returncode == 0, done.stderr
    return done.stdout


def parse(text):
    abstract = {"pins": {}, "obs": {}, "header": {}}
    shapes = None
    for line in text.splitlines():
        fields = line.replace(";", " ").split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key == "PIN":
            pin = abstract["pins"].setdefault(fields[1], {"layers": {}})
            target = pin["layers"]
        elif key in ("DIRECTION", "USE") and shapes is None:
            pin[key] = fields[1]
        elif key == "OBS":
            target = abstract["obs"]
        elif key == "LAYER":
            shapes = target.setdefault(fields[1], [])
        elif key == "RECT":
            x1, y1, x2, y2 = map(float, fields[1:5])
            shapes.append([(x1, y1), (x2, y1), (x2, y2), (x1, y2)])
        elif key == "POLYGON":
            values = list(map(float, fields[1:]))
            shapes.append(list(zip(values[0::2], values[1::2])))
        elif key == "END":
            shapes = None
        else:
            abstract["header"][key] = fields[1:]
    return abstract


def nanometres(shape):
    return [(round(x * 1000), round(y * 1000)) for x, y in shape]


def covers(shape, point):
    x, y = point
    inside = False
    for (x1, y1), (x2, y2) in zip(shape, shape[1:] + shape[:1]):
        on_line = (x2 - x1) * (y - y1) == (y2 - y1) * (x - x1)
        if on_line and min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2):
            return True
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            inside = not inside
    return inside


def layer_shapes(abstract, metal):
    pins = {name: [nanometres(shape) for shape in pin["layers"].get(metal, [])]
            for name, pin in abstract["pins"].items()}
    obs = [nanometres(shape) for shape in abstract["obs"].get(metal, [])]
    return pins, obs


def rectangle(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def frame_of(abstract):
    header = abstract["header"]
    left, bottom = (-round(float(value) * 1000) for value in header["ORIGIN"])
    width, height = round(float(header["SIZE"][0]) * 1000), round(float(header["SIZE"][2]) * 1000)
    return left, bottom, left + width, bottom + height


def geometry(gds, abstract):
    pins = {name: pin["layers"] for name, pin in abstract["pins"].items()}
    data = json.dumps({"pins": pins, "obs": abstract["obs"]})
    return json.loads(klayout(CHECK, gds, data))


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("abstract")
    gds = folder / "tiny.gds"
    klayout(CELL, gds)
    return gds


def abstract_of(gds, *options, lef=None):
    lef = lef or gds.parent / "lef" / "tiny.lef"
    done = run(SCRIPT, gds, lef, *options)
    return done, lef


@pytest.fixture(scope="module")
def lef(tiny):
    lef = tiny.parent / "written" / "tiny.lef"
    done, _ = abstract_of(tiny, "--ports", PORTS, "--direction", "EN=INPUT,OUT=OUTPUT", "--inner-pins", INNER,
                          lef=lef)
    assert done.returncode == 0, done.stderr
    return lef


@pytest.fixture(scope="module")
def written(lef):
    return lef.read_text()


@pytest.fixture(scope="module")
def boxed(tmp_path_factory):
    gds = tmp_path_factory.mktemp("boxed") / "boxed.gds"
    klayout(BOXED, gds)
    return gds


@pytest.fixture(scope="module")
def boxed_written(boxed):
    done, lef = abstract_of(boxed, "--ports", "BIAS LP TAP", lef=boxed.parent / "written" / "boxed.lef")
    assert done.returncode == 0, done.stderr
    return lef.read_text()


def test_header_frame_and_library_end(written, tiny):
    lines = written.splitlines()
    assert lines[0].startswith("#") and "layout/abstract.py" in lines[0] and str(tiny) in lines[0]
    assert "VERSION 5.8 ;" in lines
    assert 'BUSBITCHARS "[]" ;' in lines and 'DIVIDERCHAR "/" ;' in lines
    assert "  DATABASE MICRONS 1000 ;" in lines
    assert lines[-1] == "END LIBRARY"
    header = parse(written)["header"]
    assert header["MACRO"] == ["tiny"]
    assert header["CLASS"] == ["BLOCK"]
    assert header["SYMMETRY"] == ["X", "Y"]
    assert "SITE" not in header


def test_size_origin_and_foreign_follow_the_bounding_box(written):
    abstract = parse(written)
    header = abstract["header"]
    assert header["SIZE"] == ["10.000", "BY", "7.000"]
    assert header["ORIGIN"] == ["2.000", "1.000"]
    assert header["FOREIGN"] == ["tiny", "-2.000", "-1.000"]
    shapes = [shape for pin in abstract["pins"].values() for layer in pin["layers"].values() for shape in layer]
    shapes += [shape for layer in abstract["obs"].values() for shape in layer]
    for shape in shapes:
        for x, y in shape:
            assert -2.0 <= x <= 8.0 and -1.0 <= y <= 6.0, shape


def test_coordinates_sit_on_the_manufacturing_grid(written):
    for line in written.splitlines():
        if line.strip().startswith(("RECT", "POLYGON", "SIZE", "ORIGIN", "FOREIGN")):
            for value in re.findall(r"-?\d+\.\d+", line):
                assert re.fullmatch(r"-?\d+\.\d{3}", value), line
                assert round(float(value) * 1000) % 5 == 0, line


def test_pins_follow_the_port_order_with_their_use_and_direction(written):
    pins = parse(written)["pins"]
    assert list(pins) == PORTS.split()
    assert {name: pin["USE"] for name, pin in pins.items()} == {
        "VDD": "POWER", "VSS": "GROUND", "EN": "SIGNAL", "OUT": "SIGNAL", "RANGE": "SIGNAL"}
    assert {name: pin["DIRECTION"] for name, pin in pins.items()} == {
        "VDD": "INOUT", "VSS": "INOUT", "EN": "INPUT", "OUT": "OUTPUT", "RANGE": "INOUT"}
    assert {name: list(pin["layers"]) for name, pin in pins.items()} == {
        "VDD": ["Metal1"], "VSS": ["Metal1"], "EN": ["Metal2"], "OUT": ["TopMetal1"], "RANGE": ["Metal1"]}


def test_each_pin_is_the_whole_labelled_piece_of_metal(written, tiny):
    report = geometry(tiny, parse(written))
    for pin, layers in report["pins"].items():
        for name, figures in layers.items():
            assert figures["off_metal"] == 0, (pin, name)
            assert figures["off_label"] == 0, (pin, name)
            assert figures["label_uncovered"] == 0, (pin, name)
    # the EN wire and the subcell's stub
    assert report["pins"]["EN"]["Metal2"]["area"] == pytest.approx(3.0 * 0.2 + 0.2 * 1.0)
    assert report["pins"]["RANGE"]["Metal1"]["area"] == pytest.approx(0.4 * 0.4)
    assert "        RECT 4.000 4.000 6.000 6.000 ;" in written.splitlines()


def test_pins_and_obstructions_cover_all_metal_without_overlap(written, tiny):
    report = geometry(tiny, parse(written))
    assert report["uncovered"] == {name: 0 for name in report["uncovered"]}
    assert report["pin_overlaps_obs"] == {name: 0 for name in report["pin_overlaps_obs"]}
    assert list(parse(written)["obs"]) == METALS
    lines = written.splitlines()
    start = lines.index("    LAYER Metal4 ;", lines.index("  OBS"))
    assert lines[start + 1:start + 3] == ["      RECT -2.000 -1.000 8.000 6.000 ;", "    LAYER Metal5 ;"]


@pytest.mark.parametrize("cell", ["tiny", "boxed"])
def test_every_point_of_the_frame_is_pin_or_obstruction_on_every_metal(cell, written, boxed_written):
    abstract = parse({"tiny": written, "boxed": boxed_written}[cell])
    left, bottom, right, top = frame_of(abstract)

    # points 2 nm off the 5 nm grid, so that none lies on an edge
    points = [(x, y) for x in range(left + 2, right, 100) for y in range(bottom + 2, top, 100)]
    wrong = []
    for metal in METALS:
        pins, obs = layer_shapes(abstract, metal)
        pin_shapes = [shape for shapes in pins.values() for shape in shapes]
        for point in points:
            in_pin = any(covers(shape, point) for shape in pin_shapes)
            in_obs = any(covers(shape, point) for shape in obs)
            if in_pin == in_obs:
                wrong.append((metal, point, "both" if in_pin else "neither"))
    assert not wrong, wrong[:10]


def test_a_pin_box_limits_the_pin_to_the_box(boxed, boxed_written):
    abstract = parse(boxed_written)
    assert abstract["pins"]["BIAS"]["layers"] == {"Metal5": [rectangle(0.0, 0.0, 1.0, 0.5)]}
    assert abstract["pins"]["LP"]["layers"] == {"TopMetal2": [rectangle(4.0, 8.0, 8.0, 10.0)]}

    # the rest of the BIAS wire, the other wire under its box, and the trunk under LP
    for metal, point in [("Metal5", (10000, 250)), ("Metal5", (500, 650)), ("TopMetal2", (6000, 5000))]:
        pins, obs = layer_shapes(abstract, metal)
        assert any(covers(shape, point) for shape in obs), (metal, point)
        assert not any(covers(shape, point) for shapes in pins.values() for shape in shapes), metal

    report = geometry(boxed, abstract)
    assert report["uncovered"] == {name: 0 for name in METALS}
    assert report["pin_overlaps_obs"] == {name: 0 for name in METALS}
    for layers in report["pins"].values():
        assert all(figures["off_metal"] == 0 for figures in layers.values()), layers


def test_a_label_outside_every_pin_box_keeps_the_whole_piece(boxed_written):
    abstract = parse(boxed_written)
    assert abstract["pins"]["TAP"]["layers"] == {"Metal1": [rectangle(0.0, 3.0, 20.0, 3.3)]}


def test_a_pin_box_that_misses_its_metal_fails(boxed):
    done, _ = abstract_of(boxed, "--ports", "BIAS LP TAP EDGE")
    assert done.returncode != 0
    assert "EDGE" in done.stderr and "holds none of its Metal5" in done.stderr


def test_pins_off_the_edge_fail_unless_named(tiny):
    done, _ = abstract_of(tiny, "--ports", PORTS)
    assert done.returncode != 0
    assert "pins EN RANGE do not reach the edge" in done.stderr
    done, _ = abstract_of(tiny, "--ports", PORTS, "--inner-pins", "EN")
    assert done.returncode != 0
    assert "pins RANGE do not reach the edge" in done.stderr


def test_klayout_puts_the_gds_where_the_lef_shapes_are(lef, tiny, tmp_path):
    place = tmp_path / "placed.def"
    place.write_text(DEF)
    assert klayout(PLACE, tiny, lef, place).strip() == "placed"


def test_probe_and_subcell_labels_are_no_pins(written):
    assert "mid" not in parse(written)["pins"]
    assert "TAP" not in parse(written)["pins"]
    assert "IREF" not in written


def test_ports_come_from_the_schematic(tiny, tmp_path):
    schematic = tmp_path / "tiny.sp"
    schematic.write_text(".subckt other A B\n.ends\n.subckt tiny VDD VSS\n+ EN OUT RANGE w=1u\n.ends\n")
    done, lef = abstract_of(tiny, "--schematic", schematic, "--inner-pins", INNER,
                            lef=tmp_path / "tiny.lef")
    assert done.returncode == 0, done.stderr
    assert list(parse(lef.read_text())["pins"]) == PORTS.split()


@pytest.mark.parametrize("arguments, messages", [
    (["--ports", PORTS + " IREF"], ["no label", "IREF"]),
    (["--ports", PORTS + " KEY"], ["KEY", "no Metal3"]),
    (["--ports", PORTS + " TAP"], ["VSS and TAP"]),
    (["--ports", PORTS, "--direction", "EN=IN"], ["--direction EN=IN"]),
    (["--ports", PORTS, "--inner-pins", "EN,RANGE,IREF"], ["--inner-pins names IREF"]),
], ids=["port without label", "label off metal", "two ports on one piece", "unknown direction",
        "inner pin no port"])
def test_bad_ports_fail(tiny, arguments, messages):
    done, _ = abstract_of(tiny, *arguments)
    assert done.returncode != 0
    for message in messages:
        assert message in done.stderr


# The top's blocks and its LP and LN trunks must be obstructed on every metal; a pin over
# them, which a parent router would take as a place to connect, fails as well.
def test_the_top_obstructs_its_blocks_and_trunks_on_every_metal():
    for path in (TOP_GDS, TOP_LEF):
        assert path.exists(), f"{path.relative_to(ROOT)} is missing; make layout writes it"
    areas = json.loads(klayout(TOP_AREAS, TOP_GDS))
    found = sorted(name.split()[0] for name in areas)
    assert found == ["LN", "LP", "fantail_bank", "fantail_core"], list(areas)
    assert all(areas.values()), {name: len(points) for name, points in areas.items()}

    abstract = parse(TOP_LEF.read_text())
    open_points = []
    for metal in METALS:
        pins, obs = layer_shapes(abstract, metal)
        for name, points in areas.items():
            outside = [point for point in points if not any(covers(shape, point) for shape in obs)]
            if not outside:
                continue
            hit = sorted({pin for pin, shapes in pins.items() for point in outside
                          if any(covers(shape, point) for shape in shapes)})
            x, y = outside[0]
            open_points.append(f"{name}: {len(outside)} of {len(points)} points open on {metal}, "
                               f"pins {' '.join(hit) or 'none'}, first at {x / 1000:.3f} {y / 1000:.3f}")
    assert not open_points, "\n".join(open_points)
