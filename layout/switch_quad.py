"""Switch quad: eight switch halves in one common-centroid row, gate caps and feeds above it."""

import os
import sys

import pya

# klayout -r does not put the script's folder on the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "mixer"

# phase of each half along the row, and the gate each half takes
ORDER = [0, 1, 2, 3, 3, 2, 1, 0]
GATES = [0, 1, 2, 3, 3, 2, 1, 0]

# switch row
FINGERS = 4
FINGER_W = 5.0
PITCH = 0.51                  # poly pitch of the kit's nmos
HALF = FINGERS * PITCH
CENTRE = 43.3                 # row and cap row are symmetric about this x
ROW_X = CENTRE - (len(ORDER) * HALF + 0.3) / 2

# x buses below the row, gate buses above it (centres)
# Each bus stack has a vss line at the bus pitch on either side, so the outer buses
# see the same neighbours as the inner ones.
X_BUS = [-2.6 - 1.6 * k for k in range(4)]
X_BUS_W = 1.0
X_SHIELD = [X_BUS[0] + 1.6, X_BUS[-1] - 1.6]
X_DROP = [CENTRE + d for d in (-6.75, -2.25, 2.25, 6.75)]
G_BUS = [7.8 + 1.4 * k for k in range(4)]
G_BUS_W = 0.4
G_SHIELD = [G_BUS[0] - 1.4, G_BUS[-1] + 1.4]

# gate caps, feeds and pads
CAP_X = [4.1, 22.7, 48.9, 67.5]
CAP_SIZE = 15.0
TAP_X = [x + 14.0 for x in CAP_X]
FEED_SPAN = 12.56             # head to head of the rhigh, laid along x
CAP_Y = 18.1
RES_Y = 14.6
VSW_Y = 16.0
BOTTOM = -11.2
TOP = CAP_Y + 18.0
WIDTH = 85.5


def strip_x(j):
    """Centre of source/drain strip j; strip 0 is the left end of the first half."""
    return ROW_X + 0.15 + PITCH * j


def finger_x(f):
    """Centre of gate finger f."""
    return ROW_X + 0.405 + PITCH * f


def gate_contact(canvas, first, last):
    """Poly bar over fingers first..last, with a contact on each finger and a Metal1 bar."""
    left, right = finger_x(first), finger_x(last)
    canvas.rect("GatPoly", left - 0.15, FINGER_W + 0.1, right + 0.15, FINGER_W + 0.48)
    for f in range(first, last + 1):
        x = finger_x(f)
        canvas.rect("Cont", x - 0.08, FINGER_W + 0.24, x + 0.08, FINGER_W + 0.40)
    canvas.rect("Metal1", left - 0.13, FINGER_W + 0.19, right + 0.13, FINGER_W + 0.45)


def build(ly):
    canvas = kit.Canvas(ly, CELL)
    ports = {}

    # switch halves and end dummies
    for i in range(len(ORDER)):
        canvas.pcell("nmos", {"w": f"{FINGERS * FINGER_W:g}u", "l": "0.13u", "ng": str(FINGERS)},
                     ROW_X + HALF * i, 0.0)
    dummy = {"w": f"{FINGER_W:g}u", "l": "0.13u", "ng": "1"}
    canvas.pcell("nmos", dummy, ROW_X - PITCH, 0.0)
    canvas.pcell("nmos", dummy, ROW_X + HALF * len(ORDER), 0.0)

    # rf_mix strips up to the Metal2 and Metal3 plate over the row
    last_strip = FINGERS * len(ORDER)
    x_strips = {FINGERS * i + s: ORDER[i] for i in range(len(ORDER)) for s in range(1, FINGERS, 2)}
    for j in range(0, last_strip + 1):
        if j not in x_strips:
            x = strip_x(j)
            canvas.via("Metal1", "Metal2", x - 0.095, FINGER_W / 2 - 1.3, x + 0.095, FINGER_W / 2 + 1.3)
    canvas.via("Metal2", "Metal3", strip_x(0) - 0.3, FINGER_W / 2 - 1.3, strip_x(last_strip) + 0.3, FINGER_W / 2 + 1.3)

    # x strips down across every x bus
    low = X_BUS[-1] - X_BUS_W / 2
    for j, phase in x_strips.items():
        x = strip_x(j)
        canvas.rect("Metal1", x - 0.08, -0.35, x + 0.08, 0.0)
        canvas.rect("Metal1", x - 0.2, low, x + 0.2, -0.3)
        canvas.via("Metal1", "Metal2", x - 0.4, X_BUS[phase] - X_BUS_W / 2, x + 0.4, X_BUS[phase] + X_BUS_W / 2)

    # x buses and drops to the bottom pads
    for k in range(4):
        canvas.rect("Metal2", strip_x(1) - 0.5, X_BUS[k] - X_BUS_W / 2,
                    strip_x(last_strip - 1) + 0.5, X_BUS[k] + X_BUS_W / 2)
        x = X_DROP[k]
        canvas.rect("Metal3", x - 1.75, BOTTOM, x + 1.75, X_BUS[0] + X_BUS_W / 2)
        canvas.via("Metal2", "Metal3", x - 1.75, X_BUS[k] - X_BUS_W / 2, x + 1.75, X_BUS[k] + X_BUS_W / 2)
        ports[f"x{k}"] = [pya.DBox(x - 1.75, BOTTOM, x + 1.75, BOTTOM + 1.5)]

    # gate contacts and risers across every gate bus, kept off the middle for the rf_mix neck
    high = G_BUS[-1] + G_BUS_W / 2
    for i, phase in enumerate(GATES):
        gate_contact(canvas, FINGERS * i, FINGERS * i + FINGERS - 1)
        x = ROW_X + HALF * i + (0.66 if i < len(ORDER) // 2 else HALF + 0.3 - 0.66)
        canvas.rect("Metal1", x - 0.15, FINGER_W + 0.19, x + 0.15, high)
        canvas.via("Metal1", "Metal2", x - 0.15, G_BUS[phase] - G_BUS_W / 2, x + 0.15, G_BUS[phase] + G_BUS_W / 2)
    for k in range(4):
        canvas.rect("Metal2", TAP_X[0] - 0.5, G_BUS[k] - G_BUS_W / 2,
                    TAP_X[-1] + 0.5, G_BUS[k] + G_BUS_W / 2)
    for y in G_SHIELD:
        canvas.rect("Metal2", TAP_X[0] - 0.5, y - G_BUS_W / 2, WIDTH, y + G_BUS_W / 2)
        canvas.via("Metal2", "Metal3", WIDTH - 1.5, y - G_BUS_W / 2, WIDTH, y + G_BUS_W / 2)

    # substrate ties beside and below the row
    tap_left = ROW_X - PITCH - 1.5
    tap_right = ROW_X + HALF * len(ORDER) + 0.3 + PITCH + 0.5
    tap_top = FINGER_W + 1.0
    strip_top = X_SHIELD[1] - X_BUS_W / 2 - 0.2
    canvas.pcell("ptap1", {"w": "1u", "l": f"{tap_top - strip_top:.2f}u"}, tap_left, strip_top)
    canvas.pcell("ptap1", {"w": "1u", "l": f"{tap_top - strip_top:.2f}u"}, tap_right, strip_top)
    canvas.pcell("ptap1", {"w": f"{tap_right + 1.0 - tap_left:.2f}u", "l": "1u"}, tap_left, strip_top - 1.0)
    for x in (tap_left, tap_right):
        canvas.rect("Metal1", x + 0.08, strip_top - 0.9, x + 0.92, strip_top + 0.9)

    # dummy gates and outer strips to the ties
    gate_contact(canvas, -1, -1)
    gate_contact(canvas, last_strip, last_strip)
    canvas.rect("Metal1", tap_left + 0.5, FINGER_W + 0.19, finger_x(-1), FINGER_W + 0.45)
    canvas.rect("Metal1", finger_x(last_strip), FINGER_W + 0.19, tap_right + 0.5, FINGER_W + 0.45)
    canvas.rect("Metal1", tap_left + 0.5, 0.0, strip_x(-1) + 0.08, FINGER_W)
    canvas.rect("Metal1", strip_x(last_strip + 1) - 0.08, 0.0, tap_right + 0.5, FINGER_W)

    # vss lines beside the x buses
    for y in X_SHIELD:
        canvas.rect("Metal2", tap_left + 0.1, y - X_BUS_W / 2, tap_right + 0.9, y + X_BUS_W / 2)
        for x in (tap_left, tap_right):
            canvas.via("Metal1", "Metal2", x + 0.1, y - X_BUS_W / 2, x + 0.9, y + X_BUS_W / 2)

    # vss to the top right pad and to a bottom pad
    canvas.via("Metal1", "Metal2", tap_right + 0.1, 2.0, tap_right + 0.9, 3.0)
    canvas.rect("Metal2", tap_right + 0.1, 2.0, WIDTH, 3.0)
    canvas.via("Metal2", "Metal3", WIDTH - 1.5, 2.0, WIDTH, 3.0)
    canvas.rect("Metal3", WIDTH - 1.5, 2.0, WIDTH, TOP)
    canvas.via("Metal1", "Metal3", tap_right + 0.1, strip_top - 0.9, tap_right + 0.9, strip_top - 0.1)
    canvas.rect("Metal3", tap_right, BOTTOM, tap_right + 1.0, strip_top - 0.1)
    ports["vss"] = [pya.DBox(WIDTH - 1.5, TOP - 1.5, WIDTH, TOP),
                    pya.DBox(tap_right, BOTTOM, tap_right + 1.0, BOTTOM + 1.0)]

    # rf_mix up the middle, narrow between the two phase 3 risers
    above = G_SHIELD[1] + G_BUS_W / 2
    canvas.rect("Metal3", CENTRE - 1.0, FINGER_W / 2, CENTRE + 1.0, above + 0.6)
    canvas.rect("Metal3", CENTRE - 2.0, above + 0.4, CENTRE + 2.0, TOP)
    canvas.via("Metal3", "Metal4", CENTRE - 2.0, above + 0.4, CENTRE + 2.0, TOP)
    ports["rf_mix"] = [pya.DBox(CENTRE - 2.0, TOP - 1.6, CENTRE + 2.0, TOP)]

    # caps, feeds and their taps on the gate buses
    for k in range(4):
        left, tap = CAP_X[k], TAP_X[k]
        middle = left + CAP_SIZE / 2
        canvas.pcell("cmim", {"w": f"{CAP_SIZE:g}u", "l": f"{CAP_SIZE:g}u"}, left, CAP_Y)
        canvas.rect("Metal5", tap - 0.5, CAP_Y - 2.0, tap + 0.5, CAP_Y - 0.5)
        canvas.via("Metal4", "Metal5", tap - 0.5, CAP_Y - 2.0, tap + 0.5, CAP_Y - 1.2)
        canvas.rect("Metal4", tap - 0.4, G_BUS[0] - G_BUS_W / 2, tap + 0.4, CAP_Y - 1.2)
        canvas.via("Metal2", "Metal4", tap - 0.4, G_BUS[k] - G_BUS_W / 2, tap + 0.4, G_BUS[k] + G_BUS_W / 2)

        canvas.pcell("rhigh", {"w": "0.5u", "l": "12u", "b": "0"}, tap - 0.28, RES_Y, rotation=90)
        canvas.via("Metal1", "Metal4", tap - 0.13, RES_Y - 0.05, tap + 0.37, RES_Y + 0.45)
        feed = tap - FEED_SPAN
        canvas.rect("Metal1", feed - 0.15, RES_Y + 0.1, feed + 0.15, VSW_Y + 0.3)
        canvas.via("Metal1", "Metal2", feed - 0.15, VSW_Y - 0.3, feed + 0.15, VSW_Y + 0.3)

        # top plate to the lo pad
        canvas.rect("TopMetal1", middle - 1.0, CAP_Y + CAP_SIZE, middle + 1.0, TOP)
        canvas.via("Metal3", "TopMetal1", middle - 1.0, TOP - 1.8, middle + 1.0, TOP)
        ports[f"lo{k}"] = [pya.DBox(middle - 1.0, TOP - 1.8, middle + 1.0, TOP)]

    # vsw line and pad
    canvas.rect("Metal2", 0.0, VSW_Y - 0.3, TAP_X[-1] - FEED_SPAN + 0.5, VSW_Y + 0.3)
    canvas.via("Metal2", "Metal3", 0.0, VSW_Y - 0.3, 1.5, VSW_Y + 0.3)
    canvas.rect("Metal3", 0.0, VSW_Y - 0.3, 1.5, TOP)
    ports["vsw"] = [pya.DBox(0.0, TOP - 1.5, 1.5, TOP)]

    return canvas.cell, ports


if __name__ == "__main__":
    kit.write_part(CELL, build)
