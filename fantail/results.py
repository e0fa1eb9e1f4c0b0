"""Results table and route table of the datasheet, and the run files they read."""

import csv
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fantail.routes import read_table

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
UNITS = {"uA": "µA", "deg": "degrees"}
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed netlist"}
BLOCKS = {"fantail": "whole IP", "fantail_buf": "buffer", "fantail_ctrl": "control", "fantail_keep": "pin keepers"}
ROUTE_ENDS = {"buffer": "the buffer's plate", "bank": "the bank's plates", "core": "the core's trunk",
              "tail": "the tail's ring", "keepers": "the keepers' rails", "control": "the control's strap"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    locked: bool
    samples: int


@dataclass
class Config:
    corners: list
    rows: list
    cells: list


@dataclass(frozen=True)
class Case:
    corner: str
    conditions: tuple
    sample: int | None

    @property
    def folder(self):
        parts = [self.corner] + [f"{key}_{value}" for key, value in self.conditions]
        if self.sample is not None:
            parts.append(f"sample_{self.sample}")
        return "_".join(parts)

    def get(self, key):
        return dict(self.conditions).get(key)


@dataclass
class Entry:
    row: str
    case: Case
    value: float
    unit: str


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read the configuration: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def make_row(spec, locked, path):
    name = spec.get("name")
    figure = spec.get("figure", "")
    if not name or "." not in figure:
        raise DatasheetError(f"{path}: a [[spec]] row has no name or no bench.figure")
    low, high = spec.get("min"), spec.get("max")
    for bound in (low, high):
        if bound is not None and not isinstance(bound, (int, float)):
            raise DatasheetError(f"{path}: row {name} has a limit that is not a number")
    if low is None and high is None:
        raise DatasheetError(f"{path}: row {name} has no limit")
    return Row(name, figure.split(".")[0], low, high, spec.get("unit", ""),
               bool(spec.get("stretch", False)), locked, int(spec.get("samples", 0)))


def load_config(path, root):
    project = read_toml(path)
    locked = {}
    if "include" in project:
        locked = read_toml(Path(root) / project["include"])
    corners = [corner["name"] for corner in locked.get("corner", []) + project.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its include")
    rows = [make_row(spec, True, path) for spec in locked.get("spec", [])]
    rows += [make_row(spec, False, path) for spec in project.get("spec", [])]
    cells = project.get("library", {}).get("cells") or locked.get("library", {}).get("cells")
    if not cells:
        raise DatasheetError(f"{path}: no [library] cells")
    return Config(corners, rows, list(cells))


# run files

def parse_where(text, corners):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"case '{text}' does not start with a corner of the configuration")
    conditions, sample = [], None
    rest = iter(tokens[1:])
    for token in rest:
        if token == "sample":
            count = next(rest, "")
            if not count.isdigit() or sample is not None:
                raise DatasheetError(f"case '{text}': cannot read the sample number")
            sample = int(count)
            continue
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"case '{text}': cannot read '{token}'")
        conditions.append((key, value))
    return Case(tokens[0], tuple(conditions), sample)


def finite_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite")
    return value


def read_values(path, corners):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read the run's figures: {error}") from None
    entries = []
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
            row, where, text, unit, _ = fields
            value = finite_number(text, f"{path}:{number}: the value")
            try:
                case = parse_where(where, corners)
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from None
            entries.append(Entry(row, case, value, unit))
    if not entries:
        raise DatasheetError(f"{path}: no figures")
    return entries


def netlist_sources(run_dir, cells):
    """Cells simulated from their extracted layout, and cells simulated as schematics."""
    extracted, schematic, missing = [], [], []
    for cell in cells:
        if (run_dir / "netlists" / f"{cell}.spice").is_file():
            extracted.append(cell)
        elif (run_dir / "netlists" / f"{cell}.schematic.spice").is_file():
            schematic.append(cell)
        else:
            missing.append(cell)
    if not extracted and not schematic:
        raise DatasheetError(f"{run_dir / 'netlists'}: no netlist of any cell of the configuration")
    if missing:
        print(f"datasheet: the run has no netlist of {', '.join(missing)}, which the configuration "
              "lists; the table describes the run's own cells", file=sys.stderr)
    return extracted, schematic


# table

def worst(row, entries):
    """The entry closest to its limit, or past it furthest; the first one on a tie."""
    def slack(entry):
        margins = []
        if row.low is not None:
            margins.append(entry.value - row.low)
        if row.high is not None:
            margins.append(row.high - entry.value)
        return min(margins)
    return min(entries, key=slack) if entries else None


def significant(value):
    return f"{value:.5g}"


def with_unit(value, unit):
    unit = UNITS.get(unit, unit)
    return f"{significant(value)} {unit}".strip()


def limit_text(row):
    unit = UNITS.get(row.unit, row.unit)
    if row.low is not None and row.high is not None:
        text = f"{significant(row.low)} to {significant(row.high)}"
    elif row.low is not None:
        text = f"at least {significant(row.low)}"
    else:
        text = f"at most {significant(row.high)}"
    return f"{text} {unit}".strip()


def describe(case):
    conditions = dict(case.conditions)
    parts = [case.corner]
    if "coil_nh" in conditions:
        parts.append(f"{conditions.pop('coil_nh')} nH")
    if "range_sel" in conditions:
        parts.append(f"range {conditions.pop('range_sel')}")
    if "shunt_a" in conditions and "shunt_b" in conditions:
        shunts = [float(conditions.pop(key)) * 1e12 for key in ("shunt_a", "shunt_b")]
        parts.append(f"shunts {shunts[0]:g} and {shunts[1]:g} pF")
    parts += [f"{key} {value}" for key, value in conditions.items()]
    if case.sample is not None:
        parts.append(f"sample {case.sample}")
    return ", ".join(parts)


def block_names(cells):
    names = [BLOCKS.get(cell, cell.removeprefix("fantail_")) for cell in cells]
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else "".join(names)


def layout_caption(cell):
    if cell == "fantail_ctrl":
        return ("The control, the stock OpenROAD flow's final layout of rtl/fantail_ctrl.sv with its "
                "own TopMetal1 supply straps and filler cells, rendered by layout/fantail_ctrl.py.")
    if cell == "fantail":
        return ("The whole IP, the six blocks placed and wired by layout/fantail.py, with LP and LN "
                "on TopMetal2 to the coil pads on the top edge and the control under its supply straps.")
    return f"The drawn {block_names([cell])}, rendered by layout/{cell}.py."


def source_text(row, extracted, schematic):
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if not extracted:
        return "schematic"
    if "fantail" in extracted:
        return "extracted top"
    if not schematic:
        return "every block extracted"
    return "extracted " + block_names(extracted)


def spread_text(values, unit):
    count = len(values)
    cases = f"{count} case" if count == 1 else f"{count} cases"
    if count == 1:
        return f"{with_unit(values[0], unit)} ({cases})"
    return f"{significant(min(values))} to {with_unit(max(values), unit)} ({cases})"


def check_units(config, entries):
    rows = {row.name: row for row in config.rows}
    for entry in entries:
        row = rows.get(entry.row)
        if row is None:
            raise DatasheetError(f"the run has figures of row {entry.row}, which the configuration does not hold")
        if entry.unit != row.unit:
            raise DatasheetError(f"row {entry.row}: the run gives '{entry.unit}', the configuration '{row.unit}'")


def table_lines(caption, rows, by_row, extracted, schematic):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "   :widths: 22 16 14 26 26 16", ""]
    lines += ["   * - " + "\n     - ".join(("Row", "Limit", "Worst figure", "Where", "All figures", "From"))]
    for row in rows:
        entries = by_row.get(row.name, [])
        pick = worst(row, entries)
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if pick is None:
            cells = (name, limit_text(row), "no figure in this run", "", "", source_text(row, extracted, schematic))
        else:
            cells = (name, limit_text(row), with_unit(pick.value, row.unit), describe(pick.case),
                     spread_text([entry.value for entry in entries], row.unit),
                     source_text(row, extracted, schematic))
        lines.append("\n".join(f"     - {cell}".rstrip() for cell in cells).replace("     -", "   * -", 1))
    return lines + [""]


def results_text(config, entries, run_name, run_dir, extracted, schematic, plots):
    by_row = {}
    for entry in entries:
        by_row.setdefault(entry.row, []).append(entry)
    lines = [
        ".. Generated by python3 -m fantail.datasheet from a signoff run of the whole circuit",
        f"   ({run_name}). Remake it with make datasheet.",
        "",
        f".. |run| replace:: {run_name}",
    ]
    for row in config.rows:
        pick = worst(row, by_row.get(row.name, []))
        text = with_unit(pick.value, row.unit) if pick else "no figure"
        lines.append(f".. |{row.name}| replace:: {text}")
    lines += ["", "Results", "-------", ""]

    if "fantail" in extracted:
        netlists = ("from the extracted layout of the whole IP, routes included, and the column "
                    "\"from\" says so")
    elif extracted and not schematic:
        netlists = "from the extracted layouts of every block, and the column \"from\" says so"
    elif extracted:
        netlists = (f"with the extracted layouts of the {block_names(extracted)} and the schematics of the "
                    f"{block_names(schematic)}, and the column \"from\" names the extracted blocks")
    else:
        netlists = "from the schematics of every block"
    paragraph = (
        f"Every figure below comes from the {run_name}. Each row gives the worst figure over its "
        "corners, cases and mismatch samples, which is the one nearest its limit or furthest past it, "
        f"with the case that gave it. The rows on transistors simulate the whole circuit {netlists}. "
    )
    if extracted and schematic:
        paragraph += ("signoff's netlist column reads \"schematic\" for these rows because part of the "
                      "circuit is schematic. ")
    elif extracted:
        paragraph += ("signoff's netlist column still reads \"schematic\" for these rows, because the "
                      "benches' class-E load (sg13g2_inv_8) is a kit cell simulated from the kit's netlist. ")
    paragraph += ("The rows of the model come from the Python model, whose phase noise is an estimate "
                  "from .noise, and the logic rows from the RTL and its routed netlist.")
    lines += textwrap.wrap(paragraph, 88) + [""]
    locked = [row for row in config.rows if row.locked]
    project = [row for row in config.rows if not row.locked]
    lines += table_lines(f"Rows of the specification ({run_name})", locked, by_row, extracted, schematic)
    lines += table_lines(f"Rows of the project ({run_name})", project, by_row, extracted, schematic)

    lines += ["Plots", "-----", ""]
    for name, caption in plots:
        if name is None:
            lines += textwrap.wrap(caption, 88) + [""]
            continue
        lines += [f".. figure:: {name}", "   :width: 700px", ""]
        lines += textwrap.wrap(caption, 88, initial_indent="   ", subsequent_indent="   ") + [""]
    return "\n".join(lines)


# routes

def routes_text(path, run_name):
    """The layout's route table as a list-table, from the file that layout/fantail.py writes."""
    try:
        rows = read_table(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"route table: {error}") from None
    lines = [
        ".. Generated by python3 -m fantail.datasheet from the route table that layout/fantail.py",
        f"   writes ({run_name}). Remake it with make datasheet.",
        "",
        f".. list-table:: Series resistance of each route at the kit's worst case and 85 °C ({run_name})",
        "   :header-rows: 1",
        "   :widths: 22 50 28",
        "",
        "   * - Route",
        "     - From and to",
        "     - Resistance",
    ]
    for name, kind, total in rows:
        net, _, block = name.partition("_")
        if block not in ROUTE_ENDS:
            raise DatasheetError(f"route table: no description for route {name}")
        start = f"{net}'s coil pad" if kind == "tank" else f"the {net} pin"
        lines += [f"   * - {name}", f"     - {start} to {ROUTE_ENDS[block]}", f"     - {total:.3f} Ω"]
    return "\n".join(lines)
