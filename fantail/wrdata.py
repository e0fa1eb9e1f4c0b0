"""Reader for ngspice wrdata files that hold two complex vectors over one sweep."""

import numpy as np


def read_two_complex(path):
    """Frequency and the two complex vectors of a wrdata file.

    Each line holds f, Re, Im of the first vector, then f, Re, Im of the second.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise ValueError(f"{path}:{number}: expected 6 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} points, too few for a sweep")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if not np.allclose(frequency, data[:, 3], rtol=1e-9):
        raise ValueError(f"{path}: the two vectors do not share their frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]
