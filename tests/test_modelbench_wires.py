from pathlib import Path

import pytest

from fantail import modelbench

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "route_loads.sp"


def variant(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_routes_are_the_top_less_the_blocks():
    routes = modelbench.route_loads(str(NETLIST))
    assert routes["route_lp_ff"] == pytest.approx(8.0)
    assert routes["route_ln_ff"] == pytest.approx(8.1)
    assert routes["route_mismatch_ff"] == pytest.approx(-0.1)
    assert routes["route_side_ff"] == pytest.approx(8.05)
    assert routes["route_across_ff"] == pytest.approx(2.5)
    assert routes["route_tail_ff"] == pytest.approx(5.0)


def test_wires_keep_their_convention():
    side, across, tail = modelbench.read_wires(modelbench.route_loads(str(NETLIST)))
    assert side == pytest.approx(8.05e-15)
    assert across == pytest.approx(2.5e-15 + 8.05e-15 / 2)
    assert len(tail) == 1
    name, first, second, value = tail[0].split()
    assert (first, second) == ("TAIL", "VSS")
    assert float(value) == pytest.approx(5e-15)


def test_a_top_without_routes_gives_zero(tmp_path):
    text = NETLIST.read_text()
    kept = [line for line in text.splitlines() if not line.startswith(("Croute", "+ LP 0.5f"))]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(kept) + "\n")
    routes = modelbench.route_loads(str(path))
    assert [routes[f"route_{name}_ff"] for name in ("lp", "ln", "across", "tail")] == [0.0] * 4


def test_a_small_side_mismatch_passes(tmp_path):
    path = variant(tmp_path, "Croute0 LP VSS 6f", "Croute0 LP VSS 6.3f")
    routes = modelbench.route_loads(path)
    assert routes["route_mismatch_ff"] == pytest.approx(0.2)
    assert routes["route_side_ff"] == pytest.approx(8.2)


@pytest.mark.parametrize("old, new, message", [
    ("Croute0 LP VSS 6f", "Croute0 LP VSS 7f", "9.000 fF on LP and 8.100 fF on LN"),
    ("Croute7 TAIL VSS 4f", "Croute7 TAIL VSS 4f\nCroute9 TAIL VSS -7f", "TAIL comes out at -2.000 fF"),
    (".subckt fantail_tail VDD", ".subckt fantail_bias VDD", "no complete subcircuit fantail_tail"),
    ("* core\n", "xcore TAIL LP LN VSS fantail_core\n", "flat extraction"),
])
def test_a_broken_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.route_loads(variant(tmp_path, old, new))


def test_a_missing_top_names_the_file(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / "blocks.spice"
    path.write_text(text[:text.index(".subckt fantail VDD")])
    with pytest.raises(modelbench.BenchError, match=f"{path} holds no subcircuit fantail"):
        modelbench.route_loads(str(path))


def test_a_top_without_tail_fails(tmp_path):
    text = NETLIST.read_text()
    top = text.index(".subckt fantail VDD")
    path = tmp_path / "cells.spice"
    path.write_text(text[:top] + text[top:].replace("TAIL", "TAIL_OUT"))
    with pytest.raises(modelbench.BenchError, match="no net TAIL"):
        modelbench.route_loads(str(path))


def test_a_capacitor_without_a_value_fails(tmp_path):
    path = variant(tmp_path, "Croute8 ENO VSS 8f", "Croute8 ENO VSS cmodel")
    with pytest.raises(modelbench.BenchError, match="no plain value"):
        modelbench.route_loads(path)


def test_the_tail_drives_the_core_directly():
    fixture = modelbench.core_fixture(["cwire_tail TAIL VSS 5e-15"])
    assert "TAIL_OUT" not in fixture
    assert "xtail VDD IREF ENO TAIL fantail_tail" in fixture.splitlines()
    assert "cwire_tail TAIL VSS 5e-15" in fixture.splitlines()


def test_the_circuit_takes_the_top_from_the_netlist(monkeypatch):
    monkeypatch.setattr(modelbench, "kit_cells", lambda netlist, names: "")
    deck = modelbench.circuit_deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"},
                                   "/root", 0, 38)
    assert "spice/fantail.sp" not in deck
    assert ".include cells.spice" in deck.splitlines()


def test_a_run_without_route_records_fails():
    with pytest.raises(modelbench.BenchError, match="route_side_ff"):
        modelbench.read_wires({"drive_hz": 1e9})
