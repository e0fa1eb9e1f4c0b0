import pytest

from fantail import routes_bench
from fantail.routes import Route, parallel, read_largest, read_table, strip, via_array, write_table

# LP from the core to the TopMetal2 trunk, by hand at 85 °C, 58 K above 27 °C
#   TopMetal2 0.0145 x (1 + 0.0038 x 58) = 0.0145 x 1.2204 = 0.0176958 ohm/sq
#   TopMetal1 0.021 x (1 + 0.0037 x 58) = 0.021 x 1.2146 = 0.0255066 ohm/sq
#   Metal5 0.103 x (1 + 0.0035 x 58) = 0.103 x 1.203 = 0.123909 ohm/sq
#   cuts x 1.2204: TopVia2 2.2 -> 2.68488, TopVia1 4 -> 4.8816, Via4 20 -> 24.408 ohm
#
#   TopMetal2 60 x 4 um    0.0176958 x 60 / 4 = 0.26543700
#   TopVia2 x 8            2.68488 / 8 = 0.33561000
#   TopMetal1 5 x 4 um     0.0255066 x 5 / 4 = 0.03188325
#   TopVia1 x 12           4.8816 / 12 = 0.40680000
#   Metal5 3 x 2 um        0.123909 x 3 / 2 = 0.18586350
#   Via4 x 16              24.408 / 16 = 1.52550000
#                          total 2.75109375 ohm
LP_CORE = [0.0176958 * 60 / 4, 2.68488 / 8, 0.0255066 * 5 / 4, 4.8816 / 12, 0.123909 * 3 / 2, 24.408 / 16]

# Metal2 and Metal3 20 x 1 um, 0.123909 x 20 / 1 = 2.47818 each, 1.23909 together
STACKED = 0.123909 * 20 / 2

# VDD_core: TopMetal1 30 x 3 um, TopVia1 x 6 and the stacked pair
#   0.0255066 x 30 / 3 + 4.8816 / 6 + 1.23909 = 0.255066 + 0.8136 + 1.23909 = 2.307756 ohm
VDD_CORE = 0.0255066 * 30 / 3 + 4.8816 / 6 + STACKED


def lp_core():
    return Route("LP_core", "tank", [
        strip("TopMetal2", 60, 4), via_array("TopVia2", 8), strip("TopMetal1", 5, 4), via_array("TopVia1", 12),
        strip("Metal5", 3, 2), via_array("Via4", 16),
    ])


def table_routes():
    return [
        lp_core(),
        Route("LN_core", "tank", [strip("TopMetal2", 40, 4), via_array("TopVia2", 8)]),
        Route("VDD_core", "supply", [
            strip("TopMetal1", 30, 3), via_array("TopVia1", 6),
            parallel(strip("Metal2", 20, 1), strip("Metal3", 20, 1)),
        ]),
        Route("VSS_core", "supply", [strip("TopMetal1", 30, 3), via_array("TopVia1", 6)]),
    ]


def test_hand_worked_route():
    route = lp_core()
    assert [part.ohms for part in route.parts] == pytest.approx(LP_CORE, rel=1e-9)
    assert route.total == pytest.approx(sum(LP_CORE), rel=1e-9)
    assert route.total == pytest.approx(2.75109375, rel=1e-9)


def test_parallel_strips():
    stacked = parallel(strip("Metal2", 20, 1), strip("Metal3", 20, 1))
    assert stacked.ohms == pytest.approx(STACKED, rel=1e-9)
    assert stacked.description == "Metal2 20 x 1 um | Metal3 20 x 1 um"
    mixed = parallel(strip("Metal2", 20, 1), strip("TopMetal1", 20, 2))
    narrow, wide = 0.123909 * 20 / 1, 0.0255066 * 20 / 2
    assert mixed.ohms == pytest.approx(narrow * wide / (narrow + wide), rel=1e-9)
    with pytest.raises(ValueError):
        parallel(strip("Metal2", 20, 1))


def test_parts_refuse_bad_input():
    with pytest.raises(ValueError):
        strip("Metal6", 10, 1)
    with pytest.raises(ValueError):
        strip("TopMetal2", 10, 0)
    with pytest.raises(ValueError):
        strip("Metal2", 0, 1)
    with pytest.raises(ValueError):
        via_array("Via5", 4)
    with pytest.raises(ValueError):
        via_array("Via1", 0)
    with pytest.raises(ValueError):
        Route("LP core", "tank", [via_array("Via1", 4)])
    with pytest.raises(ValueError):
        Route("LP_core", "signal", [via_array("Via1", 4)])
    with pytest.raises(ValueError):
        Route("LP_core", "tank", [])


def test_round_trip(tmp_path):
    path = tmp_path / "routes.csv"
    written = table_routes()
    write_table(path, written)
    read = read_table(path)
    assert [(name, kind) for name, kind, _ in read] == [(route.name, route.kind) for route in written]
    assert [total for _, _, total in read] == pytest.approx([route.total for route in written], rel=1e-9)
    assert read[2][2] == pytest.approx(VDD_CORE, rel=1e-9)
    assert VDD_CORE == pytest.approx(2.307756, rel=1e-9)


def test_largest_per_kind(tmp_path):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    largest = read_largest(path)
    assert largest["tank"] == pytest.approx(sum(LP_CORE), rel=1e-9)
    assert largest["supply"] == pytest.approx(VDD_CORE, rel=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "routes.csv")


def test_garbled_line(tmp_path):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",", ";")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":4:"):
        read_table(path)

    lines = path.read_text().splitlines()
    lines[3] = "LP_core,tank,TopMetal1 5 x 4 um,0.03x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        read_table(path)


@pytest.mark.parametrize("keep", [1, 4, 8, 11, 12, 18])
def test_truncated_table(tmp_path, keep):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:keep]) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


@pytest.mark.parametrize("dropped", [[3], [8], [9, 10, 11]])
def test_dropped_lines(tmp_path, dropped):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for number, line in enumerate(lines, 1) if number not in dropped) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_table_cut_inside_a_line(tmp_path):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    text = path.read_text()
    path.write_text(text[: len(text) - 9])
    with pytest.raises(ValueError):
        read_table(path)


def test_no_supply_route(tmp_path):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes()[:2])
    with pytest.raises(ValueError, match="no supply route"):
        read_largest(path)


def test_empty_table(tmp_path):
    path = tmp_path / "routes.csv"
    path.write_text("")
    with pytest.raises(ValueError):
        read_table(path)
    path.write_text("route,kind,part,ohm\nend,,routes,0\n")
    with pytest.raises(ValueError, match="no routes"):
        read_table(path)


def test_zero_and_mismatched_totals(tmp_path):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    lines = path.read_text().splitlines()
    original = lines[1]
    lines[1] = ",".join(original.split(",")[:3] + ["0"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a resistance"):
        read_table(path)
    lines[1] = ",".join(original.split(",")[:3] + ["0.5"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="totals"):
        read_table(path)


NETLIST = """* extracted
.subckt fantail VDD VSS IREF EN RANGE KEY LP
+ LN OUTP OUTN
m1 a b c d sg13_lv_nmos w=1u l=0.13u
.ends fantail
"""


def test_bench(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    assert routes_bench.main(["routes_bench", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"tank_route_ohm = {sum(LP_CORE):.4f}"
    assert lines[1] == f"supply_route_ohm = {VDD_CORE:.4f}"
    assert lines[2] == f"route_LP_core_ohm = {sum(LP_CORE):.4f}"
    assert len(lines) == 6

    assert routes_bench.main(["routes_bench", str(tmp_path / "none.csv")]) == 1
    write_table(path, table_routes()[:2])
    assert routes_bench.main(["routes_bench", str(path)]) == 1


def test_series_arguments(tmp_path, capsys):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    assert routes_bench.main(["routes_bench", "--series", str(path)]) == 0
    words = capsys.readouterr().out.split()
    values = dict(word.split("=") for word in words if "=" in word)
    assert words.count("--at") == 3
    assert float(values["r_tank"]) == pytest.approx(sum(LP_CORE), abs=1e-4)
    assert float(values["r_vdd"]) == pytest.approx(VDD_CORE, abs=1e-4)

    # a table with no VSS route cannot give the supplies' series elements
    assert "r_vss" in values
    no_vss = [route for route in table_routes() if not route.name.startswith("VSS_")]
    write_table(path, no_vss)
    assert routes_bench.main(["routes_bench", "--series", str(path)]) == 1


def test_bench_checks_the_routes_against_the_circuit(tmp_path, capsys, monkeypatch):
    path = tmp_path / "routes.csv"
    write_table(path, table_routes())
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert routes_bench.main(["routes_bench", str(path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err

    # a netlist of another cell, and one whose cell lacks the LN port
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text(NETLIST.replace("fantail", "fantail_core"))
    assert routes_bench.main(["routes_bench", str(path)]) == 1
    assert "no subcircuit fantail" in capsys.readouterr().err
    netlist.write_text(NETLIST.replace("+ LN OUTP OUTN", "+ OUTP OUTN"))
    assert routes_bench.main(["routes_bench", str(path)]) == 1
    assert "LN" in capsys.readouterr().err
