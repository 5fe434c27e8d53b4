"""Aux bias: replica of one aux unit slice giving vbp and vb, and the vb decoupling cap."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import kit  # noqa: E402
from aux_gm import Mos, pad, hwire, vwire, via1, via2  # noqa: E402

# decap units, 2 x 2
UNIT = 41.0
GAP = 1.1
MIM_MARGIN = 0.6


def build(ly):
    c = kit.Canvas(ly, "aux_bias")
    ports = {}

    # vb decap
    # Four 2.5 pF units, because one MIM may not exceed 5625 um2 (MIM.g).
    # One TopMetal1 sheet covers all four top plates, and the bottom plates merge.
    for i in range(2):
        for j in range(2):
            c.pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"},
                    MIM_MARGIN + i * (UNIT + GAP), MIM_MARGIN + j * (UNIT + GAP))
    block = 2 * UNIT + GAP
    c.rect("TopMetal1", MIM_MARGIN + 0.3, MIM_MARGIN + 0.3, MIM_MARGIN + block - 0.3, MIM_MARGIN + block - 0.3)
    plate_top = block + 2 * MIM_MARGIN

    # replica row, every active starts at y
    y = plate_top + 5.6
    pdh = Mos(c, "pmos", 9.0, 0.13, 2, 3.0, y)
    pd = Mos(c, "pmos", 6.24, 0.25, 4, 5.2, y)
    pm = Mos(c, "pmos", 24.96, 0.25, 16, 8.7, y)
    pmh = Mos(c, "pmos", 36.0, 0.13, 8, pm.right + 0.94, y)
    ntap_x = pmh.right + 0.5
    nd = Mos(c, "nmos", 19.84, 0.25, 16, ntap_x + 1.0 + 1.49, y)
    ndf = Mos(c, "nmos", 12.0, 0.13, 8, nd.right + 0.74, y)
    tap_x = ndf.right + 0.69
    vb_x, vss_x = 12.72, tap_x + 0.5

    # wells and taps
    # a tap at each end of the n-well, since the mirror row is longer than the latch-up reach
    c.rect("NWell", 0.5, y - 0.31, ntap_x + 1.0 + 0.31, pdh.top + 0.31)
    c.pcell("ntap1", {"w": "1u", "l": "4.5u"}, 1.0, y)
    c.pcell("ntap1", {"w": "1u", "l": "4.5u"}, ntap_x, y)
    c.pcell("ptap1", {"w": "1u", "l": "2.4u"}, tap_x, y - 0.9)

    # gates
    pdh.gate_bar("bottom")
    pmh.gate_bar("bottom")
    mirror_gate = pd.gate_bar("top")
    pm.gate_bar("top")
    c.rect("GatPoly", pd.gate(pd.ng - 1), mirror_gate - 0.22, pm.gate(0), mirror_gate + 0.22)
    hwire(c, "Metal1", pd.gate(pd.ng - 1), pm.gate(0), mirror_gate, 0.30)
    vb_gate = nd.gate_bar("top")
    vdd_gate = ndf.gate_bar("top")

    # header gates and footer sources to vss
    hwire(c, "Metal1", pdh.gate(0), vss_x, y - 0.40, 0.30)
    ndf.strap("D", y + 1.2, x1=vss_x)
    via2(c, vss_x, y + 1.2)

    # sources and drains
    low, mid, high, rail = y + 0.25, y + 0.95, y + 1.31, y + 3.5
    pdh.strap("D", low, x1=pd.strip(4))
    pd.strap("S", low)
    pm.strap("S", low, x1=pmh.strip(0))
    pmh.strap("S", low)
    pd.strap("D", high)
    pm.strap("D", high, x1=nd.strip(1))
    nd.strap("S", low, x1=ndf.strip(0))
    ndf.strap("S", low)
    nd.strap("D", mid)
    pdh.strap("S", rail, x0=1.5, x1=ndf.gate(0))
    pmh.strap("D", rail)

    # diode ties
    via1(c, pd.strip(1), mirror_gate)
    vwire(c, "Metal2", pd.strip(1), high, mirror_gate)
    via1(c, nd.strip(1), vb_gate)
    vwire(c, "Metal2", nd.strip(1), mid, vb_gate)
    via1(c, ndf.gate(0), vdd_gate)
    vwire(c, "Metal2", ndf.gate(0), vdd_gate, rail)
    via1(c, 1.5, rail)
    via1(c, ntap_x + 0.5, rail)

    # decap plates
    # The top plate leaves the MIM on TopMetal1 and drops to Metal3 beside the bottom plate.
    c.rect("TopMetal1", vb_x - 0.82, plate_top - 1.4, vb_x + 0.82, plate_top + 2.64)
    c.via("Metal3", "TopMetal1", vb_x - 0.82, plate_top + 1.0, vb_x + 0.82, plate_top + 2.64)
    c.rect("Metal5", vss_x - 0.82, plate_top - 0.4, vss_x + 0.82, plate_top + 2.64)
    c.via("Metal3", "Metal5", vss_x - 0.82, plate_top + 1.0, vss_x + 0.82, plate_top + 2.64)
    c.via("Metal1", "Metal3", vss_x - 0.145, y + 0.2, vss_x + 0.145, y + 0.8)

    # pads
    top = y + 6.8
    via2(c, pd.strip(3), high)
    via2(c, vb_x, high)
    vwire(c, "Metal3", pd.strip(3), high, top - 0.6)
    vwire(c, "Metal3", vb_x, plate_top + 1.8, top - 0.6)
    vwire(c, "Metal3", vss_x, plate_top + 1.8, top - 0.6)
    vwire(c, "Metal2", 2.5, rail, top - 0.6)
    pad(c, ports, "vdd", 2.5, top - 1.2, top, lower="Metal2")
    pad(c, ports, "ib_aux", pd.strip(3), top - 1.2, top)
    pad(c, ports, "vb", vb_x, top - 1.2, top)
    pad(c, ports, "vss", vss_x, top - 1.2, top)
    return c.cell, ports


if __name__ == "__main__":
    kit.write_part("aux_bias", build)
