import numpy as np


def write_raw(path, waves):
    """Binary ngspice raw file of real vectors, the first one time."""
    names = list(waves)
    header = ["Title: test record", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(waves[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
