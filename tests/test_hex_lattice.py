import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hex_benches  # noqa: E402
import hex_lattice as lattice  # noqa: E402


def distance(a, b):
    (xa, ya), (xb, yb) = lattice.position(a), lattice.position(b)
    return math.hypot(xa - xb, ya - yb)


# LATTICE

def test_every_link_is_one_pitch_long():
    for owner, _, other in lattice.links():
        assert distance(owner, other) == pytest.approx(1)


def test_inner_pixels_have_six_neighbours():
    for k in range(lattice.PIXELS):
        row, column = divmod(k, lattice.COLUMNS)
        inner = 0 < row < lattice.ROWS - 1 and 0 < column < lattice.COLUMNS - 1
        if inner:
            assert len(lattice.neighbours(k)) == 6


def test_no_pixel_within_one_pitch_is_left_out():
    for k in range(lattice.PIXELS):
        near = [other for other in range(lattice.PIXELS) if other != k and distance(k, other) < 1.01]
        assert sorted(near) == lattice.neighbours(k)


def test_link_count():
    # 7 east links in each of 8 rows, and 15 links between each pair of neighbouring rows
    assert len(lattice.links()) == 8 * 7 + 7 * 15


def test_laplacian_rows_sum_to_zero():
    for row in lattice.laplacian():
        assert sum(row) == pytest.approx(0)


# STIMULI

@pytest.mark.parametrize("angle", [0, 30, 60])
def test_edge_is_two_to_one_with_no_pixel_on_it(angle):
    weights = lattice.edge_weights(angle)
    assert sorted({round(weight, 9) for weight in weights}) == [round(2 / 3, 9), round(4 / 3, 9)]
    below, above, offset = lattice._edge_levels(angle)
    assert below < offset < above


@pytest.mark.parametrize("angle", [0, 30, 60])
def test_beside_pixels_lie_on_their_side(angle):
    weights = lattice.edge_weights(angle)
    bright, dim = lattice.beside(angle)
    assert bright and dim
    assert all(weights[k] > 1 for k in bright)
    assert all(weights[k] < 1 for k in dim)


def test_flat_pixels_are_off_the_border_and_away_from_the_step():
    bright, dim = lattice.flat_pixels()
    assert bright and dim
    for k in bright + dim:
        assert not lattice.on_border(k)
        assert abs(lattice.position(k)[0] - lattice.CENTRE[0]) >= 2


# GENERATED FILES

def test_committed_netlist_is_what_the_lattice_writes():
    assert (ROOT / "cells/newlume_hex.spice").read_text() == lattice.netlist()


def test_committed_benches_are_what_the_writer_writes(tmp_path):
    hex_benches.main([str(tmp_path)])
    for written in tmp_path.iterdir():
        assert (ROOT / "benches" / written.name).read_text() == written.read_text(), written.name
