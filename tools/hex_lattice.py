#!/usr/bin/env python3
"""Geometry of the hexagonal tile's 8 by 8 array, and the writer of its netlist, cells/newlume_hex.spice."""

import math
import sys
from pathlib import Path

ROWS = COLUMNS = 8
PIXELS = ROWS * COLUMNS
ROW_PITCH = math.sqrt(3) / 2  # in column pitches
DIRECTIONS = ("e", "ne", "nw")
DIFFUSOR = "sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58"
NETLIST = Path(__file__).resolve().parent.parent / "cells" / "newlume_hex.spice"


# LATTICE
# Pixel k sits in row k // 8 (row 0 at the bottom) and column k % 8. Odd rows are shifted east by half a pitch.

def index(row, column):
    return row * COLUMNS + column


def position(k):
    """x and y of pixel k, in column pitches."""
    row, column = divmod(k, COLUMNS)
    return column + 0.5 * (row % 2), row * ROW_PITCH


def neighbour(k, direction):
    """The pixel that pixel k's diffusor of one direction reaches, or None at the array's edge."""
    row, column = divmod(k, COLUMNS)
    if direction == "e":
        row_to, column_to = row, column + 1
    else:
        shift = (1 if direction == "ne" else 0) if row % 2 else (0 if direction == "ne" else -1)
        row_to, column_to = row + 1, column + shift
    if 0 <= row_to < ROWS and 0 <= column_to < COLUMNS:
        return index(row_to, column_to)
    return None


def links():
    """Every diffusor of one network as (owner, direction, neighbour)."""
    return [(k, direction, neighbour(k, direction)) for k in range(PIXELS) for direction in DIRECTIONS
            if neighbour(k, direction) is not None]


def neighbours(k):
    """The up to six pixels joined to pixel k."""
    ahead = [neighbour(k, direction) for direction in DIRECTIONS]
    behind = [owner for owner, _, other in links() if other == k]
    return sorted(other for other in ahead + behind if other is not None)


def laplacian():
    """Graph Laplacian of the lattice, as a list of rows, unit weight on every link."""
    matrix = [[0.0] * PIXELS for _ in range(PIXELS)]
    for a, _, b in links():
        matrix[a][a] += 1
        matrix[b][b] += 1
        matrix[a][b] -= 1
        matrix[b][a] -= 1
    return matrix


# STIMULI
# Weights are photocurrents over the pattern's mean level. An edge runs through the array's centre, moved along its
# normal to halfway between the two lattice lines of pixel centres nearest to the centre, so that no pixel lies on it.

CENTRE = tuple(sum(position(k)[axis] for k in range(PIXELS)) / PIXELS for axis in (0, 1))
ALONG = 1.75  # half length of the stretch of edge whose pixels are read, in pitches


def _frame(angle):
    """Distance of every pixel along the edge's normal and along the edge, measured from the centre."""
    normal = (math.cos(math.radians(angle)), math.sin(math.radians(angle)))
    across, along = [], []
    for k in range(PIXELS):
        x, y = position(k)
        dx, dy = x - CENTRE[0], y - CENTRE[1]
        across.append(round(dx * normal[0] + dy * normal[1], 9))
        along.append(-dx * normal[1] + dy * normal[0])
    return across, along


def _edge_levels(angle):
    """The nearest lattice lines on the dim and on the bright side of the edge, and the edge's offset between them."""
    across, _ = _frame(angle)
    levels = sorted(set(across))
    below, above = min(zip(levels, levels[1:]), key=lambda pair: abs(pair[0] + pair[1]))
    return below, above, (below + above) / 2


def edge_weights(angle, contrast=2.0):
    """A straight edge at `angle` degrees (its normal from the row direction), bright on the far side."""
    across, _ = _frame(angle)
    _, _, offset = _edge_levels(angle)
    dim, bright = 2 / (1 + contrast), 2 * contrast / (1 + contrast)
    return [bright if distance > offset else dim for distance in across]


def beside(angle):
    """The pixels on the nearest lattice line on each side of the edge, near the centre: (bright, dim)."""
    across, along = _frame(angle)
    below, above, _ = _edge_levels(angle)
    bright = [k for k in range(PIXELS) if across[k] == above and abs(along[k]) <= ALONG]
    dim = [k for k in range(PIXELS) if across[k] == below and abs(along[k]) <= ALONG]
    return bright, dim


def on_border(k):
    row, column = divmod(k, COLUMNS)
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def flat_pixels(angle=0, clearance=2.0):
    """Pixels at least `clearance` pitches from the edge and off the array's border: (bright side, dim side)."""
    across, _ = _frame(angle)
    _, _, offset = _edge_levels(angle)
    far = [k for k in range(PIXELS) if abs(across[k] - offset) >= clearance and not on_border(k)]
    return [k for k in far if across[k] > offset], [k for k in far if across[k] < offset]


SPOT = index(3, 3)  # pixel 27, half a pitch from the array's centre


# NETLIST

def netlist():
    # The supplies come first: ngspice read a node vdd far down a long instance line as the parameter vdd.
    ports = ["vdd", "vss"] + [f"c{k}" for k in range(PIXELS)] + [f"out{k}" for k in range(PIXELS)]
    ports += ["vr", "vu", "vg", "vh", "vt", "vcl", "hold"]
    lines = [
        "* HEXAGONAL PIXEL ARRAY",
        "* Written by tools/hex_lattice.py, which holds the lattice; edit that script rather than this file.",
        "* Pixel k sits in row k / 8 and column k % 8, row 0 at the bottom, odd rows half a pitch to the east.",
        "* Each pixel owns an east, a north-east and a north-west diffusor in each network. The ones that would",
        "* leave the array are drawn as dummies tied to the substrate and are not listed here.",
        ".include pixel.spice",
        ".subckt newlume_hex " + " ".join(ports[:PIXELS + 2]),
        "+ " + " ".join(ports[PIXELS + 2:2 * PIXELS + 2]),
        "+ " + " ".join(ports[2 * PIXELS + 2:]),
        "",
        "* pixels",
    ]
    for k in range(PIXELS):
        lines.append(f"XP{k} c{k} c{k} h{k} out{k} vr vu vt vcl hold vdd vss pixel")
    for network, node, gate in (("cone", "c", "vg"), ("HC", "h", "vh")):
        lines += ["", f"* {network} diffusors"]
        prefix = "XC" if node == "c" else "XH"
        for k, direction, other in links():
            note = "  $ same device as the line's diffusors, so one code sets both" if (k, direction) == (0, "e") else ""
            lines.append(f"{prefix}{direction.upper()}{k} {node}{k} {gate} {node}{other} vss {DIFFUSOR}{note}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0]) if argv else NETLIST
    target.write_text(netlist())


if __name__ == "__main__":
    main()
