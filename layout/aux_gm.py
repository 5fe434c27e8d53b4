"""Aux Gm stage: split-gate inverter slices with header and footer switches, gate coupling cap and feed."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import pya  # noqa: E402
import kit  # noqa: E402

# gp feed, rhigh w 0.5 um
FEED_LENGTH = 2.25

# gate coupling cap, w along x and l along y
CAP_WIDTH, CAP_LENGTH = 32.0, 83.2


# kit MOS PCell geometry (um)
CONTACT = 0.16
GATE_TO_CONTACT = 0.11
ENDCAP = 0.18
PAD = 1.2

# Source strip of each finger pair in the slice rows, mirrored about the middle so that
# the base (B) and code slices (1, 0) share one centroid.
HALF = ["B", "1", "B", "0", "B", "1", "B", "1", "B", "0", "B", "1"]
SOURCES = HALF + HALF[::-1]


class Mos:
    """One kit nmos or pmos PCell with its active's lower-left corner at (x, y).

    Strip k is the source/drain contact column k (0 to ng); even strips are called S, odd D.
    """

    def __init__(self, canvas, kind, w, l, ng, x, y):
        # The kit's PCells break a finger under 0.3 um that is no multiple of 10 nm. Wider
        # fingers need only the 5 nm grid.
        finger = round(w / ng, 4)
        step = 100 if finger < 0.3 else 200
        if abs(finger * step - round(finger * step)) > 1e-6:
            raise ValueError(f"{kind} finger {finger} um is off the {1000 // step} nm grid")
        self.canvas, self.l, self.ng = canvas, l, ng
        self.finger = finger
        self.pitch = CONTACT + 2 * GATE_TO_CONTACT + l
        self.x, self.y = x, y
        self.right = x + ng * self.pitch + 0.30
        self.top = y + finger
        canvas.pcell(kind, {"w": f"{round(w, 4):g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def strips(self, terminal):
        first = 0 if terminal == "S" else 1
        return [self.strip(k) for k in range(first, self.ng + 1, 2)]

    def gate(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def gate_bar(self, side):
        """Poly bar joining every finger on one side, contacted under a Metal1 bar; returns its centre y."""
        c = self.canvas
        x0 = self.gate(0) - max(self.l / 2, 0.15)
        x1 = self.gate(self.ng - 1) + max(self.l / 2, 0.15)
        if side == "top":
            y0 = self.top + ENDCAP
        else:
            y0 = self.y - ENDCAP - 0.44
        c.rect("GatPoly", x0, y0, x1, y0 + 0.44)
        middle = y0 + 0.22
        for k in range(self.ng):
            xc = self.gate(k)
            c.rect("Cont", xc - 0.08, middle - 0.08, xc + 0.08, middle + 0.08)
        m0, m1 = self.gate(0) - 0.13, self.gate(self.ng - 1) + 0.13
        if m1 - m0 < 0.34:
            m0, m1 = (m0 + m1) / 2 - 0.17, (m0 + m1) / 2 + 0.17
        c.rect("Metal1", m0, middle - 0.15, m1, middle + 0.15)
        return middle

    def strap(self, terminal, yc, x0=None, x1=None):
        """Via1 on every strip of one terminal at height yc and a Metal2 bar across them."""
        xs = self.strips(terminal)
        for x in xs:
            via1(self.canvas, x, yc)
        left = min(xs) if x0 is None else min(x0, min(xs))
        right = max(xs) if x1 is None else max(x1, max(xs))
        self.canvas.rect("Metal2", left - 0.145, yc - 0.145, right + 0.145, yc + 0.145)


def via1(canvas, x, y):
    canvas.via("Metal1", "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(canvas, x, y):
    canvas.via("Metal2", "Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def hwire(canvas, metal, x0, x1, y, width=0.29):
    canvas.rect(metal, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(canvas, metal, x, y0, y1, width=0.29):
    canvas.rect(metal, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def pad(canvas, ports, name, x, y0, y1, lower="Metal3"):
    """Metal3 pad between y0 and y1, with a via stack from a lower metal if one is named."""
    box = pya.DBox(x - PAD / 2, min(y0, y1), x + PAD / 2, max(y0, y1))
    canvas.rect("Metal3", box.left, box.bottom, box.right, box.top)
    if lower != "Metal3":
        canvas.via(lower, "Metal3", box.left, box.bottom, box.right, box.top)
    ports.setdefault(name, []).append(box)
    return box



def stack(canvas, lower, upper, x, y, vertical=False):
    """Single-cut via stack, long enough that every metal on it meets its minimum area."""
    half_x, half_y = (0.145, 0.3) if vertical else (0.3, 0.145)
    canvas.via(lower, upper, x - half_x, y - half_y, x + half_x, y + half_y)


def inverter(c, x, y_p, control_x, output_y):
    """Control inverter: pMOS above the vdd rail, nMOS above it, gate head on the left."""
    p = Mos(c, "pmos", 1.0, 0.13, 1, x, y_p)
    n = Mos(c, "nmos", 0.5, 0.13, 1, x, y_p + 1.8)
    gate = p.gate(0)
    c.rect("GatPoly", gate - 0.065, p.top, gate + 0.065, n.y)
    head = p.top + 0.4
    c.rect("GatPoly", x, head - 0.15, gate + 0.065, head + 0.15)
    c.rect("Cont", p.strip(0) - 0.08, head - 0.08, p.strip(0) + 0.08, head + 0.08)
    c.rect("Metal1", x, head - 0.16, x + 0.30, head + 0.16)
    via1(c, p.strip(0), head)
    hwire(c, "Metal2", control_x, p.strip(0), head)
    via2(c, control_x, head)
    c.rect("Metal1", p.strip(1) - 0.08, p.top - 0.01, p.strip(1) + 0.08, n.y + 0.01)
    via1(c, p.strip(1), y_p + 0.35)
    vwire(c, "Metal2", p.strip(1), y_p + 0.35, output_y)
    via1(c, p.strip(1), output_y)
    return p, n


def slice_row(c, device, out_y, tracks, edge_y):
    """Even strips of a 48-finger slice row to out on Metal2, each odd strip down in Metal1
    from the row's edge to the source track of its own slice."""
    for k in range(0, 49, 2):
        via1(c, device.strip(k), out_y)
    hwire(c, "Metal2", device.strip(0), device.strip(48), out_y)
    for k, slice_name in zip(range(1, 49, 2), SOURCES):
        x, y = device.strip(k), tracks[slice_name]
        c.rect("Metal1", x - 0.08, y, x + 0.08, edge_y)
        via1(c, x, y)
    for y in tracks.values():
        hwire(c, "Metal2", device.strip(1), device.strip(47), y)


def build(ly):
    c = kit.Canvas(ly, "aux_gm")
    ports = {}

    # Metal3 columns
    vss_x, en_x, g0_x, g1_x = 1.0, 5.0, 14.1, 18.7
    in_x, gp_x, out_x, vdd_x, vbp_x = 21.0, 8.82, 27.0, 31.5, 36.75

    # gate coupling cap, top plate in, bottom plate gp
    cap_x, cap_y = 4.0, 2.5
    c.pcell("cmim", {"w": f"{CAP_WIDTH:g}u", "l": f"{CAP_LENGTH:g}u"}, cap_x, cap_y)
    c.rect("TopMetal1", in_x - 0.82, 0.0, in_x + 0.82, cap_y + 1.0)
    c.via("Metal3", "TopMetal1", in_x - 0.82, 0.0, in_x + 0.82, 1.64)
    pad(c, ports, "in", in_x, 0.0, PAD)
    plate_top = cap_y + CAP_LENGTH + 0.6
    c.rect("Metal5", gp_x - 0.82, plate_top - 0.4, gp_x + 0.82, plate_top + 1.5)
    c.via("Metal2", "Metal5", gp_x - 0.82, plate_top - 0.14, gp_x + 0.82, plate_top + 1.5)

    # gp feed from vbp
    feed_y = plate_top + 1.6
    c.pcell("rhigh", {"w": "0.5u", "l": f"{FEED_LENGTH:g}u", "b": "0"}, vbp_x - 0.25, feed_y)
    hwire(c, "Metal2", gp_x, vbp_x, feed_y - 0.28)
    via1(c, vbp_x, feed_y - 0.28)
    stack(c, "Metal1", "Metal3", vbp_x, feed_y + FEED_LENGTH + 0.28)

    # substrate tap under the footer
    tap_y = plate_top + 1.7
    c.pcell("ptap1", {"w": "33.4u", "l": "0.6u"}, 0.6, tap_y)
    stack(c, "Metal1", "Metal3", vss_x, tap_y + 0.3)

    # footer switches, gates below
    y_f = tap_y + 1.4
    fen = Mos(c, "nmos", 40.0, 0.13, 16, 3.0, y_f)
    f0 = Mos(c, "nmos", 8.0, 0.13, 4, 12.3, y_f)
    f1 = Mos(c, "nmos", 16.0, 0.13, 8, 15.5, y_f)
    for device, x in ((fen, en_x), (f0, g0_x), (f1, g1_x)):
        stack(c, "Metal1", "Metal3", x, device.gate_bar("bottom"))
    low, high = y_f + 0.35, y_f + 1.65
    fen.strap("S", low, x0=vss_x)
    via2(c, vss_x, low)
    fen.strap("D", high, x1=f1.strip(8))
    f0.strap("S", high)
    f1.strap("S", high)
    f0.strap("D", low)
    f1.strap("D", low)

    # footer to slice source tracks
    track_sn0, track_sn1, track_sn = fen.top + 0.5, fen.top + 1.0, fen.top + 1.5
    for x, y0, y1 in ((10.5, high, track_sn), (f0.strip(1), low, track_sn0), (f1.strip(1), low, track_sn1)):
        via2(c, x, y0)
        via2(c, x, y1)
        vwire(c, "Metal3", x, y0, y1)

    # nMOS slices, gates above
    # One 48-finger PCell holds all three slices. out is on the even strips, and each odd
    # strip drops in Metal1 to the source track of its own slice.
    y_n = track_sn + 0.5
    nslice = Mos(c, "nmos", 57.12, 0.25, 48, 3.0, y_n)
    in_gate = nslice.gate_bar("top")
    n_out = y_n + 0.6
    slice_row(c, nslice, n_out, {"B": track_sn, "1": track_sn1, "0": track_sn0}, y_n + 0.01)
    stack(c, "Metal1", "Metal3", in_x, in_gate)
    vwire(c, "Metal3", in_x, PAD / 2, in_gate)

    # pMOS slices, gates below
    y_p = nslice.top + 1.61
    pslice = Mos(c, "pmos", 74.88, 0.25, 48, 3.0, y_p)
    gp_gate = pslice.gate_bar("bottom")
    p_out = y_p + 0.78
    track_sp, track_sp1, track_sp0 = pslice.top + 0.5, pslice.top + 1.0, pslice.top + 1.5
    slice_row(c, pslice, p_out, {"B": track_sp, "1": track_sp1, "0": track_sp0}, pslice.top - 0.01)
    stack(c, "Metal1", "Metal3", gp_x, gp_gate)
    vwire(c, "Metal3", gp_x, plate_top + 0.7, gp_gate)

    # out between the slice rows
    for x in (6.8, 11.6, 16.4, 23.8, out_x, 30.6):
        via2(c, x, n_out)
        via2(c, x, p_out)
        vwire(c, "Metal3", x, n_out, p_out)

    # header switches, gates above
    y_h = track_sp0 + 0.55
    hen = Mos(c, "pmos", 100.0, 0.13, 20, 3.0, y_h)
    h0 = Mos(c, "pmos", 24.0, 0.13, 6, 14.3, y_h)
    h1 = Mos(c, "pmos", 48.0, 0.13, 12, 18.5, y_h)
    gate_en = hen.gate_bar("top")
    gate_0 = h0.gate_bar("top")
    gate_1 = h1.gate_bar("top")
    low, middle, high = y_h + 0.35, y_h + 2.1, y_h + 3.9
    hen.strap("D", low, x1=h1.strip(12))
    h0.strap("S", low)
    h1.strap("S", low)
    h0.strap("D", middle)
    h1.strap("D", middle)
    hen.strap("S", high)
    for x, y0, y1 in ((10.5, low, track_sp), (h0.strip(5), middle, track_sp0), (h1.strip(7), middle, track_sp1)):
        via2(c, x, y0)
        via2(c, x, y1)
        vwire(c, "Metal3", x, y0, y1)

    # vdd rail, n-well and its taps
    rail = hen.top + 1.05
    hwire(c, "Metal1", 2.1, 34.7, rail, 0.30)
    via1(c, 9.5, rail)
    vwire(c, "Metal2", 9.5, high, rail)
    stack(c, "Metal1", "Metal3", vdd_x, rail)
    c.pcell("ntap1", {"w": "1u", "l": f"{hen.top - y_p:.2f}u"}, 1.6, y_p)
    c.pcell("ntap1", {"w": "1u", "l": "7.7u"}, 34.2, y_p)
    c.rect("Metal1", 1.68, hen.top - 0.3, 2.52, rail)
    c.rect("Metal1", 34.28, y_p + 7.4, 35.12, rail)

    # keepers for the off stage
    # The sp keepers sit right of the footer in the substrate and the sn keepers right of the
    # header in the n-well, so each side's drains cross the slice rows on Metal3 to their tracks.
    # enb comes down from the header gate on Metal4, and en across from its column.
    keepers_sp = [Mos(c, "nmos", 0.3, 1.0, 1, x, y_f + 0.3) for x in (22.4, 24.8, 27.2)]
    keepers_sn = [Mos(c, "pmos", 0.3, 1.0, 1, x, hen.top - 0.7) for x in (26.17, 28.17, 30.37)]
    enb_x, en_line_x = 34.5, 32.8

    # sp keepers, sources down to the tap
    # Keeper 0's drain lies under an out vertical, so its riser steps right.
    for device in keepers_sp:
        enb_y = device.gate_bar("top")
        c.rect("Metal1", device.strip(0) - 0.08, tap_y + 0.3, device.strip(0) + 0.08, device.y + 0.01)
    hwire(c, "Metal1", keepers_sp[0].gate(0), enb_x, enb_y)
    stack(c, "Metal1", "Metal4", enb_x, enb_y)
    riser_x = (24.6, keepers_sp[1].strip(1), keepers_sp[2].strip(1))
    for device, x, y in zip(keepers_sp, riser_x, (track_sp, track_sp1, track_sp0)):
        drain_y = device.y + 0.15
        stack(c, "Metal1", "Metal2", device.strip(1), drain_y)
        hwire(c, "Metal2", device.strip(1), x, drain_y)
        stack(c, "Metal2", "Metal3", x, drain_y, vertical=True)
        vwire(c, "Metal3", x, drain_y, y)
        via2(c, x, y)

    # enb from the header gate bar
    stack(c, "Metal1", "Metal4", 12.0, gate_en)
    hwire(c, "Metal4", 12.0, enb_x, gate_en)
    vwire(c, "Metal4", enb_x, enb_y, gate_en)

    # sn keepers, sources up to the rail, under one pSD to close the notches between them
    first, last = keepers_sn[0], keepers_sn[-1]
    c.rect("pSD", first.x - 0.18, first.y - 0.3, last.right - 0.3 + 0.18, first.top + 0.3)
    for device in keepers_sn:
        en_y = device.gate_bar("bottom")
        c.rect("Metal1", device.strip(0) - 0.08, device.top - 0.01, device.strip(0) + 0.08, rail)
    hwire(c, "Metal1", keepers_sn[0].gate(0), en_line_x, en_y)
    stack(c, "Metal1", "Metal4", en_line_x, en_y)
    hwire(c, "Metal4", en_x, en_line_x, en_y)
    stack(c, "Metal3", "Metal4", en_x, en_y)
    for device, y in zip(keepers_sn, (track_sn, track_sn1, track_sn0)):
        x, drain_y = device.strip(1), device.y + 0.15
        stack(c, "Metal1", "Metal3", x, drain_y)
        vwire(c, "Metal3", x, drain_y, y)
        via2(c, x, y)

    # control inverters
    y_i = rail + 0.45
    inverters = []
    for x, control_x, output_y in ((5.6, en_x, gate_en), (14.7, g0_x, gate_0), (19.3, g1_x, gate_1)):
        p, n = inverter(c, x, y_i, control_x, output_y)
        c.rect("Metal1", p.strip(0) - 0.08, rail, p.strip(0) + 0.08, y_i + 0.01)
        inverters.append(n)
    nwell_top = y_i + 1.4
    c.rect("NWell", 1.3, y_p - 0.31, 35.5, nwell_top)

    # vss rail over the inverters, with its own tap
    vss_rail = inverters[0].top + 0.4
    hwire(c, "Metal1", vss_x, inverters[-1].strip(0), vss_rail, 0.30)
    for n in inverters:
        c.rect("Metal1", n.strip(0) - 0.08, n.top - 0.01, n.strip(0) + 0.08, vss_rail)
    c.pcell("ptap1", {"w": "1u", "l": "1u"}, 1.6, vss_rail - 0.9)
    stack(c, "Metal1", "Metal3", vss_x, vss_rail, vertical=True)

    # Metal3 columns up to the top pads
    top = vss_rail + 1.5
    for name, x, y in (("vss", vss_x, tap_y + 0.3), ("en", en_x, y_f - 0.4), ("g0", g0_x, y_f - 0.4),
                       ("g1", g1_x, y_f - 0.4), ("out", out_x, p_out), ("vdd", vdd_x, rail),
                       ("vbp", vbp_x, feed_y + FEED_LENGTH + 0.28)):
        vwire(c, "Metal3", x, y, top - 0.6)
        pad(c, ports, name, x, top - PAD, top)
    return c.cell, ports


if __name__ == "__main__":
    kit.write_part("aux_gm", build)
