"""Reader for ngspice wrdata files that hold two complex vectors over one sweep.

The margin bench's post reads these files 800 times a CI run, so the parser itself
stays free of NumPy, whose import costs more than the reading.
"""

import math


def parse_two_complex(path):
    """Frequency and the two complex vectors of a wrdata file, as lists.

    Each line holds f, Re, Im of the first vector, then f, Re, Im of the second.
    """
    frequency, first, second = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise ValueError(f"{path}:{number}: expected 6 columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: a value is not finite")
            if abs(values[0] - values[3]) > 1e-8 + 1e-9 * abs(values[3]):
                raise ValueError(f"{path}: the two vectors do not share their frequencies")
            frequency.append(values[0])
            first.append(complex(values[1], values[2]))
            second.append(complex(values[4], values[5]))
    if len(frequency) < 3:
        raise ValueError(f"{path}: {len(frequency)} points, too few for a sweep")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, first, second


def read_two_complex(path):
    """Frequency and the two complex vectors of a wrdata file, as NumPy arrays."""
    import numpy as np

    return tuple(np.array(column) for column in parse_two_complex(path))
