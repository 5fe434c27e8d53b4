"""Plot the model's gain against offset, aux on and off (doc/plots/gain_vs_offset.png).

Usage: gain_vs_offset.py CSV PARAMS, with the CSV written by `model/build.sh sweep PARAMS CSV`.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

OUT = Path(__file__).with_suffix(".png")
COLUMNS = ["offset_mhz", "gain_on_db", "gain_off_db"]


def read_sweep(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number") from None
        if len(values) != 3 or not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path} line {number}: expected three finite numbers")
        data.append(values)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two offsets")
    return [list(column) for column in zip(*data)]


def corner(params):
    """The parameter file's first comment line says where its values come from."""
    for line in Path(params).read_text().splitlines():
        if line.strip().startswith("#"):
            text = line.strip().lstrip("#").strip()
            if text:
                return text
    return Path(params).name


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: gain_vs_offset.py CSV PARAMS")
    try:
        offset, gain_on, gain_off = read_sweep(argv[0])
        source = corner(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"gain_vs_offset: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(offset, gain_on, "-", marker=".", label="aux on")
    axes.semilogx(offset, gain_off, "--", marker=".", label="aux off")
    for mark, name in ((20, "wanted"), (80, "blocker")):
        axes.axvline(mark, color="grey", linewidth=0.8)
        axes.text(mark * 1.05, min(gain_on) + 0.5, name, color="grey", fontsize=8)
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100, 200])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("gain, baseband over port (dB)")
    axes.set_title(f"Gain against offset, real-number model, default code\n{source}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"gain_vs_offset: wrote {OUT}")


if __name__ == "__main__":
    main(sys.argv[1:])
