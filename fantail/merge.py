"""Parallel fingers of an extracted netlist merged into one multiplied device each.

Magic writes every finger of a drawn transistor as a device of its own, which
makes the transients of the whole circuit about three times slower. Fingers of
one model, width and length on the same gate, bulk, drain and source nets become
one device with m equal to their count, and with the mean junction area and
perimeter on each side, so the junction totals are kept. They are not merged
into one device of ng fingers, because the kit's model then takes less fringe
and overlap capacitance than the fingers have (pre_layout=0 with ng above 1).
The kit scales the threshold mismatch of a multiplied device by 1/sqrt(m), as
for m separate fingers, and its width mismatch is drawn once for all m, which
overstates that term.

Nets that touch nothing but capacitors, such as the dummy poly and active of the
kit's filler cells in the routed control, are folded into the nets around them.
The extraction ties each to ground through 1e15 ohm, and those near-floating nodes
made a 30 ns transient of the control about forty times slower. Each group of such
nets is removed by eliminating it from the capacitance matrix (a Kron reduction),
which leaves the same capacitance between the remaining nets at every frequency
where 1e15 ohm is an open. Every other line, the wiring capacitance among them, is
kept as it is.
"""

import re
import sys

import numpy as np

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit transistor line, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5] not in TRANSISTORS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not text:
            raise ValueError(f"unreadable parameter {field!r} in: {line.strip()}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """The netlist's lines with parallel fingers merged."""
    for line in lines:
        if line.lstrip().startswith("+"):
            raise ValueError("continuation lines are not read: " + line.strip())
    groups = {}
    order = []
    for line in lines:
        device = transistor(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if value(parameters.get("m", "1")) != 1 or value(parameters.get("ng", "1")) != 1:
            raise ValueError(f"not a single finger: {line.strip()}")
        fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"first": device, "count": 0, "sums": {}}
            order.append(("group", key))
        group = groups[key]
        group["count"] += 1
        first_drain = group["first"][1]
        sides = {"d": "d", "s": "s"} if drain == first_drain else {"d": "s", "s": "d"}
        for side in ("d", "s"):
            for kind in ("a", "p"):
                own = kind + side
                if own in parameters:
                    target = kind + sides[side]
                    group["sums"][target] = group["sums"].get(target, 0.0) + value(parameters[own])

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        name, drain, gate, source, bulk, model, parameters = group["first"]
        text = dict(parameters)
        for key in JUNCTION:
            if key in parameters:
                if key not in group["sums"]:
                    raise ValueError(f"{key} given on some fingers of {name} only")
                text[key] = f"{group['sums'][key] / group['count']:.6g}"
        text["m"] = str(group["count"])
        fields = [name, drain, gate, source, bulk, model] + [f"{key}={text[key]}" for key in text]
        merged.append(" ".join(fields) + "\n")
    return merged


def two_terminal(line):
    """(kind, name, a, b, value) of a capacitor or resistor line, else None."""
    fields = line.split()
    if len(fields) < 4 or fields[0][0] not in "CcRr":
        return None
    if len(fields) != 4:
        raise ValueError(f"unreadable element: {line.strip()}")
    return fields[0][0].upper(), fields[0], fields[1], fields[2], value(fields[3])


def fold_floating(lines, open_ohms=1e12):
    """The netlist's lines with nets that touch only capacitors folded away."""
    ports = set()
    touched = set()
    elements = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports.update(fields[2:])
            continue
        if fields[0].startswith("."):
            continue
        element = two_terminal(line)
        if element is not None:
            kind, _, a, b, amount = element
            if kind == "R" and amount < open_ohms:
                touched.update((a, b))
            elements[index] = element
            continue
        device = transistor(line)
        nets = device[1:5] if device else fields[1:-1]
        touched.update(nets)
    ground = {"0", "gnd", "GND"}
    floating = {net for element in elements.values() for net in element[2:4]} - touched - ports - ground

    # groups of floating nets joined by capacitors
    group_of = {net: net for net in floating}

    def root(net):
        while group_of[net] != net:
            group_of[net] = group_of[group_of[net]]
            net = group_of[net]
        return net

    for kind, _, a, b, _ in elements.values():
        if kind == "C" and a in floating and b in floating:
            group_of[root(a)] = root(b)
    members = {}
    for net in sorted(floating):
        members.setdefault(root(net), []).append(net)

    edges = {}
    folded = set()
    for index, (kind, _, a, b, amount) in elements.items():
        inner = a if a in floating else b if b in floating else None
        if inner is None:
            continue
        folded.add(index)
        if kind == "C":
            edges.setdefault(root(inner), []).append((a, b, amount))

    added = {}
    for key in sorted(members):
        inner = members[key]
        outer = sorted({net for a, b, _ in edges.get(key, []) for net in (a, b) if net not in floating})
        if not outer:
            continue
        names = {net: k for k, net in enumerate(inner + outer)}
        matrix = np.zeros((len(names), len(names)))
        for a, b, amount in edges[key]:
            i, j = names[a], names[b]
            matrix[i, i] += amount
            matrix[j, j] += amount
            matrix[i, j] -= amount
            matrix[j, i] -= amount
        count = len(inner)
        reduced = matrix[count:, count:] - matrix[count:, :count] @ np.linalg.solve(
            matrix[:count, :count], matrix[:count, count:])
        for i in range(len(outer)):
            for j in range(i + 1, len(outer)):
                if -reduced[i, j] > 0:
                    pair = (outer[i], outer[j])
                    added[pair] = added.get(pair, 0.0) - reduced[i, j]

    folded_lines = []
    for index, line in enumerate(lines):
        if index in folded:
            continue
        if line.split()[:1] and line.split()[0].lower() == ".ends" and added:
            for k, ((a, b), amount) in enumerate(sorted(added.items())):
                folded_lines.append(f"Cfold{k} {a} {b} {amount:.6g}\n")
        folded_lines.append(line)
    return folded_lines, len(floating)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m fantail.merge EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{argv[1]}: no subcircuit")
        merged, floating = fold_floating(merge(lines))
    except (OSError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* made by python3 -m fantail.merge from {argv[1]}\n")
        handle.writelines(merged)
    print(f"merge: {sum(transistor(line) is not None for line in lines)} fingers into "
          f"{sum(transistor(line) is not None for line in merged)} transistors, {floating} floating nets folded")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
