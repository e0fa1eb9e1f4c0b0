import pytest

from fantail.merge import fold_floating, main, merge, value

NETLIST = """* fantail_core, extracted by Magic
.subckt fantail_core TAIL LP LN VSS
X0 TAIL LN LP TAIL sg13_lv_pmos ad=1p pd=6u as=3p ps=10u w=6.25u l=0.18u pre_layout=0
X1 LP LN TAIL TAIL sg13_lv_pmos ad=2p pd=8u as=1p ps=6u w=6.25u l=0.18u pre_layout=0
X2 LN LP TAIL TAIL sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=6.25u l=0.18u pre_layout=0
X3 VSS LP LN VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6.25u l=0.4u pre_layout=0
X4 LP LN TAIL TAIL sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=6.25u l=0.2u pre_layout=0
X5 LP LN cap_cmim l=3u w=3u
Cw0 LN LP 9.48e-15
.ends fantail_core
"""


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_in_both_orientations_merge():
    merged = devices(merge(NETLIST.splitlines(keepends=True)))
    nets, parameters = merged["X0"]
    assert nets == ["TAIL", "LN", "LP", "TAIL", "sg13_lv_pmos"]
    assert parameters["m"] == "2"
    # X0 has TAIL as drain and X1 has it as source, so TAIL takes 1p and 1p, LP 3p and 2p
    assert value(parameters["ad"]) == pytest.approx(1.0e-12)
    assert value(parameters["as"]) == pytest.approx(2.5e-12)
    assert value(parameters["pd"]) == pytest.approx(6e-6)
    assert value(parameters["ps"]) == pytest.approx(9e-6)
    assert parameters["w"] == "6.25u"


def test_other_gate_length_and_model_stay_apart():
    merged = devices(merge(NETLIST.splitlines(keepends=True)))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X2"][1]["m"] == "1"
    assert merged["X4"][1]["l"] == "0.2u"


def test_other_lines_are_kept_in_order():
    merged = merge(NETLIST.splitlines(keepends=True))
    kept = [line for line in merged if not line.startswith("X")]
    assert kept == [line for line in NETLIST.splitlines(keepends=True) if not line.startswith("X")]
    assert any(line.startswith("X5 LP LN cap_cmim") for line in merged)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError, match="unreadable"):
        merge(["X0 A B C D sg13_lv_nmos w=1u l 0.13u\n"])
    with pytest.raises(ValueError, match="no l"):
        merge(["X0 A B C D sg13_lv_nmos w=1u\n"])
    with pytest.raises(ValueError, match="not a number"):
        merge(["X0 A B C D sg13_lv_nmos w=1u l=0.13u ad=x\n"])
    with pytest.raises(ValueError, match="continuation"):
        merge(["X0 A B C D sg13_lv_nmos w=1u\n", "+ l=0.13u\n"])
    with pytest.raises(ValueError, match="single finger"):
        merge(["X0 A B C D sg13_lv_nmos w=1u l=0.13u ng=2\n"])


def folded(text):
    lines, count = fold_floating(text.splitlines(keepends=True))
    caps = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("C"):
            caps[tuple(sorted(fields[1:3]))] = value(fields[3])
    return lines, count, caps


def test_floating_net_becomes_series_capacitance():
    lines, count, caps = folded(""".subckt cell A B
Cw0 A fill 2e-15
Cw1 fill B 6e-15
Cw2 A B 1e-15
Rfloat0 fill 0 1e15
.ends
""")
    assert count == 1
    assert not any("fill" in line for line in lines)
    assert caps[("A", "B")] == pytest.approx(1e-15)
    fold = [line for line in lines if line.startswith("Cfold")]
    assert len(fold) == 1 and value(fold[0].split()[3]) == pytest.approx(1.5e-15)


def test_floating_chain_and_star_fold_exactly():
    lines, count, caps = folded(""".subckt cell A B C
Cw0 A one 3e-15
Cw1 one two 3e-15
Cw2 two B 3e-15
Cw3 two C 3e-15
Rfloat0 one 0 1e15
Rfloat1 two 0 1e15
.ends
""")
    assert count == 2
    # node two sees 1.5 fF through one to A, and 3 fF to each of B and C
    total = 1 / (1 / 3e-15 + 1 / 3e-15)
    share = total + 6e-15
    assert caps[("A", "B")] == pytest.approx(total * 3e-15 / share)
    assert caps[("B", "C")] == pytest.approx(3e-15 * 3e-15 / share)
    assert caps[("A", "C")] == pytest.approx(caps[("A", "B")])


def test_nets_with_devices_ports_or_resistors_stay():
    text = """.subckt cell A B
X0 A gate B B sg13_lv_nmos w=1u l=0.13u
Cw0 gate B 1e-15
Cw1 A mid 1e-15
Cw2 mid 0 1e-15
Rsub mid 0 1m
Cw3 A B 1e-15
.ends
"""
    lines, count, _ = folded(text)
    assert count == 0
    assert lines == text.splitlines(keepends=True)


def test_garbled_elements_fail():
    with pytest.raises(ValueError, match="not a number"):
        fold_floating(["Cw0 A B 1x\n"])
    with pytest.raises(ValueError, match="unreadable element"):
        fold_floating(["Cw0 A B 1e-15 extra\n"])


def test_command(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert main(["merge", str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* made by python3 -m fantail.merge")
    assert main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert main(["merge", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
