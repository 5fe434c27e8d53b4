"""LO generator: the counter row on the axis, the four phase paths around it as one mirrored cell."""

import os
import sys

import pya

# klayout -r does not put the script's folder on the path
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import kit  # noqa: E402

# kit MOS PCell at l = 0.13 um
PITCH = 0.51
ENDCAP = 0.18

# row, bottom up: ptap rail, nMOS with tops aligned, track channel, pMOS with bottoms aligned, ntap rail
TAP = 0.8
TAP_GAP = 0.5
CHANNEL_EDGE = 0.55
TRACK_SPACE = 0.31
TRACK_WIDTH = 0.29
NTAP = 1.0
NTAP_GAP = 0.6
COLUMN_GAP = 1.3
PAD_OFFSET = 0.65
M1_SPACE = 0.18
M3_SPACE = 0.3
STUB_WIDTH = 0.4


class Device:
    """One kit PCell in a column: total width, fingers and the net on each strip."""

    def __init__(self, w, ng, nets):
        self.w, self.ng = w, ng
        self.nets = nets.split()
        if len(self.nets) != ng + 1:
            raise ValueError(f"{nets}: {ng} fingers need {ng + 1} strips")
        self.finger = round(w / ng, 4)
        if abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise ValueError(f"finger {self.finger} um is off the 10 nm grid")

    def mirrored(self):
        return Device(self.w, self.ng, " ".join(reversed(self.nets)))


class Column:
    """A pMOS over an nMOS sharing one gate net; side is where the gate pad sits (+1 right)."""

    def __init__(self, gate, side, p=None, n=None):
        self.gate, self.side, self.p, self.n = gate, side, p, n
        self.ng = max(d.ng for d in (p, n) if d)
        self.width = self.ng * PITCH + 0.30

    def mirrored(self, rename=None):
        rename = rename or {}

        def swap(device):
            if device is None:
                return None
            flipped = device.mirrored()
            flipped.nets = [rename.get(net, net) for net in flipped.nets]
            return flipped

        return Column(rename.get(self.gate, self.gate), -self.side, swap(self.p), swap(self.n))


def column_xs(columns, origin=0.0):
    """Left edge of each column; a gap that holds two gate pads is widened."""
    xs, x = [], origin
    for i, column in enumerate(columns):
        if i:
            both = columns[i - 1].side > 0 and column.side < 0
            x += 2.0 if both else COLUMN_GAP
        xs.append(x)
        x += column.width
    return xs


class Row:
    """Places columns left to right and joins every strip and gate to its net's Metal2 track."""

    def __init__(self, canvas, columns, tracks, left_margin, right_margin, origin=0.0):
        self.canvas = canvas
        self.columns = columns
        self.m1 = []
        self.m3 = []
        self.spans = {}

        xs = column_xs(columns, origin)
        self.xs = xs
        self.left = xs[0] - left_margin
        self.right = xs[-1] + columns[-1].width + right_margin

        # heights
        n_finger = max((c.n.finger for c in columns if c.n), default=0.0)
        p_finger = max((c.p.finger for c in columns if c.p), default=0.0)
        self.n_top = TAP + TAP_GAP + n_finger
        self.track = {}
        y = self.n_top + CHANNEL_EDGE
        for names, width in tracks:
            centre = y + width / 2
            for net in names.split():
                self.track[net] = (centre, width)
            y += width + TRACK_SPACE
        self.p_bottom = y - TRACK_SPACE + CHANNEL_EDGE
        self.p_top = self.p_bottom + p_finger
        self.ntap_bottom = self.p_top + NTAP_GAP
        self.top = self.ntap_bottom + NTAP
        self.vss_y = TAP / 2
        self.vdd_y = self.ntap_bottom + NTAP / 2

        for column, x in zip(columns, xs):
            self.place(column, x)
        self.rails()

    def y(self, net):
        return self.track[net][0]

    def extend(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def m1_rect(self, net, x0, y0, x1, y1):
        box = self.canvas.rect("Metal1", x0, y0, x1, y1)
        self.m1.append((net, box))

    def via1(self, net, x, y):
        self.canvas.via("Metal1", "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.m1.append((net, pya.DBox(x - 0.145, y - 0.145, x + 0.145, y + 0.145)))
        self.extend(net, x)

    def place(self, column, x):
        c = self.canvas
        strip = [x + 0.15 + PITCH * k for k in range(column.ng + 1)]
        gate = [x + 0.405 + PITCH * k for k in range(column.ng)]
        ty = self.y(column.gate)

        # devices and their strips
        if column.n:
            bottom = self.n_top - column.n.finger
            c.pcell("nmos", {"w": f"{column.n.w:g}u", "l": "0.13u", "ng": str(column.n.ng)}, x, bottom)
            for k, net in enumerate(column.n.nets):
                if net == "vss":
                    self.m1_rect(net, strip[k] - 0.08, self.vss_y, strip[k] + 0.08, bottom + 0.01)
                else:
                    self.m1_rect(net, strip[k] - 0.08, self.n_top - 0.01, strip[k] + 0.08, self.y(net))
                    self.via1(net, strip[k], self.y(net))
            for k in range(column.n.ng):
                c.rect("GatPoly", gate[k] - 0.065, self.n_top + ENDCAP - 0.01, gate[k] + 0.065, ty)
        if column.p:
            c.pcell("pmos", {"w": f"{column.p.w:g}u", "l": "0.13u", "ng": str(column.p.ng)}, x, self.p_bottom)
            top = self.p_bottom + column.p.finger
            for k, net in enumerate(column.p.nets):
                if net == "vdd":
                    self.m1_rect(net, strip[k] - 0.08, top - 0.01, strip[k] + 0.08, self.vdd_y)
                else:
                    self.m1_rect(net, strip[k] - 0.08, self.y(net), strip[k] + 0.08, self.p_bottom + 0.01)
                    self.via1(net, strip[k], self.y(net))
            for k in range(column.p.ng):
                c.rect("GatPoly", gate[k] - 0.065, ty, gate[k] + 0.065, self.p_bottom - ENDCAP + 0.01)

        # gate bar and pad beside the column
        pad = x + column.width + PAD_OFFSET if column.side > 0 else x - PAD_OFFSET
        c.rect("GatPoly", min(gate[0] - 0.065, pad - 0.15), ty - 0.15, max(gate[-1] + 0.065, pad + 0.15), ty + 0.15)
        c.rect("Cont", pad - 0.08, ty - 0.08, pad + 0.08, ty + 0.08)
        self.m1_rect(column.gate, pad - 0.17, ty - 0.17, pad + 0.17, ty + 0.17)
        self.via1(column.gate, pad, ty)

    def rails(self):
        c = self.canvas
        width = self.right - self.left
        c.pcell("ptap1", {"w": f"{width - 0.2:.2f}u", "l": f"{TAP:g}u"}, self.left + 0.1, 0.0)
        c.pcell("ntap1", {"w": f"{width - 0.2:.2f}u", "l": f"{NTAP:g}u"}, self.left + 0.1, self.ntap_bottom)
        self.m1_rect("vss", self.left, 0.1, self.right, TAP - 0.1)
        self.m1_rect("vdd", self.left, self.ntap_bottom + 0.05, self.right, self.top - 0.05)
        c.rect("NWell", self.left - 0.2, self.p_bottom - 0.31, self.right + 0.2, self.top + 0.24)

    def stub(self, net, x, y_end, width=STUB_WIDTH):
        """Metal3 from the net's track to y_end, with a Via2 on the track."""
        ty, track_width = self.track[net]
        self.extend(net, x)
        half = max(width, 0.29) / 2
        self.canvas.via("Metal2", "Metal3", x - half, ty - track_width / 2, x + half, ty + track_width / 2)
        box = self.canvas.rect("Metal3", x - width / 2, min(ty, y_end), x + width / 2, max(ty, y_end))
        self.m3.append((net, box))
        return box

    def finish(self):
        for net, (low, high) in self.spans.items():
            ty, width = self.track[net]
            self.canvas.rect("Metal2", low - 0.145, ty - width / 2, high + 0.145, ty + width / 2)
        check(self.m1, M1_SPACE, "Metal1")
        check(self.m3, M3_SPACE, "Metal3")


def check(shapes, space, layer):
    for i, (net, box) in enumerate(shapes):
        grown = box.enlarged(space - 1e-6, space - 1e-6)
        for other_net, other in shapes[i + 1:]:
            if other_net != net and grown.overlaps(other):
                raise RuntimeError(f"{layer}: {net} {box} too close to {other_net} {other}")


# phase path: decoder NAND, inverter, interlocked gate stage, driver
# Ports a and b are the decoder inputs, prev the lob of the phase before, lob and lo the outputs.
PHASE_COLUMNS = [
    Column("a", -1, p=Device(3, 1, "vdd decb"), n=Device(3, 1, "ds decb")),
    Column("b", +1, p=Device(3, 1, "vdd decb"), n=Device(3, 1, "vss ds")),
    Column("decb", +1, p=Device(7, 1, "vdd dec"), n=Device(3, 1, "vss dec")),
    Column("dec", +1, p=Device(8, 1, "vdd lob"), n=Device(6, 1, "gs lob")),
    Column("prev", +1, p=Device(3, 1, "vdd lob"), n=Device(6, 1, "vss gs")),
    Column("lob", +1, p=Device(20, 4, "vdd lo vdd lo vdd"), n=Device(12, 3, "vss lo vss lo")),
]
PHASE_TRACKS = [("ds", 0.29), ("gs", 0.29), ("a", 0.29), ("b", 0.29), ("prev", 0.29),
                ("decb", 0.29), ("dec", 0.29), ("lob", 0.29), ("lo", 0.8)]
LO_WIDTH = 1.2


def build_phase(ly):
    """One phase path; its inputs leave at the bottom edge and lo at the top edge."""
    canvas = kit.Canvas(ly, "lo_phase")
    row = Row(canvas, PHASE_COLUMNS, PHASE_TRACKS, left_margin=3.0, right_margin=3.2)
    first, last = row.xs[0], row.xs[-1] + row.columns[-1].width
    ports = {}
    for net, x in (("b", first - 2.4), ("prev", first - 1.4), ("a", last + 1.6), ("lob", last + 2.6)):
        ports[net] = row.stub(net, x, 0.0)
    driver = row.xs[-1] + row.columns[-1].width / 2
    ports["lo"] = row.stub("lo", driver, row.top, LO_WIDTH)
    row.finish()
    return canvas.cell, row, ports


# counter row: flip-flop 1, its state buffers, then d2 inverter, clock buffers, then the mirror
# image of the same for flip-flop 2
FLIP_FLOP = [
    Column("d", +1, p=Device(3, 1, "vdd fm"), n=Device(0.8, 1, "vss fa")),
    Column("clk", +1, p=Device(3, 1, "fm fa"), n=Device(5, 1, "vss fn")),
    Column("fa", +1, n=Device(5, 1, "fn fb")),
    Column("clk", +1, p=Device(2, 1, "vdd fb"), n=Device(2.5, 1, "fk fo")),
    Column("fb", +1, p=Device(4, 1, "vdd fo"), n=Device(2.5, 1, "vss fk")),
    Column("fo", +1, p=Device(5.2, 1, "vdd qb"), n=Device(2.2, 1, "vss qb")),
    Column("qb", +1, p=Device(5, 1, "vdd q"), n=Device(3, 1, "vss q")),
]
CENTRE = [
    Column("f1o", -1, p=Device(2.5, 1, "vdd d2"), n=Device(1.2, 1, "vss d2")),
    Column("clkb", +1, p=Device(12, 1, "vdd clk"), n=Device(5, 1, "vss clk")),
    Column("clk_in", +1, p=Device(4, 1, "vdd clkb"), n=Device(1.5, 1, "vss clkb")),
]
FF1 = {"d": "f2o", "fm": "f1m", "fa": "f1a", "fb": "f1b", "fn": "f1n", "fk": "f1k", "fo": "f1o",
       "qb": "q1b", "q": "q1"}
FF2 = {"d": "d2", "fm": "f2m", "fa": "f2a", "fb": "f2b", "fn": "f2n", "fk": "f2k", "fo": "f2o",
       "qb": "q2b", "q": "q2"}
# q2 is the axis of the phase paths, near the row's middle; q1 and q1b sit one pitch either side of it
COUNT_TRACKS = [("f1n f2n", 0.29), ("f1k f2k", 0.29), ("f1a f2a", 0.29), ("f1o", 0.29), ("f2o", 0.29),
                ("f1m f2m", 0.29), ("f1b f2b", 0.29), ("clk", 0.29), ("clkb", 0.29), ("clk_in", 0.29),
                ("d2", 0.29), ("q2b", 0.29), ("q1b", 0.29), ("q2", 0.29), ("q1", 0.29)]


def counter_columns():
    first = [Column(FF1.get(c.gate, c.gate), c.side,
                    *[Device(d.w, d.ng, " ".join(FF1.get(n, n) for n in d.nets)) if d else None
                      for d in (c.p, c.n)]) for c in FLIP_FLOP]
    second = [c.mirrored(FF2) for c in reversed(FLIP_FLOP)]
    return first + CENTRE + second


def build_counter(ly):
    """Counter row with the clock buffer's gate on x = 0."""
    canvas = kit.Canvas(ly, "lo_count")
    columns = counter_columns()
    axis = column_xs(columns)[len(FLIP_FLOP) + 1] + 0.405
    row = Row(canvas, columns, COUNT_TRACKS, left_margin=2.0, right_margin=2.0, origin=-axis)
    return canvas.cell, row


# top-level channels, outward from the counter row
CHANNEL = ["a", "b", "ring", "next"]
CHANNEL_WIDTH = 0.6
CHANNEL_PITCH = 1.3
EDGE = 1.5
AXIS_GAP = 5.0
BAR_WIDTH = 0.6
STRAP_WIDTH = 1.5


def build(ly):
    canvas = kit.Canvas(ly, "lo_gen")
    phase, phase_row, phase_ports = build_phase(ly)
    count, count_row = build_counter(ly)
    canvas.cell.insert(pya.DCellInstArray(count.cell_index(), pya.DTrans()))
    labels = []
    m3, m4 = [], []

    def vertical(net, x, y0, y1, width=BAR_WIDTH):
        m3.append((net, canvas.rect("Metal3", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))))

    def horizontal(net, y, x0, x1, width=CHANNEL_WIDTH):
        m4.append((net, canvas.rect("Metal4", min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)))

    def via34(x, y, width=BAR_WIDTH):
        canvas.via("Metal3", "Metal4", x - width / 2, y - CHANNEL_WIDTH / 2, x + width / 2, y + CHANNEL_WIDTH / 2)

    # phase cells: 0 top left, 1 top right, 2 bottom right, 3 bottom left
    axis_y = count_row.y("q2")
    reach = max(count_row.top - axis_y, axis_y) + EDGE
    track = {name: reach + CHANNEL_WIDTH / 2 + i * CHANNEL_PITCH for i, name in enumerate(CHANNEL)}
    lift = reach + (len(CHANNEL) - 1) * CHANNEL_PITCH + CHANNEL_WIDTH + EDGE
    dx = -AXIS_GAP / 2 - phase_row.right
    dy = axis_y + lift
    below = 2 * axis_y - dy
    placed = [pya.DCplxTrans(1.0, 0, False, dx, dy), pya.DCplxTrans(1.0, 180, True, -dx, dy),
              pya.DCplxTrans(1.0, 180, False, -dx, below), pya.DCplxTrans(1.0, 0, True, dx, below)]
    port = []
    for trans in placed:
        canvas.cell.insert(pya.DCellInstArray(phase.cell_index(), trans))
        port.append({net: trans * box for net, box in phase_ports.items()})

    def x_of(k, net):
        return port[k][net].center().x

    def channel_y(k, name):
        return axis_y + track[name] if k < 2 else axis_y - track[name]

    def drop(k, net, name):
        """Port stub from the cell edge to its channel track."""
        box = port[k][net]
        edge = box.bottom if k < 2 else box.top
        y = channel_y(k, name)
        vertical(f"{net}{k}", box.center().x, edge, y, STUB_WIDTH)
        via34(box.center().x, y, STUB_WIDTH)
        return box.center().x

    # sides: bars next to the cells, then vdd and vss straps
    cells_left = min(dx + phase_row.left, count_row.left)
    q_x = cells_left - 1.5
    ring_x = q_x - 1.3
    vdd_x = ring_x - 1.6
    vss_x = vdd_x - STRAP_WIDTH - 0.8
    q_bar = {-1: q_x, 1: -q_x}
    ring_bar = {-1: ring_x, 1: -ring_x}
    strap = {("vdd", -1): vdd_x, ("vdd", 1): -vdd_x, ("vss", -1): vss_x, ("vss", 1): -vss_x}
    top = dy + phase_row.top
    bottom = 2 * axis_y - top

    # q1 up the axis to phases 0 and 1, q1b down it to phases 3 and 2
    for net, k0, k1, sign in (("q1", 0, 1, 1), ("q1b", 3, 2, -1)):
        count_row.extend(net, 0.0)
        canvas.via("Metal2", "Metal3", -0.2, count_row.y(net) - 0.145, 0.2, count_row.y(net) + 0.145)
        y = axis_y + sign * track["a"]
        vertical(net, 0.0, count_row.y(net), y, STUB_WIDTH)
        via34(0.0, y, STUB_WIDTH)
        horizontal(net, y, drop(k0, "a", "a"), drop(k1, "a", "a"))

    # q2b from the row to a bar on the left, q2 to a bar on the right, each fed at the axis
    # q2b steps down to the axis on Metal3 beside the clock buffer, because q2 runs on its track.
    jog = count_row.xs[len(FLIP_FLOP) + 2] + count_row.columns[len(FLIP_FLOP) + 2].width + PAD_OFFSET
    count_row.extend("q2b", jog)
    canvas.via("Metal2", "Metal3", jog - 0.2, count_row.y("q2b") - 0.145, jog + 0.2, count_row.y("q2b") + 0.145)
    vertical("q2b", jog, count_row.y("q2b"), axis_y, STUB_WIDTH)
    via34(jog, axis_y, STUB_WIDTH)
    horizontal("q2b", axis_y, jog, q_bar[-1])
    count_row.extend("q2", count_row.right)
    canvas.rect("Metal2", count_row.right, axis_y - 0.145, q_bar[1] + BAR_WIDTH / 2, axis_y + 0.145)
    canvas.via("Metal2", "Metal3", q_bar[1] - BAR_WIDTH / 2, axis_y - 0.145, q_bar[1] + BAR_WIDTH / 2, axis_y + 0.145)
    via34(q_bar[-1], axis_y)
    for side, net, cells in ((-1, "q2b", (0, 3)), (1, "q2", (1, 2))):
        vertical(net, q_bar[side], axis_y - track["b"], axis_y + track["b"])
        for k in cells:
            y = channel_y(k, "b")
            via34(q_bar[side], y)
            horizontal(net, y, q_bar[side], drop(k, "b", "b"))

    # interlock ring: lob0 to phase 1 and lob2 to phase 3 across the axis, lob1 and lob3 by the side bars
    for k_from, k_to in ((0, 1), (2, 3)):
        horizontal(f"lob{k_from}", channel_y(k_from, "next"), drop(k_from, "lob", "next"), drop(k_to, "prev", "next"))
    for k_from, k_to, side in ((1, 2, 1), (3, 0, -1)):
        net = f"lob{k_from}"
        x = ring_bar[side]
        vertical(net, x, channel_y(k_from, "ring"), channel_y(k_to, "ring"))
        for k, pin in ((k_from, "lob"), (k_to, "prev")):
            via34(x, channel_y(k, "ring"))
            horizontal(net, channel_y(k, "ring"), x, drop(k, pin, "ring"))

    # clock in from the top edge, beside the q1 riser
    clock_x = 1.0
    count_row.extend("clk_in", clock_x)
    canvas.via("Metal2", "Metal3", clock_x - 0.2, count_row.y("clk_in") - 0.145, clock_x + 0.2, count_row.y("clk_in") + 0.145)
    vertical("clk_in", clock_x, count_row.y("clk_in"), top, STUB_WIDTH)
    labels.append(("Metal3", "clk_in", clock_x, top - 0.5))

    # rails out to the straps
    rails = [(count_row, pya.DCplxTrans(), side) for side in (-1, 1)]
    rails += [(phase_row, placed[k], -1 if k in (0, 3) else 1) for k in range(4)]
    for row, trans, side in rails:
        for net, y in (("vss", row.vss_y), ("vdd", row.vdd_y)):
            x_end = row.left if side < 0 else row.right
            p0 = trans * pya.DPoint(x_end, y)
            x = strap[(net, side)]
            canvas.rect("Metal1", min(p0.x, x - STRAP_WIDTH / 2), p0.y - 0.3, max(p0.x, x + STRAP_WIDTH / 2), p0.y + 0.3)
            canvas.via("Metal1", "Metal3", x - STRAP_WIDTH / 2, p0.y - 0.3, x + STRAP_WIDTH / 2, p0.y + 0.3)
    for (net, side), x in strap.items():
        vertical(net, x, bottom, top, STRAP_WIDTH)
        labels.append(("Metal3", net, x, top - 0.5))

    # lo pins on the driver stubs
    for k in range(4):
        box = port[k]["lo"]
        edge = box.top if k < 2 else box.bottom
        inside = edge - 1.0 if k < 2 else edge + 1.0
        canvas.rect("Metal3", box.left, min(edge, inside), box.right, max(edge, inside))
        labels.append(("Metal3", f"lo{k}", box.center().x, (edge + inside) / 2))

    count_row.finish()
    check(m3, M3_SPACE, "Metal3")
    check(m4, M3_SPACE, "Metal4")
    return canvas.cell, labels


def main():
    ly = kit.new_layout()
    cell, labels = build(ly)
    canvas = kit.Canvas(ly, cell)
    for metal, net, x, y in labels:
        canvas.label(metal, net, x, y)
    kit.write(ly, cell, os.path.join(os.path.dirname(HERE), "build", "gds", "lo_gen.gds"))
    print("lo_gen", cell.dbbox())


if __name__ == "__main__":
    main()
