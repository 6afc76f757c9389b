"""The `Command:` line names this writer, so a synthetic file never passes for a simulator's output."""

import numpy as np


def write_raw(path, vectors, plotname="Transient Analysis", title="synthetic record"):
    """Binary raw file of one real plot from {name: (type, array)}, the scale first.

    The type is 'time', 'voltage', 'current' or 'notype'.
    """
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n][1], dtype="<f8") for n in names])
    header = [
        f"Title: {title}",
        "Date: synthetic",
        "Command: tests/cases/rawwrite.py",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{i}\t{n}\t{vectors[n][0]}" for i, n in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as f:
        f.write(("\n".join(header) + "\n").encode("ascii"))
        f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
