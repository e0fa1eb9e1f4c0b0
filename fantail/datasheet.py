"""Results table and plots of the datasheet, from one signoff run of the whole circuit."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fantail.routes import read_table  # noqa: E402
from fantail.spice import spice_number  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PHASE_NOISE_HEADER = ["offset_hz", "pn_dbc_hz"]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
UNITS = {"uA": "µA", "deg": "degrees"}
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed netlist"}
BLOCKS = {"fantail": "whole IP", "fantail_buf": "buffer", "fantail_ctrl": "control", "fantail_keep": "pin keepers"}
SUPPLIES = ((1.08, "f_108_ghz"), (1.20, "f_120_ghz"), (1.32, "f_132_ghz"))
PHASE_NOISE_GOAL = (1e6, -110.0)
WIDTH_IN, DPI = 7.0, 100

STARTUP_CASE = "ss_cold coil_nh=31 range_sel=0"
KEYING_CASE = "ss_cold coil_nh=38 range_sel=0"
STARTUP_ANCHOR = "let vd = v(lp) - v(ln)\n"
STARTUP_SAVE = "set wr_singlescale\nset wr_vecnames\nwrdata startup.txt vd\n"
RERUN_TOLERANCE = 0.01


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


def read_figures(path):
    """Every `name = value` line that a deck printed, as a dict."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read a run log: {error}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = finite_number(text, f"{path}:{number}: figure {name}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}:{number}: figure {name} is printed twice with different values")
        figures[name] = value
    return figures


def need_figures(path, names):
    figures = read_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def read_phase_noise(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"cannot read the model's estimate: {error}") from None
    with handle:
        reader = csv.reader(handle)
        if next(reader, None) != PHASE_NOISE_HEADER:
            raise DatasheetError(f"{path}:1: expected the header {','.join(PHASE_NOISE_HEADER)}")
        points = []
        for number, fields in enumerate(reader, 2):
            try:
                offset, noise = (float(field) for field in fields)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: expected two numbers") from None
            points.append((offset, noise))
    data = np.array(points)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: fewer than two points, or a value that is not finite")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: offsets are not positive and rising")
    if data[0, 0] > 1e4 * 1.001 or data[-1, 0] < 1e7 * 0.999:
        raise DatasheetError(f"{path}: offsets do not span 10 kHz to 10 MHz")
    return data[:, 0], data[:, 1]


def read_columns(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the waveform: {error}") from None
    if not lines or lines[0].split() != names:
        raise DatasheetError(f"{path}:1: expected the columns {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise DatasheetError(f"{path}: too few points or a short line")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: a value is not finite or time does not rise")
    return data.T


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


# figures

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


# plots

def new_figure(height, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height), dpi=DPI, **options)


def margin_plot(config, entries, run_name):
    row = next((row for row in config.rows if row.name == "startup_margin"), None)
    if row is None or row.low is None:
        raise DatasheetError("the configuration has no startup_margin row with a lower limit")
    groups = {}
    for entry in entries:
        if entry.row == row.name:
            key = (entry.case.corner, entry.case.get("coil_nh"), entry.case.get("range_sel"))
            groups.setdefault(key, []).append(entry.value)
    if not groups:
        raise DatasheetError("the run has no startup_margin figures")
    for key, values in groups.items():
        if row.samples and len(values) != row.samples:
            raise DatasheetError(f"startup_margin at {key}: {len(values)} samples, the row asks for {row.samples}")

    figure, axes = new_figure(3.6)
    keys = sorted(groups, key=lambda key: (config.corners.index(key[0]), -int(key[1] or 0), key[2] or ""))
    for index, key in enumerate(keys):
        values = np.array(groups[key])
        spread = np.linspace(-0.25, 0.25, len(values))
        axes.plot(index + spread, values, ".", markersize=3, color="C0" if key[0] == keys[0][0] else "C1")
    axes.axhline(row.low, color="C3", linestyle="--", linewidth=1)
    axes.text(len(keys) - 0.5, row.low, f"limit {significant(row.low)}", color="C3", ha="right", va="bottom")
    axes.set_xticks(range(len(keys)))
    axes.set_xticklabels([f"{corner}\n{coil} nH, range {selection}" for corner, coil, selection in keys], fontsize=7)
    axes.set_ylim(0, None)
    axes.set_ylabel("start-up margin")
    axes.set_title(f"Start-up margin over mismatch samples ({run_name})", fontsize=9)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    return figure


def push_plot(config, entries, run_dir, run_name):
    names = {row.name for row in config.rows if row.bench == "push"}
    cases = {entry.case for entry in entries if entry.row in names}
    folder = run_dir / "spec" / "push"
    if not cases:
        raise DatasheetError("the run has no figures of the push bench")
    on_disk = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    unmatched = on_disk - {case.folder for case in cases}
    if unmatched:
        raise DatasheetError(f"{folder}: cases with no figure in values.csv: {', '.join(sorted(unmatched))}")

    curves = {}
    for case in cases:
        figures = need_figures(folder / case.folder / "run.log", [name for _, name in SUPPLIES])
        panel = (case.get("range_sel"), case.get("coil_nh"))
        curves.setdefault(panel, {})[case.corner] = [figures[name] for _, name in SUPPLIES]

    panels = sorted(curves, key=lambda panel: (panel[0] or "", -int(panel[1] or 0)))
    columns = 2 if len(panels) > 1 else 1
    figure, axes = new_figure(5.0, math.ceil(len(panels) / columns), columns, squeeze=False)
    supplies = [supply for supply, _ in SUPPLIES]
    markers = "osD^v<>"
    for axis, panel in zip(axes.flat, panels):
        for index, corner in enumerate(config.corners):
            if corner in curves[panel]:
                axis.plot(supplies, curves[panel][corner], marker=markers[index % len(markers)],
                          markersize=4, label=corner)
        axis.set_title(f"{panel[1]} nH, range {panel[0]}", fontsize=9)
        axis.set_xticks(supplies)
        axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("supply (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)")
    for axis in list(axes.flat)[len(panels):]:
        axis.set_visible(False)
    axes.flat[0].legend(fontsize=7)
    figure.suptitle(f"Frequency against supply, push bench ({run_name})", fontsize=9)
    figure.tight_layout()
    return figure


def model_cases(config, entries, run_dir):
    names = {row.name for row in config.rows if row.bench == "model"}
    cases = {entry.case for entry in entries if entry.row in names}
    folder = run_dir / "spec" / "model"
    on_disk = {path.name for path in folder.iterdir() if path.is_dir()}
    unmatched = on_disk - {case.folder for case in cases}
    if unmatched or not cases:
        raise DatasheetError(f"{folder}: cases with no figure of the model in values.csv: {', '.join(sorted(unmatched)) or 'all'}")
    return {case: read_phase_noise(folder / case.folder / "phase_noise.csv") for case in cases}


def phase_noise_plot(config, curves, run_name):
    def at_goal(case):
        offset, noise = curves[case]
        return np.interp(np.log10(PHASE_NOISE_GOAL[0]), np.log10(offset), noise)

    typical = sorted((case for case in curves if case.corner == "tt"), key=describe)
    if not typical:
        raise DatasheetError("the model's estimate has no case at tt")
    worst_case = max(curves, key=at_goal)
    figure, axes = new_figure(3.8)
    for case in typical:
        offset, noise = curves[case]
        axes.semilogx(offset, noise, linewidth=1.2, label=f"model estimate, {describe(case)}")
    if worst_case not in typical:
        offset, noise = curves[worst_case]
        axes.semilogx(offset, noise, "k--", linewidth=1,
                      label=f"model estimate, highest at 1 MHz: {describe(worst_case)}")
    axes.plot(*PHASE_NOISE_GOAL, "v", color="C3", markersize=7, label="stretch goal, -110 dBc/Hz at 1 MHz")
    axes.set_xlim(1e4, 1e7)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise, the model's Leeson estimate ({run_name})", fontsize=9)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def envelope(time, signal, window):
    """Peak of |signal| in each window, at the window's centre."""
    edges = np.arange(time[0], time[-1] + window, window)
    index = np.searchsorted(time, edges)
    centres, peaks = [], []
    for start, stop, left in zip(index[:-1], index[1:], edges[:-1]):
        if stop > start:
            centres.append(left + window / 2)
            peaks.append(np.max(np.abs(signal[start:stop])))
    return np.array(centres), np.array(peaks)


def rerun_startup(run_dir, case, work_dir, timeout):
    source = run_dir / "spec" / "tran" / case
    init = run_dir / "spice" / ".spiceinit"
    for path in (source / "run.sp", source / "cells.spice", source / "run.log", init):
        if not path.is_file():
            raise DatasheetError(f"the start-up plot needs {path}, which is missing")
    deck = (source / "run.sp").read_text()
    if deck.count(STARTUP_ANCHOR) != 1:
        raise DatasheetError(f"{source / 'run.sp'}: the line '{STARTUP_ANCHOR.strip()}' is not there exactly once")
    enable = re.search(r"^\.param\b.*\bt_en=(\S+)", deck, re.MULTILINE)
    if not enable:
        raise DatasheetError(f"{source / 'run.sp'}: no t_en parameter")

    target = work_dir / "startup"
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    shutil.copy(source / "cells.spice", target)
    (target / "run.sp").write_text(deck.replace(STARTUP_ANCHOR, STARTUP_ANCHOR + STARTUP_SAVE))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent.resolve()))
    print(f"datasheet: rerunning {source} in {target}", file=sys.stderr)
    try:
        with open(target / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise DatasheetError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"the start-up rerun took longer than {timeout} s; see {target / 'run.log'}") from None
    if result.returncode != 0:
        raise DatasheetError(f"the start-up rerun failed (exit {result.returncode}); see {target / 'run.log'}")

    names = ["t90_ns", "amp_mv", "t_seed_ns"]
    rerun = need_figures(target / "run.log", names)
    original = need_figures(source / "run.log", names)
    for name in names:
        if abs(rerun[name] - original[name]) > RERUN_TOLERANCE * abs(original[name]):
            raise DatasheetError(f"the start-up rerun gave {name} = {rerun[name]:g}, the run {original[name]:g}")
    time, difference = read_columns(target / "startup.txt", ["time", "vd"])
    try:
        t_enable = spice_number(enable.group(1))
    except ValueError as error:
        raise DatasheetError(f"{source / 'run.sp'}: {error}") from None
    return time, difference, t_enable, rerun


def startup_plot(time, difference, t_enable, figures, title, run_name):
    seed = t_enable + figures["t_seed_ns"] * 1e-9
    settled = t_enable + figures["t90_ns"] * 1e-9
    shown = time <= settled + 40e-9
    centres, peaks = envelope(time[shown], difference[shown], 0.5e-9)

    figure, (linear, logarithmic) = new_figure(5.0, 2, 1, sharex=True)
    linear.plot(time[shown] * 1e9, difference[shown], linewidth=0.4, color="C0", label="v(lp) - v(ln)")
    linear.plot(centres * 1e9, peaks, color="C1", linewidth=1.5, label="envelope")
    linear.plot(centres * 1e9, -peaks, color="C1", linewidth=1.5)
    linear.set_ylabel("differential (V)")
    logarithmic.semilogy(centres * 1e9, peaks, color="C1", linewidth=1.5)
    logarithmic.set_ylabel("envelope (V)")
    logarithmic.set_xlabel("time (ns)")
    logarithmic.set_ylim(1e-8, 3)
    marks = ((t_enable, "EN edge", "C3", 3, "left"), (seed, "1 mV seed", "C2", -3, "right"),
             (settled, "90 %", "k", 3, "left"))
    for moment, label, color, shift, align in marks:
        for axis in (linear, logarithmic):
            axis.axvline(moment * 1e9, color=color, linestyle="--", linewidth=0.8)
        logarithmic.annotate(label, (moment * 1e9, 2.5e-8), xytext=(shift, 0), textcoords="offset points",
                             ha=align, fontsize=7, color=color)
    for axis in (linear, logarithmic):
        axis.grid(alpha=0.3)
    linear.legend(fontsize=7, loc="upper left")
    linear.set_title(f"Start-up from the EN edge, {title} ({run_name})", fontsize=9)
    figure.tight_layout()
    return figure


def keying_plot(run_dir, case, title, run_name):
    folder = run_dir / "spec" / "keying" / case.folder
    time, frequency = read_columns(folder / "keying_periods.txt", ["time_ns", "frequency_ghz"])
    offset, _, _, drain, source, gate = read_columns(
        folder / "keying_opening.txt", ["time_ns", "lp_v", "ln_v", "sp_v", "sn_v", "gate_v"])

    figure, (carrier, nodes) = new_figure(5.4, 2, 1)
    carrier.plot(time, frequency, ".-", markersize=2, linewidth=0.6, color="C0")
    carrier.set_xlabel("time (ns)")
    carrier.set_ylabel("OUTP frequency (GHz)")
    carrier.set_title(f"OUTP frequency period by period, {title} ({run_name})", fontsize=9)
    nodes.plot(offset, drain, color="C0", linewidth=0.8, label="SP")
    nodes.plot(offset, source, color="C1", linewidth=0.8, label="SN")
    nodes.plot(offset, gate, color="C2", linewidth=0.8, label="switch gate")
    nodes.axhline(-0.3, color="C3", linestyle="--", linewidth=0.8)
    nodes.text(offset[-1], -0.3, "limit -0.3 V", color="C3", ha="right", va="bottom", fontsize=7)
    nodes.set_xlabel("time from BANK_ON falling (ns)")
    nodes.set_ylabel("voltage (V)")
    nodes.set_title("Bank switch nodes at the opening that takes them lowest", fontsize=9)
    nodes.legend(fontsize=7, loc="upper right")
    for axis in (carrier, nodes):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    return figure


# command

ROUTE_ENDS = {"buffer": "the buffer's plate", "bank": "the bank's plates", "core": "the core's trunk",
              "tail": "the tail's ring", "keepers": "the keepers' rails", "control": "the control's strap"}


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


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m fantail.datasheet", description=__doc__)
    parser.add_argument("--run-dir", required=True, type=Path, help="signoff's folder of the whole circuit")
    parser.add_argument("--run", required=True, help="name of the run, printed in the table and the plots")
    parser.add_argument("--config", default="signoff/fantail.toml", type=Path)
    parser.add_argument("--root", default=".", type=Path, help="checkout that the configuration's include is relative to")
    parser.add_argument("--doc-dir", default="doc", type=Path)
    parser.add_argument("--work-dir", default="build/datasheet", type=Path, help="where the start-up case is rerun")
    parser.add_argument("--startup-case", default=STARTUP_CASE, help="tran case to rerun, as values.csv names it")
    parser.add_argument("--keying-case", default=KEYING_CASE, help="keying case to plot, as values.csv names it")
    parser.add_argument("--timeout", default=1800, type=float, help="seconds allowed for the start-up rerun")
    parser.add_argument("--routes", default="build/gds/fantail_routes.csv", type=Path,
                        help="the route table that layout/fantail.py wrote for the run's commit")
    return parser.parse_args(argv)


def build(options):
    run_name = " ".join(options.run.split())
    if not run_name:
        raise DatasheetError('name the run, for example make datasheet RUN="clean-clone CI run of 0312ab1"')
    values = options.run_dir / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"no signoff run in {options.run_dir} (no spec/values.csv); "
                             f"make one with: signoff run {options.config}")
    config = load_config(options.config, options.root)
    entries = read_values(values, config.corners)
    check_units(config, entries)
    route_table = routes_text(options.routes, run_name)
    extracted, schematic = netlist_sources(options.run_dir, config.cells)
    for cell in extracted:
        picture = options.doc_dir / f"{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture} is missing; make layout draws it")

    figures = {
        "datasheet_margin.png": margin_plot(config, entries, run_name),
        "datasheet_push.png": push_plot(config, entries, options.run_dir, run_name),
    }
    # the configuration may have gained the model bench after the run, so the run decides
    with_model = (options.run_dir / "spec" / "model").is_dir()
    if with_model:
        figures["datasheet_phase_noise.png"] = phase_noise_plot(
            config, model_cases(config, entries, options.run_dir), run_name)
    with_keying = (options.run_dir / "spec" / "keying").is_dir()
    if with_keying:
        keying_case = parse_where(options.keying_case, config.corners)
        figures["datasheet_keying.png"] = keying_plot(options.run_dir, keying_case, describe(keying_case), run_name)
    startup_case = parse_where(options.startup_case, config.corners)
    waveform = rerun_startup(options.run_dir, startup_case.folder, options.work_dir, options.timeout)
    figures["datasheet_startup.png"] = startup_plot(*waveform, describe(startup_case), run_name)

    if "fantail" in extracted:
        source = "extracted top"
    else:
        source = "every block extracted" if extracted and not schematic else (
            f"extracted {block_names(extracted)}" if extracted else "schematic")
    plots = [
        ("datasheet_startup.png",
         f"Differential tank voltage and its envelope after the EN edge at {describe(startup_case)}, "
         f"with the 1 mV seed applied once the tail node has settled within 1 % (tran bench, {source}, "
         f"rerun from the {run_name})."),
        ("datasheet_push.png",
         f"Frequency at 1.08, 1.20 and 1.32 V for each corner's process and temperature "
         f"(push bench, {source}, {run_name})."),
        ("datasheet_margin.png",
         f"Start-up margin of every fixed-seed mismatch sample against the limit "
         f"(margin bench, {source}, {run_name})."),
    ]
    if with_model:
        plots.append(("datasheet_phase_noise.png",
                      f"The model's Leeson estimate of phase noise, an estimate from .noise and not a "
                      f"transistor figure, with the stretch goal marked ({run_name})."))
    else:
        plots.append((None, f"The {run_name} has no results of the model bench, so the model's "
                            "phase-noise estimate is not plotted."))
        print(f"datasheet: {options.run_dir} has no spec/model, so no phase-noise plot is made", file=sys.stderr)
    if with_keying:
        plots.append(("datasheet_keying.png",
                      f"OUTP frequency period by period over the 40 Mbit/s pattern, and the bank switch nodes "
                      f"at the opening that takes them lowest, at {describe(keying_case)} "
                      f"(keying bench, {source}, {run_name})."))
    else:
        print(f"datasheet: {options.run_dir} has no spec/keying, so no keying plot is made", file=sys.stderr)
    plots += [(f"{cell}.png", layout_caption(cell)) for cell in sorted(extracted, key=lambda cell: cell != "fantail")]
    text = results_text(config, entries, run_name, options.run_dir, extracted, schematic, plots)

    options.doc_dir.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(options.doc_dir / name, dpi=DPI)
        plt.close(figure)
    stale = options.doc_dir / "datasheet_phase_noise.png"
    if not with_model and stale.exists():
        stale.unlink()
        print(f"datasheet: removed {stale}, which this run cannot support", file=sys.stderr)
    (options.doc_dir / "datasheet_results.rst").write_text(text + "\n")
    (options.doc_dir / "datasheet_routes.rst").write_text(route_table + "\n")
    return sorted(figures) + ["datasheet_results.rst", "datasheet_routes.rst"]


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        written = build(options)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in written:
        print(f"datasheet: wrote {options.doc_dir / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
