"""High-pass network of one aux path (subcircuit hpf), about 40 um wide."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# segment lengths and counts, as in spice/hpf.spice
R1_LENGTH, R1_SEGMENTS = 20.22, 4
R2_LENGTH, R2_SEGMENTS = 26.7, 3
RSIL_PITCH = 1.3          # EXTBlock of neighbours overlaps, so no EXTB.b notch

# MIM sizes (w along x, l along y) and the Metal5 plate margin around them
C1_SIZE, CU0_SIZE, CU1_SIZE, C2_SIZE = (14.5, 58.0), (15.6, 62.4), (35.0, 56.33), (35.0, 106.31)
PLATE = 0.6
CAP_GAP = 0.65

# vertical Metal3 lines (x0, x1)
IN_LINE = (2.2, 3.0)
C0_LINE = (24.13, 24.63)
C1_LINE = (28.13, 28.63)
A_LINE = (36.1, 36.7)
VSS_LINE = (37.1, 37.7)
VB_LINE = (38.5, 39.3)
OUT_LINE = (0.2, 1.0)

PAD_HEIGHT = 1.2


def cap(canvas, size, x, y):
    """cap_cmim with its Metal5 plate's lower left corner at (x, y)."""
    width, length = size
    canvas.pcell("cmim", {"w": f"{width}u", "l": f"{length}u"}, x + PLATE, y + PLATE)
    return x + PLATE, y + PLATE, x + PLATE + width, y + PLATE + length


def rsil_string(canvas, length, count, x0, y0, free_right):
    """Horizontal rsil segments, body from x0 to x0 + length, stacked upward from y0.

    Returns the Metal1 heads of the two free ends, bottom row first, as (x0, y0, x1, y1).
    """
    heads = []
    for row in range(count):
        y = y0 + row * RSIL_PITCH
        canvas.pcell("rsil", {"w": "1u", "l": f"{length}u"}, x0 + length, y, rotation=90)
        left = (x0 - 0.33, y + 0.02, x0 - 0.07, y + 0.98)
        right = (x0 + length + 0.07, y + 0.02, x0 + length + 0.33, y + 0.98)
        heads.append((left, right))

    # Neighbouring rows join at alternating ends. The first join sits opposite the
    # first free end.
    first_join_right = not free_right
    for row in range(count - 1):
        on_right = first_join_right == (row % 2 == 0)
        lower = heads[row][1 if on_right else 0]
        upper = heads[row + 1][1 if on_right else 0]
        canvas.rect("Metal1", lower[0], lower[1], upper[2], upper[3])

    last_join_right = first_join_right == ((count - 2) % 2 == 0)
    first = heads[0][1 if free_right else 0]
    last = heads[-1][0 if last_join_right else 1]
    return first, last


def bleed(canvas, x, y):
    """rhigh bleed lying along x, contacts at its left end; returns (code head, vss head)."""
    canvas.pcell("rhigh", {"w": "0.5u", "l": "16.4u", "b": "3"}, x, y, rotation=270)
    return (x - 0.41, y - 0.48, x - 0.15, y - 0.02), (x - 0.43, y - 2.52, x - 0.17, y - 2.06)


def switch(canvas, width, x, y, gate_x):
    """nmos lying along x (Activ x..x+width, y..y+0.81), source strip below, drain above.

    Its gate poly runs on to a contact centred at gate_x; returns the gate contact centre.
    """
    canvas.pcell("nmos", {"w": f"{width}u", "l": "0.13u", "ng": "1"}, x + width, y, rotation=90)
    gate_y = y + 0.405
    canvas.rect("GatPoly", x + width + 0.18, y + 0.34, gate_x, y + 0.47)
    canvas.rect("GatPoly", gate_x - 0.18, gate_y - 0.18, gate_x + 0.18, gate_y + 0.18)
    canvas.rect("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    return gate_y


def build(ly):
    cell = ly.create_cell("hpf")
    canvas = kit.Canvas(ly, cell)
    ports = {}

    def pad(name, x0, x1, y0, y1):
        canvas.rect("Metal3", x0, y0, x1, y1)
        ports.setdefault(name, []).append(pya.DBox(x0, y0, x1, y1))

    # first shunt, bottom band
    r1_vss, r1_a = rsil_string(canvas, R1_LENGTH, R1_SEGMENTS, 2.8, 1.0, free_right=True)

    # caps: CU0 beside the switch block with C1 above the switches, CU1 over both, C2 on top
    cu0 = cap(canvas, CU0_SIZE, 0.0, 15.8)
    c1 = cap(canvas, C1_SIZE, 24.0, 28.0)
    cu1 = cap(canvas, CU1_SIZE, 0.0, max(cu0[3], c1[3]) + PLATE + CAP_GAP)
    c2 = cap(canvas, C2_SIZE, 0.0, cu1[3] + PLATE + CAP_GAP)
    c2_plate_top = c2[3] + PLATE

    # second shunt, top band
    r2_out, r2_vb = rsil_string(canvas, R2_LENGTH, R2_SEGMENTS, 2.5, c2_plate_top + 0.9,
                                free_right=False)
    top = r2_vb[3] + 0.52

    # in: TopMetal1 joins the three top plates and drops to a Metal5 island below CU0
    canvas.rect("TopMetal1", cu0[2] - 0.8, 40.0, c1[0] + 0.8, 44.0)
    canvas.rect("TopMetal1", 3.0, cu0[3] - 1.0, 6.0, cu1[1] + 0.8)
    canvas.rect("TopMetal1", 2.0, 13.98, 4.4, cu0[1] + 0.8)
    canvas.via("Metal5", "TopMetal1", 2.0, 14.2, 4.4, 15.4)
    canvas.via("Metal3", "Metal5", 2.0, 14.2, 4.4, 15.4)
    canvas.rect("Metal3", IN_LINE[0], 0.0, IN_LINE[1], 15.0)
    pad("in", 2.0, 3.2, 0.0, PAD_HEIGHT)

    # a: C2's top plate reaches C1's bottom plate through a Metal5 strip on the right
    strip_x0 = c2[2] + PLATE + 0.7
    tab = c2[1] + 1.0
    canvas.rect("Metal5", strip_x0, c1[3], 39.7, tab + 4.0)
    canvas.rect("TopMetal1", c2[2] - 1.1, tab, 38.9, tab + 4.0)
    canvas.via("Metal5", "TopMetal1", strip_x0 + 0.1, tab + 0.4, 39.6, tab + 3.6)

    # a: C1's plate, both switch sources and the top of R1 meet on one Metal3 line
    canvas.rect("Metal5", A_LINE[0] - 0.1, c1[1] - 1.4, A_LINE[1] + 0.1, c1[1])
    canvas.via("Metal3", "Metal5", A_LINE[0], c1[1] - 1.3, A_LINE[1], c1[1] - 0.5)
    canvas.rect("Metal3", A_LINE[0], r1_a[1], A_LINE[1], c1[1] - 0.5)
    canvas.rect("Metal1", r1_a[0], r1_a[1], A_LINE[1], r1_a[3])
    canvas.via("Metal1", "Metal3", A_LINE[0], r1_a[1], A_LINE[1], r1_a[3])

    # substrate tie and vss
    tie_y = 14.25
    canvas.pcell("ptap1", {"w": "16u", "l": "0.5u"}, 18.4, tie_y)
    canvas.rect("Metal1", 18.0, tie_y + 0.12, VSS_LINE[1], tie_y + 0.38)
    canvas.via("Metal1", "Metal3", VSS_LINE[0], tie_y, VSS_LINE[1], tie_y + 0.5)
    canvas.rect("Metal1", r1_vss[0], r1_vss[1], VSS_LINE[1], r1_vss[3])
    canvas.via("Metal1", "Metal3", VSS_LINE[0], r1_vss[1], VSS_LINE[1], r1_vss[3])
    canvas.rect("Metal3", VSS_LINE[0], 0.0, VSS_LINE[1], tie_y + 0.5)
    pad("vss", 36.9, 37.9, 0.0, PAD_HEIGHT)

    # bleeds
    s0_head, rb0_vss = bleed(canvas, 19.5, 17.94)
    s1_head, rb1_vss = bleed(canvas, 19.5, 21.38)
    canvas.rect("Metal1", 18.0, tie_y + 0.12, 18.5, rb1_vss[3])
    for head in (rb0_vss, rb1_vss):
        canvas.rect("Metal1", 18.0, head[1], head[2], head[3])

    # s0: CU0's plate reaches the bleed and the drain of SW0 through Metal5 tabs
    canvas.rect("Metal1", s0_head[0], s0_head[1], 20.4, s0_head[3])
    canvas.rect("Metal5", cu0[2], 17.3, 20.4, 18.0)
    canvas.via("Metal1", "Metal5", 19.6, s0_head[1], 20.4, s0_head[3])

    # s1: one Metal5 tab from CU1's plate down to the bleed
    canvas.rect("Metal1", s1_head[0], s1_head[1], 21.0, s1_head[3])
    canvas.via("Metal1", "Metal5", 20.0, s1_head[1], 21.0, s1_head[1] + 0.5)
    canvas.rect("Metal5", 20.0, s1_head[1], 21.0, cu1[1])

    # code switches, sources on Metal2 buses that run to the a line
    for width, y, gate_x, line, code in ((4.0, 23.0, 24.38, C0_LINE, "c0"),
                                         (8.0, 25.7, 28.38, C1_LINE, "c1")):
        gate_y = switch(canvas, width, 19.5, y, gate_x)
        canvas.rect("Metal1", 19.5, y - 0.8, 19.5 + width, y + 0.23)
        canvas.via("Metal1", "Metal2", 19.7, y - 0.8, 19.3 + width, y - 0.3)
        canvas.rect("Metal2", 19.5, y - 0.8, A_LINE[1], y - 0.3)
        canvas.via("Metal2", "Metal3", A_LINE[0], y - 0.8, A_LINE[1], y - 0.3)
        canvas.rect("Metal1", 19.5, y + 0.58, 19.5 + width, y + 1.3)
        canvas.via("Metal1", "Metal2", 19.7, y + 0.8, 19.3 + width, y + 1.3)
        canvas.via("Metal1", "Metal3", line[0], gate_y - 0.25, line[1], gate_y + 0.25)
        canvas.rect("Metal3", line[0], 0.0, line[1], gate_y + 0.25)
        pad(code, line[0] - 0.25, line[1] + 0.25, 0.0, PAD_HEIGHT)

    # drains: SW0's bus runs left to CU0's plate, SW1's up the s1 tab
    canvas.rect("Metal2", 17.0, 23.8, 23.5, 24.3)
    canvas.rect("Metal5", cu0[2], 23.8, 17.8, 24.3)
    canvas.via("Metal2", "Metal5", 17.0, 23.8, 17.8, 24.3)
    canvas.via("Metal2", "Metal5", 20.0, 26.5, 21.0, 27.0)

    # out: C2's bottom plate and the first R2 segment, up to the pad on the top edge
    canvas.rect("Metal5", 0.0, c2_plate_top - 0.2, 1.2, c2_plate_top + 1.5)
    canvas.rect("Metal1", 0.1, r2_out[1], r2_out[2], r2_out[3])
    canvas.via("Metal1", "Metal5", 0.1, c2_plate_top + 0.4, 1.1, c2_plate_top + 1.4)
    canvas.rect("Metal3", OUT_LINE[0], c2_plate_top + 0.4, OUT_LINE[1], top)
    pad("out", 0.0, 1.2, top - PAD_HEIGHT, top)

    # vb: the last R2 segment, down the right edge to the pad
    canvas.rect("Metal1", r2_vb[0], r2_vb[1], VB_LINE[1], r2_vb[3])
    canvas.via("Metal1", "Metal3", VB_LINE[0], r2_vb[1], VB_LINE[1], r2_vb[3])
    canvas.rect("Metal3", VB_LINE[0], 0.0, VB_LINE[1], r2_vb[3])
    pad("vb", 38.4, 39.4, 0.0, PAD_HEIGHT)

    return cell, ports


if __name__ == "__main__":
    kit.write_part("hpf", build)
