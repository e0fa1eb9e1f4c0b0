"""Series resistance of the top's routes at the kit's worst case and 85 °C."""

import csv
import math
import re
from collections import namedtuple

TABLE = "build/gds/fantail_routes.csv"
KINDS = ("tank", "supply")
HEADER = ["route", "kind", "part", "ohm"]

# worst case from SG13G2 Process Specification Rev. 1.2
# Section 2.13, "Resistances, Line Width Deltas, Temperature Coefficients", gives each
# metal's maximum sheet resistance and its TC1; section 2.14, "Contact & Via
# Resistances", the maximum per cut. TC1 is referred to 27 °C (section 1.2 and
# attachment A.af).
TEMPERATURE = 85.0
REFERENCE = 27.0

# sheet resistance in ohm per square, TC1 per kelvin
METALS = {
    "Metal1": (0.135, 3400e-6),
    "Metal2": (0.103, 3500e-6),
    "Metal3": (0.103, 3500e-6),
    "Metal4": (0.103, 3500e-6),
    "Metal5": (0.103, 3500e-6),
    "TopMetal1": (0.021, 3700e-6),
    "TopMetal2": (0.0145, 3800e-6),
}

# ohm per cut; Cont is the larger of its silicided active and poly values
CUTS = {
    "Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2,
}

# The specification gives no TC1 for contacts and vias. The cuts take TopMetal2's
# 3800 ppm/K, the largest in section 2.13, rather than stay at their 27 °C value.
CUT_TC = 3800e-6

SHEET = {layer: rs * (1 + tc * (TEMPERATURE - REFERENCE)) for layer, (rs, tc) in METALS.items()}
CUT = {layer: r * (1 + CUT_TC * (TEMPERATURE - REFERENCE)) for layer, r in CUTS.items()}

NAME = re.compile(r"[A-Za-z0-9_]+$")

Part = namedtuple("Part", "description ohms")


def strip(layer, length, width):
    """A metal strip of drawn length and width in µm.

    The strip keeps its drawn width. Section 2.13's minimum line width delta would add
    9 % to a 4 µm TopMetal2 strip, but its snake lines, read at drawn width, stay
    within 8 % of the maximum sheet resistance even at minimum width.
    """
    if layer not in SHEET:
        raise ValueError(f"{layer}: not a metal of the route table")
    if not length > 0 or not width > 0:
        raise ValueError(f"{layer} strip: {length} x {width} µm is not a strip")
    return Part(f"{layer} {length:g} x {width:g} um", SHEET[layer] * length / width)


def via_array(layer, cuts):
    if layer not in CUT:
        raise ValueError(f"{layer}: not a cut of the route table")
    if not isinstance(cuts, int) or cuts < 1:
        raise ValueError(f"{layer} array: {cuts} cuts")
    return Part(f"{layer} x {cuts}", CUT[layer] / cuts)


def parallel(*parts):
    if len(parts) < 2:
        raise ValueError("a parallel part needs two or more parts")
    return Part(" | ".join(part.description for part in parts), 1 / sum(1 / part.ohms for part in parts))


class Route:
    def __init__(self, name, kind, parts):
        if not NAME.match(name) or name == "end":
            raise ValueError(f"route name {name!r}: use letters, digits and underscores")
        if kind not in KINDS:
            raise ValueError(f"route {name}: kind {kind!r} is not one of {', '.join(KINDS)}")
        if not parts:
            raise ValueError(f"route {name}: no parts")
        self.name = name
        self.kind = kind
        self.parts = list(parts)

    @property
    def total(self):
        return sum(part.ohms for part in self.parts)


def write_table(path, routes):
    names = [route.name for route in routes]
    if not names:
        raise ValueError(f"{path}: no routes to write")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a route name repeats")
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(HEADER)
        for route in routes:
            for part in route.parts:
                table.writerow([route.name, route.kind, part.description, f"{part.ohms:.12g}"])
            table.writerow([route.name, route.kind, "total", f"{route.total:.12g}"])

        # the closing row counts the routes, so that a cut table fails its read
        table.writerow(["end", "", "routes", len(routes)])


def read_table(path):
    """(name, kind, total) of each route in a table that write_table made."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ValueError(f"{path}: empty file")
    if rows[0] != HEADER:
        raise ValueError(f"{path}:1: not a route table header: {','.join(rows[0])}")

    routes, done, parts, current, count = [], set(), [], None, None
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        if count is not None:
            raise ValueError(f"{where}: a line after the end row")
        if len(row) != 4:
            raise ValueError(f"{where}: expected 4 fields, found {len(row)}")
        name, kind, part, value = row

        # end row
        if name == "end":
            if current is not None:
                raise ValueError(f"{where}: route {current[0]} has no total")
            try:
                count = int(value)
            except ValueError:
                raise ValueError(f"{where}: route count is not a number: {value}") from None
            continue

        # part or total row
        if not NAME.match(name) or kind not in KINDS or not part:
            raise ValueError(f"{where}: not a route row: {','.join(row)}")
        try:
            ohms = float(value)
        except ValueError:
            raise ValueError(f"{where}: not a number: {value}") from None
        if not math.isfinite(ohms) or ohms <= 0:
            raise ValueError(f"{where}: {ohms} ohm is not a resistance")
        if current is not None and current != (name, kind):
            raise ValueError(f"{where}: route {current[0]} has no total")
        if name in done:
            raise ValueError(f"{where}: route {name} repeats")
        if part != "total":
            current = (name, kind)
            parts.append(ohms)
            continue
        if not parts:
            raise ValueError(f"{where}: route {name} has a total and no parts")
        if abs(sum(parts) - ohms) > 1e-9 * ohms:
            raise ValueError(f"{where}: route {name} totals {ohms} ohm, its parts {sum(parts)} ohm")
        routes.append((name, kind, ohms))
        done.add(name)
        parts, current = [], None

    if count is None:
        raise ValueError(f"{path}: no end row, the table is cut short")
    if count != len(routes):
        raise ValueError(f"{path}: the end row counts {count} routes, the table holds {len(routes)}")
    if not routes:
        raise ValueError(f"{path}: no routes")
    for kind in KINDS:
        if not any(row[1] == kind for row in routes):
            raise ValueError(f"{path}: no {kind} route")
    return routes


def largest(routes):
    totals = {}
    for _, kind, total in routes:
        totals[kind] = max(total, totals.get(kind, total))
    for kind in KINDS:
        if kind not in totals:
            raise ValueError(f"no {kind} route")
    return totals


def read_largest(path):
    return largest(read_table(path))
