"""Start-up margin from the small-signal admittance across the tank."""

import os
import sys

from fantail.wrdata import parse_two_complex


def read_admittances(path):
    """Frequency, total and coil admittance from the margin bench's wrdata file.

    Each impedance in the file is the differential voltage for 1 A driven across
    the tank: Z_total first, then Z_coil.
    """
    frequency, total, coil = parse_two_complex(path)
    if 0 in total or 0 in coil:
        raise ValueError(f"{path}: an impedance is zero")
    return frequency, [1 / value for value in total], [1 / value for value in coil]


def tank_margin(frequency, total, coil):
    """Return (margin, f_tank) where Im(Y_core + Y_coil) first rises through zero.

    Y_core = Y_total - Y_coil, and margin = -Re(Y_core) / Re(Y_coil) there.
    """
    susceptance = [value.imag for value in total]
    rising = [k for k in range(len(susceptance) - 1) if susceptance[k] < 0 <= susceptance[k + 1]]
    if not rising:
        raise ValueError("Im(Y) never rises through zero in the sweep")
    k = rising[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f_tank = frequency[k] + share * (frequency[k + 1] - frequency[k])
    core = [(total[n] - coil[n]).real for n in (k, k + 1)]
    core_conductance = core[0] + share * (core[1] - core[0])
    coil_conductance = coil[k].real + share * (coil[k + 1].real - coil[k].real)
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
