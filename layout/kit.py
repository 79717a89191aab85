from pathlib import Path

import klayout.db as db

# LAYERS
# GDS layer and datatype; the pin layers carry the labels that Magic turns into LEF pins
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "met1_label": (68, 5), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "polyres": (66, 13), "rpm": (86, 20),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "via3": (70, 44), "met4": (71, 20),
    "met4_label": (71, 5), "met4_pin": (71, 16), "met1res": (68, 13), "boundary": (235, 4),
}

# RULES
# Lengths in nm, a little above the kit's minimum where that costs nothing.
CUT = 170  # licon and mcon
CUT_PITCH = 360
SOURCE = 305  # diffusion beyond the gate: contact, its space to the gate and its enclosure
ENDCAP = 150
REACH = 500  # poly beyond the diffusion on the gate-contact side
CONTACT_GAP = 250  # poly contact to diffusion
POLY_SPACE = 250
DIFF_SPACE = 300
TAP_GAP = 300  # diffusion to tap
WELL_GAP = 400  # well edge to tap or p-diffusion, so that the two psdm shapes keep their space
TAP = 410
IMPLANT = 150
LATCHUP = 13500  # p-diffusion to the nearest n-tap, under the 15 um latch-up rule
PAD = 320  # metal around a via


def nm(um):
    return 5 * round(um * 200)

# DRAWING


def put(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def rect(cell, layer, x1, y1, x2, y2):
    return put(cell, layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def spot(x, y, side):
    return db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def square(cell, layer, x, y, side):
    return put(cell, layer, spot(x, y, side))


def cut_row(cell, layer, x1, x2, y):
    """Cuts of 170 nm centred along [x1, x2], 60 nm in from its ends, with their bottom at y."""
    count = max(1, (x2 - x1 - 120 - CUT) // CUT_PITCH + 1)
    start = (x1 + x2 - (count - 1) * CUT_PITCH - CUT) // 2
    start -= start % 5
    for k in range(count):
        rect(cell, layer, start + k * CUT_PITCH, y, start + k * CUT_PITCH + CUT, y + CUT)
    return db.Box(start, y, start + (count - 1) * CUT_PITCH + CUT, y + CUT)


def via(cell, x, y):
    square(cell, "met1", x, y, PAD)
    square(cell, "via", x, y, 150)
    square(cell, "met2", x, y, PAD)


def via2(cell, x, y):
    square(cell, "met2", x, y, 400)
    square(cell, "via2", x, y, 200)
    square(cell, "met3", x, y, 500)


def stack(cell, x, y):
    """li to met1 at one spot; the li must already be there."""
    square(cell, "mcon", x, y, CUT)
    square(cell, "met1", x, y, PAD)


def tap_strip(cell, kind, x1, x2, y, rail=False):
    rect(cell, "tap", x1, y, x2, y + TAP)
    rect(cell, "nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + TAP + IMPLANT)
    cut_row(cell, "licon", x1 + 120, x2 - 120, y + (TAP - CUT) // 2)
    rect(cell, "li", x1, y, x2, y + TAP)
    if rail:
        cut_row(cell, "mcon", x1 + 120, x2 - 120, y + (TAP - CUT) // 2)
        rect(cell, "met1", x1, y, x2, y + TAP)


def center(box):
    return box.center().x, box.center().y


def span(*boxes):
    return sum(boxes, db.Box())


def label(cell, text, layer, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.Text(text, x, y))


def write_gds(build, target):
    """Draws one block with build(layout) and writes it to the GDS file target."""
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
