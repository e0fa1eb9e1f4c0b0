"""Plots of the datasheet, from one signoff run of the whole circuit."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fantail.results import DatasheetError, describe, finite_number, significant  # noqa: E402
from fantail.spice import spice_number  # noqa: E402

PHASE_NOISE_HEADER = ["offset_hz", "pn_dbc_hz"]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
SUPPLIES = ((1.08, "f_108_ghz"), (1.20, "f_120_ghz"), (1.32, "f_132_ghz"))
PHASE_NOISE_GOAL = (1e6, -110.0)
WIDTH_IN, DPI = 7.0, 100

STARTUP_ANCHOR = "let vd = v(lp) - v(ln)\n"
STARTUP_SAVE = "set wr_singlescale\nset wr_vecnames\nwrdata startup.txt vd\n"
RERUN_TOLERANCE = 0.01


# run records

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


# plots

def new_figure(height, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height), dpi=DPI, **options)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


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

