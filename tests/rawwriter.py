"""Writer of ngspice-style binary raw files for the tests."""

import numpy as np


def write_raw(path, vectors, points=None):
    """Write {name: array} as a real transient; `points` overrides the header count."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = [
        "Title: synthetic rx record",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    for k, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{k}\t{name}\t{kind}")
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())


def uneven_time(stop, seed=1):
    """Time axis from zero to stop with random steps of 2 to 10 ps, like ngspice's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 10e-12, int(stop / 2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)
