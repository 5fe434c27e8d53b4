"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write gm/ID tables to build/gmid/."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gmid"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CORNERS = {"tt": ("mos_tt", 27, 1.2), "slow": ("mos_ss", -20, 1.08), "fast": ("mos_ff", 85, 1.32)}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0]
WIDTH = 10.0
COLUMNS = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "gds0_per_um"]

DECK = """gm/ID sweep {device} {corner}
.lib cornerMOSlv.lib {section}
.temp {temp}
.param length={length}
vd d 0 {vds}
vg g 0 0
vs s 0 0
XM1 d g s 0 sg13_lv_{device} w={width}u l={{length*1u}} ng=1 ad={area}p as={area}p pd={perim}u ps={perim}u
vd0 d0 0 {vds0}
XM2 d0 g s 0 sg13_lv_{device} w={width}u l={{length*1u}} ng=1 ad={area}p as={area}p pd={perim}u ps={perim}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save all @n.xm1.nsg13_lv_{device}[gm] @n.xm1.nsg13_lv_{device}[gds] @n.xm1.nsg13_lv_{device}[cgg] @n.xm2.nsg13_lv_{device}[gds]
dc vg 0 {vstop} {vstep}
wrdata {name}_{length}.txt abs(i(vd)) abs(@n.xm1.nsg13_lv_{device}[gm]) abs(@n.xm1.nsg13_lv_{device}[gds]) abs(@n.xm1.nsg13_lv_{device}[cgg]) abs(@n.xm2.nsg13_lv_{device}[gds])
.endc
.end
"""


def sweep(corner, device):
    section, temp, vdd = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    name = f"{corner}_{device}"
    area = WIDTH * 0.34
    work = OUT / "run"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    for length in LENGTHS:
        deck = DECK.format(device=device, corner=corner, section=section, temp=temp,
                           vds=sign * vdd / 2, vds0=sign * 0.01, width=WIDTH, area=area,
                           perim=2 * (WIDTH + 0.34), length=length,
                           vstop=sign * vdd, vstep=sign * 0.01, name=name)
        (work / f"{name}_{length}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}_{length}.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            sys.exit(f"gmid: ngspice failed on {name} at l={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    rows = []
    for length in LENGTHS:
        path = work / f"{name}_{length}.txt"
        if not path.exists():
            sys.exit(f"gmid: {path.name} was not written")
        data = np.loadtxt(path, skiprows=1)
        vgs, ids, gm, gds, cgg, gds0 = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]
        keep = ids > 1e-9 * WIDTH
        for v, i, g, d, c, d0 in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep], gds0[keep]):
            rows.append([length, abs(v), vdd / 2, i / WIDTH, g / i, g / d, c / WIDTH, d0 / WIDTH])
    table = np.array(rows)
    header = ",".join(COLUMNS)
    np.savetxt(OUT / f"{name}.csv", table, delimiter=",", header=header, comments="", fmt="%.6g")
    return table


def main():
    (OUT / "run").mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", OUT / "run" / ".spiceinit")
    for corner in CORNERS:
        for device in ("nmos", "pmos"):
            table = sweep(corner, device)
            print(f"gmid: {corner} {device}: {len(table)} points")


if __name__ == "__main__":
    main()
