"""LO generator: the counter row on the axis, the four phase paths around it as one mirrored cell."""

import os
import sys

import pya

# klayout -r does not put the script's folder on the path
HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import kit  # noqa: E402

# row, bottom up: ptap rail, nMOS with tops aligned, track channel, pMOS with bottoms aligned, ntap rail
TAP = 0.8
TAP_GAP = 0.5
CHANNEL_EDGE = 0.55
TRACK_SPACE = 0.31
NTAP = 1.0
NTAP_GAP = 0.6
COLUMN_GAP = 1.3
PAD_OFFSET = 0.65
M1_SPACE = 0.18
M3_SPACE = 0.3
STUB_WIDTH = 0.4
GATE_NECK = 0.2


class Device:
    """One kit PCell in a column: total width, length, fingers and the net on each strip."""

    shapes = {}

    def __init__(self, w, ng, nets, l=0.13):
        self.w, self.ng, self.l = w, ng, l
        self.nets = nets.split()
        if len(self.nets) != ng + 1:
            raise ValueError(f"{nets}: {ng} fingers need {ng + 1} strips")
        finger = round(w / ng, 4)
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"finger {finger} um is off the 10 nm grid")

    def mirrored(self, rename):
        return Device(self.w, self.ng, " ".join(rename.get(n, n) for n in reversed(self.nets)), self.l)

    def params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}

    def geometry(self, ly, kind):
        """The PCell, its strips as (x, bottom, top), gate boxes and active box, read from the drawn cell."""
        key = (kind, self.w, self.l, self.ng)
        if key not in Device.shapes:
            cell = ly.create_cell(kind, "SG13_dev", self.params())
            strips = {}
            for shape in cell.shapes(ly.layer(8, 0)).each():
                box = shape.dbbox()
                x = round(box.center().x, 3)
                low, high = strips.get(x, (box.bottom, box.top))
                strips[x] = (min(low, box.bottom), max(high, box.top))
            gates = sorted({(round(shape.dbbox().left, 3), shape.dbbox()) for shape in
                            cell.shapes(ly.layer(5, 0)).each()}, key=lambda item: item[0])
            active = pya.DBox()
            for shape in cell.shapes(ly.layer(1, 0)).each():
                active += shape.dbbox()
            Device.shapes[key] = (cell, [(x, *strips[x]) for x in sorted(strips)],
                                  [box for _, box in gates], active)
        return Device.shapes[key]


class Column:
    """A pMOS over an nMOS sharing one gate net; side is where the gate pad sits (+1 right).

    A gate written "a/b" gives the nMOS gate a and the pMOS gate b, whose track must lie above a's.
    A column with no devices is an empty space of the given width."""

    def __init__(self, gate, side, p=None, n=None, width=0.0):
        self.gate, self.side, self.p, self.n = gate, side, p, n
        self.space = width

    def gate_of(self, kind):
        nets = self.gate.split("/")
        return nets[-1] if kind == "pmos" else nets[0]

    def width(self, ly):
        found = [d.geometry(ly, kind)[3].right for kind, d in (("pmos", self.p), ("nmos", self.n)) if d]
        return max(found, default=self.space)

    def mirrored(self, rename):
        def swap(device):
            return device.mirrored(rename) if device else None

        gate = "/".join(rename.get(g, g) for g in self.gate.split("/")) if self.gate else None
        return Column(gate, -self.side, swap(self.p), swap(self.n), self.space)

    def renamed(self, rename):
        def swap(device):
            if device is None:
                return None
            return Device(device.w, device.ng, " ".join(rename.get(n, n) for n in device.nets), device.l)

        gate = "/".join(rename.get(g, g) for g in self.gate.split("/")) if self.gate else None
        return Column(gate, self.side, swap(self.p), swap(self.n), self.space)


def column_xs(ly, columns, origin=0.0):
    """Left edge of each column; a gap that holds two gate pads is widened."""
    xs, x = [], origin
    for i, column in enumerate(columns):
        if i:
            both = columns[i - 1].side > 0 and column.side < 0
            x += 2.0 if both else COLUMN_GAP
        xs.append(x)
        x += column.width(ly)
    return xs


class Row:
    """Places columns left to right and joins every strip and gate to its net's Metal2 track."""

    def __init__(self, canvas, columns, tracks, left_margin, right_margin, origin=0.0):
        self.canvas = canvas
        self.ly = canvas.ly
        self.columns = columns
        self.m1 = []
        self.m3 = []
        self.vias = []
        self.spans = {}
        self.xs = column_xs(self.ly, columns, origin)
        self.left = self.xs[0] - left_margin
        self.right = self.xs[-1] + columns[-1].width(self.ly) + right_margin

        # heights
        n_height = max((c.n.geometry(self.ly, "nmos")[3].top for c in columns if c.n), default=0.0)
        p_height = max((c.p.geometry(self.ly, "pmos")[3].top for c in columns if c.p), default=0.0)
        self.n_top = TAP + TAP_GAP + n_height
        self.track = {}
        y = self.n_top + CHANNEL_EDGE
        for names, width in tracks:
            centre = y + width / 2
            for net in names.split():
                self.track[net] = (centre, width)
            y += width + TRACK_SPACE
        self.p_bottom = y - TRACK_SPACE + CHANNEL_EDGE
        self.p_top = self.p_bottom + p_height
        self.ntap_bottom = self.p_top + NTAP_GAP
        self.top = self.ntap_bottom + NTAP
        self.vss_y = TAP / 2
        self.vdd_y = self.ntap_bottom + NTAP / 2

        for column, x in zip(columns, self.xs):
            if column.n or column.p:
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
        # The strips of an nMOS and a pMOS that meet in the channel can be a few tens of nm apart.
        if any(n == net and abs(vx - x) < 0.3 and abs(vy - y) < 1e-6 for n, vx, vy in self.vias):
            return
        self.vias.append((net, x, y))
        self.canvas.via("Metal1", "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.m1.append((net, pya.DBox(x - 0.145, y - 0.145, x + 0.145, y + 0.145)))
        self.extend(net, x)

    def place(self, column, x):
        c = self.canvas
        gate_xs = {}
        for kind, device in (("nmos", column.n), ("pmos", column.p)):
            if device is None:
                continue
            gate_net = column.gate_of(kind)
            ty = self.y(gate_net)
            cell, strips, gates, active = device.geometry(self.ly, kind)
            y = self.n_top - active.top if kind == "nmos" else self.p_bottom
            c.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
            rail, rail_y = ("vss", self.vss_y) if kind == "nmos" else ("vdd", self.vdd_y)

            # strips to the rail or to their track
            for (sx, bottom, top), net in zip(strips, device.nets):
                sx += x
                inner, outer = (y + top, y + bottom) if kind == "nmos" else (y + bottom, y + top)
                if net == rail:
                    self.m1_rect(net, sx - 0.08, rail_y, sx + 0.08, outer)
                else:
                    self.m1_rect(net, sx - 0.08, inner, sx + 0.08, self.y(net))
                    self.via1(net, sx, self.y(net))

            # gate necks into the channel
            for box in gates:
                middle = x + box.center().x
                neck = min(device.l, GATE_NECK) / 2
                edge = y + (box.top if kind == "nmos" else box.bottom)
                c.rect("GatPoly", middle - neck, edge, middle + neck, ty)
                gate_xs.setdefault(gate_net, []).append(middle)

        # gate bar and pad beside the column
        width = column.width(self.ly)
        pad = x + width + PAD_OFFSET if column.side > 0 else x - PAD_OFFSET
        for net, xs in gate_xs.items():
            ty = self.y(net)
            c.rect("GatPoly", min(min(xs) - 0.1, pad - 0.15), ty - 0.15, max(max(xs) + 0.1, pad + 0.15), ty + 0.15)
            c.rect("Cont", pad - 0.08, ty - 0.08, pad + 0.08, ty + 0.08)
            self.m1_rect(net, pad - 0.17, ty - 0.17, pad + 0.17, ty + 0.17)
            self.via1(net, pad, ty)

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
            for other, (low2, high2) in self.spans.items():
                if net < other and self.track[net][0] == self.track[other][0] and low2 < high + 0.6 and low < high2 + 0.6:
                    raise RuntimeError(f"Metal2: {net} and {other} meet on their shared track")
        # gates tied to a supply reach it through a track and a Metal1 riser in the left margin
        for net, x, rail_y in (("vss", self.left + 0.5, self.vss_y), ("vdd", self.left + 1.2, self.vdd_y)):
            if net in self.spans:
                self.via1(net, x, self.y(net))
                self.m1_rect(net, x - 0.08, min(rail_y, self.y(net)), x + 0.08, max(rail_y, self.y(net)))
        for net, (low, high) in self.spans.items():
            ty, width = self.track[net]
            # a lone via still needs the Metal2 minimum area
            if high - low < 0.3:
                low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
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
    first, last = row.xs[0], row.xs[-1] + row.columns[-1].width(ly)
    ports = {}
    for net, x in (("b", first - 2.4), ("prev", first - 1.4), ("a", last + 1.6), ("lob", last + 2.6)):
        ports[net] = row.stub(net, x, 0.0)
    driver = row.xs[-1] + row.columns[-1].width(ly) / 2
    ports["lo"] = row.stub("lo", driver, row.top, LO_WIDTH)
    row.finish()
    return canvas.cell, row, ports


# counter row: flip-flop 1 with its keepers, state buffers and monitor loads, then the lo_mon
# buffer, the d2 inverter and the clock buffers, then the mirror image of flip-flop 1 for flip-flop 2
# The long keeper loads sit at the outer end, so that the clock, d and output wires stay short.
FLIP_FLOP = [
    Column("vdd", +1, n=Device(0.15, 1, "vss fon", l=10)),
    Column("vdd/vss", +1, p=Device(0.15, 1, "vdd fop", l=5), n=Device(0.15, 1, "fal fan", l=10)),
    Column("vdd/vss", +1, p=Device(0.15, 1, "vdd fbp", l=5), n=Device(0.15, 1, "fbn fn", l=10)),
    Column("qb", +1, p=Device(0.15, 1, "fop fo"), n=Device(0.15, 1, "fon fo")),
    Column("fo", +1, p=Device(0.15, 1, "fbp fb"), n=Device(0.15, 1, "fbn fb")),
    Column("fb", +1, n=Device(0.15, 1, "fan fa")),
    Column("clk", +1, n=Device(0.15, 1, "vss fal")),
    Column("fa", +1, n=Device(10, 2, "fn fb fn")),
    Column("d", +1, p=Device(10, 2, "vdd fm vdd"), n=Device(2.5, 1, "vss fa")),
    Column("clk", +1, p=Device(10, 2, "fm fa fm"), n=Device(12.4, 2, "vss fn vss")),
    Column("clk", +1, p=Device(6.2, 2, "vdd fb vdd"), n=Device(8.8, 2, "fk fo fk")),
    Column("fb", +1, p=Device(12.4, 2, "vdd fo vdd"), n=Device(8.8, 2, "vss fk vss")),
    Column("fo", +1, p=Device(8, 2, "vdd qb vdd"), n=Device(4, 2, "vss qb vss")),
    Column("qb", +1, p=Device(8, 2, "vdd q vdd"), n=Device(5, 2, "vss q vss")),
    Column("qb", +1, p=Device(1, 1, "vdd mqb"), n=Device(0.5, 1, "vss mqb")),
    Column("q", +1, p=Device(1, 1, "vdd mq"), n=Device(0.5, 1, "vss mq")),
]
MONITOR = Column("monb", -1, p=Device(2.4, 1, "vdd lo_mon"), n=Device(1.2, 1, "vss lo_mon"))
CENTRE = [
    MONITOR,
    Column("f1o", -1, p=Device(7.6, 2, "vdd d2 vdd"), n=Device(3.1, 1, "vss d2")),
    Column("clkb", +1, p=Device(48, 4, "vdd clk vdd clk vdd"), n=Device(18, 2, "vss clk vss")),
    Column("clk_in", +1, p=Device(15, 2, "vdd clkb vdd"), n=Device(6, 2, "vss clkb vss")),
    Column(None, -MONITOR.side, width=0.81),
]
CLOCK_BUFFER = 2
ROLES = ["fm", "fa", "fb", "fn", "fk", "fo", "fbp", "fbn", "fan", "fal", "fop", "fon"]
FF1 = {role: "f1" + role[1:] for role in ROLES}
FF1.update({"d": "f2o", "qb": "q1b", "q": "q1", "mq": "monb", "mqb": "mdum1"})
FF2 = {role: "f2" + role[1:] for role in ROLES}
FF2.update({"d": "d2", "qb": "q2b", "q": "q2", "mq": "mdum2", "mqb": "mdum3"})
# Tracks with spans that never meet are shared. The keeper tracks lie at the channel's edges and
# the flip-flops' own nodes in its middle, where their strips and gates are nearest.
# q2 is the axis of the phase paths; q1 and q1b sit one pitch either side of it.
COUNT_TRACKS = [(names, 0.29) for names in (
    "f1n f2n", "f1k f2k clkb", "f1bn f2bn monb mdum1 mdum2 mdum3", "f1an f2an d2", "f1al f2al clk_in",
    "f1on f2on", "vdd", "f1a f2a lo_mon", "f1o", "f2o", "vss", "clk", "f1b f2b", "f1m f2m",
    "f1bp f2bp", "f1op f2op", "q1b", "q2", "q1 q2b")]


def counter_columns():
    first = [c.renamed(FF1) for c in FLIP_FLOP]
    second = [c.mirrored(FF2) for c in reversed(FLIP_FLOP)]
    return first + CENTRE + second


def build_counter(ly):
    """Counter row with the clock buffer's gate on x = 0."""
    canvas = kit.Canvas(ly, "lo_count")
    columns = counter_columns()
    clock = len(FLIP_FLOP) + CLOCK_BUFFER
    axis = column_xs(ly, columns)[clock] + columns[clock].width(ly) / 2
    row = Row(canvas, columns, COUNT_TRACKS, left_margin=2.0, right_margin=2.0, origin=-axis)
    return canvas.cell, row


# top-level channels, outward from the counter row
CHANNEL = ["a", "b", "ring", "next"]
CHANNEL_WIDTH = 0.3
CHANNEL_PITCH = 1.0
EDGE = 1.5
AXIS_GAP = 5.0
BAR_WIDTH = 0.4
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
    # The side bars run beside the phase cells and over the counter row, so that every state
    # and ring wire stays short; the straps sit outside everything.
    q_x = dx + phase_row.left - 1.5
    ring_x = q_x - 1.3
    vdd_x = min(ring_x, count_row.left) - 1.6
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
    first_buffer = len(FLIP_FLOP) + CLOCK_BUFFER + 1
    jog = count_row.xs[first_buffer] + count_row.columns[first_buffer].width(ly) + PAD_OFFSET
    count_row.extend("q2b", jog)
    canvas.via("Metal2", "Metal3", jog - 0.2, count_row.y("q2b") - 0.145, jog + 0.2, count_row.y("q2b") + 0.145)
    vertical("q2b", jog, count_row.y("q2b"), axis_y, STUB_WIDTH)
    via34(jog, axis_y, STUB_WIDTH)
    horizontal("q2b", axis_y, jog, q_bar[-1])
    # q2's track runs back to the mirror image of the q2b step, so that both trunks are alike
    count_row.extend("q2", -jog)
    count_row.extend("q2", q_bar[1])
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

    # lo_mon down to the bottom edge, beside the q1b riser
    monitor_x = -1.2
    count_row.extend("lo_mon", monitor_x)
    canvas.via("Metal2", "Metal3", monitor_x - 0.2, count_row.y("lo_mon") - 0.145, monitor_x + 0.2, count_row.y("lo_mon") + 0.145)
    vertical("lo_mon", monitor_x, count_row.y("lo_mon"), bottom, STUB_WIDTH)
    labels.append(("Metal3", "lo_mon", monitor_x, bottom + 0.5))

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
