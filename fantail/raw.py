"""Reader for ngspice binary raw files of one real analysis."""

import numpy as np


def read_raw(path):
    """Return a dict of numpy arrays by vector name, time included.

    Names are lower case as ngspice writes them, for example "v(lp)" and "i(vsupply)".
    """
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise ValueError(f"{path}: unreadable variable line: {line.strip()}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a real analysis")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {len(body) // (8 * count)} points stored, header says {points}")

    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    if points < 2 or np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: the scale does not rise")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
