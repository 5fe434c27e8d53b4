"""Device widths of ISARO from the gm/ID tables, with their figures at the three corners."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
CORNERS = ("tt", "slow", "fast")

# Amplifying devices: width for a target gm/ID at a given current
# (cell, instance, device, L in um, gm/ID in 1/V, drain current in A)
AMPLIFIERS = [
    ("lnta", "XMN", "nmos", 0.13, 10.0, 5.0e-3),
    ("lnta", "XMP", "pmos", 0.13, 10.0, 5.0e-3),
    ("aux_gm", "XNB", "nmos", 0.25, 12.0, 300e-6),
    ("aux_gm", "XPB", "pmos", 0.25, 8.0, 300e-6),
    ("aux_gm", "XN1", "nmos", 0.25, 12.0, 200e-6),
    ("aux_gm", "XP1", "pmos", 0.25, 8.0, 200e-6),
    ("aux_gm", "XN0", "nmos", 0.25, 12.0, 100e-6),
    ("aux_gm", "XP0", "pmos", 0.25, 8.0, 100e-6),
    ("aux_bias", "XPD", "pmos", 0.25, 8.0, 50e-6),
    ("aux_bias", "XPM", "pmos", 0.25, 8.0, 200e-6),
    ("aux_bias", "XND", "nmos", 0.25, 12.0, 200e-6),
    ("tia", "XMB", "pmos", 0.25, 12.0, 50e-6),
    ("tia", "XMNP", "nmos", 0.25, 9.3, 0.58e-3),
    ("tia", "XMNN", "nmos", 0.25, 9.3, 0.58e-3),
    ("tia", "XMNSP", "nmos", 0.25, 9.3, 0.29e-3),
    ("tia", "XMNSN", "nmos", 0.25, 9.3, 0.29e-3),
    ("tia", "XMNCP", "nmos", 0.25, 9.3, 0.29e-3),
    ("tia", "XMNCN", "nmos", 0.25, 9.3, 0.29e-3),
    ("tia", "XMNXSP", "nmos", 0.25, 9.3, 0.2e-3),
    ("tia", "XMNXSN", "nmos", 0.25, 9.3, 0.2e-3),
    ("tia", "XMNXCP", "nmos", 0.25, 9.3, 0.2e-3),
    ("tia", "XMNXCN", "nmos", 0.25, 9.3, 0.2e-3),
    ("bias", "XM1", "nmos", 1.0, 9.5, 25e-6),
    ("bias", "XM3", "pmos", 1.0, 8.4, 25e-6),
    ("bias", "XMR", "nmos", 0.25, 9.3, 58e-6),
]

# Switches: width for a target on resistance at a given gate overdrive
# (cell, instance, device, L in um, Ron in ohm, Vgs when on in V)
SWITCHES = [
    # each switch is two halves in the common centroid, 15 ohm together
    ("mixer", "XSW0A", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW0B", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW1A", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW1B", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW2A", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW2B", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW3A", "nmos", 0.13, 30.0, 1.2),
    ("mixer", "XSW3B", "nmos", 0.13, 30.0, 1.2),
    ("hpf", "XSW0", "nmos", 0.13, 150.0, 1.2),
    ("hpf", "XSW1", "nmos", 0.13, 76.0, 1.2),
    ("aux_gm", "XHEN", "pmos", 0.13, 21.0, 1.2),
    ("aux_gm", "XFEN", "nmos", 0.13, 15.0, 1.2),
    ("aux_gm", "XH1", "pmos", 0.13, 43.0, 1.2),
    ("aux_gm", "XF1", "nmos", 0.13, 38.0, 1.2),
    ("aux_gm", "XH0", "pmos", 0.13, 86.0, 1.2),
    ("aux_gm", "XF0", "nmos", 0.13, 76.0, 1.2),
]

# Mirrors: width as a multiple of the device they copy
# (cell, instance, cell of the reference, reference instance, width over the reference's)
MIRRORS = [
    ("lnta", "XMPB", "lnta", "XMP", 0.01),
    ("tia", "XMPP", "tia", "XMB", 11.0),
    ("tia", "XMPN", "tia", "XMB", 11.0),
    ("tia", "XMPSP", "tia", "XMB", 5.5),
    ("tia", "XMPSN", "tia", "XMB", 5.5),
    ("tia", "XMPCP", "tia", "XMB", 5.5),
    ("tia", "XMPCN", "tia", "XMB", 5.5),
    ("tia", "XMPXSP", "tia", "XMB", 3.75),
    ("tia", "XMPXSN", "tia", "XMB", 3.75),
    ("tia", "XMPXCP", "tia", "XMB", 3.75),
    ("tia", "XMPXCN", "tia", "XMB", 3.75),
    ("bias", "XM2", "bias", "XM1", 4.0),
    ("bias", "XM4", "bias", "XM3", 1.0),
    ("bias", "XMOL", "bias", "XM1", 1.8125),
    ("bias", "XMOI", "bias", "XM1", 1.8125),
    ("bias", "XMOQ", "bias", "XM1", 1.8125),
    ("bias", "XMOA", "bias", "XM1", 1.8125),
]

# A netlist width may differ from the table's by finger rounding
TOLERANCE = 0.06


class SizingError(Exception):
    """A table is missing or a target lies outside it."""


def load_table(corner, device):
    path = TABLES / f"{corner}_{device}.csv"
    if not path.exists():
        raise SizingError(f"{path} is missing; run make gmid first")
    return np.genfromtxt(path, delimiter=",", names=True)


def curve(table, length):
    rows = table[np.isclose(table["l_um"], length)]
    if len(rows) == 0:
        raise SizingError(f"no rows at L = {length} um")
    return rows[np.argsort(rows["vgs"])]


def density_at_gm_id(table, length, gm_id):
    """Drain current per um of width where the curve reaches gm/ID (strong side)."""
    rows = curve(table, length)
    ratio, density = rows["gm_id"], rows["id_per_um"]
    if not ratio.min() <= gm_id <= ratio.max():
        raise SizingError(f"gm/ID {gm_id} outside {ratio.min():.1f} to {ratio.max():.1f} at L = {length} um")
    # gm/ID falls with vgs above weak inversion, so interpolate on the reversed curve
    peak = int(np.argmax(ratio))
    falling_ratio, falling_density = ratio[peak:][::-1], density[peak:][::-1]
    return float(np.interp(gm_id, falling_ratio, falling_density))


def operating_point(table, length, density):
    """gm/ID, intrinsic gain and vgs at a current density."""
    rows = curve(table, length)
    order = np.argsort(rows["id_per_um"])
    x = rows["id_per_um"][order]
    if not x.min() <= density <= x.max():
        raise SizingError(f"{density:.3g} A/um outside the table at L = {length} um")
    return tuple(float(np.interp(density, x, rows[key][order])) for key in ("gm_id", "gm_gds", "vgs"))


def conductance_at_vgs(table, length, vgs):
    rows = curve(table, length)
    return float(np.interp(vgs, rows["vgs"], rows["gds0_per_um"]))


def amplifier_widths():
    result = {}
    for cell, instance, device, length, gm_id, current in AMPLIFIERS:
        typical = load_table("tt", device)
        width = current / density_at_gm_id(typical, length, gm_id)
        corners = {}
        for corner in CORNERS:
            table = load_table(corner, device)
            corners[corner] = operating_point(table, length, current / width)
        result[(cell, instance)] = (device, length, width, gm_id, current, corners)
    return result


def switch_widths():
    result = {}
    for cell, instance, device, length, ron, vgs in SWITCHES:
        width = 1.0 / (ron * conductance_at_vgs(load_table("tt", device), length, vgs))
        corners = {corner: 1.0 / (width * conductance_at_vgs(load_table(corner, device), length, vgs))
                   for corner in CORNERS}
        result[(cell, instance)] = (device, length, width, ron, vgs, corners)
    return result


def mirror_widths(widths):
    result = {}
    for cell, instance, reference_cell, reference, scale in MIRRORS:
        result[(cell, instance)] = widths[(reference_cell, reference)] * scale
    return result


def all_widths():
    amplifiers = amplifier_widths()
    switches = switch_widths()
    widths = {key: value[2] for key, value in amplifiers.items()}
    widths.update({key: value[2] for key, value in switches.items()})
    widths.update(mirror_widths(widths))
    return amplifiers, switches, widths


def netlist_widths():
    """Width in um of every MOS instance in spice/, keyed by (cell, instance)."""
    widths = {}
    pattern = re.compile(r"^(X\S+)\s.*sg13_lv_[np]mos\b.*?\bw=([0-9.]+)u", re.IGNORECASE)
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().splitlines():
            match = pattern.match(line)
            if match:
                widths[(path.stem, match.group(1))] = float(match.group(2))
    return widths


def main():
    try:
        amplifiers, switches, widths = all_widths()
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    netlist = netlist_widths()

    print("amplifiers: W from gm/ID at tt, then gm/ID, gm/gds and vgs at the same current density")
    for (cell, instance), (device, length, width, gm_id, current, corners) in amplifiers.items():
        figures = "  ".join(f"{corner} {g:5.1f} {a:5.1f} {v:5.3f}" for corner, (g, a, v) in corners.items())
        print(f"  {cell:8s} {instance:10s} {device} L={length:.2f} gm/ID={gm_id:4.1f} I={current * 1e3:6.3f} mA "
              f"W={width:7.2f} um (netlist {netlist.get((cell, instance), float('nan')):7.2f})  {figures}")

    print("switches: W from Ron at tt, then Ron at each corner for the same vgs")
    for (cell, instance), (device, length, width, ron, vgs, corners) in switches.items():
        figures = "  ".join(f"{corner} {value:5.1f} ohm" for corner, value in corners.items())
        print(f"  {cell:8s} {instance:10s} {device} L={length:.2f} Ron={ron:4.1f} vgs={vgs:4.2f} "
              f"W={width:7.2f} um (netlist {netlist.get((cell, instance), float('nan')):7.2f})  {figures}")

    print("mirrors: W as a multiple of the reference device")
    for cell, instance, reference_cell, reference, scale in MIRRORS:
        print(f"  {cell:8s} {instance:10s} {scale:g} times {reference_cell}.{reference} "
              f"W={widths[(cell, instance)]:7.2f} um (netlist {netlist.get((cell, instance), float('nan')):7.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
