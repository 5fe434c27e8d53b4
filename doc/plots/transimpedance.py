"""Plot the baseband transimpedance with the aux path on and off (doc/plots/transimpedance.png)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "isaro.sim.loop" / "spec" / "loop" / "tt"
OUT = Path(__file__).with_suffix(".png")


def main():
    result = subprocess.run(["signoff", "sim", "signoff/isaro.toml", "loop", "--corner", "tt", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"transimpedance: the loop bench failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    curves = {}
    for state in ("off", "on"):
        path = RUN / f"zt_aux_{state}.txt"
        if not path.exists():
            sys.exit(f"transimpedance: {path} was not written")
        data = np.loadtxt(path)
        curves[state] = (data[:, 0], data[:, 1])

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for state, style in (("off", "--"), ("on", "-")):
        frequency, magnitude = curves[state]
        axes.semilogx(frequency / 1e6, 20 * np.log10(magnitude), style, label=f"aux {state}")
    for offset, name in ((20, "wanted"), (80, "blocker")):
        axes.axvline(offset, color="grey", linewidth=0.8)
        axes.text(offset * 1.05, axes.get_ylim()[0] + 1, name, color="grey", fontsize=8)
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("transimpedance (dB ohm)")
    axes.set_title("Baseband transimpedance, loop bench, tt, core extracted", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"transimpedance: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
