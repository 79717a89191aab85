import sys

import klayout.db as db

from kit import (CONTACT_GAP, CUT, DIFF_SPACE, ENDCAP, IMPLANT, LATCHUP, PAD, POLY_SPACE, REACH, SOURCE, TAP, TAP_GAP,
                 WELL_GAP, center, cut_row, label, nm, put, rect, span, spot, square, stack, tap_strip, via, write_gds)

# DEVICE SIZES
# W and L in um, as in cells/pixel.spice, the two network files and the array's row ends
SIZES = {
    "XCV": (1, 8),
    "XLK": (1, 8),
    "XMI": (4, 1.32),
    "XMC1": (4, 1.32),
    "XMC2": (4, 1.32),
    "XTL": (4, 10),
    "XPC1": (0.42, 20),
    "XPC2": (0.42, 20),
    "XPC3": (0.42, 20),
    "XPC4": (0.42, 20),
    "XPH": (12, 0.55),
    "XCL": (0.42, 8),
    "XCAP": (4, 5.2),
    "XHD": (0.42, 8),
    "XD": (1, 8),  # every cone and HC diffusor
    "RCL": (0.5, 0.5),  # met1 link from pixel 0's cone node to cl
}
PIXELS = 16
BUS_WIDTH = 320


def size(name):
    width, length = SIZES[name]
    return nm(width), nm(length)


# DRAWING


def tie(cell, x, y, line):
    """li at (x, y) to a bias line, by a met1 run where the line's bus lies elsewhere."""
    stack(cell, x, y)
    if y != BUS[line]:
        rect(cell, "met1", x - 130, y, x + 130, BUS[line])
    via(cell, x, BUS[line])


def transistors(cell, kind, x, y, names, side, gate_y):
    """Diffusion columns from (x, y) to the right under one gate band, contacted at both ends.

    Returns the bottom and top li pads of each column and the li pad of the gate contact."""
    length = size(names[0])[1]
    height = 2 * SOURCE + length
    pads, left = [], x
    for name in names:
        width = size(name)[0]
        rect(cell, "diff", left, y, left + width, y + height)
        pad = []
        for bottom in (y + 60, y + height - 60 - CUT):
            cuts = cut_row(cell, "licon", left, left + width, bottom)
            far = y if bottom == y + 60 else y + height
            pad.append(rect(cell, "li", cuts.left - 80, min(bottom, far), cuts.right + 80, max(bottom + CUT, far)))
        pads.append(pad)
        left += width + DIFF_SPACE
    right = left - DIFF_SPACE
    rect(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + height + IMPLANT)
    low, high = (x - REACH, right + ENDCAP) if side == "left" else (x - ENDCAP, right + REACH)
    rect(cell, "poly", low, y + SOURCE, high, y + SOURCE + length)
    contact = x - CONTACT_GAP - CUT if side == "left" else right + CONTACT_GAP
    cut = rect(cell, "licon", contact, gate_y - CUT // 2, contact + CUT, gate_y + CUT // 2)
    rect(cell, "npc", cut.left - 100, cut.bottom - 100, cut.right + 100, cut.top + 100)
    gate = rect(cell, "li", cut.left - 80, cut.bottom - 80, cut.right + 80, cut.top + 80)
    return pads, gate


# FLOORPLAN
# x runs along the row from the left edge of XLK in each pixel, y up from the bottom edge of the array.
NMOS = ("XLK", "XCV", "XHD", "XCL", "XCAP")
NMOS_GATE = {"XLK": 1100, "XCV": 1900, "XCAP": 2700, "XHD": 3500, "XCL": 4300}  # contact heights in the row; the vdd line of XCAP screens hold from vr
NMOS_LINE = {"XLK": "vu", "XCV": "vr", "XHD": "hold", "XCAP": "vdd_n"}
MIRROR = ("XMI", "XMC1", "XMC2")  # stacked, drain down
CHAIN = ("XPC4", "XPC3", "XPC2", "XPC1")
DIFFUSOR_WIDTH, DIFFUSOR_LENGTH = size("XD")
DIFFUSOR_SPAN = 2 * SOURCE + DIFFUSOR_LENGTH


def height(name):
    return 2 * SOURCE + size(name)[1]


Y_NMOS = TAP + TAP_GAP
Y_T1 = Y_NMOS + max(height(name) for name in NMOS) + TAP_GAP
Y_HC = Y_T1 + TAP + 350
Y_CONE = Y_HC + DIFFUSOR_WIDTH + REACH + POLY_SPACE + ENDCAP
Y_T2 = Y_CONE + DIFFUSOR_WIDTH + CONTACT_GAP + CUT + 250
Y_WELL = Y_T2 + TAP + WELL_GAP
Y_PMOS = Y_WELL + WELL_GAP
Y_MIRROR = {name: Y_PMOS + sum(height(other) + DIFF_SPACE for other in MIRROR[:k]) for k, name in enumerate(MIRROR)}
# The n-tap sits no lower than the latch-up rule allows for the top of XPH, since a short mirror would pull it
# away from the pair.
Y_NTAP = max(Y_MIRROR["XMC2"] + height("XMC2") + TAP_GAP,
             Y_PMOS + height("XPC1") + DIFF_SPACE + height("XPH") - LATCHUP - TAP)
Y_TL = Y_NTAP + TAP + TAP_GAP
Y_PH = max(Y_PMOS + height("XPC1"), Y_TL + height("XTL")) + DIFF_SPACE
WELL_TOP = Y_PH + height("XPH") + WELL_GAP
Y_TOP = WELL_TOP + WELL_GAP
HEIGHT = Y_TOP + TAP

X_NMOS = {}
NMOS_WIDTH = 0
for name in NMOS:
    X_NMOS[name] = NMOS_WIDTH
    NMOS_WIDTH += size(name)[0] + REACH + POLY_SPACE + ENDCAP

H_SPINE = 170  # over the gate contacts of the mirror and XPH
M_SPINE = 755  # drains of XLK and XMI
C_SPINE = 2355  # over XCV, lands on the drains of XMC1 and XMC2
X_PMOS = H_SPINE + CUT // 2 + CONTACT_GAP
X_SUPPLY = X_PMOS + 3300  # the mirror's sources
X_CHAIN = X_PMOS + max(max(size(name)[0] for name in MIRROR) + ENDCAP, size("XTL")[0] + REACH) + POLY_SPACE + REACH
PITCH = max(NMOS_WIDTH, max(size("XPH")[0], X_CHAIN - X_PMOS + 4 * size("XPC1")[0] + 3 * DIFF_SPACE) + ENDCAP + POLY_SPACE + REACH)

BUS = {
    "vcl": Y_NMOS + 60 + CUT // 2,
    **{line: Y_NMOS + NMOS_GATE[name] for name, line in NMOS_LINE.items()},
    "vh": Y_HC + DIFFUSOR_WIDTH + CONTACT_GAP + CUT // 2,
    "vg": Y_CONE + DIFFUSOR_WIDTH + CONTACT_GAP + CUT // 2,
    "vdd": Y_NTAP + TAP // 2,
    "vt": Y_TL + SOURCE + 600,
}

# DIFFUSOR ROWS
# Both networks use one cell in one orientation, so their offsets match. Each diffusor runs from its
# pixel's spine to the next pixel's, and the unused ones are tied to the tap beside their row.
ROWS = (("hc", Y_HC, H_SPINE, "vh", Y_T1), ("cone", Y_CONE, C_SPINE, "vg", Y_T2))


# CELLS


def pixel_devices(layout):
    cell = layout.create_cell("pixel_devices")
    pads = {}

    def draw(kind, x, y, names, side, gate_y):
        columns, pads[names[0] + ".gate"] = transistors(cell, kind, x, y, names, side, gate_y)
        pads.update(zip(names, columns))

    for name in NMOS:
        draw("n", X_NMOS[name], Y_NMOS, [name], "right", Y_NMOS + NMOS_GATE[name])
    for name in MIRROR:
        draw("p", X_PMOS, Y_MIRROR[name], [name], "left", Y_MIRROR[name] + height(name) // 2)
    draw("p", X_PMOS, Y_TL, ["XTL"], "right", BUS["vt"])
    draw("p", X_CHAIN, Y_PMOS, CHAIN, "left", center(pads["XMC1"][0])[1])
    draw("p", X_PMOS, Y_PH, ["XPH"], "left", Y_PH + height("XPH") // 2)

    # well tap and supply
    tap_strip(cell, "n", X_PMOS, X_PMOS + max(size(name)[0] for name in (*MIRROR, "XTL")), Y_NTAP)
    put(cell, "li", span(pads["XMC2"][1], pads["XTL"][0]))
    rect(cell, "met1", X_SUPPLY - 130, center(pads["XMI"][1])[1], X_SUPPLY + 130, BUS["vdd"])
    for name in ("XMI", "XMC1"):
        stack(cell, X_SUPPLY, center(pads[name][1])[1])
    tie(cell, X_SUPPLY, BUS["vdd"], "vdd")
    return cell, pads


def pixel(layout, devices, pads):
    cell = layout.create_cell("pixel")
    cell.insert(db.CellInstArray(devices.cell_index(), db.Trans()))

    # horizontal-cell node
    low = put(cell, "li", span(pads["XLK"][0], pads["XCV"][0], spot(H_SPINE, center(pads["XLK"][0])[1], 330)))
    high = center(pads["XPH.gate"])[1]
    rect(cell, "met1", H_SPINE - 130, center(low)[1], H_SPINE + 130, high)
    square(cell, "li", H_SPINE, Y_HC + DIFFUSOR_WIDTH // 2, 330)
    for y in (center(low)[1], Y_HC + DIFFUSOR_WIDTH // 2, high):
        stack(cell, H_SPINE, y)

    # mirror node
    low, high = center(pads["XLK"][1])[1], center(pads["XMI"][0])[1]
    rect(cell, "met1", M_SPINE - 130, low, M_SPINE + 130, high)
    for y in (low, high):
        stack(cell, M_SPINE, y)
    gate, drain = pads["XMI.gate"], pads["XMI"][0]
    rect(cell, "li", gate.left, drain.bottom, gate.right, pads["XMC2.gate"].top)
    rect(cell, "li", gate.left, drain.bottom, drain.right, drain.top)

    # cone node
    cap_bottom, cap_top = pads["XCAP"]
    rect(cell, "li", cap_bottom.left, cap_bottom.bottom, cap_bottom.left + 230, max(cap_top.top, pads["XCV"][1].top))
    low = put(cell, "li", span(pads["XCV"][1], pads["XHD"][1], pads["XCL"][1], db.Box(cap_bottom.left, pads["XCV"][1].bottom, cap_bottom.left + 230, pads["XCV"][1].top)))
    gate = pads["XCL.gate"]
    rect(cell, "li", gate.left, gate.bottom, gate.right, low.top)
    copy, gate = pads["XMC1"][0], pads["XPC4.gate"]
    rect(cell, "li", copy.left, copy.bottom, gate.right, copy.top)
    low, high = center(pads["XCV"][1])[1], center(pads["XMC2"][0])[1]
    rect(cell, "met1", C_SPINE - 130, low, C_SPINE + 130, high)
    square(cell, "li", C_SPINE, Y_CONE + DIFFUSOR_WIDTH // 2, 330)
    for y in (low, Y_CONE + DIFFUSOR_WIDTH // 2, center(copy)[1], high):
        stack(cell, C_SPINE, y)

    # clamp and hold sources
    put(cell, "li", span(pads["XHD"][0], pads["XCL"][0]))
    tie(cell, (pads["XHD"][0].right + pads["XCL"][0].left) // 2, BUS["vcl"], "vcl")

    # bias gates
    for name, line in NMOS_LINE.items():
        tie(cell, *center(pads[name + ".gate"]), line)
    tie(cell, *center(pads["XTL.gate"]), "vt")

    # output pair, tail and chain
    tail, pair = pads["XPC4"][1], pads["XPH"][0]
    rect(cell, "li", pads["XTL"][1].left, pads["XTL"][1].bottom, tail.right, tail.top)
    rect(cell, "li", tail.left, tail.bottom, tail.right, pair.top)
    put(cell, "li", span(pads["XPC4"][0], pads["XPC3"][0]))
    put(cell, "li", span(pads["XPC3"][1], pads["XPC2"][1]))
    put(cell, "li", span(pads["XPC2"][0], pads["XPC1"][0]))
    drain = pads["XPH"][1]
    rect(cell, "li", drain.left, drain.bottom, drain.right, Y_TOP + TAP)
    x, y = center(pads["XPC1"][1])
    stack(cell, x, y)
    via(cell, x, y)
    rect(cell, "met2", x - 160, y, x + 160, HEIGHT)
    return cell


def dummy(layout, devices, pads):
    """The pixel's devices with every NMOS terminal on vss and every PMOS terminal on vdd."""
    cell = layout.create_cell("pixel_dummy")
    cell.insert(db.CellInstArray(devices.cell_index(), db.Trans()))
    rect(cell, "li", pads["XLK"][0].left - 5, 0, pads["XCAP.gate"].right, Y_T1 + TAP)
    rect(cell, "li", pads["XMI.gate"].left, Y_PMOS, max(pads["XPH"][1].right, pads["XPC1"][1].right), pads["XPH"][1].top)
    return cell


def diffusor(layout):
    cell = layout.create_cell("diffusor")
    (pads,), gate = transistors(cell, "n", 0, 0, ["XD"], "right", SOURCE + DIFFUSOR_LENGTH // 2)
    return cell, pads, gate


def array(layout):
    top = layout.create_cell("newlume_array")
    devices, pads = pixel_devices(layout)
    cells = {"pixel": pixel(layout, devices, pads), "dummy": dummy(layout, devices, pads)}
    unit, ends, gate = diffusor(layout)

    first = 3000  # room for the supply links
    slots = range(-1, PIXELS + 1)
    origin = {slot: first + (slot + 1) * PITCH for slot in slots}
    left, right = first - 2600, origin[PIXELS] + PITCH + 2300

    # PIXELS
    for slot in slots:
        kind = "pixel" if 0 <= slot < PIXELS else "dummy"
        top.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(origin[slot], 0)))

    # DIFFUSORS
    # Slot 15 leads from pixel 15 to the right pins, and slot -1 stays a dummy.
    for slot in slots:
        for network, y, spine, line, tap in ROWS:
            place = db.Trans(db.Trans.R90, origin[slot] + spine + 430 + DIFFUSOR_SPAN, y)
            top.insert(db.CellInstArray(unit.cell_index(), place))
            drawn = [place * box for box in (*ends, gate)]
            if 0 <= slot < PIXELS:
                middle = y + DIFFUSOR_WIDTH // 2
                rect(top, "li", origin[slot] + spine - 165, middle - 165, drawn[1].right, middle + 165)
                rect(top, "li", drawn[0].left, middle - 165, origin[slot + 1] + spine + 165, middle + 165)
                tie(top, *center(drawn[2]), line)
            else:
                for box in drawn:
                    rect(top, "li", box.left, min(box.bottom, tap), box.right, max(box.top, tap + TAP))

    # ROW ENDS
    # Each pin leaves on met2 along its row's middle and runs to the array's edge, between the bias buses.
    hc, cone = (y + DIFFUSOR_WIDTH // 2 for _, y, *_ in ROWS)
    for spine, y in ((H_SPINE, hc), (C_SPINE, cone)):
        end = origin[PIXELS] + spine
        square(top, "li", end, y, 330)
        stack(top, end, y)
        via(top, end, y)
        rect(top, "met2", end, y - PAD // 2, right, y + PAD // 2)
    via(top, origin[0] + H_SPINE, hc)
    rect(top, "met2", left, hc - PAD // 2, origin[0] + H_SPINE, hc + PAD // 2)

    # The cone link is met1 under the resistor marker, so that cl extracts as a net of its own beside c0.
    width, length = size("RCL")
    start = origin[0] + C_SPINE + 130
    link = rect(top, "met1", start, cone - width // 2, start + length + 400, cone + width // 2)
    rect(top, "met1res", start, link.bottom, start + length, link.top)
    via(top, start + length + 200, cone)
    rect(top, "met2", left, cone - PAD // 2, start + length + 200, cone + PAD // 2)

    # TAPS, WELL AND LINES
    tap_strip(top, "p", left, right, 0, rail=True)
    tap_strip(top, "p", left, right, Y_T1)
    tap_strip(top, "p", left, right, Y_T2)
    tap_strip(top, "p", left, right, Y_TOP, rail=True)
    rect(top, "nwell", left, Y_WELL, right, WELL_TOP)
    for y in BUS.values():
        rect(top, "met2", left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)

    # SUPPLY LINKS
    # The NMOS row's vdd bus and the taps between the rows join the rails at both ends of the row.
    for ground, supply in ((left + 300, left + 1200), (right - 300, right - 1200)):
        rect(top, "met1", ground - 250, 0, ground + 250, HEIGHT)
        for y in (Y_T1, Y_T2):
            stack(top, ground, y + TAP // 2)
        rect(top, "met1", supply - 250, BUS["vdd_n"], supply + 250, BUS["vdd"])
        for line in ("vdd_n", "vdd"):
            via(top, supply, BUS[line])

    # PORT LABELS
    for line, y in BUS.items():
        if line != "vdd_n":
            label(top, line, "met2_label", left + 100, y)
    label(top, "vss", "met1_label", left + 100, TAP // 2)
    for name, y in (("hl", hc), ("cl", cone)):
        label(top, name, "met2_label", left + 100, y)
    for name, y in (("hr", hc), ("cr", cone)):
        label(top, name, "met2_label", right - 100, y)
    out = center(pads["XPC1"][1])[0]
    for index in range(PIXELS):
        label(top, f"c{index}", "met1_label", origin[index] + C_SPINE, Y_CONE + DIFFUSOR_WIDTH // 2)
        label(top, f"out{index}", "met2_label", origin[index] + out, HEIGHT - 200)
    return top



if __name__ == "__main__":
    write_gds(array, sys.argv[1])
