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


# NETLIST

def netlist():
    ports = [f"c{k}" for k in range(PIXELS)] + [f"out{k}" for k in range(PIXELS)]
    ports += ["vr", "vu", "vg", "vh", "vt", "vcl", "hold", "vdd", "vss"]
    lines = [
        "* HEXAGONAL PIXEL ARRAY",
        "* Written by tools/hex_lattice.py, which holds the lattice; edit that script rather than this file.",
        "* Pixel k sits in row k / 8 and column k % 8, row 0 at the bottom, odd rows half a pitch to the east.",
        "* Each pixel owns an east, a north-east and a north-west diffusor in each network. The ones that would",
        "* leave the array are drawn as dummies tied to the substrate and are not listed here.",
        ".include pixel.spice",
        ".subckt newlume_hex " + " ".join(ports[:PIXELS]),
        "+ " + " ".join(ports[PIXELS:2 * PIXELS]),
        "+ " + " ".join(ports[2 * PIXELS:]),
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
