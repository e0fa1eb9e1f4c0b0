"""Results table and plots of the datasheet, from one signoff run of the whole circuit."""

import argparse
import sys
from pathlib import Path

from fantail.plots import (keying_plot, margin_plot, model_cases, phase_noise_plot, push_plot, rerun_startup,
                           save, startup_plot)
from fantail.results import (DatasheetError, block_names, check_units, describe, layout_caption, load_config,
                             netlist_sources, parse_where, read_values, results_text, routes_text)

STARTUP_CASE = "ss_cold coil_nh=31 range_sel=0"
KEYING_CASE = "ss_cold coil_nh=38 range_sel=0"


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
        save(figure, options.doc_dir / name)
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
