# ==============================================================================
# habix_slice.py : habix_slice layout drawn with klayout.db
# ==============================================================================
"""Usage: $PYTHON_EXE layout/habix_slice.py build/layout/habix_slice.gds"""

import sys

import klayout.db as db

TOP = "habix_slice"

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

PITCH     = 0.8     # contact to contact across one gate, so every terminal has its own 0.4 um column
CONTACT   = 0.36    # licon pitch along a column
END       = 0.145   # contact centre to diffusion end
PIN       = 0.45    # diffusion edge to the pin line
RAIL      = 0.6     # diffusion edge to the rail centre
TRACK     = 0.5     # metal1 track pitch; via pads in neighbouring columns clear each other
CLEAR     = 1.0     # tallest strip of a row to the nearest track
SHARED    = 1.2     # base to base of two rows back to back on one rail


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each row faces its channel: +1 up, -1 down. Its outer side holds a rail, with
# a substrate or well tap under it, or, for the input quad, the tail bar.
ROWS = {
    # name     type  facing  outer    tap
    "tail":   ("n",  1,      "vss",   True),
    "quad":   ("n",  1,      "tail",  False),
    "load":   ("p",  -1,     "vdd",   True),
    "front":  ("n",  1,      "vss",   True),
    "pmos":   ("p",  -1,     "vdd",   True),
    "latchp": ("p",  1,      "vdd",   True),
    "latchn": ("n",  -1,     "vss",   True),
    "outn":   ("n",  1,      "vss",   True),
    "outp":   ("p",  -1,     "vdd",   True),
}

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# A strip is one diffusion: terminal nets alternate with gates (net:L). A
# leading ~ marks a series node that needs no contact. Mirrored strips are
# drawn again on the other side of the axis with their sides exchanged, so
# every comparator pair sits as mirror images about x = 0.
STRIPS = [
    # row       x0      W      lvt    mirror  nets and gates
    # preamplifier tail, 16 fingers of 3.75 um, gates joined by a poly comb
    ("tail",   -6.4,   3.75,  False, False, "vss " + "bias:0.5 tail bias:0.5 vss " * 8),
    # input pair as a common-centroid quad A B B A, one dummy each end
    ("quad",   -6.45,  2.0,   True,  False, "tail tail:1 tail inp:1 an inp:1 tail inn:1 ap inn:1 tail "
                                             "inn:1 ap inn:1 tail inp:1 an inp:1 tail tail:1 tail"),
    # diode loads interdigitated A B B A, two fingers a unit
    ("load",   -7.16,  0.5,   True,  False, "vdd an:1.5 an an:1.5 vdd ap:1.5 ap ap:1.5 vdd "
                                             "ap:1.5 ap ap:1.5 vdd an:1.5 an an:1.5 vdd"),

    # stage 1N about its tail, stage 1P and stage 2N discharge
    ("front",  -0.8,   0.5,   False, False, "tn ck:0.15 vss ck:0.15 tn"),
    ("front",  -2.4,   1.2,   True,  True,  "fp ap:0.5 tn"),
    ("front",  -4.8,   0.42,  False, True,  "rp ckb:0.5 vss ckb:0.3 rp1"),

    # stage 1P about the TN clamp, its tail, stage 2N and precharge
    ("pmos",   -0.4,   0.42,  False, False, "tn ck:0.15 vdd"),
    ("pmos",   -2.8,   1.5,   True,  True,  "tp ap:0.5 rp1 ap:0.5 tp"),
    ("pmos",   -4.4,   0.6,   False, True,  "vdd ckb:0.15 tp"),
    ("pmos",   -6.0,   0.42,  False, True,  "fp ck:0.15 vdd"),
    ("pmos",   -7.6,   1.5,   False, True,  "vdd fp:0.2 rp"),

    # latch pMOS, precharge, stage 2P precharge and inverters, equaliser
    ("latchp", -0.4,   0.42,  True,  False, "sp ck:0.35 sn"),
    ("latchp", -2.8,   0.6,   False, True,  "fp1b fp1:0.15 vdd ln:0.15 lp"),
    ("latchp", -5.6,   0.42,  False, True,  "fp1 ck:0.3 vdd ck:0.25 lp"),

    # latch nMOS, tails, stage 2P, injection paths
    ("latchn", -2.4,   0.6,   False, False, "fp1 rp1:0.2 vss fp1b:0.15 sp rn:0.2 vss rp:0.2 sn fn1b:0.15 vss rn1:0.2 fn1"),
    ("latchn", -4.0,   1.2,   False, True,  "lp ln:0.2 sp"),
    ("latchn", -7.2,   0.42,  False, True,  "fp1b fp1:0.15 vss fn1:0.15 ~jp rp1:0.15 lp"),

    # buffers, SR latch and output inverter, nMOS under pMOS gate for gate
    ("outn",   -1.6,   1.0,   False, False, "q qb:0.15 ~set_x outp:0.15 vss outn:0.15 ~reset_x q:0.15 qb"),
    ("outn",   -4.0,   0.42,  False, True,  "lpb lp:0.15 vss lpb:0.15 outp"),
    ("outn",   -5.6,   0.65,  False, True,  "out q:0.15 vss"),
    ("outp",   -1.6,   1.0,   False, False, "vdd qb:0.15 q outp:0.15 vdd outn:0.15 qb q:0.15 vdd"),
    ("outp",   -4.0,   0.84,  False, True,  "lpb lp:0.15 vdd lpb:0.15 outp"),
    ("outp",   -5.6,   1.3,   False, True,  "out q:0.15 vdd"),
]

MIRROR = {}
for positive, negative in [("fp", "fn"), ("rp", "rn"), ("rp1", "rn1"), ("fp1", "fn1"), ("fp1b", "fn1b"),
                           ("lp", "ln"), ("sp", "sn"), ("jp", "jn"), ("lpb", "lnb"), ("outp", "outn"),
                           ("ap", "an"), ("set_x", "reset_x"), ("q", "qb"), ("out", "dummy")]:
    MIRROR[positive], MIRROR[negative] = negative, positive

# Gates of the tail row are joined by a poly comb on the rail side, contacted
# left of the diffusion; its drains reach straight up into the quad's tail bar.
COMB = {"tail": "bias"}
REACH = {"tail": ("tail", "quad")}

# Runs whose pin is not the member nearest their centre: (row, net, first x).
PINS = {("load", "ap", -2.685): -2.685}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Metal1 tracks from the bottom row up; nets on one track never overlap, and
# "-" leaves a track empty. Drains reach their track on metal2 and gates on
# poly, so a gate's drop never runs on metal beside its neighbouring drain.
# Where two rows have drains, or two rows have gates, of different nets in one
# column, the bottom row's net takes the lower track. The latch nodes LP and LN
# are kept off neighbouring tracks: 2 fF between them stalled the latch at tt
# (Habix revision 3 drawing record, drawing 3).
CHANNELS = {
    # name     bottom    top       tracks
    "pre":   ("quad",   "load",   ["inp", "an", "-", "ap", "inn"]),
    "a":     ("front",  "pmos",   ["fp fn", "ap an", "ck", "tn", "ckb", "rp tp rn", "rp1 rn1"]),
    "b":     ("latchp", "latchn", ["ck", "fp1", "lp", "sp sn", "ln", "fn1", "fp1b fn1b", "rp1 rn", "rp rn1"]),
    "c":     ("outn",   "outp",   ["lpb outn", "outp lnb", "q", "qb"]),
}

# The preamplifier outputs' tracks run the same length, so their wiring matches.
SPAN = {("pre", "ap"): (-5.37, 5.37), ("pre", "an"): (-5.37, 5.37)}

# Nets that pass from one channel to another on metal3: from x in the first
# channel, across the rows between at a jog level above the named row's rail,
# to x in the second.
LANES = [
    # net    channel  x       channel  x      jog row   offset
    ("ap",   "pre",   -2.685, "a",     -2.0,  "load",   0.0),
    ("an",   "pre",   2.685,  "a",     2.0,   "load",   0.0),
    ("ck",   "a",     0.0,    "b",     0.0,   "pmos",   0.0),
    ("rp",   "a",     -6.8,   "b",     -2.8,  "pmos",   0.0),
    ("rn",   "a",     6.8,    "b",     2.8,   "pmos",   0.0),
    ("rp1",  "a",     -2.0,   "b",     -2.0,  "pmos",   -0.6),
    ("rn1",  "a",     2.0,    "b",     2.0,   "pmos",   -0.6),
    ("lp",   "b",     -4.0,   "c",     -3.6,  "latchn", 0.0),
    ("ln",   "b",     4.0,    "c",     3.6,   "latchn", 0.0),
]

# Terminals of one net in neighbouring strips of a row, joined on metal1 at
# the lower pin line; the pin at the second x is left out.
JOINS = [
    # row      net    x      dropped
    ("front", "tn",   -0.8,  -1.6),
    ("front", "tn",   0.8,   1.6),
    ("pmos",  "tp",   -2.8,  -3.6),
    ("pmos",  "tp",   2.8,   3.6),
]

# Rows and the channel that each faces; nets whose pins in a channel are all
# gates of one column are joined by poly alone.
ROW_CHANNEL = {row: name for name, (bottom, top, _) in CHANNELS.items() for row in (bottom, top)}
POLY_COLUMNS = {("c", "lp"), ("c", "ln")}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    """Shapes of the top cell, with the net of every metal shape kept for the
    spacing check before the GDS is written."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.metal = []

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.index[layer]).insert(shape)
        if layer in ("met1", "met2", "met3") or (layer in ("li", "poly") and net is not None):
            if net is None:
                sys.exit(f"{layer} shape at {shape} has no net")
            self.metal.append((layer, shape, net))

    def square(self, layer, x, y, width, height=None, net=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via1(self, x, y, net, track=True):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, *((0.32, 0.26) if track else (0.26, 0.32)), net)
        self.square("met2", x, y, 0.26, 0.32, net)

    def via2(self, x, y, net):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.28, 0.37, net)
        self.square("met3", x, y, 0.33, 0.33, net)

    def check(self):
        """Metal of one net is merged before it is measured, so only real gaps
        and shorts between nets are reported."""
        gap = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "li": 0.17, "poly": 0.21}
        found = []
        for layer, space in gap.items():
            regions = {}
            for item, shape, net in self.metal:
                if item == layer:
                    regions.setdefault(net, db.Region()).insert(db.Box(round(shape.left * 1000), round(shape.bottom * 1000),
                                                                        round(shape.right * 1000), round(shape.top * 1000)))
            limit = round(space * 1000)
            for net, region in regions.items():
                region.merge()
                for pair in region.space_check(limit).each():
                    found.append(f"{layer} {net}: notch at {pair.first.p1.x / 1000}, {pair.first.p1.y / 1000}")
                others = db.Region()
                for other, second in regions.items():
                    if other != net:
                        others += second
                for pair in region.separation_check(others, limit).each():
                    found.append(f"{layer} {net}: near another net at {pair.first.p1.x / 1000}, {pair.first.p1.y / 1000}")
                if not (region & others).is_empty():
                    found.append(f"{layer} {net}: short at {(region & others).bbox().center() * 0.001}")
        if found:
            sys.exit("metal check failed\n  " + "\n  ".join(found[:40]))


class Row:
    def __init__(self, drawing, name):
        self.drawing = drawing
        self.name = name
        self.kind, self.sign, self.outer, self.tapped = ROWS[name]
        self.rail = 0.9 if name in COMB else RAIL
        self.base = None
        self.pins = []
        self.extent = [None, None]
        self.height = 0.0

    def y(self, v):
        return self.base + self.sign * v

    def box(self, layer, left, low, right, high, net=None):
        self.drawing.box(layer, left, self.y(low), right, self.y(high), net)

    def square(self, layer, x, v, width, height=None, net=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, v - height / 2, x + width / 2, v + height / 2, net)

    def rail_y(self):
        return self.y(-self.rail)


def parse(text):
    words = text.split()
    diffusions = words[0::2]
    gates = []
    for word in words[1::2]:
        net, length = word.split(":")
        gates.append((net, float(length)))
    if len(diffusions) != len(gates) + 1:
        sys.exit(f"strip '{text}' does not alternate terminal and gate")
    return diffusions, gates


def mirrored(x0, text):
    diffusions, gates = parse(text)
    places = contacts(x0, gates)
    words = [MIRROR.get(net.lstrip("~"), net.lstrip("~")) for net in diffusions]
    words = [("~" + net if old.startswith("~") else net) for net, old in zip(words, diffusions)]
    flipped = []
    for index, net in enumerate(reversed(words)):
        flipped.append(net)
        if index < len(gates):
            gate, length = gates[len(gates) - 1 - index]
            flipped.append(f"{MIRROR.get(gate, gate)}:{length}")
    return snap(-places[-1]), " ".join(flipped)


def contacts(x0, gates):
    places = [x0]
    for _, length in gates:
        places.append(snap(places[-1] + max(PITCH, length + 0.29)))
    return places


# ------------------------------------------------------------------------------
# Strips from layers
# ------------------------------------------------------------------------------

def column(row, x, width, net, up):
    """Contacts across the diffusion, joined on li and metal1; metal1 runs on
    to the pin line (up) or to the rail."""
    # Wide fingers are contacted only at the end that the column leaves by,
    # so the drain and source metal of a large device barely overlap.
    reach = min(width, 1.0)
    count = max(1, int((reach - 0.25) / CONTACT) + 1)
    first = reach / 2 - (count - 1) * CONTACT / 2
    if up is not None:
        first += width - reach
    places = [first + k * CONTACT for k in range(count)]
    for v in places:
        row.square("licon", x, v, 0.17)
        row.square("mcon", x, v, 0.17)
    row.box("li", x - 0.085, places[0] - 0.175, x + 0.085, places[-1] + 0.175, net)
    if up is None:
        row.box("met1", x - 0.13, -(row.rail + 0.1), x + 0.13, places[-1] + 0.145, net)
    else:
        row.box("met1", x - 0.13, places[0] - 0.145, x + 0.13, up, net)


def gate_contact(row, x, v, length, net):
    row.square("poly", x, v, max(length, 0.33), 0.27, net)
    row.square("licon", x, v, 0.17)
    row.square("npc", x, v, 0.37)
    row.square("li", x, v, 0.17, 0.35, net)
    row.square("mcon", x, v, 0.17)
    row.square("met1", x, v, 0.26, 0.32, net)


def strip(row, x0, width, lvt, text, rows):
    diffusions, gates = parse(text)
    places = contacts(x0, gates)
    pin = width + PIN
    row.box("diff", places[0] - END, 0, places[-1] + END, width)
    if lvt:
        row.box("lvtn", places[0] - END - 0.18, -0.18, places[-1] + END + 0.18, width + 0.18)
    row.extent = [min(x for x in (row.extent[0], places[0] - END) if x is not None),
                  max(x for x in (row.extent[1], places[-1] + END) if x is not None)]
    row.height = max(row.height, width)

    terminals = []
    for x, net in zip(places, diffusions):
        if net.startswith("~"):
            continue
        if net == row.outer:
            column(row, x, width, net, None)
        elif row.name in REACH and net == REACH[row.name][0]:
            target = rows[REACH[row.name][1]]
            column(row, x, width, net, row.sign * (target.rail_y() - row.base))
        else:
            column(row, x, width, net, pin + 0.16)
            terminals.append((x, net, None))

    for index, (net, length) in enumerate(gates):
        x = snap((places[index] + places[index + 1]) / 2)
        if row.name in COMB:
            row.box("poly", x - length / 2, -0.255, x + length / 2, width + 0.13, COMB[row.name])
        elif net == row.outer:
            row.box("poly", x - length / 2, -0.585, x + length / 2, width + 0.13, net)
            gate_contact(row, x, -0.45, length, net)
            row.box("met1", x - 0.13, -(row.rail + 0.1), x + 0.13, -0.45, net)
        else:
            row.box("poly", x - length / 2, -0.13, x + length / 2, pin, net)
            terminals.append((x, net, length))

    if row.name in COMB:
        first = snap((places[0] + places[1]) / 2) - gates[0][1] / 2
        last = snap((places[-2] + places[-1]) / 2) + gates[-1][1] / 2
        pad = places[0] - 0.55
        row.box("poly", pad - 0.165, -0.255, last, -0.105, COMB[row.name])
        gate_contact(row, pad, -0.18, 0.33, COMB[row.name])
        row.pins.append((COMB[row.name], pad, row.y(-0.18), "port"))
        row.extent[0] = min(row.extent[0], pad - 0.3)

    # neighbouring terminals of one net joined on the pin line, one pin a run
    # A gate alone in its run reaches its track on poly, so no metal2 runs
    # beside the neighbouring drain; runs are joined on metal1 and use metal2.
    terminals.sort(key=lambda item: item[0])
    runs = []
    for x, net, length in terminals:
        if runs and runs[-1][0] == net:
            runs[-1][1].append((x, length))
        else:
            runs.append((net, [(x, length)]))
    tracks = " ".join(CHANNELS[ROW_CHANNEL[row.name]][2]).split() if row.name in ROW_CHANNEL else []
    for net, members in runs:
        if len(members) == 1 and members[0][1] is not None and (net in tracks or (ROW_CHANNEL.get(row.name), net) in POLY_COLUMNS):
            row.pins.append((net, members[0][0], row.y(pin), "poly"))
            continue
        for x, length in members:
            if length is not None:
                gate_contact(row, x, pin, length, net)
        xs = [x for x, _ in members]
        if len(xs) > 1:
            row.box("met1", xs[0], pin - 0.13, xs[-1], pin + 0.13, net)
        centre = (xs[0] + xs[-1]) / 2
        x = min(xs, key=lambda value: (round(abs(value - centre), 3), abs(value), value))
        x = PINS.get((row.name, net, xs[0]), x)
        row.pins.append((net, x, row.y(pin), "pin"))


def tap(drawing, kind, y, low, high):
    """Substrate or well tap under a rail, once for rows that share it."""
    opposite = "psdm" if kind == "n" else "nsdm"
    drawing.box("tap", low, y - 0.205, high, y + 0.205)
    drawing.box(opposite, low - 0.125, y - 0.33, high + 0.125, y + 0.33)
    drawing.box("li", low + 0.1, y - 0.085, high - 0.1, y + 0.085)
    x = low + 0.27
    while x < high - 0.27:
        drawing.square("licon", x, y, 0.17)
        drawing.square("mcon", x, y, 0.17)
        x += CONTACT


def row_layers(row, left, right):
    """Implant, well, lvt, tap and rail of one row."""
    low, high = row.extent
    implant, opposite = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    row.box(implant, low - 0.125, -0.125, high + 0.125, row.height + 0.125)
    if row.kind == "p":
        row.box("nwell", low - 0.4, -(row.rail + 0.4), high + 0.4, row.height + 0.2)
    if row.tapped:
        row.box("met1", left, -(row.rail + 0.25), right, -(row.rail - 0.25), row.outer)
    else:
        row.box("met1", low, -(row.rail + 0.25), high, -(row.rail - 0.25), row.outer)


# ------------------------------------------------------------------------------
# Channels and lanes
# ------------------------------------------------------------------------------

def lane_ends(name):
    return [(net, x) for net, first, x1, second, x2, *_ in LANES for channel, x in ((first, x1), (second, x2))
            if channel == name]


def channel(drawing, name, rows, levels):
    """Tracks of one channel with every pin's drop to them; nets without a
    track stay in one column from pin to pin."""
    bottom, top, tracks = CHANNELS[name]
    pins = [pin for row in (rows[bottom], rows[top]) for pin in row.pins if pin[3] in ("pin", "poly")]
    points = {}
    for net, x, _, _ in pins:
        points.setdefault(net, []).append(x)
    for net, x in lane_ends(name):
        points.setdefault(net, []).append(x)

    level = {}
    for index, nets in enumerate(tracks):
        y = levels[index]
        for net in nets.split():
            if net == "-":
                continue
            if net not in points:
                sys.exit(f"channel {name}: {net} has a track and no pin")
            low, high = SPAN.get((name, net), (min(points[net]), max(points[net])))
            drawing.box("met1", low - 0.16, y - 0.07, high + 0.16, y + 0.07, net)
            level[net] = y

    pads = {}
    for net, x, y, kind in pins:
        if net in level and kind == "poly":
            drawing.box("poly", x - 0.075, y, x + 0.075, level[net], net)
            poly_contact(drawing, x, level[net], net)
            pads.setdefault(net, {}).setdefault(x, set()).add("poly")
        elif net in level:
            drawing.box("met2", x - 0.07, y, x + 0.07, level[net], net)
            drawing.via1(x, level[net], net)
            pads.setdefault(net, {}).setdefault(x, set()).add("met2")
    for net, x in lane_ends(name):
        if net in level:
            pads.setdefault(net, {}).setdefault(x, set()).add("met2")

    # contacts of one net closer than a pad and a space are joined
    for net, found in pads.items():
        xs = sorted(found)
        y = level[net]
        for first, second in zip(xs, xs[1:]):
            if second - first >= 0.46:
                continue
            drawing.box("met1", first, y - 0.13, second, y + 0.13, net)
            if "met2" in found[first] and "met2" in found[second]:
                drawing.box("met2", first, y - 0.16, second, y + 0.16, net)
            if "poly" in found[first] and "poly" in found[second]:
                drawing.box("poly", first, y - 0.165, second, y + 0.165, net)
                drawing.box("li", first, y - 0.175, second, y + 0.175, net)
                drawing.box("npc", first, y - 0.185, second, y + 0.185)
    for net, xs in points.items():
        if net in level:
            continue
        if len(set(xs)) != 1 or len(xs) < 2:
            sys.exit(f"channel {name}: {net} has no track and its pins are not one column")
        ys = [y for other, _, y, _ in pins if other == net]
        level[net] = levels[-1]
        if (name, net) in POLY_COLUMNS:
            # above the last track, so the contact clears every track
            level[net] = levels[-1] + TRACK
            drawing.box("poly", xs[0] - 0.075, min(ys), xs[0] + 0.075, max(ys), net)
            if net in [item[0] for item in lane_ends(name)]:
                poly_contact(drawing, xs[0], level[net], net)
        else:
            drawing.box("met2", xs[0] - 0.07, min(ys), xs[0] + 0.07, max(ys), net)
    return level


def poly_contact(drawing, x, y, net):
    """Gate poly onto a metal1 track."""
    drawing.square("poly", x, y, 0.27, 0.33, net)
    drawing.square("licon", x, y, 0.17)
    drawing.square("npc", x, y, 0.37)
    drawing.square("li", x, y, 0.17, 0.35, net)
    drawing.square("mcon", x, y, 0.17)
    drawing.square("met1", x, y, 0.29, 0.26, net)


def lanes(drawing, rows, levels):
    for net, first, x1, second, x2, row, offset in LANES:
        y1, y2 = levels[first][net], levels[second][net]
        jog = rows[row].rail_y() + offset
        for channel_name, x, y in ((first, x1, y1), (second, x2, y2)):
            drawing.via2(x, y, net)
            bottom, top, _ = CHANNELS[channel_name]
            if not any(abs(pin_x - x) < 1e-6 and kind == "pin" and other == net
                       for other, pin_x, _, kind in rows[bottom].pins + rows[top].pins):
                drawing.via1(x, y, net)
        drawing.box("met3", x1 - 0.15, y1, x1 + 0.15, jog, net)
        drawing.box("met3", min(x1, x2) - 0.15, jog - 0.15, max(x1, x2) + 0.15, jog + 0.15, net)
        drawing.box("met3", x2 - 0.15, jog, x2 + 0.15, y2, net)


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

def expand():
    """Strip table with the mirrored strips added."""
    found = []
    for row, x0, width, lvt, mirror, text in STRIPS:
        found.append((row, x0, width, lvt, text))
        if mirror:
            found.append((row, *mirrored(x0, text)[:1], width, lvt, mirrored(x0, text)[1]))
    return found


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, layout.create_cell(TOP))
    rows = {name: Row(drawing, name) for name in ROWS}
    strips = expand()
    for row, _, width, *_ in strips:
        rows[row].height = max(rows[row].height, width)

    # rows and channels from the bottom up
    levels = {}
    rows["tail"].base = 0.0
    rows["quad"].base = rows["tail"].height + 1.0
    order = [("pre", None), ("a", 2.0), ("b", SHARED), ("c", SHARED)]
    for name, step in order:
        bottom, top, tracks = CHANNELS[name]
        if step is not None:
            previous = [item for item, _ in order][[item for item, _ in order].index(name) - 1]
            rows[bottom].base = rows[CHANNELS[previous][1]].base + step
        first = rows[bottom].base + rows[bottom].height + CLEAR
        levels[name] = [snap(first + index * TRACK) for index in range(len(tracks))]
        rows[top].base = snap(levels[name][-1] + CLEAR + rows[top].height)

    for row, x0, width, lvt, text in strips:
        strip(rows[row], x0, width, lvt, text, rows)
    for name, net, keep, dropped in JOINS:
        row = rows[name]
        found = {round(x, 3): y for other, x, y, kind in row.pins if other == net and kind == "pin"}
        if keep not in found or dropped not in found:
            sys.exit(f"join {name} {net}: no pins at {keep} and {dropped}")
        v = min((found[keep] - row.base) * row.sign, (found[dropped] - row.base) * row.sign)
        row.box("met1", min(keep, dropped), v - 0.13, max(keep, dropped), v + 0.13, net)
        row.pins = [pin for pin in row.pins if not (pin[0] == net and round(pin[1], 3) == dropped)]
    for row in rows.values():
        for net, x, y, kind in row.pins:
            if kind == "pin":
                drawing.via1(x, y, net, track=False)

    # supplies: vdd strap on the left, vss strap on the right
    low = min(row.extent[0] for row in rows.values()) - 0.6
    high = max(row.extent[1] for row in rows.values()) + 0.6
    for row in rows.values():
        left, right = (low - 0.15, high - 0.6) if row.outer == "vdd" else (low + 0.6, high + 0.15)
        row_layers(row, left, right)
    taps = {}
    for row in rows.values():
        if row.tapped:
            key = (row.kind, snap(row.rail_y()))
            low_x, high_x = taps.get(key, row.extent)
            taps[key] = (min(low_x, row.extent[0]), max(high_x, row.extent[1]))
    for (kind, y), (low_x, high_x) in taps.items():
        tap(drawing, kind, y, low_x, high_x)
    for net, x in (("vdd", low), ("vss", high)):
        rails = [row.rail_y() for row in rows.values() if row.outer == net]
        drawing.box("met2", x - 0.15, min(rails) - 0.16, x + 0.15, max(rails) + 0.16, net)
        for y in rails:
            drawing.via1(x, y, net)

    # channels and lanes
    found = {name: channel(drawing, name, rows, levels[name]) for name, _ in order}
    lanes(drawing, rows, found)

    # ports
    drawing.label("met1_label", "vdd", low, rows["load"].rail_y())
    drawing.label("met1_label", "vss", high, rows["tail"].rail_y())
    for net, name in (("inp", "pre"), ("inn", "pre"), ("ck", "a"), ("ckb", "a")):
        xs = [x for row in (rows[CHANNELS[name][0]], rows[CHANNELS[name][1]]) for other, x, _, _ in row.pins
              if other == net]
        drawing.label("met1_label", net, min(xs), found[name][net])
    for net, x, y, kind in rows["tail"].pins:
        drawing.label("met1_label", net, x, y)
    out = [pin for pin in rows["outn"].pins if pin[0] == "out"][0]
    drawing.label("met2_label", "out", out[1], out[2])

    drawing.check()
    layout.write(path)
    box = drawing.cell.dbbox()
    print(f"{path}: {TOP} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1])
