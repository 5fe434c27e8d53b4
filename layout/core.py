"""ISARO drawn core: the switch quad over the aux row and the high-pass row, wired in straight channels."""

import os
import sys

import pya

# klayout -r does not put the script's folder on the path
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import kit  # noqa: E402
import aux_bias  # noqa: E402
import aux_gm  # noqa: E402
import hpf  # noqa: E402
import switch_quad  # noqa: E402

# columns left to right: phase k beside phase k + 2, the second of each pair mirrored
COLUMNS = [(0, False), (2, True), (1, False), (3, True)]
COLUMN_GAP = 3.0
SIDE_GAP = 2.0

# channel tracks from the row edge outward: (net, width)
# x0 and x3 share the first x track because their spans do not overlap.
UPPER_TRACKS = [("vss", 3.0), ("vdd", 3.0), ("ib_aux", 1.0), ("aux_en", 1.0),
                ("gm_code0", 1.0), ("gm_code1", 1.0), ("vb", 1.0),
                ("x0 x3", 2.0), ("x2", 2.0), ("x1", 2.0)]
LOWER_TRACKS = [("cap_code0", 1.0), ("cap_code1", 1.0), ("vb", 1.5), ("vss", 3.0)]
TRACK_GAP = 1.0
EDGE_GAP = 1.5
SHORT_CHANNEL = 4.0

X_WIDTH = 2.0
SUPPLY_WIDTH = 3.0

AUX_NETS = {"vbp": "ib_aux", "en": "aux_en", "g0": "gm_code0", "g1": "gm_code1",
            "vdd": "vdd", "vss": "vss"}
HPF_NETS = {"c0": "cap_code0", "c1": "cap_code1", "vss": "vss", "vb": "vb"}


class Router:
    """Metal3 verticals and Metal4 horizontals, each kept with its net so that a short is caught here."""

    SPACE = 0.5

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {"Metal3": [], "Metal4": []}

    def rect(self, metal, net, x0, y0, x1, y1):
        box = self.canvas.rect(metal, x0, y0, x1, y1)
        self.shapes[metal].append((net, box))
        return box

    def vertical(self, net, x, width, y0, y1):
        return self.rect("Metal3", net, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def horizontal(self, net, y, width, x0, x1):
        return self.rect("Metal4", net, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def check(self):
        for metal, shapes in self.shapes.items():
            for i, (net, box) in enumerate(shapes):
                grown = box.enlarged(self.SPACE - 1e-6, self.SPACE - 1e-6)
                for other_net, other in shapes[i + 1:]:
                    if other_net != net and grown.overlaps(other):
                        raise RuntimeError(f"{metal}: {net} {box} too close to {other_net} {other}")


class Track:
    """Metal4 bus at height y; it grows to cover every drop landed on it."""

    def __init__(self, router, net, y, width):
        self.router, self.net, self.y, self.width = router, net, y, width
        self.left, self.right = None, None

    def cover(self, x0, x1):
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)

    def drop(self, x, width, y_from):
        """Metal3 from y_from across the whole track, with a Via3 array where they cross."""
        far = self.y + self.width / 2 if y_from < self.y else self.y - self.width / 2
        self.router.vertical(self.net, x, width, y_from, far)
        self.router.canvas.via("Metal3", "Metal4", x - width / 2, self.y - self.width / 2,
                               x + width / 2, self.y + self.width / 2)
        self.cover(x - width / 2, x + width / 2)

    def draw(self):
        self.router.horizontal(self.net, self.y, self.width, self.left, self.right)


def stack_tracks(tracks, edge, direction, router):
    """Tracks placed from edge outward (direction +1 up, -1 down); returns them by net and the far edge."""
    placed = {}
    y = edge + direction * EDGE_GAP
    for names, width in tracks:
        centre = y + direction * width / 2
        for net in names.split():
            placed[net] = Track(router, net, centre, width)
        y += direction * (width + TRACK_GAP)
    return placed, y - direction * TRACK_GAP + direction * EDGE_GAP


def column_trans(left, right, x, y, mirrored):
    """Moves the span left..right of a part's cell to start at x, flipped left to right if mirrored."""
    if mirrored:
        return pya.DCplxTrans(1.0, 180, True, x + right, y)
    return pya.DCplxTrans(1.0, 0, False, x - left, y)


def centre_x(box):
    return (box.left + box.right) / 2


def build(ly):
    canvas = kit.Canvas(ly, "core")
    router = Router(canvas)
    labels = []

    def port(metal, net, x0, y0, x1, y1):
        canvas.rect(metal, x0, y0, x1, y1)
        labels.append((metal, net, (x0 + x1) / 2, (y0 + y1) / 2))

    quad, quad_ports = switch_quad.build(ly)
    stage, stage_ports = aux_gm.build(ly)
    shunt, shunt_ports = hpf.build(ly)
    bias, bias_ports = aux_bias.build(ly)
    quad_box, stage_box, shunt_box, bias_box = (c.dbbox() for c in (quad, stage, shunt, bias))

    # rows, bottom up: lower channel, high-pass row, short channel, aux row, upper channel, quad
    column_left = min(stage_box.left, shunt_box.left)
    column_right = max(stage_box.right, shunt_box.right)
    column_width = column_right - column_left
    pitch = column_width + COLUMN_GAP

    shunt_bottom = 2 * EDGE_GAP + sum(w for _, w in LOWER_TRACKS) + TRACK_GAP * (len(LOWER_TRACKS) - 1)
    shunt_top = shunt_bottom + shunt_box.height()
    stage_bottom = shunt_top + SHORT_CHANNEL
    stage_top = stage_bottom + stage_box.height()

    lower, _ = stack_tracks(LOWER_TRACKS, shunt_bottom, -1, router)
    upper, quad_bottom = stack_tracks(UPPER_TRACKS, stage_top, +1, router)

    # vss riser on the left, vb riser between the last column and the bias block
    vss_x = -SIDE_GAP - SUPPLY_WIDTH / 2
    left_edge = vss_x - SUPPLY_WIDTH / 2
    row_right = 4 * pitch - COLUMN_GAP
    vb_x = row_right + SIDE_GAP + 0.75
    bias_left = vb_x + 0.75 + SIDE_GAP

    # phase columns
    stage_pads, shunt_pads = {}, {}
    for index, (phase, mirrored) in enumerate(COLUMNS):
        x = index * pitch
        trans = column_trans(column_left, column_right, x, stage_bottom - stage_box.bottom, mirrored)
        canvas.cell.insert(pya.DCellInstArray(stage.cell_index(), trans))
        stage_pads[phase] = {pin: [trans * box for box in boxes] for pin, boxes in stage_ports.items()}
        trans = column_trans(column_left, column_right, x, shunt_bottom - shunt_box.bottom, mirrored)
        canvas.cell.insert(pya.DCellInstArray(shunt.cell_index(), trans))
        shunt_pads[phase] = {pin: [trans * box for box in boxes] for pin, boxes in shunt_ports.items()}

    # bias block at the right end of the aux row, pads level with the aux pads
    bias_trans = pya.DCplxTrans(1.0, 0, False, bias_left - bias_box.left, stage_top - bias_box.top)
    canvas.cell.insert(pya.DCellInstArray(bias.cell_index(), bias_trans))
    bias_pads = {pin: [bias_trans * box for box in boxes] for pin, boxes in bias_ports.items()}

    # quad centred over the four columns
    row_centre = row_right / 2
    quad_centre = sum(centre_x(quad_ports[f"x{k}"][0]) for k in range(4)) / 4
    quad_trans = pya.DCplxTrans(1.0, 0, False, row_centre - quad_centre, quad_bottom - quad_box.bottom)
    canvas.cell.insert(pya.DCellInstArray(quad.cell_index(), quad_trans))
    quad_pads = {pin: [quad_trans * box for box in boxes] for pin, boxes in quad_ports.items()}
    quad_placed = quad_trans * quad_box
    top_edge = quad_placed.top

    # h: each high-pass output up to its own aux input
    h_y = shunt_top + SHORT_CHANNEL / 2
    for phase in range(4):
        out = shunt_pads[phase]["out"][0]
        gate = stage_pads[phase]["in"][0]
        h = Track(router, f"h{phase}", h_y, 1.2)
        h.drop(centre_x(out), out.width(), out.top)
        h.drop(centre_x(gate), gate.width(), gate.bottom)
        h.draw()

    # aux pads up to the upper tracks
    for phase in range(4):
        for pin, net in AUX_NETS.items():
            for pad in stage_pads[phase][pin]:
                upper[net].drop(centre_x(pad), pad.width(), pad.top)
    for pin in ("ib_aux", "vdd", "vss", "vb"):
        for pad in bias_pads[pin]:
            upper[pin].drop(centre_x(pad), pad.width(), pad.top)
    for pad in quad_pads["vss"]:
        if pad.bottom < quad_placed.bottom + 1e-6:
            upper["vss"].drop(centre_x(pad), pad.width(), pad.bottom)

    # x: quad pad down to its track, aux output up to it, riser to the top edge
    # The outer phases rise straight from their aux output. Each inner phase rises from a point
    # chosen so that its whole wire is as long as an outer phase's, which makes up for its higher track.
    x_track = {0: upper["x0"], 3: upper["x3"], 1: upper["x1"], 2: upper["x2"]}
    quad_x = {k: centre_x(quad_pads[f"x{k}"][0]) for k in range(4)}
    stage_x = {k: centre_x(stage_pads[k]["out"][0]) for k in range(4)}
    target = (quad_bottom - x_track[0].y) + abs(quad_x[0] - stage_x[0])
    outer = (0, 3)
    risers = {k: stage_x[k] for k in outer}
    for k in (1, 2):
        span = target - (quad_bottom - x_track[k].y)
        side = 1 if stage_x[k] > row_centre else -1
        risers[k] = quad_x[k] + side * span
        clear = quad_placed.right if side > 0 else quad_placed.left
        if side * (risers[k] - clear) < X_WIDTH / 2 + SIDE_GAP:
            raise RuntimeError(f"x{k} riser at {risers[k]:.2f} runs into the quad")
    for k in range(4):
        track = x_track[k]
        track.drop(quad_x[k], X_WIDTH, quad_bottom)
        track.drop(stage_x[k], X_WIDTH, stage_top)
        track.cover(risers[k] - X_WIDTH / 2, risers[k] + X_WIDTH / 2)
        if k in outer:
            router.vertical(f"x{k}", risers[k], X_WIDTH, track.y, top_edge)
        else:
            router.vertical(f"x{k}", risers[k], X_WIDTH, track.y - X_WIDTH / 2, top_edge)
            canvas.via("Metal3", "Metal4", risers[k] - X_WIDTH / 2, track.y - X_WIDTH / 2,
                       risers[k] + X_WIDTH / 2, track.y + X_WIDTH / 2)
        port("Metal3", f"x{k}", risers[k] - X_WIDTH / 2, top_edge - X_WIDTH, risers[k] + X_WIDTH / 2, top_edge)

    # high-pass pads down to the lower tracks, y straight down to the bottom edge
    for phase in range(4):
        for pin, net in HPF_NETS.items():
            for pad in shunt_pads[phase][pin]:
                lower[net].drop(centre_x(pad), pad.width(), pad.bottom)
        pad = shunt_pads[phase]["in"][0]
        net = f"y{(phase + 2) % 4}"
        router.vertical(net, centre_x(pad), pad.width(), 0.0, pad.bottom)
        port("Metal3", net, pad.left, 0.0, pad.right, pad.width())

    # vb riser
    vb_top, vb_bottom = upper["vb"], lower["vb"]
    vb_top.drop(vb_x, 1.5, vb_bottom.y)
    vb_bottom.drop(vb_x, 1.5, vb_top.y)

    # vss riser, also the vss port at the bottom edge
    vss_top, vss_bottom = upper["vss"], lower["vss"]
    vss_top.drop(vss_x, SUPPLY_WIDTH, 0.0)
    canvas.via("Metal3", "Metal4", vss_x - SUPPLY_WIDTH / 2, vss_bottom.y - vss_bottom.width / 2,
               vss_x + SUPPLY_WIDTH / 2, vss_bottom.y + vss_bottom.width / 2)
    vss_bottom.cover(vss_x - SUPPLY_WIDTH / 2, vss_x + SUPPLY_WIDTH / 2)
    port("Metal3", "vss", vss_x - SUPPLY_WIDTH / 2, 0.0, vss_x + SUPPLY_WIDTH / 2, SUPPLY_WIDTH)

    # side ports on the left edge
    for track in (upper["vdd"], upper["ib_aux"], upper["aux_en"], upper["gm_code0"],
                  upper["gm_code1"], lower["cap_code0"], lower["cap_code1"]):
        track.cover(left_edge, left_edge + track.width)
        port("Metal4", track.net, left_edge, track.y - track.width / 2,
             left_edge + track.width, track.y + track.width / 2)

    # quad pads on the top edge
    for net in ("rf_mix", "lo0", "lo1", "lo2", "lo3", "vsw"):
        pad = quad_pads[net][0]
        port("Metal3", net, pad.left, pad.bottom, pad.right, pad.top)

    for track in list(upper.values()) + list(lower.values()):
        track.draw()
    router.check()
    return canvas.cell, labels


def main():
    ly = kit.new_layout()
    cell, labels = build(ly)
    canvas = kit.Canvas(ly, cell)
    for metal, net, x, y in labels:
        canvas.label(metal, net, x, y)
    kit.write(ly, cell, os.path.join(os.path.dirname(HERE), "build", "gds", "core.gds"))
    print("core", cell.dbbox())


if __name__ == "__main__":
    main()
