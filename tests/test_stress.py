import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fantail.raw import read_raw
from fantail.stress import main, probes, stresses, transistors
from raw_record import write_raw

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "stress_pair.sp"


def pair_record(path, peak_a, peak_c, drop=None):
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "v(a)": peak_a * np.sin(np.pi * time / 10e-9),
             "v(b)": np.zeros_like(time), "v(c)": peak_c * np.sin(np.pi * time / 10e-9)}
    waves.pop(drop, None)
    write_raw(path, waves)
    return path


def test_known_deck(tmp_path, capsys):
    deck = CASES / "stress_known.sp"
    assert main(["stress", "--probes", str(deck), str(tmp_path / "stress_probes.sp")]) == 0
    assert shutil.which("ngspice"), "the known deck runs in ngspice"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)

    assert main(["stress", str(deck), str(tmp_path / "stress.raw")]) == 0
    output = capsys.readouterr().out
    first = output.splitlines()[0]
    assert "xdut.xpump.xhot" in first and "host" not in output
    figure = float(output.split("device_vmax_v = ")[1].split()[0])
    assert figure == pytest.approx(1.9, abs=1e-3)
    assert "devices = 5" in output


def test_hierarchical_names():
    devices = {device.name: device.nodes for device in transistors(CASES / "stress_known.sp")}
    assert devices["xdut.xpump.xhot"] == ("y", "xdut.xpump.gate", "0", "0")
    assert devices["xdut.xsecond.mdown"] == ("y", "xdut.mid", "0", "0")
    assert "xhost" not in devices
    assert probes(transistors(CASES / "stress_known.sp")) == ["v(a)", "v(vdd)", "v(xdut.mid)", "v(xdut.xpump.gate)", "v(y)"]


@pytest.mark.parametrize("peak_a, peak_c, winner", [(1.3, 1.6, "xdut.xsecond"), (1.6, 1.3, "xdut.xfirst")])
def test_larger_device_wins(tmp_path, capsys, peak_a, peak_c, winner):
    record = pair_record(tmp_path / "stress.raw", peak_a, peak_c)
    assert main(["stress", str(PAIR), str(record)]) == 0
    output = capsys.readouterr().out
    assert output.splitlines()[0].split(" of ")[1].startswith(winner + " ")
    assert f"device_vmax_v = {max(peak_a, peak_c):.4f}" in output


def test_garbled_netlist_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="no .ends"):
        transistors(CASES / "stress_garbled.sp")
    record = pair_record(tmp_path / "stress.raw", 1.0, 1.0)
    assert main(["stress", str(CASES / "stress_garbled.sp"), str(record)]) == 1
    assert "stress:" in capsys.readouterr().err
    script = tmp_path / "stress_probes.sp"
    script.write_text("stale")
    assert main(["stress", "--probes", str(CASES / "stress_garbled.sp"), str(script)]) == 1
    assert not script.exists()


@pytest.mark.parametrize("line, message", [
    ("q1 a b vss npn", "unknown element"),
    ("xthird a b fantail_missing", "no subcircuit fantail_missing"),
    ("xthird a b vss sg13_lv_nmos", "four nodes"),
    ("mthird a b vss", "four nodes and a model"),
])
def test_unread_lines_fail(tmp_path, line, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(PAIR.read_text().replace(".ends fantail", f"{line}\n.ends fantail"))
    with pytest.raises(ValueError, match=message):
        transistors(deck)


def test_missing_waveform_fails(tmp_path):
    record = pair_record(tmp_path / "stress.raw", 1.0, 1.2, drop="v(c)")
    with pytest.raises(ValueError, match="no waveform for node c, the drain of xdut.xsecond"):
        stresses(transistors(PAIR), read_raw(record))


def test_no_record_fails(tmp_path, capsys):
    empty = tmp_path / "empty.raw"
    write_raw(empty, {"time": np.array([]), "v(a)": np.array([])})
    assert main(["stress", str(PAIR), str(empty)]) == 1
    assert main(["stress", str(PAIR), str(tmp_path / "missing.raw")]) == 1
    assert main(["stress", str(tmp_path / "missing.sp"), str(empty)]) == 1
    assert capsys.readouterr().out == ""


def test_no_top_instance_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(PAIR.read_text().replace("xdut a b c 0 fantail", "xdut a b c 0 other\n.subckt other a b c vss\n.ends other"))
    with pytest.raises(ValueError, match="no transistor under an instance of fantail"):
        transistors(deck)
