import sys

import klayout.db as db

from kit import IMPLANT, LAYERS, TAP, cut_row, label, put, rect, square, via, via2, write_gds

BLOCKS = {
    "array": "build/gds/newlume_array.gds",
    "bias": "build/gds/bias.gds",
    "readout": "build/gds/readout.gds",
    "scanner": "build/flow/results/sky130hd/scanner/base/6_final.gds",
}
PIXELS = 16

# WIRES
# Widths and pitches in nm. Tracks of one band are spaced for a via pad beside a passing wire.
MET2 = 320
MET3 = 400
STRAP = 1600  # met4 supply straps, as wide as the scanner's own
MET2_PITCH = 800
MET3_PITCH = 900
PIN_WIRE = 280  # met2 from the scanner's pins
PIN_REACH = 500  # the flow draws each pin's metal 0.245 um inside the die edge, so the wire reaches in along the pin

# FLOORPLAN
# y up from the bottom edge. The bias and the scanner stand on the pin band, the bias band and the select band
# lie above both, then the readout, the array (mirrored, so its outputs face the readout and its cone nodes face
# the photodiode pins) and the fan-in band under the top edge.
PIN_BAND = 8000
BIAS_X = 5200
GAP_RISERS = (131000, 131800, 132600, 133400, 134200)  # dg0 dg1 dh0 dh1 pd, between the bias and the ring
SCANNER_X = 139000
RING_GAP = 1500  # scanner die edge to the inner edge of its tap ring
ANALOG_RISERS = {"vh": 8000, "vu": 9200, "vg": 10400, "vt": 11600, "vcl": 12800, "vr": 14000, "hold": 15200}
VDD_X = 1100  # analog branches of the supplies, up the left edge
VSS_X = 3300
SCANNER_VSS_BRANCH = 205000  # the analog VSS branch climbs beside the scanner
READOUT_GAP = 1500
FAN_IN = 3600
FAN_IN_STEP = 800
LANDING = 530  # from the cone label along the spine, clear of the link and the CL wire beside pixel 0

ANALOG = ("vh", "vu", "vg", "vt", "vcl", "vr", "hold")
DIGITAL = ("dg0", "dg1", "dh0", "dh1", "pd")
SCANNER_PINS = ("clk", "rst_n", "pd", "frame")
SCANNER_STRAPS = {"VDD": 32660, "VSS": 46230}  # x of the flow's met4 stripes that the pins' straps meet


# DRAWING


def hwire(cell, layer, x1, x2, y, width):
    """A horizontal wire whose ends reach half its width past x1 and x2, so that it meets a crossing wire square."""
    x1, x2 = sorted((x1, x2))
    return rect(cell, layer, x1 - width // 2, y - width // 2, x2 + width // 2, y + width // 2)


def vwire(cell, layer, x, y1, y2, width, edge=None):
    """A vertical wire, square-ended as hwire, but cut at a pin edge."""
    y1, y2 = sorted((y1, y2))
    low, high = y1 - width // 2, y2 + width // 2
    if edge is not None:
        low, high = max(low, min(edge, y1)), min(high, max(edge, y2))
    return rect(cell, layer, x - width // 2, low, x + width // 2, high)


def via3(cell, x, y):
    square(cell, "met3", x, y, 500)
    square(cell, "via3", x, y, 200)
    square(cell, "met4", x, y, 500)


def pin(cell, name, layer, box):
    """A pin: its metal, the same shape on the pin layer, and its label on the pin layer."""
    put(cell, layer, box)
    put(cell, layer + "_pin", box)
    center = box.center()
    label(cell, name, layer + "_pin", center.x, center.y)


def ring(cell, box):
    """A p-tap ring with its met1 just outside box."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    for y in (bottom - TAP, top):
        rect(cell, "tap", left - TAP, y, right + TAP, y + TAP)
        cut_row(cell, "licon", left, right, y + (TAP - 170) // 2)
        cut_row(cell, "mcon", left, right, y + (TAP - 170) // 2)
    for x in (left - TAP, right):
        rect(cell, "tap", x, bottom - TAP, x + TAP, top + TAP)
        for y in range(bottom + 200, top - 200, 360):
            square(cell, "licon", x + TAP // 2, y, 170)
            square(cell, "mcon", x + TAP // 2, y, 170)
    outer = db.Region(db.Box(left - TAP, bottom - TAP, right + TAP, top + TAP)) - db.Region(box)
    for layer in ("li", "met1"):
        cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(outer)
    grown = db.Region(db.Box(left - TAP - IMPLANT, bottom - TAP - IMPLANT, right + TAP + IMPLANT, top + TAP + IMPLANT))
    cell.shapes(cell.layout().layer(*LAYERS["psdm"])).insert(grown - db.Region(box.enlarged(-IMPLANT, -IMPLANT)))


# BLOCKS


def place(layout, top, name, trans):
    """Reads a block's GDS, places it by trans, and returns its box and port labels in the macro's frame."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(BLOCKS[name], options)
    roots = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(roots) != 1:
        sys.exit(f"newlume: {BLOCKS[name]} has {len(roots)} top cells")
    block = roots[0]
    top.insert(db.CellInstArray(block.cell_index(), trans))
    ports = {}
    for index in layout.layer_indexes():
        for shape in block.shapes(index).each(db.Shapes.STexts):
            point = trans * db.Point(shape.text.x, shape.text.y)
            ports.setdefault(shape.text.string, point)
    return trans * block.bbox(), ports


def placed(name):
    """The size of a block before it is placed."""
    probe = db.Layout()
    probe.read(BLOCKS[name])
    return probe.top_cell().bbox()


# MACRO


def newlume(layout):
    top = layout.create_cell("newlume")

    # FRAME
    array_box = placed("array")
    pitch = 5 * -(-array_box.width() // (5 * PIXELS))  # the photodiode pitch, on the 5 nm grid
    width = PIXELS * pitch
    bias_box = placed("bias")
    readout_box = placed("readout")
    bias_top = PIN_BAND + bias_box.height()
    bias_band = bias_top + 1200
    bias_tracks = ["vss", "vdd", *DIGITAL, *ANALOG, "vcas"]
    track_y = {net: bias_band + k * MET2_PITCH for k, net in enumerate(bias_tracks)}
    select_band = track_y["vcas"] + 1500
    select_y = [select_band + k * MET3_PITCH for k in range(PIXELS)]
    readout_y = select_y[-1] + 1500 - readout_box.bottom
    array_y = readout_y + readout_box.top + READOUT_GAP
    height = array_y + array_box.height() + FAN_IN

    # BLOCKS
    _, bias = place(layout, top, "bias", db.Trans(BIAS_X - bias_box.left, PIN_BAND - bias_box.bottom))
    array_trans = db.Trans(db.Trans.M0, -array_box.left, array_y + array_box.top)
    array_at, array = place(layout, top, "array", array_trans)
    shift = array["out0"].x - (placed_label(BLOCKS["readout"], "out0").x)
    readout_at, readout = place(layout, top, "readout", db.Trans(shift, readout_y))
    scanner_box = placed("scanner")
    scanner_trans = db.Trans(SCANNER_X - scanner_box.left, PIN_BAND - scanner_box.bottom)
    scanner_at, scanner = place(layout, top, "scanner", scanner_trans)
    ring(top, scanner_at.enlarged(RING_GAP, RING_GAP))

    # SEAM
    # The array's well and its tap strips' implant run to both side edges, so that abutted macros merge them
    # rather than leave them a few tenths of a micron apart.
    seam(top, layout, array_trans, width)

    # OUTPUT LINES
    # The array's outputs drop straight onto the readout's inputs.
    for index in range(PIXELS):
        x = array[f"out{index}"].x
        rect(top, "met2", x - 160, readout[f"out{index}"].y, x + 160, array_at.bottom + 400)

    # PHOTODIODE FAN-IN
    # Each pin jogs to its cone node's column. A jog that would pass the neighbouring pin's drop runs one level lower.
    pins = [index * pitch + pitch // 2 for index in range(PIXELS)]
    nodes = [array[f"c{index}"] for index in range(PIXELS)]
    levels = fan_in_levels(pins, [node.x for node in nodes])
    for index, (x_pin, node) in enumerate(zip(pins, nodes)):
        level = height - 900 - FAN_IN_STEP * levels[index]
        pin(top, f"PH{index}", "met3", db.Box(x_pin - 200, height - 600, x_pin + 200, height))
        vwire(top, "met3", x_pin, level, height, MET3, edge=height)
        hwire(top, "met3", x_pin, node.x, level, MET3)
        land = node.y + LANDING
        vwire(top, "met3", node.x, land, level, MET3)
        square(top, "via", node.x, land, 150)
        rect(top, "met1", node.x - 130, land - 160, node.x + 130, land + 160)
        rect(top, "met2", node.x - 200, land - 185, node.x + 200, land + 185)
        square(top, "via2", node.x, land, 200)
        square(top, "met3", node.x, land, 500)

    # ABUTMENT PINS
    # The row ends of the cone and HC networks, on the array's own wires out to the side edges
    for name, edge in (("cl", 0), ("hl", 0), ("cr", width), ("hr", width)):
        point = array[name]
        pin(top, name.upper(), "met2", db.Box(min(edge, point.x), point.y - 160, max(edge, point.x), point.y + 160))

    # BIAS LINES
    # Each line climbs from its port to its track, runs left, and climbs again beside the readout to its bus.
    for net in ANALOG:
        port, x = bias[net], ANALOG_RISERS[net]
        vwire(top, "met3", port.x, port.y, track_y[net], 400)
        via2(top, port.x, track_y[net])
        hwire(top, "met2", x, port.x, track_y[net], MET2)
        via2(top, x, track_y[net])
        bus = array[net]
        vwire(top, "met3", x, track_y[net], bus.y, MET3)
        via2(top, x, bus.y)

    # cascode bias to the readout
    port, target = bias["vcas"], readout["vcas"]
    vwire(top, "met3", port.x, port.y, track_y["vcas"], 400)
    via2(top, port.x, track_y["vcas"])
    hwire(top, "met2", target.x, port.x, track_y["vcas"], MET2)
    via2(top, target.x, track_y["vcas"])
    vwire(top, "met2", target.x, track_y["vcas"], readout_at.bottom - 600, MET2)
    via2(top, target.x, readout_at.bottom - 600)
    vwire(top, "met3", target.x, readout_at.bottom - 600, target.y, MET3)

    # SELECT LINES
    # Each select climbs from the scanner's top edge to its own track, runs left and climbs to its slice.
    for index in range(PIXELS):
        start, end = scanner[f"sel[{index}]"], readout[f"sel{index}"]
        y = select_y[index]
        rect(top, "met2", start.x - 70, scanner_at.top - PIN_REACH, start.x + 70, scanner_at.top)
        vwire(top, "met2", start.x, scanner_at.top, y, PIN_WIRE, edge=scanner_at.top)
        via2(top, start.x, y)
        hwire(top, "met3", end.x, start.x, y, MET3)
        via2(top, end.x, y)
        vwire(top, "met2", end.x, y, end.y, MET2 - 40)

    # DIGITAL PINS
    # The scanner's pins jog right, clear of its VDD strap; the code pins and PD climb between the bias and the ring.
    pins_x = {}
    for k, name in enumerate(SCANNER_PINS):
        start = scanner[name]
        x = scanner_at.left + 36000 + 1000 * k
        y = 1500 + 1000 * k
        rect(top, "met2", start.x - 70, scanner_at.bottom, start.x + 70, scanner_at.bottom + PIN_REACH)
        vwire(top, "met2", start.x, y, scanner_at.bottom, PIN_WIRE, edge=scanner_at.bottom)
        via2(top, start.x, y)
        hwire(top, "met3", start.x, x, y, MET3)
        vwire(top, "met3", x, 0, y, MET3, edge=0)
        pins_x[name] = x
    for net, x in zip(DIGITAL, GAP_RISERS):
        port = bias[net]
        vwire(top, "met3", port.x, port.y, track_y[net], 400)
        via2(top, port.x, track_y[net])
        hwire(top, "met2", port.x, x, track_y[net], MET2)
        via2(top, x, track_y[net])
        vwire(top, "met3", x, 0, track_y[net], MET3, edge=0)
        if net != "pd":
            pins_x[net] = x
    # pd reaches the bias from the scanner's pin by a branch in the pin band
    branch = 700
    via2(top, pins_x["pd"], branch)
    via2(top, GAP_RISERS[-1], branch)
    hwire(top, "met2", GAP_RISERS[-1], pins_x["pd"], branch, MET2)
    for name, x in pins_x.items():
        pin(top, name.upper(), "met3", db.Box(x - 200, 0, x + 200, 600))

    # OUTPUT PIN
    out = readout["iout"]
    x = width - 4000
    vwire(top, "met2", out.x, out.y, readout_at.bottom - 300, MET2)
    via2(top, out.x, readout_at.bottom - 300)
    hwire(top, "met3", out.x, x, readout_at.bottom - 300, MET3)
    vwire(top, "met3", x, 0, readout_at.bottom - 300, MET3, edge=0)
    pin(top, "IOUT", "met3", db.Box(x - 200, 0, x + 200, 600))

    # SUPPLIES
    # One pin each; the scanner's branch rises onto its own straps, and the analog branch takes the left edge.
    vdd_strap = scanner_at.left + SCANNER_STRAPS["VDD"]
    vss_strap = scanner_at.left + SCANNER_STRAPS["VSS"]
    supply_top = scanner_at.bottom + 10000
    pin(top, "VDD", "met4", db.Box(vdd_strap - STRAP // 2, 0, vdd_strap + STRAP // 2, 2000))
    pin(top, "VSS", "met4", db.Box(vss_strap - STRAP // 2, 0, vss_strap + STRAP // 2, 2000))
    vwire(top, "met4", vdd_strap, 0, supply_top, STRAP, edge=0)
    vwire(top, "met4", vss_strap, 0, supply_top, STRAP, edge=0)

    # analog VDD: along the pin band to the left edge, then up to the array
    hwire(top, "met4", VDD_X, vdd_strap, 2800, STRAP)
    vwire(top, "met4", VDD_X, 2000, array_at.top - 2000, STRAP)

    # analog VSS: up beside the scanner, over it to the left edge, then up to the array
    hwire(top, "met4", vss_strap, SCANNER_VSS_BRANCH, 1000, STRAP)
    vwire(top, "met4", SCANNER_VSS_BRANCH, 1000, select_band - 600, STRAP)
    hwire(top, "met4", VSS_X, SCANNER_VSS_BRANCH, select_band - 600, STRAP)
    vwire(top, "met4", VSS_X, track_y["vss"] - 800, array_at.top - 1000, STRAP)

    # ring to VSS
    ring_y = scanner_at.bottom - RING_GAP - TAP // 2
    for stack in (via, via2, via3):
        stack(top, vss_strap, ring_y)

    # bias supplies
    for net, x in (("vss", VSS_X), ("vdd", VDD_X)):
        port = bias[net]
        vwire(top, "met3", port.x, port.y, track_y[net], 400)
        via2(top, port.x, track_y[net])
        hwire(top, "met2", x, port.x, track_y[net], MET2)
        via2(top, x, track_y[net])
        via3(top, x, track_y[net])

    # readout supplies
    for net, x, tail in (("vss", VSS_X, 600), ("vdd", VDD_X, 0)):
        point = readout[net]
        y = point.y
        via2(top, x, y)
        via3(top, x, y)
        end = point.x + 500 if net == "vdd" else point.x
        hwire(top, "met2", x, end, y, MET2)
        via(top, end, y)

    # array supplies: the vdd bus, and the vss link at the array's left end
    via2(top, VDD_X, array["vdd"].y)
    via3(top, VDD_X, array["vdd"].y)
    ground = array["vss"]
    via3(top, VSS_X, ground.y)
    hwire(top, "met3", ground.x, VSS_X, ground.y, MET3)
    via2(top, ground.x, ground.y)
    via(top, ground.x, ground.y)

    # OUTLINE
    rect(top, "boundary", 0, 0, width, height)
    return top


def seam(top, layout, trans, width):
    array = next(cell for cell in layout.each_cell() if cell.name == "newlume_array")
    for name in ("nwell", "psdm"):
        shapes = db.Region(array.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged().transformed(trans)
        box = shapes.bbox()
        for polygon in shapes.each():
            part = polygon.bbox()
            if part.left == box.left:
                rect(top, name, 0, part.bottom, part.left, part.top)
            if part.right == box.right:
                rect(top, name, part.right, part.bottom, width, part.top)


def fan_in_levels(pins, nodes):
    """Jog level of each pin, 0 the highest. A jog that spans a neighbour's pin drops one level below that
    neighbour's, so the neighbour's drop ends above it."""
    reach = MET3 + 300
    levels = [0] * len(pins)
    for index in range(1, len(pins)):
        if min(pins[index], nodes[index]) - reach < pins[index - 1] < max(pins[index], nodes[index]) + reach:
            levels[index] = levels[index - 1] + 1
    for index in range(len(pins) - 2, -1, -1):
        if min(pins[index], nodes[index]) - reach < pins[index + 1] < max(pins[index], nodes[index]) + reach:
            levels[index] = max(levels[index], levels[index + 1] + 1)
    if max(levels) > 3:
        sys.exit("newlume: the photodiode fan-in needs more than four jog levels")
    return levels


def placed_label(path, text):
    probe = db.Layout()
    probe.read(path)
    cell = probe.top_cell()
    for index in probe.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text.string == text:
                return db.Point(shape.text.x, shape.text.y)
    sys.exit(f"newlume: {path} has no label {text}")


if __name__ == "__main__":
    write_gds(newlume, sys.argv[1])
