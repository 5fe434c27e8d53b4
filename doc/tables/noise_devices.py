"""Share of each device group in the I output noise at 20 MHz, from the noise bench's frozen run.

Usage: python3 doc/tables/noise_devices.py RUN_FOLDER [RUN_FOLDER ...]
where each folder holds the noise_devices.raw and cells.spice of one noise bench run.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np


def contributions(raw):
    data = Path(raw).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SystemExit(f"{raw}: no binary section")
    header = data[:mark].decode("ascii").splitlines()
    names = [line.split()[1] for line in header[header.index("Variables:") + 1:]]
    values = np.frombuffer(data[mark + len(b"Binary:\n"):], dtype="<f8")
    if len(values) != len(names):
        raise SystemExit(f"{raw}: {len(values)} values for {len(names)} vectors, one point expected")

    # onoise_<letter>.<instance path>.<model source>, squared and summed by instance
    power = defaultdict(float)
    for name, value in zip(names, values):
        parts = name.split(".")
        if name.startswith("onoise_") and len(parts) > 2:
            power[".".join(parts[1:-1]).lower()] += value ** 2
    return power


def core_devices(cells):
    """Nets and model of every device of the core subcircuit."""
    text = Path(cells).read_text()
    body = re.search(r"^\.subckt\s+core\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{cells}: no core subcircuit")
    devices = {}
    for line in body.group(0).splitlines()[1:]:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x":
            words = [t for t in tokens[1:] if "=" not in t]
            devices[tokens[0].lower()] = (words[:-1], words[-1].lower())
    return devices


def high_pass_second_shunts(devices):
    """rsil strings that reach an aux gate h0..h3 are the second shunts."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for nets, model in devices.values():
        if model == "rsil":
            parent[find(nets[0])] = find(nets[1])
    gates = {find(f"h{k}") for k in range(4)}
    return {name for name, (nets, model) in devices.items()
            if model == "rsil" and find(nets[0]) in gates}


def group(instance, devices, second_shunts):
    block, _, device = instance.partition(".")
    if block == "xcore":
        nets, model = devices.get(device, ([], ""))
        if model == "rsil":
            return "high-pass R2" if device in second_shunts else "high-pass R1"
        if model == "rhigh":
            return "aux pMOS gate feeds" if any(n.endswith("_gp") for n in nets) else "core bias feeds"
        if "rf_mix" in nets:
            return "switches"
        if any(n.startswith("cap_code") for n in nets):
            return "high-pass code switches"
        return "aux devices"
    if block in ("xtiai", "xtiaq"):
        return "TIA " + ("input-side control" if re.match(r"x[a-z]*x", device) else "amplifiers, RF, output control")
    return {"xlnta": "LNTA", "xbias": "bias"}.get(block, "other")


def main(folders):
    tables = []
    for folder in folders:
        folder = Path(folder)
        power = contributions(folder / "noise_devices.raw")
        devices = core_devices(folder / "cells.spice")
        second = high_pass_second_shunts(devices)
        groups = defaultdict(float)
        for instance, value in power.items():
            groups[group(instance, devices, second)] += value
        total = sum(groups.values())
        tables.append({name: 100 * value / total for name, value in groups.items()})

    names = sorted({name for table in tables for name in table}, key=lambda n: -tables[0].get(n, 0))
    print("| group | " + " | ".join(str(Path(f).name) for f in folders) + " |")
    print("|---|" + "---|" * len(folders))
    for name in names:
        print(f"| {name} | " + " | ".join(f"{t.get(name, 0):.1f}%" for t in tables) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
