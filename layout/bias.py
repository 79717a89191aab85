import sys

import klayout.db as db

from kit import (CONTACT_GAP, CUT, DIFF_SPACE, ENDCAP, IMPLANT, PAD, POLY_SPACE, REACH, SOURCE, TAP, TAP_GAP,
                 cut_row, label, nm, rect, square, stack, tap_strip, via, write_gds)

# DEVICE SIZES
# W and L in um as in cells/bias.spice, and the number of devices where a line stands for more than one
SIZES = {
    "XMP1": (4, 4), "XMP2": (4, 4),
    "XMN1": (16, 2), "XMN2": (16, 2), "XMND": (16, 2),  # XMND: the dummies of the 1:4 row
    "XMSU": (0.42, 20), "XMSD1": (16, 2), "XMSD2": (0.42, 0.5), "XMST1": (0.42, 1), "XMST2": (0.42, 1),
    "XMPI1": (0.84, 0.5), "XMPI2": (0.42, 0.5), "XMPC": (0.42, 0.5),
    "XMIDP": (0.84, 0.5), "XMIDN": (0.42, 0.5), "XMD": (0.84, 0.5),  # code inverters and DH decoder
    "XMNA": (0.42, 6.5, 16), "XMPA": (1, 10, 8), "XMPR": (1, 10, 20), "XMPL0": (1, 10),
    "XMPG0a": (1, 16.6), "XMPG0b": (1, 16.6), "XMPG1": (1, 14.5), "XMPG2": (1, 14.5), "XMPG3": (1, 14.5),
    "XMSG": (0.42, 0.5),
    "XMRR": (1, 8, 128), "XMRG": (1, 8, 128), "XMRU": (1, 8, 16), "XMRH": (1, 8, 16), "XMFL": (1, 8, 8),
    "XMV0": (24, 1, 40), "XMPV0": (1, 10, 10), "XMV1": (24, 1, 4),
    "XMLD": (16, 4), "XMLS": (0.42, 6.7, 8), "XMVL": (1, 1, 8),
    "XMOT": (8, 4), "XMOA": (4, 2), "XMOB": (4, 2), "XMOM": (2, 4),  # clamp-level buffer
    "XMNB": (0.42, 2.3, 8), "XMPB": (10, 8), "XMPV": (20, 8), "XMPU": (10, 8),
    "XMPH0": (11.15, 8), "XMPH1": (12.15, 8), "XMPH2": (13.15, 8), "XMPH3": (14.15, 8), "XMSH": (0.84, 0.5),
    "XMWU": (0.42, 0.5), "XMWD": (1, 3.5), "XMWC": (4, 4), "XMWIP": (0.42, 4), "XMWIN": (0.42, 4),  # wake pulse
    "XMWP": (0.84, 0.5), "XMWN": (0.42, 0.5), "XMBA": (6, 1), "XMBB": (2, 1), "XMBS": (0.42, 0.5), "XMPRE": (0.42, 0.5),
    "XMTU": (0.42, 0.5), "XMTD": (1, 3), "XMTC": (6, 8), "XMIP": (0.42, 4), "XMIN": (0.42, 4),
    "XMHP": (0.84, 0.5), "XMHN": (0.42, 0.5),
    "XMPK1": (1, 20), "XMPK2": (1, 20), "XMKC": (0.5, 1), "XMKB": (20, 1, 6),
    "XMNT": (0.84, 3.3, 32), "XMTT": (4, 10, 32),
}
RESISTOR = (0.35, 57)  # w and l of each of XR1 to XR4


# RULES
# Lengths in nm. Poly resistor heads and margins are those of the kit's own res_high_po generator.
TRACK = 320  # met2 track width
TRACK_PITCH = 480
TRACK_SPACE = 200
RISER = 400  # met3
RISER_PITCH = 800
MIDDLE = 320  # diffusion between two fingers: contact and its space to both gates
HEAD = 2080  # resistor poly beyond its body
STRIP_PITCH = 830
RPM_SIDE = 460
RPM_END = 200
RESISTOR_MARGIN = 1000
WELL_MARGIN = 200
LEFT = 1000  # room for the tap ties at the left end of every row


def size(name):
    width, length = SIZES[name][:2]
    return nm(width), nm(length)


def count(name):
    return SIZES[name][2] if len(SIZES[name]) > 2 else 1


def halves(name):
    return count(name) // 2, count(name) - count(name) // 2


# DRAWING


def via2(cell, x, y):
    square(cell, "via2", x, y, 200)


def land(cell, landed, x, y):
    """A stub's via onto the track at y. Stubs of one net from above and below can meet a track a few hundred nm
    apart, so a pad too close to another on that track is joined to it on met1, and shares its via if the two
    vias would be too close."""
    others = landed.setdefault(y, [])
    near = min(others, key=lambda other: abs(other - x), default=None)
    if near is None or abs(near - x) >= VIA_PITCH:
        via(cell, x, y)
        others.append(x)
    if near is not None and abs(near - x) < PAD_PITCH:
        rect(cell, "met1", min(x, near) - PAD // 2, y - PAD // 2, max(x, near) + PAD // 2, y + PAD // 2)


class Terminal:
    """Where a wire leaves a unit: a li pad that needs a contact, or the end of a met1 strap."""

    def __init__(self, net, x, y, side, pad=True):
        self.net, self.x, self.y, self.side, self.pad = net, x, y, side, pad


# DEVICES
# Every transistor is one instance of a cell that holds one device of its size, drawn as the array draws its
# devices: a diffusion column under a horizontal gate, contacted at both ends, the gate contact on the right.

CELLS = {}


def device_cell(layout, kind, width, length):
    key = (kind, width, length)
    if key in CELLS:
        return CELLS[key]
    cell = layout.create_cell(f"{kind}fet_{width}_{length}")
    height = 2 * SOURCE + length
    rect(cell, "diff", 0, 0, width, height)
    for bottom in (60, height - 60 - CUT):
        cuts = cut_row(cell, "licon", 0, width, bottom)
        far = 0 if bottom == 60 else height
        rect(cell, "li", cuts.left - 80, min(bottom, far), cuts.right + 80, max(bottom + CUT, far))
    rect(cell, "nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, width + IMPLANT, height + IMPLANT)
    rect(cell, "poly", -ENDCAP, SOURCE, width + REACH, SOURCE + length)
    gate_y = SOURCE + length // 2 // 5 * 5
    cut = rect(cell, "licon", width + CONTACT_GAP, gate_y - CUT // 2, width + CONTACT_GAP + CUT, gate_y + CUT // 2)
    rect(cell, "npc", cut.left - 100, cut.bottom - 100, cut.right + 100, cut.top + 100)
    rect(cell, "li", cut.left - 80, cut.bottom - 80, cut.right + 80, cut.top + 80)
    CELLS[key] = cell, gate_y
    return CELLS[key]


class Single:
    """One device, upright: source pad down, drain pad up, gate either way."""

    implant = True

    def __init__(self, kind, name, drain, gate, source, gate_side=None):
        self.kind, self.name, self.nets = kind, name, (drain, gate, source)
        self.gate_side = gate_side or ("high" if gate == drain else "low")
        self.w, self.l = size(name)
        self.width = ENDCAP + self.w + REACH + POLY_SPACE
        self.height = 2 * SOURCE + self.l

    def draw(self, cell, x, y):
        device, gate_y = device_cell(cell.layout(), self.kind, self.w, self.l)
        left = x + ENDCAP
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(left, y)))
        drain, gate, source = self.nets
        middle = left + self.w // 2 // 5 * 5
        return [Terminal(source, middle, y + 115, "low"), Terminal(drain, middle, y + self.height - 115, "high"),
                Terminal(gate, left + self.w + CONTACT_GAP + CUT // 2, y + gate_y, self.gate_side)]


def copies(kind, name, drain, gate, source, number=None):
    return [Single(kind, name, drain, gate, source) for _ in range(number or count(name))]


class Column:
    """Devices turned by 90 degrees and stacked, each given as (name, left net, gate net, right net).

    Equal nets on one line of terminals are joined by a met1 strap. The lowest run leaves downwards and the
    highest upwards, unless its net stays inside; one run over the whole column leaves by its side in `sides`
    (left, gate, right)."""

    implant = True

    def __init__(self, kind, devices, sides=("high", "high", "low"), inner=()):
        self.kind, self.devices, self.sides, self.inner = kind, devices, sides, set(inner)
        self.l = size(devices[0][0])[1]
        if any(size(name)[1] != self.l for name, *_ in devices):
            raise ValueError(f"a column needs one length: {', '.join(name for name, *_ in devices)}")
        self.bottoms = [0]
        for name, *_ in devices:
            self.bottoms.append(self.bottoms[-1] + size(name)[0] + REACH + POLY_SPACE + ENDCAP)
        self.width = 2 * SOURCE + self.l + DIFF_SPACE
        self.height = self.bottoms[-1] - POLY_SPACE - ENDCAP + 20

    def draw(self, cell, x, y):
        length = 2 * SOURCE + self.l
        lines = ([], [], [])
        for (name, left, gate, right), bottom in zip(self.devices, self.bottoms):
            w = size(name)[0]
            device, gate_y = device_cell(cell.layout(), self.kind, w, self.l)
            bottom += y
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, x + length, bottom)))
            lines[0].append((left, x + 115, bottom + w // 2 // 5 * 5))
            lines[1].append((gate, x + length - gate_y, bottom + w + CONTACT_GAP + CUT // 2))
            lines[2].append((right, x + length - 115, bottom + w // 2 // 5 * 5))

        terminals = []
        for points, side in zip(lines, self.sides):
            runs = []
            for net, spot_x, spot_y in points:
                stack(cell, spot_x, spot_y)
                if runs and runs[-1][0] == net:
                    runs[-1][2] = spot_y
                else:
                    runs.append([net, spot_y, spot_y])
            spot_x = points[0][1]
            for index, (net, low, high) in enumerate(runs):
                rect(cell, "met1", spot_x - 130, low, spot_x + 130, high)
                if net in self.inner:
                    continue
                if len(runs) == 1:
                    terminals.append(Terminal(net, spot_x, low if side == "low" else high, side, pad=False))
                elif index == 0:
                    terminals.append(Terminal(net, spot_x, low, "low", pad=False))
                elif index == len(runs) - 1:
                    terminals.append(Terminal(net, spot_x, high, "high", pad=False))
                else:
                    raise ValueError(f"{net} is trapped inside a column")
        return terminals


class Fingers:
    """Parallel fingers of one device in a shared diffusion, upright, the bottom region on net `low`."""

    implant = True

    def __init__(self, kind, name, count, low, gate, high):
        self.kind, self.name, self.count, self.nets = kind, name, count, (low, gate, high)
        self.w, self.l = size(name)
        self.width = ENDCAP + self.w + REACH + POLY_SPACE
        self.height = 2 * SOURCE + count * self.l + (count - 1) * MIDDLE

    def draw(self, cell, x, y):
        low, gate, high = self.nets
        left, right = x + ENDCAP, x + ENDCAP + self.w
        rect(cell, "diff", left, y, right, y + self.height)
        rect(cell, "nsdm" if self.kind == "n" else "psdm", left - IMPLANT, y - IMPLANT, right + IMPLANT,
             y + self.height + IMPLANT)

        # gates, each contacted on the right
        contact_x = right + CONTACT_GAP + CUT // 2
        middles = []
        for k in range(self.count):
            bottom = y + SOURCE + k * (self.l + MIDDLE)
            rect(cell, "poly", left - ENDCAP, bottom, right + REACH, bottom + self.l)
            middles.append(bottom + self.l // 2 // 5 * 5)
            square(cell, "licon", contact_x, middles[-1], CUT)
            square(cell, "npc", contact_x, middles[-1], CUT + 200)
        rect(cell, "li", contact_x - 165, middles[0] - 165, contact_x + 165, middles[-1] + 165)

        # regions between the gates, alternately on the two nets
        above = [middle - self.l // 2 // 5 * 5 + self.l + 75 for middle in middles[:-1]]
        regions = [y + 60, *above, y + self.height - 60 - CUT]
        for bottom in regions:
            row = cut_row(cell, "licon", left, right, bottom)
            rect(cell, "li", row.left - 80, bottom, row.right + 80, bottom + CUT)
        terminals = []
        straps = ((0, low, left + self.w // 4, "low"), (1, high, left + 3 * self.w // 4, "high"))
        for parity, net, strap_x, side in straps:
            strap_x = strap_x // 5 * 5
            spots = [bottom + CUT // 2 for k, bottom in enumerate(regions) if k % 2 == parity]
            for spot_y in spots:
                stack(cell, strap_x, spot_y)
            rect(cell, "met1", strap_x - 130, spots[0], strap_x + 130, spots[-1])
            terminals.append(Terminal(net, strap_x, spots[0] if side == "low" else spots[-1], side, pad=False))
        stack(cell, contact_x, middles[-1])
        terminals.append(Terminal(gate, contact_x, middles[-1], "high", pad=False))
        return terminals


class Resistor:
    """XR1 to XR4 as straight strips side by side, a dummy strip on each side, joined end to end in turn."""

    implant = False

    def __init__(self, top_net, bottom_net):
        self.nets = top_net, bottom_net
        self.w, self.l = nm(RESISTOR[0]), nm(RESISTOR[1])
        self.strip = HEAD + self.l + HEAD
        self.width = 2 * RESISTOR_MARGIN + 2 * RPM_END + self.strip
        self.height = 2 * RPM_SIDE + 5 * STRIP_PITCH + self.w

    def draw(self, cell, x, y):
        start = x + RESISTOR_MARGIN + RPM_END
        end = start + self.strip
        rect(cell, "rpm", start - RPM_END, y, end + RPM_END, y + self.height)
        rect(cell, "psdm", start - 110, y + RPM_SIDE - 110, end + 110, y + self.height - RPM_SIDE + 110)
        middles = []
        for k in range(6):
            bottom = y + RPM_SIDE + k * STRIP_PITCH
            rect(cell, "poly", start, bottom, end, bottom + self.w)
            rect(cell, "npc", start - 95, bottom - 95, end + 95, bottom + self.w + 95)
            rect(cell, "polyres", start + HEAD, bottom, end - HEAD, bottom + self.w)
            middle = bottom + self.w // 2 // 5 * 5
            rect(cell, "licon", start + 80, middle - 95, start + HEAD, middle + 95)
            rect(cell, "licon", end - HEAD, middle - 95, end - 80, middle + 95)
            rect(cell, "li", start, bottom, start + HEAD + 80, bottom + self.w)
            rect(cell, "li", end - HEAD - 80, bottom, end, bottom + self.w)
            middles.append(middle)

        # Strips from the bottom: dummy, XR4, XR3, XR2, XR1, dummy. XR1 leaves at its left head's outer end,
        # where the dummy above it has no contact.
        half = self.w // 2
        for low, high, at_left in ((0, 1, True), (1, 2, False), (2, 3, True), (3, 4, False)):
            ends = (start, start + HEAD + 80) if at_left else (end - HEAD - 80, end)
            rect(cell, "li", ends[0], middles[low] - half, ends[1], middles[high] + half)
        outer, inner, right = start + 400, start + 1600, end - 1000
        top_net, bottom_net = self.nets
        return [Terminal(top_net, outer, middles[4], "high"), Terminal(bottom_net, inner, middles[5], "high"),
                Terminal(bottom_net, right, middles[5], "high"), Terminal(bottom_net, inner, middles[0], "low"),
                Terminal(bottom_net, right, middles[0], "low")]


# FLOORPLAN
# Rows from the bottom, NMOS first, then PMOS in one well, each row on a tap strip. Between two rows runs a
# channel of met2 tracks. Every terminal drops straight to its net's track on met1, and nets that reach more than
# one channel, and the ports, rise on met3 to the top edge.

PORTS = "vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd vss".split()
SWITCHING = {"hold", "tb", "wake", "wb"}


def n(*args, **kwargs):
    return Single("n", *args, **kwargs)


def p(*args, **kwargs):
    return Single("p", *args, **kwargs)


def diffusor_columns(name, per_column, gate_net, source_net):
    """Diffusor copies turned as in the array, in columns short enough for the taps above and below them."""
    total = count(name)
    heights = [per_column] * (total // per_column) + ([total % per_column] if total % per_column else [])
    return [Column("n", [(name, gate_net, gate_net, source_net)] * height) for height in heights]


def start_up_chain():
    chain = []
    for k in range(8):
        drain = "st" if k == 7 else f"su{k + 1}"
        source = "vdd" if k == 0 else f"su{k}"
        gate = "pd" if k == 0 else "vss"
        chain.append(("XMSU", source, gate, drain) if k % 2 == 0 else ("XMSU", drain, gate, source))
    return Column("p", chain, inner=[f"su{k}" for k in range(1, 8)])


def decoder(make, pull_up):
    """The DH decoder: per line, a NAND of two code levels (two NMOS in series, or two PMOS from vdd)."""
    inputs = (("dh1b", "dh0b"), ("dh1b", "dh0"), ("dh1", "dh0b"), ("dh1", "dh0"))
    if pull_up:
        return [make(f"hsel{k}", gate, "vdd") for k, pair in enumerate(inputs) for gate in pair]
    return [device for k, (first, second) in enumerate(inputs)
            for device in (make(f"hsel{k}", first, f"hn{k}"), make(f"hn{k}", second, "vss"))]


ROWS = [
    ("n", [n("XMND", "vss", "vss", "vss"), n("XMN2", "pbias", "nb1", "nr"), n("XMN2", "pbias", "nb1", "nr"),
           n("XMN1", "nb1", "nb1", "vss"), n("XMN2", "pbias", "nb1", "nr"), n("XMN2", "pbias", "nb1", "nr"),
           n("XMND", "vss", "vss", "vss")]),
    ("n", [*(Fingers("n", "XMV0", count("XMV0") // 8, "vss", "v0", "v0") for _ in range(4)),
           *copies("n", "XMVL", "vclr", "vclr", "vss")]),
    ("n", copies("n", "XMRR", "vr", "vr", "v0", count("XMRR") // 2)),
    ("n", copies("n", "XMRR", "vr", "vr", "v0", count("XMRR") // 2)),
    ("n", [*diffusor_columns("XMRG", 13, "vg", "v0"), *diffusor_columns("XMRH", 8, "vh", "v1"),
           *copies("n", "XMNA", "pa", "nb1", "vss", count("XMNA") // 2)]),
    ("n", [*copies("n", "XMRU", "vu", "vu", "v1"), n("XMTC", "vss", "tcap", "vss"),
           Fingers("n", "XMKB", count("XMKB"), "vss", "scas", "scas"),
           *copies("n", "XMNA", "pa", "nb1", "vss", count("XMNA") // 2),
           *(Fingers("n", "XMV0", count("XMV0") // 8, "vss", "v0", "v0") for _ in range(2))]),
    ("n", [Fingers("n", "XMV1", count("XMV1"), "vss", "v1", "v1"), n("XMLD", "cld", "cld", "vss"),
           *copies("n", "XMNT", "vt", "nb1", "vss"),
           *copies("n", "XMNB", "pb", "nb1", "vss")]),
    ("n", [*(n("XMIDN", f"{bit}b", bit, "vss", gate_side="high") for bit in ("dg0", "dg1", "dh0", "dh1")),
           *decoder(lambda *nets: n("XMD", *nets, gate_side="high"), False),
           *(n("XMPC", line, "pd", "vss") for line in ("vh", "vg", "vu", "vr", "vcl", "vcas", "nb1")),
           n("XMPI2", "pdb", "pd", "vss", gate_side="high"), n("XMSD2", "st", "pd", "vss"),
           n("XMST2", "sinj", "pdb", "vss", gate_side="high"), n("XMST1", "pbias", "st", "sinj", gate_side="high"),
           n("XMSD1", "st", "nb1", "vss"), n("XMKC", "vcas", "vcas", "scas"), Resistor("nr", "vss")]),
    ("n", [*(Fingers("n", "XMV0", count("XMV0") // 8, "vss", "v0", "v0") for _ in range(2)),
           *copies("n", "XMFL", "vdd", "vr", "vclr"), *copies("n", "XMLS", "vclr", "cld", "vss"),
           n("XMOM", "oa", "oa", "vss"), n("XMOM", "vcl", "oa", "vss"),
           n("XMWD", "wcap", "nb1", "vss"), n("XMWC", "vss", "wcap", "vss"), n("XMWIN", "wb", "wcap", "vss"),
           n("XMWN", "wake", "wb", "vss"), n("XMBA", "pa", "nb1", "ba"), n("XMBS", "ba", "wake", "vss"),
           n("XMBB", "pb", "nb1", "bb"), n("XMBS", "bb", "wake", "vss"), n("XMPRE", "vr", "wake", "vg"),
           n("XMTD", "tcap", "nb1", "vss"), n("XMIN", "tb", "tcap", "vss"), n("XMHN", "hold", "tb", "vss")]),
    ("p", [*(p("XMIDP", f"{bit}b", bit, "vdd") for bit in ("dg0", "dg1", "dh0", "dh1")),
           *decoder(lambda *nets: p("XMD", *nets), True),
           *(p("XMSH", "vh", f"hsel{k}", f"ah{k}") for k in range(4)),
           p("XMSG", "vg", "dg0b", "ag1"), p("XMSG", "vg", "dg1b", "ag2"),
           p("XMPI1", "pdb", "pd", "vdd"), *(p("XMPC", line, "pdb", "vdd") for line in ("pbias", "pa", "pb", "vt")),
           p("XMWU", "wcap", "pdb", "vdd"),
           p("XMWIP", "wb", "wcap", "vdd"), p("XMWP", "wake", "wb", "vdd"),
           p("XMTU", "tcap", "pdb", "vdd"), p("XMP1", "pbias", "pbias", "vdd"), p("XMP2", "nb1", "pbias", "vdd"),
           p("XMOT", "ot", "pbias", "vdd"), p("XMOA", "oa", "vclr", "ot"),
           p("XMOB", "vcl", "vcl", "ot"), *copies("p", "XMPR", "vr", "pa", "vdd", count("XMPR") // 2),
           Column("p", [("XMPK1", "vdd", "pa", "kc"), ("XMPK2", "vcas", "pa", "kc")], sides=("high", "low", "low"),
                  inner=["kc"]), p("XMIP", "tb", "tcap", "vdd"), p("XMHP", "hold", "tb", "vdd")]),
    ("p", [*(p(f"XMPH{k}", f"ah{k}", "pb", "vdd") for k in range(4)), p("XMPB", "pb", "pb", "vdd"),
           p("XMPU", "vu", "pb", "vdd"), p("XMPV", "v1", "pb", "vdd"),
           start_up_chain()]),
    ("p", [*copies("p", "XMTT", "vt", "vt", "vdd", halves("XMTT")[0]), *copies("p", "XMPA", "pa", "pa", "vdd"),
           *copies("p", "XMPR", "vr", "pa", "vdd", count("XMPR") // 2),
           *copies("p", "XMPV0", "v0", "pa", "vdd", count("XMPV0") // 2)]),
    ("p", [*copies("p", "XMTT", "vt", "vt", "vdd", halves("XMTT")[1]), p("XMPL0", "cld", "pa", "vdd"),
           Column("p", [("XMPG0a", "vdd", "pa", "ag0"), ("XMPG0b", "vg", "pa", "ag0")], sides=("high", "low", "low"),
                  inner=["ag0"]),
           Column("p", [("XMPG1", "vdd", "pa", "ag1"), ("XMPG2", "vdd", "pa", "ag2"), ("XMPG3", "vdd", "pa", "ag2")],
                  sides=("low", "low", "low")), *copies("p", "XMPV0", "v0", "pa", "vdd", count("XMPV0") // 2)]),
]


# ROUTING
# Channel k lies below row k. Row k - 1 reaches it from below with its high terminals, and row k from above
# with its low terminals and its tap tie. A stub from below must not cross the track of a net that a stub from
# above reaches near it, so such pairs fix the order of their tracks. A channel whose order has a loop keeps
# the two sides on tracks of their own, joined by the riser.

TIE = 300  # x of every tap tie
STUB_SPACE = 480  # nearest two stubs of different nets that cross one track
VIA_PITCH = 320  # nearest two vias
PAD_PITCH = 460  # nearest two met1 pads apart


def below_first(below, above):
    """{net: nets whose tracks must lie lower}, or None where that order has a loop."""
    lower = {net: set() for net in {*below, *above}}
    for upper, xs in above.items():
        for net, others in below.items():
            if net != upper and any(abs(x - other) < STUB_SPACE for x in xs for other in others):
                lower[upper].add(net)
    done, busy = set(), set()

    def settled(net):
        if net in busy:
            return False
        busy.add(net)
        fine = all(other in done or settled(other) for other in lower[net])
        busy.discard(net)
        done.add(net)
        return fine

    return lower if all(settled(net) for net in list(lower)) else None


def pack(spans, lower):
    """Left-edge packing of (key, low, high) spans onto tracks, each above every key in lower[key]."""
    track_of, waiting, track = {}, sorted(spans, key=lambda span: (span[1], span[0])), 0
    while waiting:
        end = None
        for span in list(waiting):
            key, low, high = span
            free = end is None or end + TRACK_SPACE <= low
            if free and all(track_of.get(other, track) < track for other in lower.get(key, ())):
                track_of[key], end = track, high
                waiting.remove(span)
        track += 1
    return track_of, track


def riser_slots(spans, needed, right):
    """One met3 line for each net in `needed`, where it lengthens the tracks least.

    A net that switches while the bias lines settle gets an empty slot on each side, so that its edge does
    not couple into a neighbouring riser."""
    slots, taken = {}, set()
    last = (right - RISER_PITCH) // RISER_PITCH
    for net in sorted(needed, key=lambda net: (net not in SWITCHING, -len(spans[net]), net)):
        ends = [end for span in spans[net] for end in span]
        best = min(ends, key=lambda x: (sum(max(0, low - x, x - high) for low, high in spans[net]), x))
        want = round(best / RISER_PITCH) - 1
        free = [k for k in range(last + 1) if k not in taken]
        if net in SWITCHING:
            free = [k for k in free if k - 1 not in taken and k + 1 not in taken]
        slot = min(free, key=lambda k: (abs(k - want), k))
        taken.add(slot)
        if net in SWITCHING:
            taken |= {slot - 1, slot + 1}
        slots[net] = RISER_PITCH + slot * RISER_PITCH
    return slots


def bias(layout):
    top = layout.create_cell("bias")

    # ROWS
    # Each row is drawn in a cell of its own with its devices on y = 0, its implant over all its transistors.
    rows, right = [], 0
    for index, (kind, units) in enumerate(ROWS):
        cell = layout.create_cell(f"row{index}")
        height = max(unit.height for unit in units)
        implant = "nsdm" if kind == "n" else "psdm"
        x, terminals, start = LEFT, [], None
        for unit in units:
            if unit.implant and start is None:
                start = x
            if not unit.implant and start is not None:
                rect(cell, implant, start, -IMPLANT, x, height + IMPLANT)
                start = None
            terminals += unit.draw(cell, x, 0)
            x += unit.width
        if start is not None:
            rect(cell, implant, start, -IMPLANT, x - DIFF_SPACE, height + IMPLANT)
        rows.append({"kind": kind, "cell": cell, "terminals": terminals, "height": height})
        right = max(right, x)
    right += 500

    # CHANNELS
    channels = [({}, {}) for _ in range(len(rows) + 1)]  # nets reached from below and from above, with their x
    for index, row in enumerate(rows):
        channels[index][1].setdefault("vss" if row["kind"] == "n" else "vdd", []).append(TIE)
        for terminal in row["terminals"]:
            side = channels[index + 1][0] if terminal.side == "high" else channels[index][1]
            side.setdefault(terminal.net, []).append(terminal.x)
    spans, needed, orders = {}, set(), []
    for below, above in channels:
        orders.append(below_first(below, above))
        if orders[-1] is None:
            needed |= set(below) & set(above)
        for net in {*below, *above}:
            xs = below.get(net, []) + above.get(net, [])
            spans.setdefault(net, []).append((min(xs), max(xs)))
    needed |= {net for net in spans if len(spans[net]) > 1 or net in PORTS}
    risers = riser_slots(spans, needed, right)

    tracks = []
    for (below, above), lower in zip(channels, orders):
        keys = {}
        for side, nets in (("below", below), ("above", above)):
            for net, xs in nets.items():
                keys.setdefault(net if lower is not None else (net, side), []).extend(xs)
        if lower is None:
            lower = {(net, "above"): {(other, "below") for other in below} for net in above}
        found = []
        for key, xs in keys.items():
            net = key if isinstance(key, str) else key[0]
            xs = xs + [risers[net]] if net in risers else xs
            found.append((key, min(xs) - 250, max(xs) + 250))
        tracks.append((found, *pack(found, lower)))

    # HEIGHTS
    y, bases = 300, []
    for index, (_, _, count) in enumerate(tracks):
        bases.append(y)
        if index == len(rows):
            break
        row = rows[index]
        row["tap"] = y + max(count - 1, 0) * TRACK_PITCH + 400
        row["device"] = row["tap"] + TAP + TAP_GAP
        y = row["device"] + row["height"] + 400
    height = bases[-1] + max(tracks[-1][2] - 1, 0) * TRACK_PITCH + 400
    wells = [row for row in rows if row["kind"] == "p"]

    # DRAWING
    track_ys, landed = {}, {}
    for index, ((spans, track_of, _), base) in enumerate(zip(tracks, bases)):
        for key, low, high in spans:
            track_y = base + track_of[key] * TRACK_PITCH
            rect(top, "met2", low, track_y - TRACK // 2, high, track_y + TRACK // 2)
            net = key if isinstance(key, str) else key[0]
            track_ys.setdefault(net, []).append(track_y)

        def track(net, side):
            return base + track_of[net if net in track_of else (net, side)] * TRACK_PITCH

        if index > 0:
            for terminal in rows[index - 1]["terminals"]:
                if terminal.side == "high":
                    spot_y = rows[index - 1]["device"] + terminal.y
                    if terminal.pad:
                        stack(top, terminal.x, spot_y)
                    rect(top, "met1", terminal.x - 130, spot_y, terminal.x + 130, track(terminal.net, "below"))
                    land(top, landed, terminal.x, track(terminal.net, "below"))
        if index < len(rows):
            row = rows[index]
            top.insert(db.CellInstArray(row["cell"].cell_index(), db.Trans(0, row["device"])))
            tap_strip(top, "p" if row["kind"] == "n" else "n", 0, right, row["tap"])
            ties = [Terminal("vss" if row["kind"] == "n" else "vdd", TIE, row["tap"] + TAP // 2 - row["device"], "low")]
            for terminal in ties + [terminal for terminal in row["terminals"] if terminal.side == "low"]:
                spot_y = row["device"] + terminal.y
                if terminal.pad:
                    stack(top, terminal.x, spot_y)
                rect(top, "met1", terminal.x - 130, track(terminal.net, "above"), terminal.x + 130, spot_y)
                land(top, landed, terminal.x, track(terminal.net, "above"))
    well_top = wells[-1]["device"] + wells[-1]["height"] + WELL_MARGIN
    rect(top, "nwell", -WELL_MARGIN, wells[0]["tap"] - WELL_MARGIN, right + WELL_MARGIN, well_top)

    # RISERS AND PORTS
    for net, riser_x in risers.items():
        low, high = min(track_ys[net]) - 200, max(track_ys[net]) + 200
        if net in PORTS:
            high = height
        rect(top, "met3", riser_x - RISER // 2, low, riser_x + RISER // 2, high)
        for track_y in track_ys[net]:
            via2(top, riser_x, track_y)
        if net in PORTS:
            label(top, net, "met3_label", riser_x, height - 200)
    return top


if __name__ == "__main__":
    write_gds(bias, sys.argv[1])
