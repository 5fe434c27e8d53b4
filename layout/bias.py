"""Bias reference: constant-gm core with its start-up, the four current outputs and the switch-gate bias."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import kit  # noqa: E402
from aux_gm import Mos, pad, hwire, vwire, via1, via2, stack, PAD  # noqa: E402

# XRS segments as in spice/bias.spice, plus one dummy segment at each end
RS_LENGTH, RS_SEGMENTS = 37.09, 8
RS_PITCH = 0.8            # EXTBlock of neighbours overlaps, so no EXTB.b notch

GAP = 0.6
CAP_SIZE = 45.0

# device rows: name, kind, w, l, ng
N_ROW = [("dn1", "nmos", 7.25, 1.0, 2), ("mol", "nmos", 7.25, 1.0, 2), ("moi", "nmos", 7.25, 1.0, 2),
         ("m2a", "nmos", 8.0, 1.0, 2), ("m1", "nmos", 4.0, 1.0, 1), ("m2b", "nmos", 8.0, 1.0, 2),
         ("moq", "nmos", 7.25, 1.0, 2), ("moa", "nmos", 7.25, 1.0, 2), ("dn2", "nmos", 7.25, 1.0, 2),
         ("mss", "nmos", 2.0, 1.0, 1), ("msk", "nmos", 1.0, 0.5, 1), ("mr", "nmos", 2.75, 0.25, 1),
         ("mt", "nmos", 58.0, 0.13, 10)]
P_ROW = [("dp1", 6.25, 1.0, 1), ("m34", 25.0, 1.0, 4), ("dp2", 6.25, 1.0, 1),
         ("m5", 29.0, 1.0, 4), ("msu", 0.5, 10.0, 1)]

OUTPUTS = [("mol", "ib_lnta"), ("moi", "ib_tiai"), ("moq", "ib_tiaq"), ("moa", "ib_aux")]


def riser(c, x, y0, y1):
    """Metal1 strip continued beyond its active."""
    c.rect("Metal1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def width(l, ng):
    return ng * (0.16 + 2 * 0.11 + l) + 0.30


def build(ly):
    c = kit.Canvas(ly, "bias")
    ports = {}

    # heights, bottom up
    tap_low = 0.3
    rs_y = 2.0
    tap_mid = rs_y + (RS_SEGMENTS + 2) * RS_PITCH + 0.6
    n_top = tap_mid + 1.4 + 5.8
    y_p = n_top + 1.9
    channel = n_top + 0.95
    p_top = y_p + 7.25
    rail = p_top + 0.9

    # nMOS row, tops aligned so that every vn gate bar lies on one line
    n = {}
    x = 0.0
    for name, kind, w, l, ng in N_ROW:
        n[name] = Mos(c, kind, w, l, ng, x, n_top - round(w / ng, 4))
        x = n[name].right + GAP

    # pMOS row, XM3 and XM4 as ABBA centred over XM1
    p = {}
    x = n["m1"].gate(0) - width(1.0, 4) / 2 - GAP - width(1.0, 1)
    for name, w, l, ng in P_ROW:
        p[name] = Mos(c, "pmos", w, l, ng, x, y_p)
        x = p[name].right + GAP
    # one pSD over the row closes the notches between neighbours
    c.rect("pSD", p["dp1"].x - 0.18, y_p - 0.3, p["msu"].right + 0.18, p_top + 0.3)

    # columns right of the rows: vsw, the vss pad, then the cap
    east = max(n["mt"].right, RS_LENGTH + 0.33)
    vsw_x = east + 1.5
    vss_x = vsw_x + 1.5
    plate_x, plate_y = vss_x + 1.5, 2.0

    # substrate ties and the n-well tap
    left, right = -1.4, vss_x + PAD / 2
    c.pcell("ptap1", {"w": f"{right - left:.2f}u", "l": "0.6u"}, left, tap_low)
    c.rect("Metal1", left, tap_low, right, tap_low + 0.6)
    mid_right = east
    c.pcell("ptap1", {"w": f"{mid_right - left:.2f}u", "l": "0.6u"}, left, tap_mid)
    c.rect("Metal1", left, tap_mid, mid_right, tap_mid + 0.6)
    c.rect("Metal1", -1.15, tap_low, -0.85, tap_mid + 0.6)
    well_left, well_right = p["dp1"].x - 2.0, p["msu"].right + 0.4
    c.pcell("ntap1", {"w": f"{well_right - well_left:.2f}u", "l": "1u"}, well_left, rail)
    c.rect("Metal1", well_left, rail, well_right, rail + 1.0)
    c.rect("NWell", well_left - 0.3, y_p - 0.31, well_right + 0.3, rail + 1.24)

    # XRS, horizontal segments joined at alternating ends
    # Rows 0 and 9 are dummies tied to vss at both heads. Row 1 ends on vss, row 8 on ns.
    heads = []
    for row in range(RS_SEGMENTS + 2):
        y = rs_y + row * RS_PITCH
        c.pcell("rsil", {"w": "0.5u", "l": f"{RS_LENGTH}u"}, RS_LENGTH, y, rotation=90)
        heads.append(((-0.33, y + 0.02, -0.07, y + 0.48),
                      (RS_LENGTH + 0.07, y + 0.02, RS_LENGTH + 0.33, y + 0.48)))
    for row in range(1, RS_SEGMENTS):
        side = 1 if row % 2 else 0
        lower, upper = heads[row][side], heads[row + 1][side]
        c.rect("Metal1", lower[0], lower[1], upper[2], upper[3])
    first, last = heads[0], heads[-1]
    c.rect("Metal1", first[0][0], tap_low, first[0][2], heads[1][0][3])
    c.rect("Metal1", first[1][0], tap_low, first[1][2], first[1][3])
    c.rect("Metal1", last[0][0], last[0][1], last[0][2], tap_mid + 0.3)
    c.rect("Metal1", last[1][0], last[1][1], last[1][2], tap_mid + 0.3)
    ns_head_y = (heads[RS_SEGMENTS][0][1] + heads[RS_SEGMENTS][0][3]) / 2

    # nMOS gates: vn along the top, dummies and XMSK below
    n_bar = None
    for name in ("mol", "moi", "m2a", "m1", "m2b", "moq", "moa", "mss", "mr", "mt"):
        n_bar = n[name].gate_bar("top")
    hwire(c, "Metal1", n["mol"].gate(0) - 0.13, n["mss"].gate(0) + 0.13, n_bar, 0.30)
    for name in ("dn1", "dn2"):
        device = n[name]
        bar = device.gate_bar("bottom")
        c.rect("Metal1", device.gate(0) - 0.17, tap_mid + 0.3, device.gate(0) + 0.17, bar)
        for x in device.strips("S") + device.strips("D"):
            riser(c, x, device.y, tap_mid + 0.3)
    sk_bar = n["msk"].gate_bar("bottom")

    # nMOS sources to the middle tie
    for name in ("mol", "moi", "m1", "moq", "moa", "mss"):
        for x in n[name].strips("S"):
            riser(c, x, n[name].y, tap_mid + 0.3)
    for name in ("msk", "mr"):
        riser(c, n[name].strip(1), n[name].y, tap_mid + 0.3)

    # current outputs straight down to their pads
    for name, net in OUTPUTS:
        x = n[name].strip(1)
        stack(c, "Metal1", "Metal3", x, n_top - 1.5, vertical=True)
        vwire(c, "Metal3", x, n_top - 1.5, PAD / 2)
        pad(c, ports, net, x, 0.0, PAD)

    # vn: XM1 drain up to the gate line
    riser(c, n["m1"].strip(1), n_top, n_bar)

    # ns: XM2 sources, then left and down to the last resistor segment
    ns_y = n_top - 3.0
    n["m2a"].strap("S", ns_y, x0=-0.2, x1=n["m2b"].strip(2))
    n["m2b"].strap("S", ns_y)
    vwire(c, "Metal2", -0.2, ns_head_y, ns_y)
    via1(c, -0.2, ns_head_y)

    # pMOS gates: vp along the bottom, dummies to vdd
    p_bar = None
    for name in ("m34", "m5"):
        p_bar = p[name].gate_bar("bottom")
    su_bar = p["msu"].gate_bar("bottom")
    hwire(c, "Metal1", n["m2a"].strip(1) - 0.15, p["m5"].gate(3) + 0.13, p_bar, 0.30)
    for name in ("dp1", "dp2"):
        device = p[name]
        bar = device.gate_bar("top")
        c.rect("Metal1", device.gate(0) - 0.17, bar, device.gate(0) + 0.17, rail + 0.5)
        for x in device.strips("S") + device.strips("D"):
            riser(c, x, device.top, rail + 0.5)

    # pMOS sources up to the rail
    m34, m5, msu = p["m34"], p["m5"], p["msu"]
    for x in (m34.strip(1), m34.strip(3)) + tuple(m5.strips("S")) + (msu.strip(1),):
        riser(c, x, y_p + 0.3, rail + 0.5)

    # vp: XM3 drains (outer strips of ABBA) down to the gate line, XM2 drains up to it
    for x in (m34.strip(0), m34.strip(4)):
        riser(c, x, y_p, p_bar)
    for name in ("m2a", "m2b"):
        x = n[name].strip(1)
        via1(c, x, n_top - 0.6)
        vwire(c, "Metal2", x, n_top - 0.6, p_bar)
        via1(c, x, p_bar)

    # XMSK drain joins vp at the last XM5 gate, on Metal2 along the middle of the channel
    sk_drain, vp_end = n["msk"].strip(0), m5.gate(3)
    via1(c, sk_drain, n_top - 0.5)
    vwire(c, "Metal2", sk_drain, n_top - 0.5, channel)
    hwire(c, "Metal2", vp_end, sk_drain, channel)
    vwire(c, "Metal2", vp_end, channel, p_bar)
    via1(c, vp_end, p_bar)

    # vn: XM4 drain (middle strip of ABBA) down to the nMOS gate line
    x = m34.strip(2)
    via1(c, x, y_p + 1.0)
    vwire(c, "Metal2", x, y_p + 1.0, n_bar)
    via1(c, x, n_bar)

    # start-up: vs from XMSU drain to XMSS drain on Metal3, and along Metal1 to the XMSK gate below
    su_drain, ss_drain = msu.strip(0), n["mss"].strip(1)
    stack(c, "Metal1", "Metal3", su_drain, y_p + 0.3, vertical=True)
    vwire(c, "Metal3", su_drain, y_p + 0.3, channel)
    hwire(c, "Metal3", su_drain, ss_drain, channel)
    vwire(c, "Metal3", ss_drain, channel, n_top - 0.6)
    stack(c, "Metal1", "Metal3", ss_drain, n_top - 0.6, vertical=True)
    c.rect("Metal1", ss_drain - 0.08, sk_bar - 0.15, n["msk"].gate(0) + 0.17, sk_bar + 0.15)

    # XMSU gate to vss through the XMR source
    mr_source = n["mr"].strip(1)
    via1(c, mr_source, n_top - 0.3)
    vwire(c, "Metal2", mr_source, n_top - 0.3, su_bar)
    hwire(c, "Metal2", mr_source, msu.gate(0), su_bar)
    via1(c, msu.gate(0), su_bar)

    # nr: XMR diode and the XMT sources
    mr, mt = n["mr"], n["mt"]
    riser(c, mr.strip(0), n_top, n_bar)
    c.rect("Metal1", mr.strip(0) - 0.08, n_bar - 0.15, mr.gate(0) + 0.17, n_bar + 0.15)
    nr_y = n_top - 1.5
    mt.strap("S", nr_y, x0=mr.strip(0))
    via1(c, mr.strip(0), nr_y)

    # vsw: XMT drains to its gate line, XM5 drains over the start-up device to the cap
    for x in mt.strips("D"):
        riser(c, x, n_top, n_bar)
    vsw_y = y_p + 4.0
    m5.strap("D", vsw_y)
    via2(c, m5.strip(3), vsw_y)
    hwire(c, "Metal3", m5.strip(3), vsw_x, vsw_y)
    stack(c, "Metal1", "Metal3", mt.strip(5), n_bar)
    vwire(c, "Metal3", mt.strip(5), n_bar, vsw_y)

    # switch-gate cap, top plate vsw, bottom plate vss
    # The top plate leaves the MIM on TopMetal1 and drops to Metal3 left of the bottom plate.
    c.pcell("cmim", {"w": f"{CAP_SIZE:g}u", "l": f"{CAP_SIZE:g}u"}, plate_x + 0.6, plate_y + 0.6)
    c.rect("TopMetal1", vsw_x - 0.82, vsw_y - 0.82, plate_x + 2.0, vsw_y + 0.82)
    c.via("Metal3", "TopMetal1", vsw_x - 0.82, vsw_y - 0.82, vsw_x + 0.82, vsw_y + 0.82)
    vwire(c, "Metal3", vsw_x, PAD / 2, vsw_y)
    pad(c, ports, "vsw", vsw_x, 0.0, PAD)

    # vss pad on the lower tie, joined to the bottom plate on Metal5
    box = pad(c, ports, "vss", vss_x, 0.0, PAD)
    c.via("Metal1", "Metal5", box.left, box.bottom, box.right, box.top)
    c.rect("Metal5", box.left, 0.0, plate_x + 1.0, plate_y + 0.5)

    # vdd on the n-well tap
    pad(c, ports, "vdd", well_left + 0.8, rail, rail + 1.0, lower="Metal1")
    return c.cell, ports


if __name__ == "__main__":
    kit.write_part("bias", build)
