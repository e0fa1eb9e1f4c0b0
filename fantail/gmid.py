import zipfile
from pathlib import Path

import numpy as np

CURVES = ("id", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol")
AXES = ("w", "l", "vds", "vgs")


class TableError(ValueError):
    pass


def table(device, condition, root="build/tables"):
    return Table(Path(root) / f"{device}_{condition}.npz")


class Table:
    """gm/ID table of one device and condition; SI units, lengths in m, |VGS| and |VDS| in V."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no such table file (run python3 -m fantail.tables)")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.data = {name: data[name] for name in data.files}
        except (zipfile.BadZipFile, OSError, ValueError, EOFError) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None

        missing = [name for name in AXES + CURVES if name not in self.data]
        if missing:
            raise TableError(f"{self.path}: missing vectors {', '.join(missing)}")
        self.w = float(self.data["w"])
        self.l, self.vds, self.vgs = (np.atleast_1d(self.data[name]) for name in AXES[1:])
        shape = (len(self.l), len(self.vds), len(self.vgs))
        for name in CURVES:
            if self.data[name].shape != shape or not np.all(np.isfinite(self.data[name])):
                raise TableError(f"{self.path}: vector {name} is not a finite {shape} array")
        if len(self.vds) < 2 or np.any(self.data["id"] <= 0):
            raise TableError(f"{self.path}: needs two VDS values and positive drain current")

    def curves(self, l, vds):
        match = np.flatnonzero(np.isclose(self.l, l, rtol=1e-6, atol=0))
        if not match.size:
            raise TableError(f"{self.path}: L = {l:.3g} m not in the table ({self.l})")
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise TableError(f"{self.path}: VDS = {vds} V outside {self.vds[0]} .. {self.vds[-1]} V")

        # linear in VDS between the two stored rows around it
        i = match[0]
        j = min(np.searchsorted(self.vds, vds, side="right") - 1, len(self.vds) - 2)
        f = (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])
        return {name: (1 - f) * self.data[name][i, j] + f * self.data[name][i, j + 1] for name in CURVES}

    def lookup(self, l, vds, gm_id):
        c = self.curves(l, vds)
        cgg = c["cgg"] + c["cgsol"] + c["cgdol"]

        # invert gm/ID on the branch above its weak-inversion peak, where it falls with VGS
        top = np.argmax(c["gm"] / c["id"])
        x = (c["gm"] / c["id"])[top:][::-1]
        if not x[0] <= gm_id <= x[-1]:
            raise TableError(f"{self.path}: gm/ID = {gm_id} outside {x[0]:.2f} .. {x[-1]:.2f} 1/V "
                             f"at L = {l:.3g} m, VDS = {vds} V")
        if np.any(np.diff(x) <= 0):
            raise TableError(f"{self.path}: gm/ID does not fall monotonically above its peak")

        def at(y, log=False):
            y = y[top:][::-1]
            return np.exp(np.interp(gm_id, x, np.log(y))) if log else np.interp(gm_id, x, y)

        # drain current and gm are near exponential in VGS, so they interpolate in log
        return {
            "id_w": at(c["id"], log=True) / self.w,
            "vgs": at(self.vgs),
            "gm_gds": at(c["gm"] / c["gds"]),
            "ft": at(c["gm"] / (2 * np.pi * cgg), log=True),
            "cgg_w": at(cgg) / self.w,
            "vdsat": at(c["vdss"]),
        }

    def at_vgs(self, l, vds, vgs):
        c = self.curves(l, vds)
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"{self.path}: |VGS| = {vgs} V outside {self.vgs[0]} .. {self.vgs[-1]} V")
        return {
            "id_w": np.exp(np.interp(vgs, self.vgs, np.log(c["id"]))) / self.w,
            "gm_id": np.interp(vgs, self.vgs, c["gm"] / c["id"]),
        }
