import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CONDITIONS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -20),
    "ss_hot": ("mos_ss", 85),
    "ff_cold": ("mos_ff", -20),
}
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.4, 0.5, 0.75, 1.0)
# 0.1 V is kept beside 0.3 and 0.6 V for the tail, which runs near the edge of saturation
DRAINS = (0.1, 0.3, 0.6)
GATES = np.round(np.arange(121) * 0.01, 2)
# id/w holds at this 2.5 um finger width only: an nmos of 5 um fingers carries about 20 % more
WIDTH = 10.0
FINGERS = 4
PARAMS = ("gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb",
          "cgsol", "cgdol", "cdd", "cjd", "cjs")
PARALLEL = 2


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def columns(k, device):
    return [f"i(vd{k})"] + [f"@n.x{k}.n{device}[{p}]" for p in PARAMS]


def deck(device, condition):
    section, temp = CONDITIONS[condition]
    polarity = DEVICES[device]
    lib = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [f"{device} {condition} gm/id table",
             f".lib {lib} {section}",
             f".temp {temp}",
             # the default abstol of 1 pA puts steps into the subthreshold drain current
             ".option abstol=1e-15",
             "vg g 0 0"]

    # one device per length and drain voltage, all on the one gate sweep
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(DRAINS):
            k = i * len(DRAINS) + j
            lines.append(f"vd{k} d{k} 0 {polarity * vds}")
            lines.append(f"x{k} d{k} g 0 0 {device} w={WIDTH}u l={length}u ng={FINGERS}")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    count = len(LENGTHS) * len(DRAINS)
    lines += ["save " + " ".join(columns(k, device)) for k in range(count)]
    lines.append(f"dc vg 0 {polarity * GATES[-1]} {polarity * 0.01}")
    lines += [f"wrdata {device}_{condition}_{k}.dat " + " ".join(columns(k, device))
              for k in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path, names):
    if not path.exists():
        raise RuntimeError(f"{path.name}: not written")
    with open(path) as f:
        header = f.readline().split()
    if header[1:] != names:
        raise RuntimeError(f"{path.name}: columns {header[1:]} differ from {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(GATES), len(names) + 1):
        raise RuntimeError(f"{path.name}: shape {data.shape}, expected {(len(GATES), len(names) + 1)}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name}: NaN or inf in the data")
    if not np.allclose(np.abs(data[:, 0]), GATES, atol=1e-6):
        raise RuntimeError(f"{path.name}: gate sweep differs from the table grid")
    return data[:, 1:]


def collect(run, device, condition):
    polarity = DEVICES[device]
    shape = (len(LENGTHS), len(DRAINS), len(GATES))
    table = {name: np.empty(shape) for name in ("id",) + PARAMS}
    for i in range(len(LENGTHS)):
        for j in range(len(DRAINS)):
            k = i * len(DRAINS) + j
            data = read(run / f"{device}_{condition}_{k}.dat", columns(k, device))

            # current out of the drain source is -id for the nmos, +id for the pmos
            table["id"][i, j] = -polarity * data[:, 0]
            for n, name in enumerate(PARAMS):
                table[name][i, j] = data[:, n + 1]

    if np.any(table["id"][:, :, -1] <= 0) or np.any(table["gm"][:, :, -1] <= 0):
        raise RuntimeError(f"{device} {condition}: drain current or gm not positive at full gate drive")
    section, temp = CONDITIONS[condition]
    return dict(table, device=np.array(device), condition=np.array(condition),
                section=np.array(section), temp=np.array(float(temp)),
                w=np.array(WIDTH * 1e-6), ng=np.array(FINGERS),
                l=np.array(LENGTHS) * 1e-6, vds=np.array(DRAINS), vgs=GATES.copy())


def start(run, name, env):
    log = open(run / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish(run, job):
    name, process, log = job
    code = process.wait()
    log.close()
    text = (run / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if code != 0 or errors:
        raise RuntimeError(f"{name}: ngspice exit {code}; {errors[:3]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fantail.tables")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)

    out = Path(args.out)
    run = out / "run"
    run.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    jobs = [(d, c) for d in DEVICES for c in CONDITIONS]
    began = time.monotonic()
    running = []
    try:
        shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
        for device, condition in jobs:
            (out / f"{device}_{condition}.npz").unlink(missing_ok=True)
            for old in run.glob(f"{device}_{condition}_*.dat"):
                old.unlink()
            (run / f"{device}_{condition}.sp").write_text(deck(device, condition))

        # at most two ngspice runs at once, always waiting on the oldest
        for device, condition in jobs:
            if len(running) == PARALLEL:
                finish(run, running.pop(0))
            running.append(start(run, f"{device}_{condition}", env))
        while running:
            finish(run, running.pop(0))

        for device, condition in jobs:
            path = out / f"{device}_{condition}.npz"
            np.savez(path, **collect(run, device, condition))
            print(f"wrote {path}")
    except (RuntimeError, OSError) as error:
        for _, process, log in running:
            process.wait()
            log.close()
        print(f"tables failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(jobs)} ngspice runs in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
