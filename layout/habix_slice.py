# ==============================================================================
# habix_slice.py : draws the habix_slice layout with klayout.db
# ==============================================================================
"""Usage: $PYTHON_EXE layout/habix_slice.py build/layout/habix_slice.gds"""

import math
import os
import sys

import klayout.db as db

NETLIST = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "habix_slice.spice"))
TOP     = "habix_slice"
KIT     = "sky130_fd_pr__"

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# Three blocks, stacked, each an nMOS and a pMOS row that face each other across
# a short channel of metal3 tracks: the input pairs, their tails and stage 2N
# (A), the latch with its tails, first buffers, injection paths and stage 2P (B),
# and the second buffers, SR latch and output inverter (C). Rows A-p and B-p
# share the vdd rail and one well, rows B-n and C-n the vss rail. Clear is the
# half width about the axis that a row keeps free of pins for the lanes. The
# 2.8 of row A-p also puts its pins right over those of row A-n, so its drops
# can often stay on metal2.
ROWS = {
    # name  type  facing  clear
    "an":  ("n",  1,      0.0),
    "ap":  ("p",  -1,     2.8),
    "bp":  ("p",  1,      0.0),
    "bn":  ("n",  -1,     1.05),
    "cn":  ("n",  1,      0.0),
    "cp":  ("p",  -1,     1.05),
}

# Bottom row (pins on metal2) and top row (pins on metal4) of each channel.
CHANNELS = {
    "a": ("an", "ap"),
    "b": ("bp", "bn"),
    "c": ("cn", "cp"),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Type, W and L come from the netlist and nets, row and slots from this table, so
# LVS still compares the drawing with an independent netlist. Slots count outward
# from the mirror axis, negative on the left (P) side, so a slot at -k is the
# mirror image of one at +k. Slot 0 sits on the axis. A device's W is shared
# equally by its slots, and a slot holds as many fingers as keep each finger
# within FINGER.
DEVICES = {
    # name          drain      gate    source     row   slots
    # stage 1N, stage 1P discharge, stage 2N discharge
    "xcomp.xm2":    ("fn",      "inn",  "tn",      "an", (-1, 1)),
    "xcomp.xm1":    ("fp",      "inp",  "tn",      "an", (-2, 2)),
    "xcomp.xm14":   ("rp1",     "ckb",  "vss",     "an", (-4,)),
    "xcomp.xm15":   ("rn1",     "ckb",  "vss",     "an", (4,)),
    "xcomp.xm8":    ("rp",      "ckb",  "vss",     "an", (5,)),
    "xcomp.xm9":    ("rn",      "ckb",  "vss",     "an", (-5,)),
    "xcomp.xm3":    ("tn",      "ck",   "vss",     "an", (-6, 6)),
    "xcomp.xm48":   ("tp",      "ckb",  "vss",     "an", (7,)),

    # stage 1P, stage 2N; rp on the right, where its lane leaves, so neither rp nor rn crosses the axis
    "xcomp.xm12":   ("rn1",     "inn",  "tp",      "ap", (-1, 1)),
    "xcomp.xm11":   ("rp1",     "inp",  "tp",      "ap", (-2, 2)),
    "xcomp.xm6":    ("rp",      "fp",   "vdd",     "ap", (4,)),
    "xcomp.xm7":    ("rn",      "fn",   "vdd",     "ap", (-4,)),
    "xcomp.xm4":    ("fp",      "ck",   "vdd",     "ap", (5,)),
    "xcomp.xm5":    ("fn",      "ck",   "vdd",     "ap", (-5,)),
    "xcomp.xm13":   ("tp",      "ckb",  "vdd",     "ap", (-6, 6)),
    "xcomp.xm39":   ("tn",      "ck",   "vdd",     "ap", (7,)),

    # latch pMOS and precharge, stage 2P precharge, buffers, stage 2P inverters
    "xcomp.xm38":   ("sn",      "ck",   "sp",      "bp", (0,)),
    "xcomp.xm26":   ("lp",      "ln",   "vdd",     "bp", (-1,)),
    "xcomp.xm27":   ("ln",      "lp",   "vdd",     "bp", (1,)),
    "xcomp.xm36":   ("lp",      "ck",   "vdd",     "bp", (-2,)),
    "xcomp.xm37":   ("ln",      "ck",   "vdd",     "bp", (2,)),
    "xcomp.xm18":   ("fp1",     "ck",   "vdd",     "bp", (-3,)),
    "xcomp.xm19":   ("fn1",     "ck",   "vdd",     "bp", (3,)),
    "xcomp.xm51":   ("lpb",     "lp",   "vdd",     "bp", (-4,)),
    "xcomp.xm53":   ("lnb",     "ln",   "vdd",     "bp", (4,)),
    "xcomp.xm21":   ("fp1b",    "fp1",  "vdd",     "bp", (-5,)),
    "xcomp.xm23":   ("fn1b",    "fn1",  "vdd",     "bp", (5,)),

    # latch nMOS, injection paths, buffers, tails, stage 2P
    "xcomp.xm24":   ("lp",      "ln",   "sp",      "bn", (-1,)),
    "xcomp.xm25":   ("ln",      "lp",   "sn",      "bn", (1,)),
    "xcomp.xm31":   ("lp",      "rp1",  "jp",      "bn", (-2,)),
    "xcomp.xm29":   ("ln",      "rn1",  "jn",      "bn", (2,)),
    "xcomp.xm32":   ("jp",      "fn1",  "vss",     "bn", (-3,)),
    "xcomp.xm30":   ("jn",      "fp1",  "vss",     "bn", (3,)),
    "xcomp.xm50":   ("lpb",     "lp",   "vss",     "bn", (-4,)),
    "xcomp.xm52":   ("lnb",     "ln",   "vss",     "bn", (4,)),
    "xcomp.xm33":   ("sp",      "rn",   "vss",     "bn", (-5,)),
    "xcomp.xm28":   ("sn",      "rp",   "vss",     "bn", (5,)),
    "xcomp.xm35":   ("sp",      "fp1b", "vss",     "bn", (-6,)),
    "xcomp.xm34":   ("sn",      "fn1b", "vss",     "bn", (6,)),
    "xcomp.xm16":   ("fp1",     "rp1",  "vss",     "bn", (-7,)),
    "xcomp.xm17":   ("fn1",     "rn1",  "vss",     "bn", (7,)),
    "xcomp.xm20":   ("fp1b",    "fp1",  "vss",     "bn", (-8,)),
    "xcomp.xm22":   ("fn1b",    "fn1",  "vss",     "bn", (8,)),

    # output buffers, SR latch and output inverter; set side left, reset side right
    "xcomp.xm54":   ("outp",    "lpb",  "vss",     "cn", (-1,)),
    "xcomp.xm56":   ("outn",    "lnb",  "vss",     "cn", (1,)),
    "xlatch.xm4":   ("set_x",   "outp", "vss",     "cn", (-2,)),
    "xlatch.xm8":   ("reset_x", "outn", "vss",     "cn", (2,)),
    "xlatch.xm3":   ("q",       "qb",   "set_x",   "cn", (-3,)),
    "xlatch.xm7":   ("qb",      "q",    "reset_x", "cn", (3,)),
    "xm1":          ("out",     "q",    "vss",     "cn", (-4,)),
    "xlatch.xm9":   ("dummy",   "qb",   "vss",     "cn", (4,)),

    "xcomp.xm55":   ("outp",    "lpb",  "vdd",     "cp", (-1,)),
    "xcomp.xm57":   ("outn",    "lnb",  "vdd",     "cp", (1,)),
    "xlatch.xm1":   ("q",       "outp", "vdd",     "cp", (-2,)),
    "xlatch.xm5":   ("qb",      "outn", "vdd",     "cp", (2,)),
    "xlatch.xm2":   ("q",       "qb",   "vdd",     "cp", (-3,)),
    "xlatch.xm6":   ("qb",      "q",    "vdd",     "cp", (3,)),
    "xm2":          ("out",     "q",    "vdd",     "cp", (-4,)),
    "xlatch.xm10":  ("dummy",   "qb",   "vdd",     "cp", (4,)),
}

# The pMOS input quad keeps one finger a slot, so its drains stay close to the
# axis and the rp1 and rn1 tracks stay short.
WIDEST = {"ap": 4.7}

# The input pairs are one-dimensional common-centroid quads (dummy, A, B, B, A,
# dummy), so both devices of a pair have their centroid on the axis and linear
# gradients cancel in x and y.

# Drains face the axis in these devices. In each half of a quad the two drains
# then sit side by side and every drain has the same neighbours. In block B the
# drains of xm36 and xm31 line up with the lp pins across the channel, the jp
# terminals of xm31 and xm32 meet, and the sp tails sit closer to the latch.
INWARD = {
    "xcomp.xm1", "xcomp.xm11",
    "xcomp.xm36", "xcomp.xm37", "xcomp.xm31", "xcomp.xm29", "xcomp.xm32", "xcomp.xm30",
    "xcomp.xm33", "xcomp.xm28", "xcomp.xm35", "xcomp.xm34",
}

# Dummy fingers take the type and finger size of the device named, and tie
# gate, source and drain to their row's supply, so LVS drops them. A device
# with no partner gets one as its mirror image.
DUMMIES = {
    # name        like          row   slots
    "nquad":   ("xcomp.xm1",  "an", (-3, 3)),
    "pquad":   ("xcomp.xm11", "ap", (-3, 3)),
    "ntail":   ("xcomp.xm48", "an", (-7,)),
    "ptail":   ("xcomp.xm39", "ap", (-7,)),
}

# ------------------------------------------------------------------------------
# Tracks and lanes
# ------------------------------------------------------------------------------
# Tracks of each channel from the bottom row up. Nets on one track are the left
# and right halves of mirror pairs. A pair whose nets both cross the axis
# takes two tracks between vss shields, so each net sees its partner on one side
# and a shield on the other, and no third net sees one side only. In channel a
# no two nets that move in opposite directions at the CK edge lie side by side
# (CK beside CKB, CKB beside TP), since a capacitor between them swings twice
# the supply; moving CKB down beside TN cut the macro's power by about 0.2 mW
# (Habix power record, P6). FP1B and FN1B take a track of their own because the
# 2 um pMOS of their inverters puts their pins beside those of LPB and LNB.
TRACKS = {
    "a": ["tn", "ckb", "vss", "fp", "fn", "vss", "inp", "inn", "vss", "ck", "tp", "rn rp", "vss",
          "rp1", "rn1", "vss"],
    "b": ["ck", "rp1 rn1", "rn rp", "vss", "lp", "ln", "vss", "fp1", "fn1", "vss", "sp sn",
          "fp1b fn1b", "lpb lnb"],
    "c": ["lpb lnb", "outp outn", "set_x reset_x", "vss", "q", "qb", "vss", "out dummy"],
}

# Tracks that run on past their outermost pin, by channel and net (um). In
# channel a rn1 and fn lie one track above their partners, so their drops are
# shorter and they gather less coupling. Their tracks are lengthened until both
# totals of each pair agree, because a scratch run on a copy of the extracted
# tt decision testbench moved the tap 1 trip point by 2.1 mV for 0.3 fF on rn1.
TRIM = {
    ("a", "fn"):  0.6,
    ("a", "rn1"): 1.2,
}

# Nets that pass from one channel to the next on metal4 at a fixed x. A lane
# must miss the metal4 drops of the top rows it passes, so those rows keep their
# centre clear, and it ends on the lowest tracks of the channel it enters. The
# clock has one lane on the axis. The rp1 lanes sit outermost, so each has one
# neighbour only.
LANES = [
    # net    x      from  to
    ("ck",   0.0,   "a",  "b"),
    ("rn",   -1.05, "a",  "b"),
    ("rp",   1.05,  "a",  "b"),
    ("rp1",  -2.1,  "a",  "b"),
    ("rn1",  2.1,   "a",  "b"),
    ("lpb",  -0.7,  "b",  "c"),
    ("lnb",  0.7,   "b",  "c"),
]

# Each pair's tracks are drawn as mirror images over the hull of both nets' pins,
# and the shared nets' tracks are made symmetric about the axis.
PAIRS = [
    ("fp", "fn"), ("rp", "rn"), ("rp1", "rn1"), ("fp1", "fn1"), ("inp", "inn"),
    ("lp", "ln"), ("sp", "sn"), ("jp", "jn"), ("fp1b", "fn1b"), ("lpb", "lnb"),
    ("outp", "outn"), ("set_x", "reset_x"), ("out", "dummy"), ("q", "qb"),
]
SYMMETRIC = ["tn", "tp", "ck", "ckb"]

# Nets whose pins sit side by side in one row, joined there on metal2 with no
# track.
LOCAL = ["jp", "jn"]

PORTS = ["vdd", "vss", "inp", "inn", "ck", "ckb", "out"]
SUPPLY = {"n": "vss", "p": "vdd"}

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "met1_label": (68, 5), "met3_label": (70, 5),
}

GAP       = 0.7     # terminal to terminal, across a finger and between fingers
CONTACT   = 0.36    # licon and mcon pitch along a column
GATE_STEP = 0.45    # diffusion edge to the gate contact's centre
TAP_Y     = -1.2    # supply tap centre, below the diffusion
RAIL      = (-1.6, -0.8)
TRACK_GAP = 1.0     # from a top row's pins to the nearest track, clear of their metal3 pads
RISE_GAP  = 0.6     # from a bottom row's pins to the nearest track
SHARED    = 2.4     # base to base of two rows back to back on one rail
TRACK     = 0.7     # metal3 track pitch
WIDE      = 0.34    # metal3 track width
MARGIN    = 0.8     # outermost pins to the vdd straps; the vss straps sit 0.8 further out
FINGER    = 2.0     # widest finger; a wider slot is split into more fingers
NARROWEST = 0.42    # narrowest finger the kit models


def snap(value):
    return round(value / 0.005) * 0.005


def reach(length):
    """Contact and pin offsets from a finger's centre. The contact sits at the
    gate, so the junctions match the schematic's 0.29 um, and metal1 jogs out to
    the pin."""
    contact = snap(length / 2 + 0.145)
    return contact, max(GAP, contact)


class Drawing:
    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------

def spice_lines(path):
    """Lines of a SPICE file with continuations joined, lower case, comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    return lines


def subcircuits(path, found=None):
    """Body lines of every .subckt in the file and the files it includes."""
    found = {} if found is None else found
    body = None
    for line in spice_lines(path):
        words = line.split()
        if words[0] == ".include":
            subcircuits(os.path.join(os.path.dirname(path), words[1].strip("'\"")), found)
        elif words[0] == ".subckt":
            body = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def netlist_devices(path=NETLIST, top=TOP):
    """{flat name: (type, w, l)} of every kit transistor under the top cell."""
    cells = subcircuits(path)
    if top not in cells:
        sys.exit(f"{path}: no subcircuit {top}")
    devices = {}

    def walk(cell, prefix):
        for words in cells[cell]:
            if words[0].startswith("."):
                continue
            if not words[0].startswith("x"):
                sys.exit(f"{path}: {prefix}{words[0]} is no kit transistor, and the drawing has none")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            name = prefix + words[0]
            if model in cells:
                walk(model, name + ".")
            elif model.startswith(KIT):
                if float(values.get("m", 1)) != 1 or float(values.get("nf", 1)) != 1:
                    sys.exit(f"{path}: {name} uses m or nf, which the drawing does not follow")
                try:
                    devices[name] = (model[len(KIT):], float(values["w"]), float(values["l"]))
                except (KeyError, ValueError):
                    sys.exit(f"{path}: {name} has no plain w and l in um")
            else:
                sys.exit(f"{path}: {name} instantiates unknown {model}")

    walk(top, "")
    return devices


def check_table(devices):
    """Both lists name the same transistors, each on its own row."""
    missing = sorted(set(DEVICES) - set(devices))
    extra = sorted(set(devices) - set(DEVICES))
    if missing or extra:
        lines = [f"  in DEVICES, not in {NETLIST}: {', '.join(missing)}" if missing else "",
                 f"  in {NETLIST}, not in DEVICES: {', '.join(extra)}" if extra else ""]
        sys.exit("device table and netlist differ\n" + "\n".join(line for line in lines if line))
    for name, (kind, *_) in devices.items():
        row = DEVICES[name][3]
        if row not in ROWS:
            sys.exit(f"{name} sits in unknown row {row}")
        if kind.split("_")[0] != {"n": "nfet", "p": "pfet"}[ROWS[row][0]]:
            sys.exit(f"{name} is {kind} but sits in the {row} row")


# ------------------------------------------------------------------------------
# Devices from layers
# ------------------------------------------------------------------------------
# A row is drawn in its own frame, with the diffusion from y = 0 to W, the supply
# rail below and the channel above. A row that faces down is the same frame
# turned over.

class Row:
    def __init__(self, drawing, name, base):
        self.drawing = drawing
        self.name = name
        self.kind, self.sign, self.clear = ROWS[name]
        self.base = base
        self.pins = []
        self.lvt = []
        self.extent = [0.0, 0.0]

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, left, bottom, right, top):
        self.drawing.box(layer, left, self.y(bottom), right, self.y(top))

    def square(self, layer, x, y, width, height=None):
        self.drawing.square(layer, x, self.y(y), width, height)

    def column(self, x, pin, width, net):
        count = max(1, int((width - 0.25) / CONTACT) + 1)
        first = width / 2 - (count - 1) * CONTACT / 2
        rows = [first + k * CONTACT for k in range(count)]
        for y in rows:
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)
        self.box("li", x - 0.085, rows[0] - 0.175, x + 0.085, rows[-1] + 0.175)
        self.box("met1", x - 0.13, rows[0] - 0.145, x + 0.13, rows[-1] + 0.145)
        if net == SUPPLY[self.kind]:
            self.box("met1", x, rows[0] - 0.145, pin, rows[0] + 0.115)
            self.box("met1", pin - 0.13, RAIL[1], pin + 0.13, rows[0] + 0.115)
        else:
            top = width + GATE_STEP
            self.box("met1", x, rows[-1] - 0.115, pin, rows[-1] + 0.145)
            self.box("met1", pin - 0.13, rows[-1] - 0.115, pin + 0.13, top)
            self.pin(pin, top, net)

    def gate(self, x, length, width, net):
        down = net == SUPPLY[self.kind]
        y = -GATE_STEP if down else width + GATE_STEP
        pad = max(length, 0.33)
        if down:
            self.box("poly", x - length / 2, y - 0.135, x + length / 2, width + 0.13)
        else:
            self.box("poly", x - length / 2, -0.13, x + length / 2, y + 0.135)
        self.square("poly", x, y, pad, 0.27)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.17, 0.35)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)
        if down:
            self.box("met1", x - 0.16, RAIL[1], x + 0.16, y)
        else:
            self.pin(x, y, net)

    def pin(self, x, y, net):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.37)
        self.pins.append((net, x, self.y(y)))

    def finger(self, x, width, length, drain, gate, source, lvt, inward):
        contact, pin = reach(length)
        left, right = (source, drain) if (x >= 0) != inward else (drain, source)
        self.box("diff", x - contact - 0.145, 0, x + contact + 0.145, width)
        self.column(x - contact, x - pin, width, left)
        self.column(x + contact, x + pin, width, right)
        self.gate(x, length, width, gate)
        if lvt:
            self.lvt.append((x - pin - GAP / 2, x + pin + GAP / 2))
        self.extent = [min(self.extent[0], x - pin), max(self.extent[1], x + pin)]

    def supplies(self, left, right, height):
        implant, opposite = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        self.box(implant, left, -0.125, right, height + 0.125)
        for low, high in self.lvt:
            self.box("lvtn", low, -0.18, high, height + 0.18)
        self.box("tap", left, TAP_Y - 0.205, right, TAP_Y + 0.205)
        self.box(opposite, left - 0.125, TAP_Y - 0.33, right + 0.125, TAP_Y + 0.33)
        self.box("li", left + 0.1, TAP_Y - 0.085, right - 0.1, TAP_Y + 0.085)
        x = left + 0.27
        while x < right - 0.27:
            self.square("licon", x, TAP_Y, 0.17)
            self.square("mcon", x, TAP_Y, 0.17)
            x += CONTACT
        self.box("met1", left - 0.2, RAIL[0], right + 0.2, RAIL[1])
        if self.kind == "p":
            self.box("nwell", left - 0.4, RAIL[0] - 0.2, right + 0.4, height + 0.4)

    def rail(self):
        return self.y((RAIL[0] + RAIL[1]) / 2)


def split(width, slots, widest=FINGER):
    """Fingers a slot and the width of each."""
    count = max(1, math.ceil(width / len(slots) / widest - 1e-9))
    return count, width / len(slots) / count


def fingers(devices):
    """(device, row, slot, index, type, finger width, length, drain, gate, source)"""
    found, size = [], {}
    for name, (drain, gate, source, row, slots) in DEVICES.items():
        kind, width, length = devices[name]
        count, finger = split(width, slots, WIDEST.get(row, FINGER))
        if finger < NARROWEST - 1e-9:
            sys.exit(f"{name}: W of {width} um over {len(slots)} slots leaves {finger:.3f} um fingers")
        size[name] = (kind, finger, length)
        for slot in slots:
            for index in range(count):
                found.append((name, row, slot, index, kind, finger, length, drain, gate, source))
    for name, (like, row, slots) in DUMMIES.items():
        kind, finger, length = size[like]
        supply = SUPPLY[ROWS[row][0]]
        count = split(devices[like][1], DEVICES[like][4], WIDEST.get(DEVICES[like][3], FINGER))[0]
        for slot in slots:
            for index in range(count):
                found.append((name, row, slot, index, kind, finger, length, supply, supply, supply))
    return found


def places(row_fingers, clear=0.0):
    """x of each finger, slots packed outward from the axis with equal steps on
    both sides; slot 0 straddles the axis, and otherwise the first slots start
    clear from it."""
    step, count = {}, {}
    for _, _, slot, index, _, _, length, *_ in row_fingers:
        step[abs(slot)] = max(step.get(abs(slot), 0), 2 * reach(length)[1] + GAP)
        count[abs(slot)] = max(count.get(abs(slot), 0), index + 1)
    centre, offset = {}, clear
    if 0 in step:
        centre[0] = 0.0
        offset = max(clear, step[0] * count[0] / 2)
    for rank in sorted(step):
        if rank == 0:
            continue
        centre[rank] = offset + step[rank] * count[rank] / 2
        offset += step[rank] * count[rank]
    where = {}
    for _, _, slot, index, *_ in row_fingers:
        rank = abs(slot)
        x = centre[rank] + (index - (count[rank] - 1) / 2) * step[rank]
        where[slot, index] = snap(x) * (1 if slot >= 0 else -1)
    return where


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def spans(points):
    """Left and right ends of each net's track, pairs mirrored and shared nets
    made symmetric."""
    reach = {}
    for net, x in points:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for first, second in PAIRS:
        if first in reach and second in reach:
            low = min(reach[first][0], -reach[second][1])
            high = max(reach[first][1], -reach[second][0])
            reach[first], reach[second] = (low, high), (-high, -low)
        elif first in reach or second in reach:
            sys.exit(f"pair {first} {second} has only one net in a channel")
    for net in SYMMETRIC:
        if net in reach:
            side = max(-reach[net][0], reach[net][1])
            reach[net] = (-side, side)
    return reach


def tracks(drawing, name, points, bottom, shield):
    """Draws one channel's tracks; returns {net: y} and the vss shields' y."""
    reach = spans(points)
    reach["vss"] = (-shield, shield)
    level, shields = {}, []
    for index, nets in enumerate(TRACKS[name]):
        y = bottom + index * TRACK
        taken = []
        for net in nets.split():
            if net not in reach:
                sys.exit(f"channel {name}: {net} has no pin there")
            low, high = reach[net]
            extra = TRIM.get((name, net), 0.0)
            if high >= -low:
                high += extra
            else:
                low -= extra
            if high - low < 0.2:
                # met3 minimum area
                middle = (low + high) / 2
                low, high = middle - 0.1, middle + 0.1
            for other_low, other_high in taken:
                if low < other_high + 0.7 and other_low < high + 0.7:
                    sys.exit(f"channel {name}, track {index}: {net} overlaps another net")
            taken.append((low, high))
            drawing.box("met3", low - 0.2, y - WIDE / 2, high + 0.2, y + WIDE / 2)
            if net == "vss":
                shields.append(y)
            else:
                level[net] = y
            if net in PORTS and net not in SUPPLY.values():
                drawing.label("met3_label", net, low, y)
    missing = sorted({net for net, _ in points} - set(level))
    if missing:
        sys.exit(f"channel {name}: no track for {', '.join(missing)}")
    return level, shields


def join(drawing, rows):
    """Local nets: neighbouring pins bridged on metal2 and taken off the channel."""
    for net in LOCAL:
        holders = [row for row in rows.values() if any(pin[0] == net for pin in row.pins)]
        if len(holders) != 1:
            sys.exit(f"local net {net} has pins in {len(holders)} rows")
        row = holders[0]
        order = sorted(row.pins, key=lambda pin: pin[1])
        places = [index for index, pin in enumerate(order) if pin[0] == net]
        if len(places) < 2:
            sys.exit(f"local net {net} has a single pin")
        for first, second in zip(places, places[1:]):
            if second != first + 1:
                sys.exit(f"local net {net}: another pin sits between two of its pins")
            _, left, y = order[first]
            right = order[second][1]
            drawing.box("met2", left, y - 0.185, right, y + 0.185)
        row.pins = [pin for pin in row.pins if pin[0] != net]


def rise(drawing, pins, level):
    """Pins of a channel's bottom row, up on metal2."""
    for net, x, y in pins:
        drawing.box("met2", x - 0.1, y, x + 0.1, level[net])
        drawing.square("via2", x, level[net], 0.2)
        drawing.square("met2", x, level[net], 0.37)


def drop(drawing, pins, level, below):
    """Pins of a channel's top row, down on metal2 where no rise from the bottom
    row comes up to the same track, otherwise on metal4."""
    for net, x, y in pins:
        track = level[net]
        near = [(other, other_x) for other, other_x, _ in below if abs(other_x - x) < 0.6]
        if near == [(net, x)]:
            # the rise below already holds the via
            drawing.box("met2", x - 0.1, track, x + 0.1, y)
            continue
        if not any(level[other] > track - 0.7 for other, _ in near):
            drawing.box("met2", x - 0.1, track, x + 0.1, y)
            drawing.square("via2", x, track, 0.2)
            drawing.square("met2", x, track, 0.37)
            continue
        drawing.square("via2", x, y, 0.2)
        drawing.square("met3", x, y, 0.38, 0.7)
        drawing.square("via3", x, y, 0.2)
        drawing.box("met4", x - 0.17, track - 0.17, x + 0.17, y + 0.17)
        drawing.square("via3", x, track, 0.2)


def climb(drawing, levels):
    """Lanes on metal4 from a track in one channel to its track in the next."""
    for net, x, start, end in LANES:
        low, high = levels[start][net], levels[end][net]
        drawing.box("met4", x - 0.17, low - 0.17, x + 0.17, high + 0.17)
        drawing.square("via3", x, low, 0.2)
        drawing.square("via3", x, high, 0.2)


def strap(drawing, x, stops):
    """A supply strap on metal2, with via1 at each rail and via2 at each shield."""
    every = stops["rail"] + stops["shield"]
    drawing.box("met2", x - 0.1, min(every) - 0.2, x + 0.1, max(every) + 0.2)
    for y in stops["rail"]:
        drawing.square("via1", x, y, 0.15)
        drawing.square("met2", x, y, 0.37)
    for y in stops["shield"]:
        drawing.square("via2", x, y, 0.2)
        drawing.square("met2", x, y, 0.37)


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout.create_cell(TOP), layout)
    devices = netlist_devices()
    check_table(devices)
    every = fingers(devices)

    height = {}
    for name in ROWS:
        widths = [width for _, row, _, _, _, width, *_ in every if row == name]
        if not widths:
            sys.exit(f"row {name} holds no device")
        height[name] = snap(max(widths))

    # rows and channels from the bottom up
    rows, bottoms, base = {}, {}, 0.0
    for name, (low, high) in CHANNELS.items():
        if rows:
            base = rows[previous].base + SHARED
        rows[low] = Row(drawing, low, base)
        bottoms[name] = base + height[low] + GATE_STEP + RISE_GAP
        top = bottoms[name] + (len(TRACKS[name]) - 1) * TRACK
        rows[high] = Row(drawing, high, top + TRACK_GAP + GATE_STEP + height[high])
        previous = high

    for row in rows.values():
        mine = [finger for finger in every if finger[1] == row.name]
        where = places(mine, row.clear)
        for name, _, slot, index, kind, width, length, drain, gate, source in mine:
            row.finger(where[slot, index], width, length, drain, gate, source, kind.endswith("_lvt"), name in INWARD)

    join(drawing, rows)

    # supplies, with straps at both ends: vdd inside, vss outside
    edge = max(max(-row.extent[0], row.extent[1]) for row in rows.values()) + MARGIN
    for row in rows.values():
        row.supplies(-edge - 1.2, edge + 1.2, height[row.name])

    # tracks, lanes and pins
    levels, shields = {}, []
    for name, (low, high) in CHANNELS.items():
        points = [(net, x) for net, x, _ in rows[low].pins + rows[high].pins]
        points += [(net, x) for net, x, start, end in LANES if name in (start, end)]
        levels[name], found = tracks(drawing, name, points, bottoms[name], edge + 0.8)
        shields += found
        rise(drawing, rows[low].pins, levels[name])
        drop(drawing, rows[high].pins, levels[name], rows[low].pins)
    climb(drawing, levels)

    for supply, x in (("vdd", edge), ("vss", edge + 0.8)):
        rails = [row.rail() for row in rows.values() if SUPPLY[row.kind] == supply]
        stops = {"rail": rails, "shield": shields if supply == "vss" else []}
        for side in (-1, 1):
            strap(drawing, side * x, stops)
        drawing.label("met1_label", supply, -edge, rails[0])

    layout.write(path)
    box = drawing.cell.dbbox()
    print(f"{path}: habix_slice {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
