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

# One instance placed by DEF, read once with the LEF's shapes and once with the GDS in their place.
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
for name, number in numbers.items():
    drawn = flat(from_gds, lambda info: (info.layer, info.datatype) == (number, 0)).snapped(5, 5)
    abstract = flat(from_lef, lambda info: info.name in (name + ".PIN", name + ".OBS"))
    assert not drawn.is_empty(), name
    assert (drawn ^ abstract).is_empty(), name
print("placed")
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
    done, _ = abstract_of(tiny, "--ports", PORTS, "--direction", "EN=INPUT,OUT=OUTPUT", lef=lef)
    assert done.returncode == 0, done.stderr
    return lef


@pytest.fixture(scope="module")
def written(lef):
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
    assert set(parse(written)["obs"]) == {"Metal1", "Metal2", "Metal4"}
    assert "      RECT 1.000 4.000 3.005 4.200 ;" in written.splitlines()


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
    done, lef = abstract_of(tiny, "--schematic", schematic, lef=tmp_path / "tiny.lef")
    assert done.returncode == 0, done.stderr
    assert list(parse(lef.read_text())["pins"]) == PORTS.split()


def test_a_port_without_a_top_cell_label_fails(tiny):
    done, _ = abstract_of(tiny, "--ports", PORTS + " IREF")
    assert done.returncode != 0
    assert "no label" in done.stderr and "IREF" in done.stderr


def test_a_port_label_off_metal_fails(tiny):
    done, _ = abstract_of(tiny, "--ports", PORTS + " KEY")
    assert done.returncode != 0
    assert "KEY" in done.stderr and "no Metal3" in done.stderr


def test_two_ports_on_one_piece_of_metal_fail(tiny):
    done, _ = abstract_of(tiny, "--ports", PORTS + " TAP")
    assert done.returncode != 0
    assert "VSS and TAP" in done.stderr


def test_an_unknown_direction_fails(tiny):
    done, _ = abstract_of(tiny, "--ports", PORTS, "--direction", "EN=IN")
    assert done.returncode != 0
    assert "--direction EN=IN" in done.stderr
