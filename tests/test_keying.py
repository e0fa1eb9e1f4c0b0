import math

import numpy as np
import pytest

from fantail.keying import crossings, main, measure, phase, read_pattern
from fantail.raw import read_raw
from raw_record import write_raw

F_LOW = 1.00e9
F_HIGH = 1.15e9
DETOUR = 0.03
LAG = 0.3e-9
FIRST = 20e-9
SYMBOL = 50e-9
STEP = 4e-12
SUPPLY = 1.2
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]


def step(time, edges, signs):
    return sum(sign * SUPPLY / 2 * (1 + np.tanh((time - edge) / 20e-12)) for edge, sign in zip(edges, signs))


def dip(time, at, depth):
    return depth * np.exp(-((time - at) / 1e-9) ** 2)


def keyed(bits=BITS, openings=range(8), closings=range(8), detours=None, slow_symbol=None, runt=None):
    time = np.arange(0, FIRST + len(bits) * SYMBOL + 5e-9, STEP)
    levels = [0] + list(bits)
    edges = [k for k in range(len(bits)) if levels[k + 1] != levels[k]]
    octants = {1: iter(openings), 0: iter(closings)}

    # carrier knots: time, phase in turns, frequency from there on
    knots = [(0.0, 0.0, F_LOW)]
    key_edges, bank_edges, settle = [], [], 0.0
    for index, k in enumerate(edges):
        start, turns, frequency = knots[-1]
        earliest = FIRST + k * SYMBOL + 0.2e-9 + LAG
        now = turns + (earliest - start) * frequency
        bank = earliest + ((next(octants[bits[k]]) + 0.5) / 8 - now) % 1 / frequency

        # the carrier switches at its next rising zero crossing, then runs 3 % slow for whole periods
        switch_turns = math.floor(turns + (bank - start) * frequency) + 1
        switch = start + (switch_turns - turns) / frequency
        target = F_HIGH if bits[k] else F_LOW
        periods = 4 if detours is None else detours[index]
        settled = switch + periods * (1 + DETOUR) / target
        knots += [(switch, switch_turns, target / (1 + DETOUR)), (settled, switch_turns + periods, target)]
        key_edges.append(bank - LAG)
        bank_edges.append(bank)
        settle = max(settle, settled - (bank - LAG))
    knot_times, knot_turns, knot_frequencies = (np.array(column) for column in zip(*knots))
    index = np.searchsorted(knot_times, time, side="right") - 1
    turns = knot_turns[index] + (time - knot_times[index]) * knot_frequencies[index]

    # a stretch at the low frequency, caught up right after so later edges keep their octants
    if slow_symbol is not None:
        begin = FIRST + slow_symbol * SYMBOL + 15.5e-9
        lost = (F_HIGH - F_LOW) * 2e-9
        turns = turns - np.interp(time, [begin, begin + 2e-9, begin + 4e-9], [0, lost, 0])

    # carrier with smaller negative half cycles in symbol 7
    carrier = np.sin(2 * np.pi * turns)
    small = (time > FIRST + 7 * SYMBOL + 20e-9) & (time < FIRST + 7 * SYMBOL + 25e-9) & (carrier < 0)
    difference = np.where(small, 0.5, 0.8) * carrier
    outp = SUPPLY / 2 * (1 + np.tanh(carrier / 0.1))
    outn = SUPPLY - outp

    # runt: 0.2 of a high-frequency period in symbol 3
    if runt is not None:
        cycle = math.ceil(np.interp(FIRST + 3 * SYMBOL + 30e-9, time, turns))
        cut = (turns >= cycle + 0.2) & (turns < cycle + 0.5)
        if runt == "v(outp)":
            outp[cut] = 0.0
        else:
            outn[cut] = SUPPLY

    signs = [1 if bits[k] else -1 for k in edges]
    waves = {
        "time": time,
        "v(vdd)": np.full_like(time, SUPPLY),
        "v(lp)": 0.9 + difference / 2,
        "v(ln)": 0.9 - difference / 2,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(key)": step(time, key_edges, signs),
        "v(xdut.bank_on)": SUPPLY - step(time, bank_edges, signs),
        "v(xdut.xbank.sp)": 0.6 - dip(time, FIRST + 300e-9, 0.9),
        "v(xdut.xbank.sn)": 0.6 - dip(time, FIRST + 600e-9, 0.75),
        "v(xdut.xbank.gate)": np.full_like(time, SUPPLY),
        "i(vsupply)": -5e-3 - 2e-3 * (time - FIRST - len(bits) * SYMBOL / 2) / (len(bits) * SYMBOL),
    }
    return waves, settle * 1e9


@pytest.fixture(scope="module")
def run():
    return keyed()


def write_pattern(path, bits=BITS):
    path.write_text(f"first_s {FIRST}\nsymbol_s {SYMBOL}\n" + "".join(f"bit {bit}\n" for bit in bits))


def test_crossings_and_phase():
    time = np.linspace(0.1e-9, 3.1e-9, 3001)
    signal = np.sin(2 * np.pi * 1e9 * time)
    rises = crossings(time, signal, 0.0, +1)
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert crossings(time, signal, 0.0, -1) == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)
    assert len(crossings(time, signal, 0.0)) == 6
    assert phase(1.25e-9, rises) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        phase(0.5e-9, rises)


def test_known_figures(run):
    waves, settle = run
    figures, _ = measure(waves, FIRST, SYMBOL, BITS)
    assert figures["bit_errors"] == 0
    assert figures["settle_ns"] == pytest.approx(settle, abs=0.01)
    assert 4.4 < settle < 4.4 + 1.0
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.3)
    assert figures["switch_node_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["switch_vmax_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["amp_min_mv"] == pytest.approx(500, abs=1)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert figures["energy_pj"] == pytest.approx(300, rel=1e-6)
    assert figures["f_key_low_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["f_key_high_ghz"] == pytest.approx(1.15, rel=1e-4)
    assert (figures["openings"], figures["closings"]) == (8, 8)


def test_switch_nodes_swapped(run):
    waves = dict(run[0])
    waves["v(xdut.xbank.sp)"], waves["v(xdut.xbank.sn)"] = waves["v(xdut.xbank.sn)"], waves["v(xdut.xbank.sp)"]
    figures, _ = measure(waves, FIRST, SYMBOL, BITS)
    assert figures["switch_node_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["switch_vmax_v"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("name", ["v(outp)", "v(outn)"])
def test_runt_sets_min_pulse(name):
    waves, _ = keyed(runt=name)
    assert measure(waves, FIRST, SYMBOL, BITS)[0]["min_pulse_pct"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("long_edge", [0, 15])
def test_settle_takes_worst_edge(long_edge):
    detours = [4] * 16
    detours[long_edge] = 12
    waves, settle = keyed(detours=detours)
    assert settle > 10.5
    assert measure(waves, FIRST, SYMBOL, BITS)[0]["settle_ns"] == pytest.approx(settle, abs=0.01)


def test_slow_stretch_is_one_bit_error():
    waves, _ = keyed(slow_symbol=3)
    assert measure(waves, FIRST, SYMBOL, BITS)[0]["bit_errors"] == 1


def test_inverted_pattern_fails(run):
    with pytest.raises(ValueError, match="KEY edges"):
        measure(run[0], FIRST, SYMBOL, [1 - bit for bit in BITS])


@pytest.mark.parametrize("kind", ["openings", "closings"])
def test_empty_octant_fails(kind):
    crowded = [0, 1, 2, 3, 4, 4, 6, 7]
    waves, _ = keyed(**{kind: crowded})
    with pytest.raises(ValueError, match=f"{kind}: no edge in carrier octant 5$"):
        measure(waves, FIRST, SYMBOL, BITS)


def test_missing_vector_fails(run):
    waves = dict(run[0])
    del waves["v(xdut.bank_on)"]
    with pytest.raises(ValueError, match="bank_on"):
        measure(waves, FIRST, SYMBOL, BITS)


def test_flat_top_names_are_read(run):
    waves = {}
    for name, value in run[0].items():
        waves[name.replace("xdut.xbank.", "xdut.xbank_")] = value
    assert "v(xdut.xbank_sp)" in waves and "v(xdut.xbank.sp)" not in waves
    assert measure(waves, FIRST, SYMBOL, BITS)[0] == measure(run[0], FIRST, SYMBOL, BITS)[0]


def test_short_run_fails(run):
    short = {name: value[: len(value) // 2] for name, value in run[0].items()}
    with pytest.raises(ValueError, match="before the pattern"):
        measure(short, FIRST, SYMBOL, BITS)


def test_read_pattern(tmp_path):
    write_pattern(tmp_path / "pattern.txt")
    assert read_pattern(tmp_path / "pattern.txt") == (FIRST, SYMBOL, BITS)


@pytest.mark.parametrize("text", [
    "first_s 2e-8\nsymbol_s 5e-8\nbit 2\n",
    "first_s 2e-8\nsymbol_s 5e-8\nbit one\n",
    "first_s 2e-8\nsymbol_s 5e-8\nbits 1 0\n",
    "first_s 2e-8\nbit 1\nbit 0\n",
    "first_s 2e-8\nsymbol_s 5e-8\n",
    "first_s 2e-8\nsymbol_s 0\nbit 1\n",
])
def test_garbled_pattern_fails(tmp_path, text):
    (tmp_path / "pattern.txt").write_text(text)
    with pytest.raises(ValueError):
        read_pattern(tmp_path / "pattern.txt")


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    write_raw(tmp_path / "run.raw", {"time": time, "V(LP)": np.sin(time * 1e10), "i(Vsupply)": -time})
    waves = read_raw(tmp_path / "run.raw")
    assert list(waves) == ["time", "v(lp)", "i(vsupply)"]
    assert np.array_equal(waves["time"], time)
    assert np.array_equal(waves["v(lp)"], np.sin(time * 1e10))
    assert np.array_equal(waves["i(vsupply)"], -time)


@pytest.mark.parametrize("damage", ["truncated", "no binary marker"])
def test_damaged_raw_fails(tmp_path, damage):
    time = np.linspace(0, 1e-9, 101)
    write_raw(tmp_path / "run.raw", {"time": time, "v(lp)": np.cos(time)})
    data = (tmp_path / "run.raw").read_bytes()
    if damage == "truncated":
        data = data[:-8]
    else:
        data = data.replace(b"Binary:\n", b"")
    (tmp_path / "run.raw").write_bytes(data)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "run.raw")


def test_main_reports_figures(tmp_path, run, capsys):
    write_raw(tmp_path / "keying.raw", run[0])
    write_pattern(tmp_path / "keying_pattern.txt")
    assert main(["keying", str(tmp_path)]) == 0
    assert "bit_errors = 0\n" in capsys.readouterr().out

    periods = (tmp_path / "keying_periods.txt").read_text().splitlines()
    assert periods[0] == "time_ns frequency_ghz"
    frequencies = [float(line.split()[1]) for line in periods[1:]]
    assert min(frequencies) == pytest.approx(1.0, rel=0.05)
    assert max(frequencies) == pytest.approx(1.15, rel=0.05)
    opening = (tmp_path / "keying_opening.txt").read_text().splitlines()
    assert opening[0] == "time_ns lp_v ln_v sp_v sn_v gate_v"
    assert float(opening[1].split()[0]) == pytest.approx(-2, abs=0.01)


def test_main_without_files_fails(tmp_path, capsys):
    assert main(["keying", str(tmp_path)]) == 1
    assert "keying:" in capsys.readouterr().err
