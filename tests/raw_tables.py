"""Binary tables in the form that ngspice's write command gives them, for the tests."""

import numpy as np


def write_raw(path, vectors, plot="Transient Analysis"):
    """vectors: {name: values}, names as ngspice writes them (time, v(node), i(source))."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test table", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{number}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path
