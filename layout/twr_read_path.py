# ----------------------------------------------------------------------
# twr_read_path.py  Draws the read and write path of one bit
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pen import Pen  # noqa: E402

WIDTH  = 7.80
HEIGHT = 64.80
TOP_VSS = HEIGHT - 5.85

# Contacts and gates sit on vertical tracks 0.42 um apart, so a Metal2
# line can leave any pin straight up or down. Track 8 is the cell's axis.
PITCH = 0.42


def X(track):
    return 0.54 + PITCH * track


# Bit-line pins on the top edge
BL_PINS = {"BL0": 1.00, "BL1": 1.95, "BLB0": 2.90, "BLB1": 3.85}

# Write bit lines in Metal4 along the cell edges, clear of the amplifier
WBL_X, WBLB_X = X(0), X(16)


# ---------------------------------------------------------------- drawing
class Draw:
    """The pen with the net of each shape, which the drawing keeps for tracing."""

    def __init__(self, pen):
        self.pen = pen
        self.shapes = []

    def box(self, net, layer, x1, y1, x2, y2):
        self.pen.box(layer, x1, y1, x2, y2)
        self.shapes.append((net, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, net, layer, x, y):
        self.pen.cut(layer, x, y)
        half = {"Cont": 0.08}.get(layer, 0.095)
        self.shapes.append((net, layer, x - half, y - half, x + half, y + half))

    def via1(self, net, x, y):
        self.cut(net, "Via1", x, y)
        self.box(net, "Metal1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
        self.box(net, "Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)

    # Metal2 and Metal4 run vertically, Metal3 horizontally, so each via
    # takes its end cap along its metal's direction.
    def via2(self, net, x, y):
        self.cut(net, "Via2", x, y)
        self.box(net, "Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)
        self.box(net, "Metal3", x - 0.15, y - 0.10, x + 0.15, y + 0.10)

    def via3(self, net, x, y):
        self.cut(net, "Via3", x, y)
        self.box(net, "Metal3", x - 0.15, y - 0.10, x + 0.15, y + 0.10)
        self.box(net, "Metal4", x - 0.10, y - 0.15, x + 0.10, y + 0.15)

    def stack(self, net, x, y):
        """Metal1 to Metal4, with narrow long pads for the minimum areas."""
        self.via1(net, x, y)
        self.box(net, "Metal2", x - 0.10, y - 0.36, x + 0.10, y + 0.36)
        self.via2(net, x, y)
        self.box(net, "Metal3", x - 0.36, y - 0.10, x + 0.36, y + 0.10)
        self.via3(net, x, y)

    def m1(self, net, x1, y1, x2, y2):
        self.box(net, "Metal1", x1, y1, x2, y2)

    def m1h(self, net, y, x1, x2):
        self.box(net, "Metal1", min(x1, x2) - 0.11, y - 0.08, max(x1, x2) + 0.11, y + 0.08)

    def m1v(self, net, x, y1, y2):
        self.box(net, "Metal1", x - 0.11, min(y1, y2), x + 0.11, max(y1, y2))

    def m2v(self, net, x, y1, y2, keep=None):
        """Vertical Metal2, lengthened to the minimum area away from keep."""
        low, high = min(y1, y2) - 0.15, max(y1, y2) + 0.15
        short = math.ceil(max(0.0, 0.72 - (high - low)) / 0.005 - 1e-6) * 0.005
        if keep is None:
            half = math.ceil(short / 2 / 0.005 - 1e-6) * 0.005
            low, high = low - half, high + half
        elif keep >= high - 0.15:
            low -= short
        else:
            high += short
        self.box(net, "Metal2", x - 0.10, low, x + 0.10, high)

    def m2h(self, net, y, x1, x2):
        self.box(net, "Metal2", min(x1, x2) - 0.10, y - 0.10, max(x1, x2) + 0.10, y + 0.10)

    def m3h(self, net, y, x1, x2):
        left, right = max(min(x1, x2) - 0.10, 0.0), min(max(x1, x2) + 0.10, WIDTH)
        self.box(net, "Metal3", left, y - 0.10, right, y + 0.10)

    def m4v(self, net, x, y1, y2):
        self.box(net, "Metal4", x - 0.10, min(y1, y2) - 0.15, x + 0.10, max(y1, y2) + 0.15)

    def m4h(self, net, y, x1, x2):
        self.box(net, "Metal4", min(x1, x2) - 0.10, y - 0.10, max(x1, x2) + 0.10, y + 0.10)

    def poly(self, net, x, y1, y2, length=0.13):
        self.box(net, "GatPoly", x - length / 2, min(y1, y2), x + length / 2, max(y1, y2))

    def pad(self, net, x, y, length=0.13):
        """Gate contact with its Metal1 landing."""
        half = max(0.15, length / 2)
        self.box(net, "GatPoly", x - half, y - 0.15, x + half, y + 0.15)
        self.cut(net, "Cont", x, y)
        self.box(net, "Metal1", x - 0.11, y - 0.21, x + 0.11, y + 0.21)

    def label(self, layer, text, x, y):
        self.pen.label(layer, text, x, y)


# ---------------------------------------------------------------- devices
def span(length):
    """Tracks from one contact to the next across a gate of this length."""
    for limit, tracks in ((0.30, 2), (0.70, 3), (1.50, 5), (2.10, 6)):
        if length <= limit:
            return tracks
    raise ValueError(length)


class Strip:
    """One diffusion with gates across it, contacts on tracks.

    nets alternate diffusion and gate: [d0, g1, d1, g2, d2, ...], a gate
    either a net, (net, length) or (net, length, tracks) to spread a long
    gate over more tracks. Every diffusion is contacted. width is
    one value or one a gate. The strip grows up from y, or down from it
    when down is set, so strips of one row line up on the row's inner edge.
    """

    def __init__(self, draw, kind, track, y, width, nets, down=False):
        widths = list(width) if isinstance(width, (list, tuple)) else [width] * (len(nets) // 2)
        self.body = max(max(widths), 0.30)
        sign = -1 if down else 1
        self.y = y - self.body if down else y
        self.top = self.y + self.body
        self.width = max(widths)
        self.contacts, self.gates = [], []
        tracks = [track]
        for gate in nets[1::2]:
            length = gate[1] if isinstance(gate, tuple) else 0.13
            tracks.append(tracks[-1] + (gate[2] if isinstance(gate, tuple) and len(gate) > 2 else span(length)))
        for index, net in enumerate(nets[0::2]):
            self.contacts.append((X(tracks[index]), net))
        for index, gate in enumerate(nets[1::2]):
            net, length = gate[:2] if isinstance(gate, tuple) else (gate, 0.13)
            self.gates.append(((X(tracks[index]) + X(tracks[index + 1])) / 2, net, length))

        def extent(height):
            return (y, y + height) if not down else (y - height, y)

        for index, (x, net, length) in enumerate(self.gates):
            low, high = extent(widths[index])
            draw.box("diffusion", "Activ", self.contacts[index][0], low, self.contacts[index + 1][0], high)
            draw.poly(net, x, low - 0.18, high + 0.18, length)
        if kind == "p":
            draw.box("diffusion", "pSD", self.contacts[0][0] - 0.33, self.y - 0.30,
                     self.contacts[-1][0] + 0.33, self.top + 0.30)

        self.columns = []
        for index, (x, net) in enumerate(self.contacts):
            near = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
            body = max(max(near), 0.30)
            low, high = extent(body)
            draw.box(net, "Activ", x - 0.15, low, x + 0.15, high)
            count = 1 + int((body - 0.30 + 1e-6) / 0.34)
            if count == 1:
                rows = [low + body / 2]
            else:
                step = (body - 0.30) / (count - 1)
                rows = [low + 0.15 + step * row for row in range(count)]
            for row in rows:
                draw.cut(net, "Cont", x, row)
            middle = (rows[0] + rows[-1]) / 2
            bottom, top = min(rows[0] - 0.13, middle - 0.21), max(rows[-1] + 0.13, middle + 0.21)
            draw.m1(net, x - 0.11, bottom, x + 0.11, top)
            self.columns.append((bottom, top, middle))
        self.m1_bottom = min(column[0] for column in self.columns)
        self.m1_top = max(column[1] for column in self.columns)

    def x(self, index):
        return self.contacts[index][0]

    def g(self, index):
        return self.gates[index][0]

    def cy(self, index):
        return self.columns[index][2]

    @property
    def middle(self):
        return self.y + self.body / 2


def tie(draw, kind, y, x1=0.30, x2=WIDTH - 0.30):
    """Substrate (p) or well (n) tie under a rail."""
    draw.box("tie", "Activ", x1, y - 0.15, x2, y + 0.15)
    if kind == "p":
        draw.box("tie", "pSD", x1 - 0.18, y - 0.33, x2 + 0.18, y + 0.33)
    x = x1 + 0.15
    while x < x2 - 0.14:
        draw.cut("tie", "Cont", x, y)
        x += 0.42


def rail(draw, net, y, kind):
    """Full-width Metal1 rail with its tie."""
    draw.m1(net, 0.0, y - 0.14, WIDTH, y + 0.14)
    tie(draw, kind, y)


# ---------------------------------------------------------------- bit lines and multiplexer
def draw_bit_lines(draw, top):
    """Pins, read multiplexer (PMOS) and write pass devices (NMOS).

    The pins jog to their contact tracks at staggered heights, so that no
    jog crosses another bit line.
    """
    jogs = {"BLB1": (top - 0.35, X(15)), "BLB0": (top - 0.85, X(11)),
            "BL1": (top - 1.35, X(5)), "BL0": (top - 1.85, X(1))}
    for net, x in BL_PINS.items():
        y, track_x = jogs[net]
        draw.box(net, "Metal4", x - 0.10, y - 0.10, x + 0.10, top)
        draw.m4h(net, y, x, track_x)
        draw.label("Metal4", net, x, top - 0.10)

    # well tie over the multiplexer
    draw.m1("VDDP", 0.0, top - 0.54, WIDTH, top - 0.26)
    tie(draw, "n", top - 0.40)

    # read multiplexer, section 0 gates outside, section 1 inside
    y = top - 2.15
    mux = [Strip(draw, "p", 1, y, 0.60, ["BL0", "RSEL_B0", "SL", "RSEL_B1", "BL1"]),
           Strip(draw, "p", 11, y, 0.60, ["BLB0", "RSEL_B0", "SLB", "RSEL_B1", "BLB1"])]
    equalizer = Strip(draw, "p", 7, y, 0.40, ["SL", "EQ_B", "SLB"])
    draw.box("diffusion", "pSD", X(1) - 0.33, y - 0.30, X(15) + 0.33, y + 0.90)
    lines = {"RSEL_B0": top - 0.70, "RSEL_B1": top - 1.12}
    pad_y = y + 0.60 + 0.30
    for strip in mux:
        for x, net, length in strip.gates:
            draw.poly(net, x, strip.top, pad_y)
            draw.pad(net, x, pad_y)
            draw.via1(net, x, pad_y)
            draw.m2v(net, x, pad_y, lines[net])
            draw.via2(net, x, lines[net])
    for net, line in lines.items():
        draw.m3h(net, line, 0.0, WIDTH)
    draw.poly("EQ_B", equalizer.g(0), equalizer.top, pad_y)
    draw.pad("EQ_B", equalizer.g(0), pad_y)
    draw.via1("EQ_B", equalizer.g(0), pad_y)

    # sense lines under the multiplexer, out to their trunks
    sense_y = y - 0.45
    for net, contacts, trunk in (("SL", (mux[0].x(1), equalizer.x(0)), X(0)),
                                 ("SLB", (mux[1].x(1), equalizer.x(1)), X(16))):
        for x in contacts:
            draw.m1v(net, x, sense_y, y + 0.3)
        draw.m1h(net, sense_y, trunk, contacts[1])
        draw.via1(net, trunk, sense_y)

    # write pass devices, section 0 outside, section 1 inside
    y = top - 3.90
    passes = [Strip(draw, "n", 1, y, 1.00, ["BL0", "WSEL0", "WBL", "WSEL1", "BL1"]),
              Strip(draw, "n", 11, y, 1.00, ["BLB0", "WSEL0", "WBLB", "WSEL1", "BLB1"])]
    draw.box("VDDP", "NWell", 0.0, mux[0].y - 0.31, WIDTH, top)
    write_lines = {"WSEL0": y - 1.00, "WSEL1": y - 1.42}
    pad_y = y - 0.35
    for strip in passes:
        for x, net, length in strip.gates:
            draw.poly(net, x, y, pad_y)
            draw.pad(net, x, pad_y)
            draw.via1(net, x, pad_y)
            draw.m2v(net, x, pad_y, write_lines[net])
            draw.via2(net, x, write_lines[net])
    for net, line in write_lines.items():
        draw.m3h(net, line, 0.0, WIDTH)

    # bit lines down through both rows
    for upper, lower in zip(mux, passes):
        for index in (0, 2):
            x, net = upper.contacts[index]
            draw.stack(net, x, upper.middle)
            draw.stack(net, x, lower.middle)
            draw.m4v(net, x, jogs[net][0], lower.middle)

    # write bit lines to the edge trunks in Metal4
    turn = y - 0.58
    for strip, net, x_edge in ((passes[0], "WBL", WBL_X), (passes[1], "WBLB", WBLB_X)):
        x = strip.x(1)
        draw.via1(net, x, strip.middle)
        draw.m2v(net, x, strip.middle, turn)
        draw.via2(net, x, turn)
        draw.box(net, "Metal3", x - 0.36, turn - 0.10, x + 0.36, turn + 0.10)
        draw.via3(net, x, turn)
        draw.m4h(net, turn, x, x_edge)
    return turn


# ---------------------------------------------------------------- amplifier stages
def mirror_strip(draw, y, width, ends, centre, gate):
    """ABBA mirror pair with dummies: the device with its drain at the
    ends has the outer fingers, the one with its drain at the centre the
    inner ones, both about the cell's axis. Dummies share the end drain."""
    return Strip(draw, "p", 2, y, width, [ends, ends, ends, gate, "VDDP", gate, centre, gate, "VDDP", gate,
                                          ends, ends, ends])


def input_strip(draw, y, ends, centre, tail, outer, inner):
    """ABBA input pair with dummies, split as the mirror above it."""
    return Strip(draw, "n", 2, y, 0.30, [ends, ends, ends, outer, tail, inner, centre, inner, tail, outer,
                                         ends, ends, ends])


def bridge(draw, net, upper, lower, tracks):
    """End drains and dummies of a mirror and its input pair as one Metal1 plate."""
    first, last = X(tracks[0]) - 0.11, X(tracks[-1]) + 0.11
    draw.m1(net, first, lower.m1_bottom, last, upper.m1_top)


TRUNK = {"SL": X(0), "OA": X(1), "SLB": X(16), "OB": X(15)}


def input_pads(draw, strip, below, outer, inner):
    """Inner gates on the near level, outer gates on the far one, each
    joined in Metal1 and led out to its trunk."""
    sign = -1 if below else 1
    edge = strip.y if below else strip.top
    for net, gates, level in ((inner, (2, 3), 0.38), (outer, (1, 4), 0.88)):
        y = edge + sign * level
        for index in gates:
            draw.poly(net, strip.g(index), edge, y)
            draw.pad(net, strip.g(index), y)
        draw.m1h(net, y, TRUNK[net], strip.g(gates[1] if TRUNK[net] < X(8) else gates[0]))
        draw.via1(net, TRUNK[net], y)


def tail_net(draw, net, strip, y, tail_x):
    """Both tail contacts of an input pair to the tail device, in Metal3."""
    for index in (2, 4):
        x = strip.x(index)
        draw.via1(net, x, strip.middle)
        draw.m2v(net, x, strip.middle, y)
        draw.via2(net, x, y)
    draw.m3h(net, y, min(strip.x(2), tail_x), max(strip.x(4), tail_x))
    draw.via2(net, tail_x, y)


def draw_stage(draw, rail_y, names, mirror_width, tail, sae):
    """Two mirror amplifiers of one stage between two VDDP rails.

    names: upper and lower amplifier as (end drain, centre drain, tail,
    outer gate, inner gate, diode net), the upper with its mirror above
    its input pair, the lower mirrored below. tail: the tail devices'
    width, gate (net, length, tracks) and first track.
    """
    tail_width, tail_gate, tail_track = tail
    upper, lower = names

    # upper amplifier
    y = rail_y - 0.65 - mirror_width
    mirror_up = mirror_strip(draw, y, mirror_width, upper[0], upper[1], upper[5])
    y = mirror_up.y - 0.85 - 0.30
    input_up = input_strip(draw, y, upper[0], upper[1], upper[2], upper[3], upper[4])
    draw.box("VDDP", "NWell", 0.0, mirror_up.y - 0.31, WIDTH, rail_y + 0.45)
    for index in (2, 4):
        draw.m1v("VDDP", mirror_up.x(index), mirror_up.m1_top, rail_y)
    mirror_gates(draw, mirror_up, input_up, upper, below=True)
    input_pads(draw, input_up, True, upper[3], upper[4])

    # tails, VSS rail and SAE. A wider tail grows down, clear of the
    # input pads. SAE runs in Metal3 about midway between the two tail
    # lines, so its edge couples alike into both tails of the stage.
    tail_y = input_up.y - 1.30
    tails = Strip(draw, "n", tail_track, input_up.y - 1.55 - tail_width, tail_width,
                  [upper[2], tail_gate, "VSS", tail_gate, lower[2]])
    tail_net(draw, upper[2], input_up, tail_y, tails.x(0))
    draw.via1(upper[2], tails.x(0), tails.middle)
    draw.m2v(upper[2], tails.x(0), tails.middle, tail_y)
    vss_y = tails.y - 0.90
    rail(draw, "VSS", vss_y, "p")
    draw.m1v("VSS", tails.x(1), vss_y, tails.y + 0.2)
    pad_y = tails.y - 0.35
    for index, track in ((0, 5), (1, 11)):
        x, net, length = tails.gates[index]
        draw.poly("SAE", x, tails.y, pad_y, length)
        draw.pad("SAE", X(track), pad_y)
        draw.via1("SAE", X(track), pad_y)
        draw.m2v("SAE", X(track), pad_y, pad_y)
        draw.via2("SAE", X(track), pad_y)
    draw.m3h("SAE", pad_y, *sae)

    # lower amplifier
    tail_y = vss_y - 0.45
    input_lo = input_strip(draw, tail_y - 1.30 - 0.30, lower[0], lower[1], lower[2], lower[3], lower[4])
    tail_net(draw, lower[2], input_lo, tail_y, tails.x(2))
    draw.via1(lower[2], tails.x(2), tails.middle)
    draw.m2v(lower[2], tails.x(2), tails.middle, tail_y)
    input_pads(draw, input_lo, False, lower[3], lower[4])
    mirror_lo = mirror_strip(draw, input_lo.y - 0.85 - mirror_width, mirror_width, lower[0], lower[1], lower[5])
    mirror_gates(draw, mirror_lo, input_lo, lower, below=False)
    bottom_rail = mirror_lo.y - 0.65
    for index in (2, 4):
        draw.m1v("VDDP", mirror_lo.x(index), mirror_lo.m1_bottom, bottom_rail)
    draw.box("VDDP", "NWell", 0.0, bottom_rail - 0.45, WIDTH, mirror_lo.top + 0.31)
    return {"rail": bottom_rail, "mirror_up": mirror_up, "input_up": input_up, "tails": tails,
            "input_lo": input_lo, "mirror_lo": mirror_lo, "vss": vss_y, "sae": pad_y}


def mirror_gates(draw, mirror, pair, names, below):
    """Mirror gates on one poly bar between the mirror and its input pair.

    Stage 1 has its diode drain at the centre, so the bar takes the four
    inner gates and the dummies are tied to the end drain on pads of their
    own. Stage 2 has the diode drain at the ends, so the bar runs over the
    dummies too. Either way the dummies of the input pair share the poly
    of the mirror's dummies.
    """
    ends, centre, diode = names[0], names[1], names[5]
    gap_y = mirror.y - 0.30 if below else mirror.top + 0.30
    near = mirror.y if below else mirror.top
    far = pair.top if below else pair.y
    for index in range(6):
        draw.poly(diode if index in (1, 2, 3, 4) else ends, mirror.g(index), near, gap_y)
    for index in (0, 5):
        draw.poly(ends, pair.g(index), far, gap_y)
    if diode == centre:
        draw.box(diode, "GatPoly", mirror.g(1) - 0.15, gap_y - 0.15, mirror.g(4) + 0.15, gap_y + 0.15)
        draw.cut(diode, "Cont", X(8), gap_y)
        for index in (0, 5):
            draw.pad(ends, mirror.g(index), gap_y)
        draw.m1v(centre, X(8), gap_y, mirror.middle)
        draw.m1v(centre, X(8), gap_y, pair.middle)
    else:
        draw.box(diode, "GatPoly", mirror.g(0) - 0.15, gap_y - 0.15, mirror.g(5) + 0.15, gap_y + 0.15)
        for index in (0, 5):
            draw.cut(diode, "Cont", mirror.g(index), gap_y)
        draw.m1v(centre, X(8), mirror.middle, pair.middle)
    lower_strip, upper_strip = (pair, mirror) if below else (mirror, pair)
    for tracks in ((2, 3, 4), (12, 13, 14)):
        bridge(draw, ends, upper_strip, lower_strip, tracks)
    draw.m1v(centre, X(8), lower_strip.m1_top, upper_strip.m1_bottom)


# ---------------------------------------------------------------- precharge and EQ inverter
def draw_precharge(draw, vss_y):
    """EQ inverter and the sense-line precharge pair, between a VSS rail
    and the VDDP rail of the first stage."""
    rail(draw, "VSS", vss_y, "p")
    inverter_n = Strip(draw, "n", 2, vss_y - 0.95, 0.30, ["VSS", "EQ", "EQ_B"])
    y = inverter_n.y - 1.00 - 0.60
    inverter_p = Strip(draw, "p", 2, y, 0.60, ["VDDP", "EQ", "EQ_B"])
    precharge = Strip(draw, "p", 6, y, 0.60, ["SL", "EQ_B", "VDDP", "EQ_B", "SLB"])
    # first-stage output resets, one VDDP contact shared by OA's and OB's
    # device, alike in size and shape, so neither output is favoured
    reset = Strip(draw, "p", 12, y, 0.30, ["OA", "SAE", "VDDP", "SAE", "OB"])
    vddp_y = y - 0.65
    draw.box("diffusion", "pSD", inverter_p.x(0) - 0.33, y - 0.30, reset.x(2) + 0.33, precharge.top + 0.30)
    rail(draw, "VDDP", vddp_y, "n")
    draw.box("VDDP", "NWell", 0.0, vddp_y - 0.45, WIDTH, precharge.top + 0.31)
    draw.m1v("VSS", inverter_n.x(0), inverter_n.m1_top, vss_y)
    draw.m1v("VDDP", inverter_p.x(0), inverter_p.m1_bottom, vddp_y)
    draw.m1v("VDDP", precharge.x(1), precharge.m1_bottom, vddp_y)
    draw.m1v("VDDP", reset.x(1), reset.m1_bottom, vddp_y)

    # EQ in, on the line over the NMOS
    pad_y = inverter_n.y - 0.50
    draw.poly("EQ", inverter_n.g(0), inverter_p.top, inverter_n.y)
    draw.pad("EQ", inverter_n.g(0), pad_y)
    draw.via1("EQ", inverter_n.g(0), pad_y)
    draw.m2v("EQ", inverter_n.g(0), pad_y, inverter_n.middle)
    draw.via2("EQ", inverter_n.g(0), inverter_n.middle)
    draw.m3h("EQ", inverter_n.middle, 0.0, WIDTH)

    # EQ_B to both precharge gates, on one poly bar, and up to the equalizer
    bar_y = precharge.top + 0.35
    draw.m1v("EQ_B", inverter_n.x(1), inverter_p.middle, inverter_n.middle)
    for index in (0, 1):
        draw.poly("EQ_B", precharge.g(index), precharge.top, bar_y)
    draw.box("EQ_B", "GatPoly", precharge.g(0) - 0.15, bar_y - 0.15, precharge.g(1) + 0.15, bar_y + 0.15)
    draw.cut("EQ_B", "Cont", X(8), bar_y)
    draw.m1("EQ_B", X(8) - 0.11, bar_y - 0.21, X(8) + 0.11, bar_y + 0.21)
    draw.m1h("EQ_B", bar_y, inverter_n.x(1), X(8))
    draw.via1("EQ_B", X(8), bar_y)

    # SAE to both reset gates on one poly bar, down in Metal4 on track 13
    for index in (0, 1):
        draw.poly("SAE", reset.g(index), reset.top, bar_y)
    draw.box("SAE", "GatPoly", reset.g(0) - 0.15, bar_y - 0.15, reset.g(1) + 0.15, bar_y + 0.15)
    draw.cut("SAE", "Cont", X(14), bar_y)
    draw.m1("SAE", X(14) - 0.11, bar_y - 0.21, X(14) + 0.11, bar_y + 0.21)
    draw.m1h("SAE", bar_y, X(13), X(14))
    draw.stack("SAE", X(13), bar_y)

    # OA down to its mirror on track 12, OB over to its trunk on track 15
    draw.via1("OA", reset.x(0), reset.middle)
    draw.m1h("OB", reset.middle, X(15), reset.x(2))
    draw.via1("OB", X(15), reset.middle)

    # sense lines in from their trunks
    for net, index, trunk in (("SL", 0, X(0)), ("SLB", 2, X(16))):
        x = precharge.x(index)
        draw.via1(net, x, precharge.middle)
        draw.m2v(net, x, precharge.middle - 0.21, precharge.middle + 0.21)
        draw.via2(net, x, precharge.middle)
        draw.m3h(net, precharge.middle, x, trunk)
        draw.via2(net, trunk, precharge.middle)
    return vddp_y, bar_y, inverter_n.middle, reset


# ---------------------------------------------------------------- logic rows
class Row:
    """Strips of one kind over strips of the other, gates across the gap.

    The upper strips hang under the rail above and the lower ones sit over
    the rail below, each lined up on the gap. Pads in the gap sit at three
    levels: by the upper strips, in the middle and by the lower strips.
    """

    def __init__(self, draw, rail_y, kinds, upper, lower, above=0.85, below=0.85, gap=1.30):
        self.draw = draw
        upper_width = max(max(spec[1]) if isinstance(spec[1], tuple) else spec[1] for spec in upper)
        lower_width = max(max(spec[1]) if isinstance(spec[1], tuple) else spec[1] for spec in lower)
        self.gap_top = rail_y - above - max(upper_width, 0.30)
        self.gap_bottom = self.gap_top - gap
        self.upper = [Strip(draw, kinds[0], track, self.gap_top, width, nets) for track, width, nets in upper]
        self.lower = [Strip(draw, kinds[1], track, self.gap_bottom, width, nets, down=True)
                      for track, width, nets in lower]
        self.rail = self.gap_bottom - max(lower_width, 0.30) - below
        self.levels = {"upper": self.gap_top - 0.33, "middle": self.gap_top - gap / 2,
                       "lower": self.gap_bottom + 0.33}
        for kind, strips in zip(kinds, (self.upper, self.lower)):
            if kind == "p":
                draw.box("diffusion", "pSD", min(s.x(0) for s in strips) - 0.33, min(s.y for s in strips) - 0.30,
                         max(s.x(len(s.contacts) - 1) for s in strips) + 0.33, max(s.top for s in strips) + 0.30)
        self.upper_rail = rail_y

    def strip(self, track):
        """The upper and lower contacts or gates at a track."""
        found = {}
        for side, strips in (("upper", self.upper), ("lower", self.lower)):
            for strip in strips:
                for index, (x, net) in enumerate(strip.contacts):
                    if abs(x - X(track)) < 1e-6:
                        found[side] = ("contact", strip, index)
                for index, (x, net, length) in enumerate(strip.gates):
                    if abs(x - X(track)) < 0.22:
                        found[side] = ("gate", strip, index)
        return found

    def gate(self, net, track, level, side=None):
        """Pad at a level; side names the one strip whose gate it is."""
        draw, y = self.draw, self.levels[level]
        for name, strips in (("upper", self.upper), ("lower", self.lower)):
            if side and name != side:
                continue
            for strip in strips:
                for x, gate_net, length in strip.gates:
                    if abs(x - X(track)) < 0.22 or abs(x - X(track)) < length / 2:
                        edge = strip.y if name == "upper" else strip.top
                        draw.poly(gate_net, x, edge, y, min(length, 0.20) if length < 0.30 else length)
        draw.pad(net, X(track), y)
        return X(track), y

    def contact(self, side, track):
        kind, strip, index = self.strip(track)[side]
        return strip.x(index), strip.cy(index)

    def join(self, net, track, layer="Metal1"):
        """Upper and lower contacts of one track joined across the gap."""
        upper, lower = self.contact("upper", track), self.contact("lower", track)
        if layer == "Metal1":
            self.draw.m1v(net, upper[0], lower[1], upper[1])
        else:
            self.draw.via1(net, *upper)
            self.draw.via1(net, *lower)
            self.draw.m2v(net, upper[0], lower[1], upper[1])

    def supply(self, side, track, net):
        x, y = self.contact(side, track)
        rail = self.upper_rail if side == "upper" else self.rail
        self.draw.m1v(net, x, y, rail)


def wire(draw, net, y, pins, span=()):
    """A Metal3 track at y, with a Metal2 drop from each pin's Metal1."""
    xs = [x for x, _ in pins] + list(span)
    for x, pin_y in pins:
        draw.via1(net, x, pin_y)
        draw.m2v(net, x, pin_y, y, keep=y)
        draw.via2(net, x, y)
    draw.m3h(net, y, min(xs), max(xs))


def drop(draw, net, x, y1, y2):
    """Metal2 between two Metal3 tracks, or a track and a pin."""
    draw.m2v(net, x, y1, y2)


def channel(rail_y, count=4):
    """Metal3 levels over a rail, far enough apart that a drop from above
    and a drop from below may share a track on adjacent levels."""
    return [rail_y + 0.51 * (index - (count - 1) / 2) for index in reversed(range(count))]


def nwell(draw, net, y1, y2):
    draw.box(net, "NWell", 0.0, min(y1, y2), WIDTH, max(y1, y2))


def draw_logic(draw, r0, o2_y, o2b_y, sae_y):
    """Amplifier output latch, data latch, write path and output driver."""

    # ---------------------------------------------------------------- R1: detectors, resets, WE buffer
    one = Row(draw, r0, ("p", "n"),
              [(0, (0.30, 0.60), ["O2", "SAE", "VDDP", ("O2", 0.20), "SET"]),
               (6, 0.60, ["WE_B", "WE", "VDDP", "WE_B", "WE_P"]),
               (12, (0.60, 0.30), ["RESET", ("O2B", 0.20), "VDDP", "SAE", "O2B"])],
              [(2, 1.20, ["VSS", "O2", "SET"]),
               (6, 0.30, ["WE_B", "WE", "VSS", "WE_B", "WE_P"]),
               (12, 1.20, ["RESET", "O2B", "VSS"])], below=1.15)
    nwell(draw, "VDDP", one.gap_top - 0.31, r0)
    for track in (2, 8, 14):
        one.supply("upper", track, "VDDP")
        one.supply("lower", track, "VSS")
    sae = [one.gate("SAE", 1, "upper", "upper"), one.gate("SAE", 15, "upper", "upper")]
    o2 = one.gate("O2", 3, "middle")
    o2b = one.gate("O2B", 13, "middle")
    we = one.gate("WE", 7, "upper")
    we_b = one.gate("WE_B", 9, "lower")
    for net, track in (("SET", 4), ("WE_B", 6), ("WE_P", 10), ("RESET", 12)):
        one.join(net, track)
    draw.m1h("WE_B", one.levels["lower"], X(6), X(9))

    # O2 and O2B from their trunks to the resets and detector gates
    top_level = r0 + 0.21
    for net, trunk, track, pad in (("O2", 0, 0, o2), ("O2B", 16, 16, o2b)):
        x, y = one.contact("upper", track)
        draw.m2v(net, X(trunk), o2_y if net == "O2" else o2b_y, y)
        draw.via1(net, x, y)
        draw.via2(net, X(trunk), top_level)
        wire(draw, net, top_level, [pad], span=(X(trunk),))
    wire(draw, "SAE", r0 - 0.21, sae, span=(X(4), X(12)))
    for x in (X(4), X(12)):
        draw.m2v("SAE", x, sae_y, r0 - 0.21)
        draw.via2("SAE", x, r0 - 0.21)
    wire(draw, "WE", r0 + 0.63, [we])
    draw.m3h("WE", r0 + 0.63, 0.0, WIDTH)

    # ---------------------------------------------------------------- R2: set-reset latch and clear
    r1 = one.rail
    rail(draw, "VSS", r1, "p")
    two = Row(draw, r1, ("n", "p"),
              [(0, 0.30, ["OUT_B", "SENSE", "VSS", "SET", "OUT_B"]),
               (10, (0.60, 0.60, 0.40), ["SENSE", "RESET", "VSS", "OUT_B", "SENSE", "HOLD", "VSS"])],
              [(0, 0.60, ["VDDP", "SENSE", "NB", "SET", "OUT_B"]),
               (6, 0.30, ["LB", "READY", "VDDP"]),
               (10, 1.20, ["SENSE", "RESET", "NO", "OUT_B", "VDDP"])], above=1.15, below=0.90)
    r2 = two.rail
    rail(draw, "VDDP", r2, "n")
    nwell(draw, "VDDP", r2 - 0.45, two.gap_bottom + 0.31)
    for track in (2, 12, 16):
        two.supply("upper", track, "VSS")
    for track in (0, 8, 14):
        two.supply("lower", track, "VDDP")
    sense = two.gate("SENSE", 1, "middle")
    set_pad = two.gate("SET", 3, "middle")
    reset_pad = two.gate("RESET", 11, "middle")
    out_b = two.gate("OUT_B", 13, "middle")
    hold = two.gate("HOLD", 15, "upper", "upper")
    ready = two.gate("READY", 7, "lower", "lower")
    two.join("OUT_B", 4)
    two.join("SENSE", 10, "Metal2")

    levels = channel(r1, 5)
    wire(draw, "WE_B", levels[0], [one.contact("lower", 6)], span=(X(5),))
    wire(draw, "WE_P", levels[0], [one.contact("lower", 10)], span=(X(9),))
    wire(draw, "SET", levels[1], [one.contact("lower", 4), set_pad])
    wire(draw, "RESET", levels[1], [one.contact("lower", 12), reset_pad])
    wire(draw, "HOLD", levels[2], [hold])
    draw.m3h("HOLD", levels[2], 0.0, WIDTH)
    wire(draw, "SENSE", levels[3], [sense, two.contact("upper", 10), two.contact("upper", 14)])
    wire(draw, "OUT_B", levels[4], [two.contact("upper", 0), two.contact("upper", 4), out_b])

    # ---------------------------------------------------------------- R3: data latch
    three = Row(draw, r2, ("p", "n"),
                [(0, (0.60, 1.20, 1.20), ["LE_B", "LE", "VDDP", "SENSE", "IN_P", "LE_B", "LB"]),
                 (8, 0.15, ["LB", "LE", "K_P", "LATCH", "VDDP"]),
                 (14, 1.20, ["VDDP", "LB", "LATCH"])],
                [(0, (0.30, 0.60, 0.60), ["LE_B", "LE", "VSS", "SENSE", "IN_N", "LE", "LB"]),
                 (8, 0.15, ["LB", "LE_B", "K_N", "LATCH", "VSS"]),
                 (14, 0.60, ["VSS", "LB", "LATCH"])], above=0.90, below=0.90, gap=1.60)
    r3 = three.rail
    rail(draw, "VSS", r3, "p")
    nwell(draw, "VDDP", three.gap_top - 0.31, r2 + 0.45)
    for track in (2, 12, 14):
        three.supply("upper", track, "VDDP")
        three.supply("lower", track, "VSS")
    le = [three.gate("LE", 1, "lower"), three.gate("LE", 5, "lower", "lower")]
    le_up = three.gate("LE", 9, "upper", "upper")
    le_b = [three.gate("LE_B", 5, "upper", "upper"), three.gate("LE_B", 9, "lower", "lower")]
    sense_in = three.gate("SENSE", 3, "upper")
    latch_in = three.gate("LATCH", 11, "lower")
    three.gate("LB", 15, "middle")
    three.join("LE_B", 0, "Metal2")
    three.join("LB", 6)
    three.join("LB", 8)
    three.join("LATCH", 16, "Metal2")
    draw.m1h("LB", three.levels["middle"], X(6), X(15))

    levels = channel(r2)
    wire(draw, "SENSE", levels[0], [two.contact("lower", 10), sense_in])
    for net, x_in, x_out in (("WE_B", X(5), X(4)), ("WE_P", X(9), X(10))):
        draw.via2(net, x_in, channel(r1, 5)[0])
        draw.m2v(net, x_in, channel(r1, 5)[0], levels[1])
        draw.via2(net, x_in, levels[1])
        draw.via2(net, x_out, levels[1])
        draw.m3h(net, levels[1], x_in, x_out)
    wire(draw, "LE_B", levels[2], [three.contact("upper", 0), le_b[0]])
    wire(draw, "LE", levels[2], [le_up], span=(X(13),))
    draw.via2("LE", X(13), levels[2])
    wire(draw, "READY", levels[3], [ready], span=(X(12),))
    draw.via2("READY", X(12), levels[3])
    draw.m3h("READY", levels[3], 0.0, WIDTH)
    draw.via1("LB", *two.contact("lower", 6))
    draw.via1("LB", *three.contact("upper", 6))
    draw.m2v("LB", X(6), three.contact("upper", 6)[1], two.contact("lower", 6)[1])
    ready_y, le_turn = levels[3], levels[2]

    # ---------------------------------------------------------------- R4: write data latch
    four = Row(draw, r3, ("n", "p"),
               [(0, 0.30, ["LQ_B", "LQ", "VSS", "DD_B", "LIN_N", "WE_P", "LQ"]),
                (8, 0.15, ["LQ", "WE_B", "LFB_N", "LQ_B", "VSS"]),
                (14, 0.15, ["VSS", "D4", "DD_B"])],
               [(0, 0.60, ["LQ_B", "LQ", "VDDP", "DD_B", "LIN_P", "WE_B", "LQ"]),
                (8, 0.15, ["LQ", "WE_P", "LFB_P", "LQ_B", "VDDP"]),
                (14, 0.30, ["VDDP", "D4", "DD_B"])], above=0.90, below=0.90)
    r4 = four.rail
    rail(draw, "VDDP", r4, "n")
    nwell(draw, "VDDP", r4 - 0.45, four.gap_bottom + 0.31)
    for track in (2, 12, 14):
        four.supply("upper", track, "VSS")
        four.supply("lower", track, "VDDP")
    lq = four.gate("LQ", 1, "lower")
    dd_b = four.gate("DD_B", 3, "lower")
    we_p = [four.gate("WE_P", 5, "upper", "upper"), four.gate("WE_P", 9, "lower", "lower")]
    we_b = [four.gate("WE_B", 9, "upper", "upper"), four.gate("WE_B", 5, "lower", "lower")]
    lq_b = four.gate("LQ_B", 11, "lower")
    d4 = four.gate("D4", 15, "lower")
    four.join("LQ_B", 0)
    four.join("DD_B", 16)
    draw.m1("LQ", X(6) - 0.11, four.contact("lower", 6)[1], X(8) + 0.11, four.contact("upper", 6)[1])

    levels = channel(r3)
    wire(draw, "LE", levels[0], le, span=(X(13),))
    draw.m3h("LE", levels[0], 0.0, WIDTH)
    draw.m2v("LE", X(13), le_turn, levels[0])
    draw.via2("LE", X(13), levels[0])
    wire(draw, "LE_B", levels[1], [three.contact("lower", 0), le_b[1]])
    wire(draw, "LATCH", levels[1], [latch_in, three.contact("lower", 16)], span=(X(14),))
    draw.via2("LATCH", X(14), levels[1])
    draw.m2v("WE_P", X(10), channel(r2)[1], levels[2])
    wire(draw, "WE_P", levels[2], [we_p[0]], span=(X(10),))
    draw.via2("WE_P", X(10), levels[2])
    draw.m2v("WE_B", X(4), channel(r2)[1], levels[3])
    wire(draw, "WE_B", levels[3], [we_b[0]], span=(X(4), X(13)))
    draw.via2("WE_B", X(4), levels[3])
    draw.via2("WE_B", X(13), levels[3])
    latch_y = levels[1]

    # ---------------------------------------------------------------- R5: data delay
    five = Row(draw, r4, ("p", "n"),
               [(0, (0.30, 0.15), ["D1", "D", "VDDP", ("D1", 0.50), "D2"]),
                (7, 0.15, ["D3", ("D2", 0.50), "VDDP", ("D3", 0.50), "D4"])],
               [(0, 0.15, ["D1", "D", "VSS", ("D1", 0.50), "D2"]),
                (7, 0.15, ["D3", ("D2", 0.50), "VSS", ("D3", 0.50), "D4"])], above=0.90, below=0.90)
    r5 = five.rail
    nwell(draw, "VDDP", five.gap_top - 0.31, r4 + 0.45)
    for track in (2, 10):
        five.supply("upper", track, "VDDP")
        five.supply("lower", track, "VSS")
    d = five.gate("D", 1, "lower")
    five.gate("D1", 3.5, "upper")
    five.gate("D2", 8.5, "upper")
    five.gate("D3", 11.5, "lower")
    five.join("D1", 0)
    five.join("D2", 5)
    five.join("D3", 7, "Metal2")
    draw.m1v("D3", X(7), five.contact("lower", 7)[1], five.levels["lower"])
    five.join("D4", 13)
    draw.m1h("D1", five.levels["upper"], X(0), X(3.5))
    draw.m1h("D2", five.levels["upper"], X(5), X(8.5))
    draw.m1h("D3", five.levels["lower"], X(7), X(11.5))

    levels = channel(r4)
    wire(draw, "DD_B", levels[0], [dd_b, four.contact("lower", 16)])
    wire(draw, "LQ_B", levels[1], [four.contact("lower", 0), lq_b], span=(X(4),))
    draw.via2("LQ_B", X(4), levels[1])
    draw.m2v("WE_B", X(13), channel(r3)[3], levels[2])
    wire(draw, "WE_B", levels[2], [we_b[1]], span=(X(13),))
    draw.via2("WE_B", X(13), levels[2])
    draw.m2v("WE_P", X(10), channel(r3)[2], levels[3])
    wire(draw, "WE_P", levels[3], [we_p[1]], span=(X(10),))
    draw.via2("WE_P", X(10), levels[3])
    wire(draw, "LQ", levels[3], [four.contact("lower", 6), lq])
    wire(draw, "D4", levels[3], [d4, five.contact("upper", 13)])
    lq_b_y, lq_y = levels[1], levels[3]

    # ---------------------------------------------------------------- R6: write drivers and output driver
    six = Row(draw, r5, ("n", "p"),
              [(0, 1.00, ["WBL", "LQ_B", "VSS", "LQ", "WBLB"]),
               (6, 1.00, ["NAND", "LATCH", "NS", "READY", "VSS"]),
               (12, 0.75, ["Q", "NAND", "VSS", "NAND", "Q"])],
              [(6, 1.00, ["NAND", "LATCH", "VDD", "READY", "NAND"]),
               (12, 1.50, ["Q", "NAND", "VDD", "NAND", "Q"])], above=0.90, below=0.65)
    r6 = six.rail
    rail(draw, "VSS", r5, "p")
    rail(draw, "VDD", r6, "n")
    nwell(draw, "VDD", r6 - 0.45, six.gap_bottom + 0.31)
    for track in (2, 10, 14):
        six.supply("upper", track, "VSS")
    for track in (8, 14):
        six.supply("lower", track, "VDD")
    lq_b_in = six.gate("LQ_B", 1, "upper", "upper")
    lq_in = six.gate("LQ", 3, "upper", "upper")
    latch_out = six.gate("LATCH", 7, "upper")
    ready_out = six.gate("READY", 9, "upper")
    six.gate("NAND", 13, "lower")
    six.gate("NAND", 15, "lower")
    six.join("NAND", 6)
    draw.m1v("NAND", X(10), six.contact("lower", 10)[1], six.levels["lower"])
    draw.m1h("NAND", six.levels["lower"], X(6), X(15))
    for track in (12, 16):
        upper = six.contact("upper", track)
        draw.m1v("Q", upper[0], upper[1], six.levels["upper"])
        six.join("Q", track, "Metal2")
    draw.m1h("Q", six.levels["upper"], X(12), X(16))

    levels = channel(r5)
    wire(draw, "D", levels[0], [d], span=(X(5),))
    draw.via2("D", X(5), levels[0])
    bottom = r6 - 0.45
    draw.m2v("D", X(5), bottom + 0.15, levels[0])
    draw.label("Metal2", "D", X(5), bottom + 0.15)
    draw.m2v("LQ_B", X(4), lq_b_y, levels[1])
    wire(draw, "LQ_B", levels[1], [lq_b_in], span=(X(4),))
    draw.via2("LQ_B", X(4), levels[1])
    wire(draw, "LATCH", levels[1], [latch_out], span=(X(14),))
    draw.via2("LATCH", X(14), levels[1])
    draw.m2v("LATCH", X(14), latch_y, levels[1])
    draw.m2v("LQ", X(6), lq_y, levels[2])
    wire(draw, "LQ", levels[2], [lq_in], span=(X(6),))
    draw.via2("LQ", X(6), levels[2])
    wire(draw, "READY", levels[2], [ready_out], span=(X(12),))
    draw.via2("READY", X(12), levels[2])
    draw.m2v("READY", X(12), ready_y, levels[2])

    # output
    q = six.contact("lower", 12)
    draw.m2v("Q", q[0], bottom + 0.15, q[1])
    draw.label("Metal2", "Q", q[0], bottom + 0.15)

    # write bit lines down their edge trunks
    for net, track in (("WBL", 0), ("WBLB", 4)):
        draw.stack(net, *six.contact("upper", track))
    return {"r1": r1, "r2": r2, "r3": r3, "r4": r4, "r5": r5, "r6": r6, "wbl_y": six.contact("upper", 0)[1],
            "r1_vddp": one.contact("upper", 8)[1], "we": r0 + 0.63, "hold": channel(r1, 5)[2],
            "le": channel(r3)[0], "ready": ready_y}


# ---------------------------------------------------------------- first-stage equalizer
def draw_equalizer(draw, vddp_y):
    """NAND of RSEL_B0 and RSEL_B1 (EQN) and the PMOS that joins OA and
    OB while neither section is selected, in a row under the precharge
    rail. RSEL_B0 and RSEL_B1 come down from their lines in Metal4."""
    row = Row(draw, vddp_y, ("p", "n"),
              [(6, 0.30, ["VDDP", "RSEL_B1", "EQN", "RSEL_B0", "VDDP"]),
               (12, 0.60, ["OA", "EQN", "OB"])],
              [(6, 0.30, ["VSS", "RSEL_B1", "NQ", "RSEL_B0", "EQN"])], gap=1.60)
    nwell(draw, "VDDP", row.gap_top - 0.31, vddp_y)
    for track in (6, 10):
        row.supply("upper", track, "VDDP")
    row.supply("lower", 6, "VSS")
    rail(draw, "VSS", row.rail, "p")

    # select lines: gate pads by the PMOS, stacks below them with upright
    # Metal3 landings, clear of each other
    for net, track, drop in (("RSEL_B1", 7, 0.62), ("RSEL_B0", 9, 0.62)):
        x, pad_y = row.gate(net, track, "upper")
        y = row.gap_top - drop
        draw.m1v(net, x, pad_y, y)
        draw.via1(net, x, y)
        draw.m2v(net, x, y, y)
        draw.cut(net, "Via2", x, y)
        draw.box(net, "Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)
        draw.box(net, "Metal3", x - 0.10, y - 0.36, x + 0.10, y + 0.36)
        draw.via3(net, x, y)

    # EQN from the PMOS drain across the gap to the NMOS drain and the
    # equalizer gate, on the lowest level
    level = row.levels["lower"]
    equalizer_gate = row.gate("EQN", 13, "lower", "upper")
    p_drain = row.contact("upper", 8)
    n_drain = row.contact("lower", 10)
    draw.m1v("EQN", p_drain[0], p_drain[1], level)
    draw.m1v("EQN", n_drain[0], n_drain[1], level)
    draw.m1h("EQN", level, p_drain[0], equalizer_gate[0])

    # OA on its line at track 12, OB over to its line at track 15
    oa = row.contact("upper", 12)
    draw.via1("OA", *oa)
    ob = row.contact("upper", 14)
    draw.m1h("OB", ob[1], X(15), ob[0])
    draw.via1("OB", X(15), ob[1])
    return row.rail, {net: row.gap_top - drop for net, drop in (("RSEL_B1", 0.62), ("RSEL_B0", 0.62))}


# ---------------------------------------------------------------- top
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("twr_read_path")
    draw = Draw(Pen(layout, top))

    draw_bit_lines(draw, HEIGHT)
    vddp_y, equalizer_y, eq_y, reset = draw_precharge(draw, TOP_VSS)
    draw.m2v("EQ_B", X(8), equalizer_y, HEIGHT - 1.25)

    # first stage: A drives OA low and B drives OB high when SL is above SLB
    # OA and OB equalizer, then the first stage under a rail of its own
    equalizer_vss, select_y = draw_equalizer(draw, vddp_y)
    stage_y = equalizer_vss - 1.30
    # RSEL_B0 leaves its line at the cell edge, clear of the bit-line jogs,
    # and crosses to track 9 above the write turns; RSEL_B1 leaves its line
    # on a short Metal3 stub on track 7, under the BLB0 jog
    draw.via3("RSEL_B0", X(16), HEIGHT - 0.70)
    draw.m4v("RSEL_B0", X(16), HEIGHT - 0.70, HEIGHT - 3.90)
    draw.m4h("RSEL_B0", HEIGHT - 3.90, X(9), X(16))
    draw.m4v("RSEL_B0", X(9), HEIGHT - 3.90, select_y["RSEL_B0"])
    draw.box("RSEL_B1", "Metal3", X(7) - 0.15, HEIGHT - 1.50, X(7) + 0.15, HEIGHT - 1.12)
    draw.via3("RSEL_B1", X(7), HEIGHT - 1.40)
    draw.m4v("RSEL_B1", X(7), HEIGHT - 1.40, select_y["RSEL_B1"])
    rail(draw, "VDDP", stage_y, "n")
    first = draw_stage(draw, stage_y, (("OA", "MA", "TA", "SL", "SLB", "MA"), ("OB", "MB", "TB", "SLB", "SL", "MB")),
                       1.50, (0.30, ("SAE", 1.40), 3), (0.0, WIDTH))
    rail(draw, "VDDP", first["rail"], "n")
    sense_y = HEIGHT - 2.15 - 0.45
    draw.m2v("SL", X(0), sense_y, first["input_lo"].top + 0.38)
    draw.m2v("SLB", X(16), sense_y, first["input_lo"].top + 0.88)

    # second stage: C pulls O2 low and D pulls O2B low
    second = draw_stage(draw, first["rail"], (("MC", "O2", "TC", "OA", "OB", "MC"), ("MD", "O2B", "TD", "OB", "OA", "MD")),
                        0.75, (0.90, ("SAE", 1.00, 6), 2), (X(4), X(12)))
    rail(draw, "VDDP", second["rail"], "n")
    for x in (X(4), X(12)):
        draw.m2v("SAE", x, first["sae"], second["sae"])
        draw.via2("SAE", x, first["sae"])
        draw.via2("SAE", x, second["sae"])
    draw.m4v("SAE", X(13), equalizer_y, first["sae"])
    draw.via3("SAE", X(13), first["sae"])

    # the resets' OA and OB lines
    draw.m2v("OA", reset.x(0), reset.middle, first["mirror_up"].cy(5))
    draw.via1("OA", reset.x(0), first["mirror_up"].cy(5))

    # The end drains of each first-stage mirror lie in two plates, joined
    # in Metal3 across the mirror, which covers every finger alike.
    for net, strip, tracks in (("OA", first["mirror_up"], (3, 13)), ("OB", first["mirror_lo"], (2, 14))):
        for track in tracks:
            draw.via1(net, X(track), strip.middle)
            draw.m2v(net, X(track), strip.middle, strip.middle)
            draw.via2(net, X(track), strip.middle)
        draw.m3h(net, strip.middle, X(tracks[0]), X(tracks[1]))

    # OA and OB out of the first stage over its dummies, then to the outer trunks
    jog_y = first["input_lo"].y - 0.40
    draw.via1("OA", X(2), first["mirror_up"].middle)
    draw.m2v("OA", X(2), first["mirror_up"].middle, jog_y)
    draw.m2h("OA", jog_y, X(1), X(2))
    draw.m2v("OA", X(1), jog_y, second["input_lo"].top + 0.38)
    draw.via1("OB", X(14), jog_y)
    draw.m2h("OB", jog_y, X(14), X(15))
    draw.m2v("OB", X(15), reset.middle, second["input_lo"].top + 0.88)

    # O2 and O2B out of the second stage to the edge tracks
    exits = {}
    for net, strip, y, edge in (("O2", second["mirror_up"], second["mirror_up"].y - 0.62, X(0)),
                                ("O2B", second["mirror_lo"], second["mirror_lo"].top + 0.62, X(16))):
        draw.via1(net, X(8), y)
        draw.m2v(net, X(8), y, y)
        draw.via2(net, X(8), y)
        draw.m3h(net, y, X(8), edge)
        draw.via2(net, edge, y)
        exits[net] = y

    logic = draw_logic(draw, second["rail"], exits["O2"], exits["O2B"], second["sae"])
    logic["eq"] = eq_y

    # write bit lines, Metal4 along the edges
    turn = HEIGHT - 3.90 - 0.58
    draw.m4v("WBL", WBL_X, turn, logic["wbl_y"])
    draw.m4v("WBLB", WBLB_X, turn, logic["wbl_y"])
    draw.m4h("WBLB", logic["wbl_y"], X(4), WBLB_X)

    # supply straps between rails, each on a track that is free over its span
    straps = [("VSS", 14, TOP_VSS, first["vss"], [TOP_VSS, equalizer_vss, first["vss"]]),
              ("VSS", 3, first["vss"], second["vss"], [first["vss"], second["vss"]]),
              ("VSS", 2, second["vss"], logic["r5"], [second["vss"], logic["r1"], logic["r3"], logic["r5"]]),
              ("VDDP", 9, HEIGHT - 0.40, vddp_y, [HEIGHT - 0.40, vddp_y]),
              ("VDDP", 8, vddp_y, first["rail"], [vddp_y, stage_y, first["rail"]]),
              ("VDDP", 9, first["rail"], second["rail"], [first["rail"], second["rail"]]),
              ("VDDP", 8, logic["r1_vddp"], logic["r4"], [logic["r1_vddp"], logic["r2"], logic["r4"]])]
    for net, track, y1, y2, vias in straps:
        draw.m2v(net, X(track), y1, y2)
        for y in vias:
            draw.via1(net, X(track), y)

    # port labels on the lines that cross the cell
    lines = {"RSEL_B0": HEIGHT - 0.70, "RSEL_B1": HEIGHT - 1.12, "WSEL0": HEIGHT - 4.90, "WSEL1": HEIGHT - 5.32,
             "EQ": logic["eq"], "SAE": first["sae"], "WE": logic["we"], "HOLD": logic["hold"],
             "LE": logic["le"], "READY": logic["ready"]}
    for net, y in lines.items():
        draw.label("Metal3", net, 0.30, y)
    draw.label("Metal1", "VDDP", 0.30, HEIGHT - 0.40)
    draw.label("Metal1", "VSS", 0.30, TOP_VSS)
    draw.label("Metal1", "VDD", 0.30, logic["r6"])
    return layout, draw


if __name__ == "__main__":
    build()[0].write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/twr_read_path.gds")
