"""Figures of the keying bench from its transient.

The carrier phase is 0 where V(LP) - V(LN) rises through zero, so the LP peak is at a
quarter period. Each symbol's state is its KEY level, and a state's settled period is the
mean OUTP period over the last 30 ns of its longest run of equal symbols.
"""

import math
import os
import sys

import numpy as np

from fantail.raw import read_raw

SETTLE_BAND = 0.005
READER_SKIP = 15e-9
SETTLED_WINDOW = 30e-9
OCTANTS = 8
VECTORS = ("v(vdd)", "v(lp)", "v(ln)", "v(outp)", "v(outn)", "v(key)", "v(xdut.bank_on)",
           "v(xdut.xbank.sp)", "v(xdut.xbank.sn)", "v(xdut.xbank.gate)", "i(vsupply)")


def read_pattern(path):
    """First symbol time, symbol length and the bits from the deck's pattern file."""
    first = symbol = None
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in ("first_s", "symbol_s", "bit"):
                raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}")
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {fields[1]}") from None
            if fields[0] == "first_s":
                first = value
            elif fields[0] == "symbol_s":
                symbol = value
            elif value in (0.0, 1.0):
                bits.append(int(value))
            else:
                raise ValueError(f"{path}:{number}: a bit must be 0 or 1")
    if first is None or symbol is None or symbol <= 0 or not bits:
        raise ValueError(f"{path}: no complete pattern")
    return first, symbol, bits


def crossings(time, signal, level, direction=0):
    """Interpolated times where signal crosses level: rising (+1), falling (-1) or both (0)."""
    above = signal >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0, v1 = signal[change], signal[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def phase(moment, zero_rises):
    """Carrier phase in turns at a moment, from the rising zero crossings around it."""
    index = np.searchsorted(zero_rises, moment, side="right") - 1
    if index < 0 or index + 1 >= len(zero_rises):
        raise ValueError(f"no carrier period around {moment * 1e9:.3f} ns")
    start, end = zero_rises[index], zero_rises[index + 1]
    return (moment - start) / (end - start)


def symbol_edges(bits):
    """Indices of the symbols that begin with a KEY edge, from a low KEY before the pattern."""
    levels = [0] + list(bits)
    return [k for k in range(len(bits)) if levels[k + 1] != levels[k]]


def settled_periods(rises, ends, bits):
    """Settled OUTP period of each KEY level, from the end of its longest run of symbols."""
    periods = {}
    for level in (0, 1):
        best = None
        k = 0
        while k < len(bits):
            run = k
            while run < len(bits) and bits[run] == bits[k]:
                run += 1
            if bits[k] == level and (best is None or run - k > best[1] - best[0]):
                best = (k, run)
            k = run
        if best is None or best[1] - best[0] < 2:
            raise ValueError(f"the pattern has no double symbol at level {level}")
        window_end = ends[best[1] - 1]
        chosen = rises[(rises >= window_end - SETTLED_WINDOW) & (rises <= window_end)]
        if len(chosen) < 10:
            raise ValueError(f"too few OUTP periods to settle level {level}")
        periods[level] = (chosen[-1] - chosen[0]) / (len(chosen) - 1)
    return periods


def pulse_widths(time, signal, level, start, end):
    """High and low times of a logic signal between start and end, from its level crossings."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) < 3:
        raise ValueError("too few output edges")
    return np.diff(edges)


def half_cycle_peaks(time, signal, start, end):
    """Largest |signal| in each half cycle that lies wholly between start and end."""
    zeros = crossings(time, signal, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= end)]
    if len(zeros) < 3:
        raise ValueError("too few carrier zero crossings")
    index = np.searchsorted(time, zeros)
    return np.maximum.reduceat(np.abs(signal), index)[:-1]


def flat_name(name):
    """A probe's name in a flat extraction of the top, where xdut.xbank.sp is xdut.xbank_sp."""
    kind, path = name[:2], name[2:-1]
    if kind != "v(" or not path.startswith("xdut.") or path.count(".") < 2:
        return name
    return f"v(xdut.{path[5:].replace('.', '_')})"


def with_schematic_names(waves):
    """The waves, with each probe of the flat top also under its schematic name."""
    named = dict(waves)
    for name in VECTORS:
        if name not in named and flat_name(name) in waves:
            named[name] = waves[flat_name(name)]
    return named


def measure(waves, first, symbol, bits):
    """Figures of one keyed run as a dict; raises ValueError where one can't be found."""
    waves = with_schematic_names(waves)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError("missing vectors: " + ", ".join(missing))
    time = waves["time"]
    end = first + len(bits) * symbol
    if time[-1] < end - 1e-12:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the pattern")
    supply = float(np.mean(waves["v(vdd)"]))
    mid = supply / 2
    window = (time >= first) & (time <= end)

    # key edges at the pin against the pattern
    edge_symbols = symbol_edges(bits)
    key_edges = crossings(time, waves["v(key)"], mid)
    key_edges = key_edges[key_edges >= first - 1e-9]
    if len(key_edges) != len(edge_symbols):
        raise ValueError(f"{len(key_edges)} KEY edges, the pattern has {len(edge_symbols)}")
    vd = waves["v(lp)"] - waves["v(ln)"]
    zero_rises = crossings(time, vd, 0.0, +1)
    for k, edge in zip(edge_symbols, key_edges):
        nominal = first + k * symbol
        if not nominal <= edge <= nominal + 3e-9:
            raise ValueError(f"KEY edge of symbol {k} at {edge * 1e9:.3f} ns, nominal {nominal * 1e9:.1f} ns")

    # carrier octant at each BANK_ON edge, openings and closings apart
    octants = {}
    count = 0
    for kind, direction in (("openings", -1), ("closings", +1)):
        moments = crossings(time, waves["v(xdut.bank_on)"], mid, direction)
        moments = moments[moments >= first - 1e-9]
        count += len(moments)
        octants[kind] = [0] * OCTANTS
        for moment in moments:
            share = phase(moment, zero_rises)
            octants[kind][min(OCTANTS - 1, int(math.floor(share * OCTANTS)))] += 1
    if count != len(key_edges):
        raise ValueError(f"{count} BANK_ON edges for {len(key_edges)} KEY edges")
    for kind, counts in octants.items():
        empty = [index for index, count in enumerate(counts) if count == 0]
        if empty:
            raise ValueError(f"{kind}: no edge in carrier octant " + ", ".join(str(index) for index in empty))

    # symbol bounds: the KEY edge where there is one, else the nominal time
    starts = [first + k * symbol for k in range(len(bits))]
    for k, edge in zip(edge_symbols, key_edges):
        starts[k] = edge
    ends = starts[1:] + [end]

    rises = crossings(time, waves["v(outp)"], mid, +1)
    periods = settled_periods(rises, ends, bits)
    if abs(periods[0] / periods[1] - 1) < 0.02:
        raise ValueError("the two states' periods are within 2 %, no keying")
    threshold = 2 / (1 / periods[0] + 1 / periods[1])
    fast_level = 0 if periods[0] < periods[1] else 1

    # reader decisions and settling
    period_ends = rises[1:]
    period_values = np.diff(rises)
    bit_errors = 0
    for k, bit in enumerate(bits):
        inside = (rises[:-1] >= starts[k] + READER_SKIP) & (period_ends <= ends[k])
        if not np.any(inside):
            bit_errors += 1
            continue
        decided = np.where(period_values[inside] < threshold, fast_level, 1 - fast_level)
        bit_errors += int(np.any(decided != bit))
    settle = 0.0
    for k, edge in zip(edge_symbols, key_edges):
        level = bits[k]
        inside = (period_ends > edge) & (period_ends <= ends[k])
        off = np.abs(period_values[inside] / periods[level] - 1) > SETTLE_BAND
        if np.any(off):
            settle = max(settle, period_ends[inside][off][-1] - edge)

    # output pulses, in percent of the shorter settled period
    shortest = math.inf
    for name in ("v(outp)", "v(outn)"):
        widths = pulse_widths(time, waves[name], mid, first, end)
        shortest = min(shortest, float(np.min(widths)))

    # bank switch nodes and terminals
    drain = waves["v(xdut.xbank.sp)"][window]
    source = waves["v(xdut.xbank.sn)"][window]
    gate = waves["v(xdut.xbank.gate)"][window]
    across = [drain - source, gate - drain, gate - source, drain, source, gate]

    peaks = half_cycle_peaks(time, vd, first, end)
    drawn = -waves["i(vsupply)"][window] * waves["v(vdd)"][window]
    span = time[window]
    power = np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0])

    figures = {
        "bit_errors": bit_errors,
        "settle_ns": settle * 1e9,
        "min_pulse_pct": 100 * shortest / min(periods.values()),
        "switch_node_v": float(min(np.min(drain), np.min(source))),
        "switch_vmax_v": float(max(np.max(np.abs(value)) for value in across)),
        "amp_min_mv": float(np.min(peaks)) * 1e3,
        "power_mw": float(power) * 1e3,
        "energy_pj": float(power) * symbol * 1e12,
        "f_key_low_ghz": 1e-9 / periods[0],
        "f_key_high_ghz": 1e-9 / periods[1],
        "openings": sum(octants["openings"]),
        "closings": sum(octants["closings"]),
    }
    records = {"periods": (period_ends, 1 / period_values), "opening": opening_record(waves, first, mid)}
    return figures, records


def opening_record(waves, first, mid):
    """Tank and switch nodes from 2 ns before to 12 ns after the opening that takes a switch
    node lowest, with time from BANK_ON's mid-supply crossing."""
    time = waves["time"]
    lowest = np.minimum(waves["v(xdut.xbank.sp)"], waves["v(xdut.xbank.sn)"])
    openings = crossings(time, waves["v(xdut.bank_on)"], mid, -1)
    openings = openings[openings >= first - 1e-9]
    depth = [np.min(lowest[(time >= moment) & (time <= moment + 12e-9)]) for moment in openings]
    moment = openings[int(np.argmin(depth))]
    inside = (time >= moment - 2e-9) & (time <= moment + 12e-9)
    names = ("v(lp)", "v(ln)", "v(xdut.xbank.sp)", "v(xdut.xbank.sn)", "v(xdut.xbank.gate)")
    return (time[inside] - moment,) + tuple(waves[name][inside] for name in names)


def write_records(folder, records):
    """Cycle-by-cycle OUTP frequency and the deepest opening, as columns for the datasheet."""
    end, frequency = records["periods"]
    with open(os.path.join(folder, "keying_periods.txt"), "w") as handle:
        handle.write("time_ns frequency_ghz\n")
        for moment, value in zip(end, frequency):
            handle.write(f"{moment * 1e9:.4f} {value / 1e9:.6f}\n")
    with open(os.path.join(folder, "keying_opening.txt"), "w") as handle:
        handle.write("time_ns lp_v ln_v sp_v sn_v gate_v\n")
        for row in zip(*records["opening"]):
            handle.write(f"{row[0] * 1e9:.4f} " + " ".join(f"{value:.5f}" for value in row[1:]) + "\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        first, symbol, bits = read_pattern(os.path.join(folder, "keying_pattern.txt"))
        figures, records = measure(read_raw(os.path.join(folder, "keying.raw")), first, symbol, bits)
        write_records(folder, records)
    except (OSError, ValueError) as error:
        print(f"keying: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
