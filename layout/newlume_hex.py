import sys
from pathlib import Path

import klayout.db as db

from kit import (CONTACT_GAP, CUT, DIFF_SPACE, PAD, REACH, TAP, TAP_GAP, WELL_GAP, center, put, rect, span, spot, stack,
                 tap_strip, via, via2, write_gds)
from newlume import hwire, pin, vwire
from newlume_array import BUS_WIDTH, height, size, transistors

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from hex_lattice import COLUMNS, DIRECTIONS, ROWS, index, neighbour  # noqa: E402

# LATTICE
PITCH = 25000  # column pitch
ROW_PITCH = 21650  # 0.866 of the column pitch
SHIFT = PITCH // 2  # odd rows
RISER = PAD  # met1 stubs, spines and links, as wide as their contact pads so that two pads leave no notch

# NMOS BAND
# x of each device's diffusion in the tile. A north-west diffusor lies half a pitch left of its north-east twin,
# so one straight met1 link runs from a diffusor's top contact to the bottom of the diffusor it reaches in the
# row above, whose bottom contact is that pixel's own node.
Y_NMOS = TAP + TAP_GAP
NMOS = {
    "XHD": 300,
    "h.nw": 2200,
    "c.nw": 4100,
    "XCAP": 6000,
    "XCL": 10900,
    "XLK": 12800,
    "h.ne": 14700,
    "c.ne": 16600,
    "XCV": 18500,
    "c.e": 20400,
    "h.e": 22300,
}
DIFFUSORS = [f"{node}.{direction}" for node in "ch" for direction in DIRECTIONS]
BOTTOM = Y_NMOS + 60 + CUT // 2  # contact rows of the NMOS band
TOP = Y_NMOS + height("XD") - 60 - CUT // 2

# LINES
# met2 tracks in the tile. c and h are each pixel's own bars; c.e and h.e carry the east diffusors' far ends
# into the next tile. hold sits well above both bars, and the track under the cone bar is left empty, which
# takes 1 fF off the cone node.
LINE = {
    "h": 1300,
    "vh": 2000,
    "h.e": 2700,
    "c": 4100,
    "c.e": 4800,
    "vdd_n": 5500,  # XCAP's gate
    "vr": 6200,
    "vu": 6900,
    "hold": 7600,
    "vg": 8300,
    "vcl": TOP,
}
GATE = {"XHD": "hold", "XCAP": "vdd_n", "XLK": "vu", "XCV": "vr"}
GATE.update({name: "vg" if name[0] == "c" else "vh" for name in DIFFUSORS})
CLAMP_GATE = LINE["h"]  # low, beside the cone rail that it joins

# PMOS BAND
Y_MID = Y_NMOS + height("XD") + TAP_GAP  # p-tap between the bands
Y_WELL = Y_MID + TAP + WELL_GAP
Y_PMOS = Y_WELL + WELL_GAP
Y_MIRROR = Y_PMOS + height("XPH") + TAP_GAP
Y_NTAP = max(Y_PMOS + size("XTL")[0], Y_MIRROR + height("XMI")) + TAP_GAP
Y_CHAIN = Y_NTAP + TAP + TAP_GAP + REACH
CHAIN = ("XPC4", "XPC3", "XPC2", "XPC1")  # bottom to top, turned so that the 20 um channels run along x
CHAIN_TOP = Y_CHAIN + len(CHAIN) * size("XPC1")[0] + (len(CHAIN) - 1) * DIFF_SPACE
WELL_TOP = CHAIN_TOP + WELL_GAP
LINE["vt"] = Y_PMOS - CONTACT_GAP - CUT // 2
LINE["vdd"] = Y_NTAP + TAP // 2
BUSES = ("vh", "vg", "vdd_n", "vr", "vu", "hold", "vcl", "vt", "vdd")

X_TAIL = 400  # XTL, turned, source at the left end
TAIL_END = X_TAIL + height("XTL")
X_PAIR = TAIL_END + DIFF_SPACE
X_MIRROR = 12000
MIRROR = ("XMI", "XMC1", "XMC2")
CHAIN_END = 23210  # right end of the chain, over the pair's source
GATE_X = {"XTL": 7000, "chain": 19000}
X_SUPPLY = 8000  # n-tap to the vdd bus
H_SPINE = 24400  # h up the free strip at the tile's right edge to XPH's gate


def column(name):
    return NMOS[name] + size("XD" if name in DIFFUSORS else name)[0] // 2


# SIDES
STRAPS = ("vss", "vdd", "vr", "vu", "vg", "vh", "vt", "vcl", "hold")
STRAP_PITCH = 800
STRAP = 500
LEFT = -PITCH - STRAP_PITCH * (len(STRAPS) + 1)
RIGHT = COLUMNS * PITCH + PITCH + SHIFT + 3 * STRAP_PITCH
X_ORIGIN = -LEFT  # the array's left edge at x = 0


# CELLS


def turned(cell, name, kind, names, gate_x, x, y):
    """A device group drawn upright in a cell of its own and placed a quarter turn left, so that its right end
    lies at x, its bottom at y and its gate contact below it at gate_x."""
    part = cell.layout().create_cell(name)
    columns, gate = transistors(part, kind, 0, 0, names, "left", x - gate_x)
    place = db.Trans(db.Trans.R90, x, y)
    cell.insert(db.CellInstArray(part.cell_index(), place))
    return [[place * pad for pad in pads] for pads in columns], place * gate


def devices(layout):
    cell = layout.create_cell("hex_devices")
    pads = {}
    for name, x in NMOS.items():
        device = "XD" if name in DIFFUSORS else name
        gate = LINE[GATE[name]] if name in GATE else CLAMP_GATE
        (pads[name],), pads[name + ".gate"] = transistors(cell, "n", x, Y_NMOS, [device], "right", gate)

    columns, pads["XMI.gate"] = transistors(cell, "p", X_MIRROR, Y_MIRROR, MIRROR, "left",
                                            Y_MIRROR + height("XMI") // 2)
    pads.update(zip(MIRROR, columns))
    (pads["XPH"],), pads["XPH.gate"] = transistors(cell, "p", X_PAIR, Y_PMOS, ["XPH"], "right",
                                                   Y_PMOS + height("XPH") // 2)
    (pads["XTL"],), pads["XTL.gate"] = turned(cell, "hex_tail", "p", ["XTL"], GATE_X["XTL"], TAIL_END, Y_PMOS)
    columns, pads["chain.gate"] = turned(cell, "hex_chain", "p", CHAIN, GATE_X["chain"], CHAIN_END, Y_CHAIN)
    pads.update(zip(CHAIN, columns))

    # well tap and supply
    tap_strip(cell, "n", X_TAIL, PITCH - X_TAIL, Y_NTAP)
    stack(cell, X_SUPPLY, LINE["vdd"])
    via(cell, X_SUPPLY, LINE["vdd"])
    return cell, pads


def riser(cell, x, y1, y2):
    return rect(cell, "met1", x - RISER // 2, y1, x + RISER // 2, y2)


def pixel(layout, parts, pads):
    cell = layout.create_cell("hex_pixel")
    cell.insert(db.CellInstArray(parts.cell_index(), db.Trans()))

    # cone node in the NMOS band
    cap_bottom, cap_top = pads["XCAP"]
    gate = pads["XCL.gate"]
    rect(cell, "li", cap_bottom.left, cap_bottom.bottom, gate.right, cap_bottom.top)
    rect(cell, "li", gate.left, cap_bottom.bottom, gate.right, gate.top)
    rect(cell, "li", NMOS["XCAP"], Y_NMOS, NMOS["XCAP"] + 230, cap_top.top)
    for x in (column("XHD"), center(cap_bottom)[0]):
        stack(cell, x, BOTTOM)
        vwire(cell, "met1", x, BOTTOM, LINE["c"], RISER)
        via(cell, x, LINE["c"])

    # own ends of the diffusors
    # The north-west and north-east stubs start at the tile's bottom edge, where the link from the row below
    # ends; north-west ones reach up to the track on which the east diffusor of the tile to the west lands.
    for name in DIFFUSORS:
        node, direction = name.split(".")
        x = column(name)
        low = BOTTOM - PAD // 2 if direction == "e" else 0
        high = LINE[node + ".e"] if direction == "nw" else LINE[node]
        riser(cell, x, low, high + PAD // 2)
        via(cell, x, LINE[node])

    # clamp and hold
    for name in ("XHD", "XCL"):
        x, y = center(pads[name][1])
        stack(cell, x, y)
        via(cell, x, y)

    # bias gates
    for name in ("XHD", "XCAP", "XLK", "XCV", "XTL"):
        stack(cell, *center(pads[name + ".gate"]))
        via(cell, *center(pads[name + ".gate"]))

    # horizontal-cell node
    for name in ("XLK", "XCV"):
        x = column(name)
        stack(cell, x, BOTTOM)
        vwire(cell, "met1", x, BOTTOM, LINE["h"], RISER)
        via(cell, x, LINE["h"])
    gate = pads["XPH.gate"]
    rect(cell, "li", gate.left, gate.bottom, H_SPINE + gate.width() // 2, gate.top)
    via(cell, H_SPINE, LINE["h"])
    vwire(cell, "met1", H_SPINE, LINE["h"], center(gate)[1], RISER)
    stack(cell, H_SPINE, center(gate)[1])

    # mirror node
    x = column("XLK")
    drain = pads["XMI"][0]
    vwire(cell, "met1", x, TOP, center(drain)[1], RISER)
    for y in (TOP, center(drain)[1]):
        stack(cell, x, y)
    gate = pads["XMI.gate"]
    rect(cell, "li", gate.left, drain.bottom, gate.right, gate.top)
    rect(cell, "li", gate.left, drain.bottom, drain.right, drain.top)

    # cone node up to the mirror copies and the chain
    x = column("XCV")
    copies = put(cell, "li", span(pads["XMC1"][0], pads["XMC2"][0]))
    chain = center(pads["chain.gate"])[1]
    via(cell, x, LINE["c"])
    vwire(cell, "met1", x, LINE["c"], chain, RISER)
    for y in (TOP, center(copies)[1], chain):
        stack(cell, x, y)

    # bars
    hwire(cell, "met2", column("h.nw"), H_SPINE, LINE["h"], BUS_WIDTH)
    hwire(cell, "met2", column("XHD"), column("c.e"), LINE["c"], BUS_WIDTH)

    # supply, tail and pair
    sources = span(pads["XMI"][1], pads["XMC2"][1])
    rect(cell, "li", sources.left, sources.bottom, sources.right, Y_NTAP)
    source, tail = pads["XTL"][1], pads["XTL"][0]
    rect(cell, "li", source.left, source.top - 200, source.right, Y_NTAP)
    drain, pair = pads["XPH"]
    rect(cell, "li", tail.left, pair.bottom, pair.left, pair.top)
    rect(cell, "li", drain.left, Y_MID, drain.right, drain.top)

    # chain
    put(cell, "li", span(pads["XPC3"][0], pads["XPC2"][0]))
    put(cell, "li", span(pads["XPC4"][1], pads["XPC3"][1]))
    put(cell, "li", span(pads["XPC2"][1], pads["XPC1"][1]))
    x, y = center(pads["XPC4"][0])
    stack(cell, x, y)
    stack(cell, x, center(pair)[1])
    vwire(cell, "met1", x, center(pair)[1], y, RISER)
    x, y = center(pads["XPC1"][0])
    stack(cell, x, y)
    via(cell, x, y)
    via2(cell, x, y)
    return cell


def dummy(layout, parts, pads):
    """The tile's devices with every NMOS terminal on vss and every PMOS terminal on vdd."""
    cell = layout.create_cell("hex_dummy")
    cell.insert(db.CellInstArray(parts.cell_index(), db.Trans()))
    right = pads["h.e.gate"].right
    rect(cell, "li", NMOS["XHD"] - 50, 0, right, Y_MID + TAP)
    rect(cell, "li", X_TAIL - 50, pads["XTL.gate"].bottom, PITCH - X_TAIL + 50, CHAIN_TOP)
    return cell


# ARRAY


def origin(row, col):
    return X_ORIGIN + col * PITCH + (row % 2) * SHIFT, (row + 1) * ROW_PITCH


def array(layout):
    top = layout.create_cell("newlume_hex")
    parts, pads = devices(layout)
    cells = {"pixel": pixel(layout, parts, pads), "dummy": dummy(layout, parts, pads)}
    rows, cols = range(-1, ROWS + 1), range(-1, COLUMNS + 1)
    left, right = 0, RIGHT - LEFT

    def active(row, col):
        return 0 <= row < ROWS and 0 <= col < COLUMNS

    # TILES
    for row in rows:
        for col in cols:
            kind = "pixel" if active(row, col) else "dummy"
            top.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(*origin(row, col))))

    # DIFFUSORS
    # A link lands on the stub that its neighbour's own diffusor rises from. Unused diffusors of active pixels
    # are covered with li from the bottom tap to the middle one, gate included, so that LVS drops them.
    for row in range(ROWS):
        for col in range(COLUMNS):
            x0, y0 = origin(row, col)
            k = index(row, col)
            for name in DIFFUSORS:
                node, direction = name.split(".")
                bottom, upper = (pad.moved(db.Vector(x0, y0)) for pad in pads[name])
                gate = pads[name + ".gate"].moved(db.Vector(x0, y0))
                other = neighbour(k, direction)
                if other is None:
                    rect(top, "li", x0 + NMOS[name], y0, gate.right, y0 + Y_MID + TAP // 2)
                    continue
                x = x0 + column(name)
                stack(top, x, center(bottom)[1])
                stack(top, *center(gate))
                via(top, *center(gate))
                stack(top, x, center(upper)[1])
                far_x, far_y = origin(*divmod(other, COLUMNS))
                if direction == "e":
                    land = far_x + column(node + ".nw")
                    vwire(top, "met1", x, y0 + LINE[name], center(upper)[1], RISER)
                    via(top, x, y0 + LINE[name])
                    hwire(top, "met2", x, land, y0 + LINE[name], BUS_WIDTH)
                    via(top, land, y0 + LINE[name])
                else:
                    twin = node + (".ne" if direction == "nw" else ".nw")
                    assert far_x + column(twin) == x, f"{name} of pixel {k} misses pixel {other}"
                    riser(top, x, center(upper)[1] - PAD // 2, far_y + PAD)

    # ROWS
    for row in rows:
        y0 = (row + 1) * ROW_PITCH
        tap_strip(top, "p", left, right, y0)
        tap_strip(top, "p", left, right, y0 + Y_MID)
        rect(top, "nwell", left, y0 + Y_WELL, right, y0 + WELL_TOP)
        for line in BUSES:
            hwire(top, "met2", left + BUS_WIDTH // 2, right - BUS_WIDTH // 2, y0 + LINE[line], BUS_WIDTH)

    # STRAPS
    # Every bias line and supply is one met1 strap at the left side; vss and vdd have a second at the right.
    low, high = 0, (ROWS + 2) * ROW_PITCH
    straps = {line: X_ORIGIN - PITCH - STRAP_PITCH * (k + 1) for k, line in enumerate(STRAPS)}
    sides = list(straps.items()) + [("vss", right - 2 * STRAP_PITCH), ("vdd", right - STRAP_PITCH)]
    for line, x in sides:
        rect(top, "met1", x - STRAP // 2, low, x + STRAP // 2, high)
        for row in rows:
            y0 = (row + 1) * ROW_PITCH
            if line == "vss":
                for y in (y0, y0 + Y_MID):
                    stack(top, x, y + TAP // 2)
            else:
                for bus in ("vdd", "vdd_n") if line == "vdd" else (line,):
                    via(top, x, y0 + LINE[bus])

    # PORTS
    y0 = ROW_PITCH
    for line in BUSES:
        if line != "vdd_n":
            y = y0 + LINE[line]
            pin(top, line, "met2", db.Box(left + 100, y - BUS_WIDTH // 2, left + 700, y + BUS_WIDTH // 2))
    x = straps["vss"]
    pin(top, "vss", "met1", db.Box(x - STRAP // 2, y0, x + STRAP // 2, y0 + TAP))
    out = center(pads["XPC1"][0])
    for row in range(ROWS):
        for col in range(COLUMNS):
            x0, y0 = origin(row, col)
            k = index(row, col)
            pin(top, f"c{k}", "met2", spot(x0 + column("XCV"), y0 + LINE["c"], BUS_WIDTH))
            pin(top, f"out{k}", "met3", spot(x0 + out[0], y0 + out[1], 500))
    return top


if __name__ == "__main__":
    write_gds(array, sys.argv[1])
