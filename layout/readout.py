import sys

import klayout.db as db

from kit import (CONTACT_GAP, CUT, CUT_PITCH, DIFF_SPACE, ENDCAP, IMPLANT, REACH, SOURCE, TAP, TAP_GAP, center,
                 cut_row, label, nm, rect, square, stack, tap_strip, via, via2, write_gds)
from newlume_array import PITCH

PIXELS = 16

# DEVICE SIZES
# W and L in um as in cells/readout.spice. The dump pair is drawn as 15 units of a mirror input's size, one
# beside each of the first 15 slices, and LVS merges them.
SELECT = (0.42, 1)  # XSEL, XDMP, XINVN, XINVP
MIRROR = (0.8, 6)  # XMIRIN, XMIROUT, and each unit of XMIRDMP
CASCODE = (0.5, 1)  # XCASIN, XCASOUT, and each unit of XCASDMP
LEAK = (0.42, 1)  # XLEAK0 to XLEAK4
DUMMY_WIDTH = 0.42
DUMP_UNITS = 15
LEAKS = 5

# RULES
# Lengths in nm. The others come from the array.
MIDDLE = 340  # diffusion between two gates in series, with its contact
WIDTH = 320  # met1 and met2 lines
WELL = 180  # nwell beyond the p diffusion and the n tap
DUMMY_GAP = 600  # a dummy's own gate ends a poly space from its neighbour's
CONTACT_SPACE = 2 * CONTACT_GAP + CUT + 40  # between two diffusions, room for a gate contact
IMPLANT_SPACE = 380

# FLOORPLAN
# y runs up from the bottom edge of the lower tap rail, x along the row from the left edge of pixel 0's slice.
Y_SLICE = 1100  # the inverter's p implant keeps its space from the lower rail's

# slice columns, from the slice's left edge
X_TAP = 600
X_PMOS = X_TAP + TAP + TAP_GAP
X_NMOS = X_PMOS + nm(SELECT[0]) + CONTACT_SPACE + 160
X_STEER = X_NMOS + nm(SELECT[0]) + 900
X_SEL = (X_PMOS + nm(SELECT[0]) + X_NMOS) // 2  # gate contact of the select band
X_OUT = X_STEER + nm(SELECT[0]) // 2
X_UNIT = X_STEER + nm(SELECT[0]) + 2 * IMPLANT + IMPLANT_SPACE  # dump unit, and the mirror block in the last slice

SEL_BAND = (Y_SLICE + SOURCE, Y_SLICE + SOURCE + nm(SELECT[1]))
SELB_BAND = (SEL_BAND[1] + MIDDLE, SEL_BAND[1] + MIDDLE + nm(SELECT[1]))
STEER_TOP = SELB_BAND[1] + SOURCE
LINE = {
    "bus": Y_SLICE + 115,
    "vcas": Y_SLICE + 900,  # met3
    "dumpin": Y_SLICE + 2100,
    "dump": STEER_TOP - 115,
    "vdd": STEER_TOP + 445,
}

# mirror block rows: a dummy row, the input row (XMIRIN, XCASIN), the output row (XMIROUT, XCASOUT), a dummy row
Y_DUMMY_LOW = 1100  # its gate contacts keep their space from the rail's tap
Y_INPUT = Y_DUMMY_LOW + nm(DUMMY_WIDTH) + DUMMY_GAP
Y_OUTPUT = Y_INPUT + nm(MIRROR[0]) + CONTACT_SPACE
Y_DUMMY_HIGH = Y_OUTPUT + nm(MIRROR[0]) + DUMMY_GAP
Y_TOP_RAIL = Y_DUMMY_HIGH + nm(DUMMY_WIDTH) + REACH + 200
HEIGHT = Y_TOP_RAIL + TAP


# DRAWING


def hline(cell, layer, x1, x2, y):
    return rect(cell, layer, x1, y - WIDTH // 2, x2, y + WIDTH // 2)


def vline(cell, layer, x, y1, y2):
    return rect(cell, layer, x - WIDTH // 2, y1, x + WIDTH // 2, y2)


def implant(kind):
    return "nsdm" if kind == "n" else "psdm"


def cut_column(cell, x, y1, y2):
    """Cuts of 170 nm centred along [y1, y2], 60 nm in from its ends, with their left edge at x."""
    count = max(1, (y2 - y1 - 120 - CUT) // CUT_PITCH + 1)
    start = (y1 + y2 - (count - 1) * CUT_PITCH - CUT) // 2
    start -= start % 5
    for k in range(count):
        rect(cell, "licon", x, start + k * CUT_PITCH, x + CUT, start + k * CUT_PITCH + CUT)
    return db.Box(x, start, x + CUT, start + (count - 1) * CUT_PITCH + CUT)


def column(cell, kind, x, y, width, gates):
    """A diffusion column from (x, y) upward with a gate of each length in gates, under horizontal poly, contacted
    at both ends and between gates. Returns the li pads from the bottom up and the (bottom, top) of each gate."""
    spans, level = [], y + SOURCE
    for length in gates:
        spans.append((level, level + length))
        level += length + MIDDLE
    top = level - MIDDLE + SOURCE
    rect(cell, "diff", x, y, x + width, top)
    rect(cell, implant(kind), x - IMPLANT, y - IMPLANT, x + width + IMPLANT, top + IMPLANT)
    cuts = cut_row(cell, "licon", x, x + width, y + 60)
    pads = [rect(cell, "li", cuts.left - 80, y, cuts.right + 80, cuts.top)]
    for (_, high), (low, _) in zip(spans, spans[1:]):
        cuts = cut_row(cell, "licon", x, x + width, (high + low - CUT) // 2)
        pads.append(rect(cell, "li", cuts.left - 80, cuts.bottom, cuts.right + 80, cuts.top))
    cuts = cut_row(cell, "licon", x, x + width, top - 60 - CUT)
    pads.append(rect(cell, "li", cuts.left - 80, cuts.bottom, cuts.right + 80, top))
    return pads, spans


def strip(cell, x, y, width, gates, gaps=()):
    """An n diffusion strip from (x, y) rightward, width high, with a gate of each length in gates under vertical
    poly and the given diffusion between gates (MIDDLE by default), contacted at both ends and between gates.
    Returns the li pads from the left and the (left, right) of each gate."""
    spans, level = [], x + SOURCE
    gaps = list(gaps) + [MIDDLE] * len(gates)
    for length, gap in zip(gates, gaps):
        spans.append((level, level + length))
        level += length + gap
    right = spans[-1][1] + SOURCE
    rect(cell, "diff", x, y, right, y + width)
    rect(cell, "nsdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    cuts = cut_column(cell, x + 60, y, y + width)
    pads = [rect(cell, "li", x, cuts.bottom - 80, cuts.right + 80, cuts.top + 80)]
    for (_, high), (low, _) in zip(spans, spans[1:]):
        cuts = cut_column(cell, (high + low - CUT) // 2, y, y + width)
        pads.append(rect(cell, "li", cuts.left - 80, cuts.bottom - 80, cuts.right + 80, cuts.top + 80))
    cuts = cut_column(cell, right - 60 - CUT, y, y + width)
    pads.append(rect(cell, "li", cuts.left - 80, cuts.bottom - 80, right, cuts.top + 80))
    return pads, spans


def gate_contact(cell, x, y):
    cut = square(cell, "licon", x, y, CUT)
    rect(cell, "npc", cut.left - 100, cut.bottom - 100, cut.right + 100, cut.top + 100)
    return rect(cell, "li", cut.left - 80, cut.bottom - 80, cut.right + 80, cut.top + 80)


def riser(cell, x, y):
    """li up to met3 at one spot; the li must already be there."""
    stack(cell, x, y)
    via(cell, x, y)
    via2(cell, x, y)


def tie(cell, box, rail_y):
    """li from a pad to a rail."""
    rect(cell, "li", box.left, min(box.bottom, rail_y), box.right, max(box.top, rail_y))


# STEERING SLICE
# The select band gates the inverter pair and XSEL. XSEL and XDMP share the diffusion of OUT, with the bus below
# and the dump line above.


def steering_slice(layout):
    cell = layout.create_cell("readout_slice")
    width = nm(SELECT[0])
    length = nm(SELECT[1])

    pmos, _ = column(cell, "p", X_PMOS, Y_SLICE, width, [length])
    nmos, _ = column(cell, "n", X_NMOS, Y_SLICE, width, [length])
    steer, _ = column(cell, "n", X_STEER, Y_SLICE, width, [length, length])
    rect(cell, "poly", X_PMOS - ENDCAP, SEL_BAND[0], X_STEER + width + ENDCAP, SEL_BAND[1])
    rect(cell, "poly", X_STEER - REACH, SELB_BAND[0], X_STEER + width + ENDCAP, SELB_BAND[1])

    # well and its tap
    top = Y_SLICE + 2 * SOURCE + length
    rect(cell, "nwell", X_TAP - WELL, Y_SLICE - WELL, X_PMOS + width + WELL, top + WELL)
    rect(cell, "tap", X_TAP, Y_SLICE, X_TAP + TAP, top)
    rect(cell, "nsdm", X_TAP - IMPLANT, Y_SLICE - IMPLANT, X_TAP + TAP + IMPLANT, top + IMPLANT)
    cut_column(cell, X_TAP + (TAP - CUT) // 2, Y_SLICE, top)
    rect(cell, "li", X_TAP, Y_SLICE, X_TAP + TAP, top)
    rect(cell, "li", X_TAP, pmos[0].bottom, pmos[0].right, pmos[0].top)
    riser_x = X_TAP + TAP // 2
    rect(cell, "li", riser_x - 165, top, riser_x + 165, LINE["vdd"] + 165)
    stack(cell, riser_x, LINE["vdd"])

    # select input
    pad = gate_contact(cell, X_SEL, (SEL_BAND[0] + SEL_BAND[1]) // 2)
    stack(cell, *center(pad))
    via(cell, *center(pad))
    vline(cell, "met2", X_SEL, 0, center(pad)[1])

    # inverter output to the dump switch
    rect(cell, "li", pmos[1].left, pmos[1].bottom, nmos[1].right, pmos[1].top)
    pad = gate_contact(cell, X_STEER - CONTACT_GAP - CUT // 2, (SELB_BAND[0] + SELB_BAND[1]) // 2)
    rect(cell, "li", nmos[1].left, nmos[1].bottom, nmos[1].right, pad.top)
    rect(cell, "li", nmos[1].left, pad.bottom, pad.right, pad.top)

    # inverter source to the lower rail
    tie(cell, nmos[0], 0)

    # bus, output and dump
    stack(cell, X_OUT, LINE["bus"])
    stack(cell, X_OUT, center(steer[1])[1])
    via(cell, X_OUT, center(steer[1])[1])
    vline(cell, "met2", X_OUT, center(steer[1])[1], HEIGHT)
    stack(cell, X_OUT, LINE["dump"])
    return cell


# DUMP UNIT
# One unit of the dump diode (on its side, gate contact on the dump line) and one of its cascode, sharing the
# dumpin line with the other units.


def dump_unit(layout):
    cell = layout.create_cell("readout_dump_unit")
    width, length = nm(MIRROR[0]), nm(MIRROR[1])
    low = LINE["dump"] - CONTACT_GAP - CUT // 2 - width
    mirror, ((left, right),) = strip(cell, X_UNIT, low, width, [length])
    rect(cell, "poly", left, low - ENDCAP, right, low + width + REACH)
    contact = gate_contact(cell, (left + right) // 2, LINE["dump"])
    stack(cell, *center(contact))
    tie(cell, mirror[0], 0)
    stack(cell, center(mirror[1])[0], LINE["dumpin"])

    # cascode, drain on the dump line
    width, length = nm(CASCODE[0]), nm(CASCODE[1])
    x = mirror[1].right + DIFF_SPACE
    bottom = LINE["dump"] + 115 - 2 * SOURCE - length
    cascode, (span,) = column(cell, "n", x, bottom, width, [length])
    rect(cell, "poly", x - ENDCAP, span[0], x + width + REACH, span[1])
    contact = gate_contact(cell, x + width + CONTACT_GAP + CUT // 2, span[0] + 155)
    rect(cell, "li", contact.left, LINE["vcas"] - 165, contact.right, contact.top)
    riser(cell, center(contact)[0], LINE["vcas"])
    stack(cell, center(cascode[1])[0], LINE["dump"])
    rect(cell, "li", mirror[1].left, cascode[0].bottom, cascode[0].right, cascode[0].top)
    rect(cell, "li", mirror[1].left, cascode[0].bottom, mirror[1].right, mirror[1].top)
    return cell, center(contact)[0]


# MIRROR BLOCK
# Both mirror devices lie on their side in one row each, between dummy rows, with the bus contact between them.
# Each cascode continues its mirror device's row, so the source meets the drain on li, and the leakage-match
# devices stand in a column of rows beside the output cascode's drain.


def dummy_row(cell, x, y, gates, gaps, rail_y):
    """A strip with every terminal on vss, its gates contacted on the side towards the rail."""
    pads, spans = strip(cell, x, y, nm(DUMMY_WIDTH), gates, gaps)
    down = rail_y < y
    for left, right in spans:
        low, high = (y - REACH, y + nm(DUMMY_WIDTH) + ENDCAP) if down else (y - ENDCAP, y + nm(DUMMY_WIDTH) + REACH)
        rect(cell, "poly", left, low, right, high)
        contact_y = y - CONTACT_GAP - CUT // 2 if down else y + nm(DUMMY_WIDTH) + CONTACT_GAP + CUT // 2
        tie(cell, gate_contact(cell, (left + right) // 2, contact_y), rail_y)
    for pad in pads:
        tie(cell, pad, rail_y)
    return pads


def mirror_block(cell, x):
    ports = {}
    mirror_width, length6 = nm(MIRROR[0]), nm(MIRROR[1])
    cascode_width, length1 = nm(CASCODE[0]), nm(CASCODE[1])

    # mirror and cascode rows
    rows = {}
    cascode_x = x + 2 * SOURCE + length6 + DIFF_SPACE
    for name, y in (("input", Y_INPUT), ("output", Y_OUTPUT)):
        mirror, (span,) = strip(cell, x, y, mirror_width, [length6])
        y_cascode = y + (mirror_width - cascode_width) // 2
        cascode, (cascode_span,) = strip(cell, cascode_x, y_cascode, cascode_width, [length1])
        rect(cell, "li", mirror[1].left, cascode[0].bottom, cascode[0].right, cascode[0].top)
        rows[name] = mirror, cascode
    rect(cell, "poly", span[0], Y_INPUT - ENDCAP, span[1], Y_OUTPUT + mirror_width + ENDCAP)
    rect(cell, "poly", cascode_span[0], Y_INPUT - ENDCAP, cascode_span[1], Y_OUTPUT + mirror_width + ENDCAP)
    between = (Y_INPUT + mirror_width + Y_OUTPUT) // 2
    bus_contact = gate_contact(cell, (span[0] + span[1]) // 2, between)
    vcas_contact = gate_contact(cell, (cascode_span[0] + cascode_span[1]) // 2, between)

    # dummies
    gates, gaps = [length6, length1], [cascode_x + SOURCE - span[1]]
    dummy_row(cell, x, Y_DUMMY_LOW, gates, gaps, 0)
    dummy_row(cell, x, Y_DUMMY_HIGH, gates, gaps, Y_TOP_RAIL)

    # sources to both rails
    for mirror, _ in rows.values():
        rect(cell, "li", mirror[0].left, 0, mirror[0].right, HEIGHT)

    # bus
    input_cascode = rows["input"][1]
    bus_x = center(input_cascode[1])[0]
    stack(cell, *center(bus_contact))
    vline(cell, "met1", center(bus_contact)[0], LINE["bus"], center(bus_contact)[1])
    stack(cell, bus_x, center(input_cascode[1])[1])
    vline(cell, "met1", bus_x, LINE["bus"], center(input_cascode[1])[1])
    ports["bus"] = bus_x

    # vcas
    riser(cell, *center(vcas_contact))
    x_vcas = center(vcas_contact)[0]
    rect(cell, "met3", x_vcas - 250, LINE["vcas"] - 250, x_vcas + 250, center(vcas_contact)[1] + 250)
    ports["vcas"] = x_vcas

    # leakage match, drains on iout and sources on mirrorout
    output_cascode = rows["output"][1]
    leak_x = output_cascode[1].right + DIFF_SPACE
    width, length = nm(LEAK[0]), nm(LEAK[1])
    levels = [Y_DUMMY_HIGH + nm(DUMMY_WIDTH) - width - k * (width + DIFF_SPACE) for k in range(LEAKS)]
    leaks = [strip(cell, leak_x, y, width, [length]) for y in levels]
    left, right = leaks[0][1][0]
    rect(cell, "poly", left, levels[-1] - ENDCAP, right, levels[0] + width + REACH)
    tie(cell, gate_contact(cell, (left + right) // 2, levels[0] + width + CONTACT_GAP + CUT // 2), Y_TOP_RAIL)
    drains = leaks[0][0][0] + leaks[-1][0][0]
    sources = leaks[0][0][1] + leaks[-1][0][1]
    rect(cell, "li", drains.left, drains.bottom, drains.right, drains.top)
    rect(cell, "li", sources.left, sources.bottom, sources.right, sources.top)
    rect(cell, "li", output_cascode[1].left, output_cascode[1].bottom, drains.right, output_cascode[1].top)

    # iout down to the lower edge, mirrorout across the output cascode on met1
    iout_x, iout_y = center(drains)[0], drains.bottom + 165
    stack(cell, iout_x, iout_y)
    via(cell, iout_x, iout_y)
    vline(cell, "met2", iout_x, 0, iout_y)
    ports["iout"] = iout_x
    out_y = center(output_cascode[0])[1]
    stack(cell, center(output_cascode[0])[0], out_y)
    stack(cell, center(sources)[0], out_y)
    hline(cell, "met1", center(output_cascode[0])[0], center(sources)[0], out_y)

    # one implant over the block keeps the rows' implants from leaving narrow gaps
    high = Y_DUMMY_HIGH + nm(DUMMY_WIDTH) + IMPLANT
    rect(cell, "nsdm", x - IMPLANT, Y_DUMMY_LOW - IMPLANT, sources.right + IMPLANT, high)
    return sources.right, ports


# TOP


def readout(layout):
    top = layout.create_cell("readout")
    unit = steering_slice(layout)
    for index in range(PIXELS):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(index * PITCH, 0)))
    dump, vcas_x = dump_unit(layout)
    for index in range(DUMP_UNITS):
        top.insert(db.CellInstArray(dump.cell_index(), db.Trans(index * PITCH, 0)))
    end, ports = mirror_block(top, (PIXELS - 1) * PITCH + X_UNIT)

    # rails and lines
    left, right = -1200, end + 1200
    tap_strip(top, "p", left, right, 0, rail=True)
    tap_strip(top, "p", left, right, Y_TOP_RAIL, rail=True)
    for x in (left + 350, right - 350):
        rect(top, "met1", x - 250, 0, x + 250, HEIGHT)
    last = (DUMP_UNITS - 1) * PITCH
    hline(top, "met1", X_OUT - 160, ports["bus"] + 160, LINE["bus"])
    hline(top, "met1", X_OUT - 160, (PIXELS - 1) * PITCH + X_OUT + 160, LINE["dump"])
    hline(top, "met1", X_UNIT, last + X_UNIT + 2 * SOURCE + nm(MIRROR[1]), LINE["dumpin"])
    hline(top, "met1", X_TAP + TAP // 2 - 160, (PIXELS - 1) * PITCH + X_TAP + TAP // 2 + 160, LINE["vdd"])
    rect(top, "met3", vcas_x - 250, LINE["vcas"] - 250, ports["vcas"] + 250, LINE["vcas"] + 250)

    # PORT LABELS
    for index in range(PIXELS):
        label(top, f"out{index}", "met2_label", index * PITCH + X_OUT, HEIGHT - 200)
        label(top, f"sel{index}", "met2_label", index * PITCH + X_SEL, 200)
    label(top, "iout", "met2_label", ports["iout"], 200)
    label(top, "vcas", "met3_label", vcas_x, LINE["vcas"])
    label(top, "vdd", "met1_label", X_TAP + TAP // 2, LINE["vdd"])
    label(top, "vss", "met1_label", left + 350, TAP // 2)
    return top


if __name__ == "__main__":
    write_gds(readout, sys.argv[1])
