"""Start-up margin from the small-signal admittance across the tank."""

import os
import sys

import numpy as np

from fantail.wrdata import read_two_complex


def read_admittances(path):
    """Frequency, total and coil admittance from the margin bench's wrdata file.

    Each impedance in the file is the differential voltage for 1 A driven across
    the tank: Z_total first, then Z_coil.
    """
    frequency, total, coil = read_two_complex(path)
    return frequency, 1 / total, 1 / coil


def tank_margin(frequency, total, coil):
    """Return (margin, f_tank) where Im(Y_core + Y_coil) first rises through zero.

    Y_core = Y_total - Y_coil, and margin = -Re(Y_core) / Re(Y_coil) there.
    """
    susceptance = total.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError("Im(Y) never rises through zero in the sweep")
    k = rising[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f_tank = frequency[k] + share * (frequency[k + 1] - frequency[k])
    core = total - coil
    core_conductance = core.real[k] + share * (core.real[k + 1] - core.real[k])
    coil_conductance = coil.real[k] + share * (coil.real[k + 1] - coil.real[k])
    if coil_conductance <= 0:
        raise ValueError("the coil shows no loss at the tank frequency")
    return -core_conductance / coil_conductance, f_tank


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "margin_ac.dat")
    try:
        margin, f_tank = tank_margin(*read_admittances(path))
    except (OSError, ValueError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"margin = {margin:.4f}")
    print(f"f_tank_ghz = {f_tank / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
