import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def write_raw(path, columns, binary=True):
    """Write an ngspice raw file from a dict of name -> array (time first)."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            body = []
            for point, row in enumerate(table):
                body.append(f" {point}\t{row[0]:.15e}")
                body.extend(f"\t{value:.15e}" for value in row[1:])
            handle.write(("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode())
