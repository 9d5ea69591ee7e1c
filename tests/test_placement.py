import math

import numpy as np
import pytest

from wancal import placement
from wancal.placement import DUMMY, GROUPS, RING, Placement, PlacementError


def symmetric_grid():
    return placement.symmetric(lambda x, y: (-math.hypot(x, y), math.atan2(y, x) % math.pi), "radius").grid.copy()


def test_coincident_centroids_cancel_a_linear_gradient_at_every_angle():
    chosen = Placement(symmetric_grid())
    for group in GROUPS:
        if group:
            assert np.allclose(chosen.sites(group).mean(axis=0), 0.0)
    for angle in placement.ANGLES:
        assert np.all(np.abs(placement.errors(chosen, "linear", angle)[1:]) < 1e-9)


def swapped_with_group8(steps):
    """The group-0 unit exchanged with the first group-8 unit at least steps pitches away in its row."""
    grid = symmetric_grid()
    row, col = np.argwhere(grid == 0)[0]
    target = next(c for c in range(grid.shape[1]) if grid[row, c] == 8 and abs(c - col) >= steps)
    grid[row, col], grid[row, target] = 8, 0
    return Placement(grid), col - 1 - 15.5, target - 1 - 15.5


def test_one_unit_moved_gives_the_error_worked_by_hand():
    moved, before, after = swapped_with_group8(5)
    # the core's mean x is zero, so group 0 reads a x and group 8 loses a (after - before)
    along_x = placement.errors(moved, "linear", 0.0)
    assert along_x[0] == pytest.approx(placement.LINEAR * after, rel=1e-6)
    assert along_x[8] == pytest.approx(-placement.LINEAR * (after - before), rel=1e-6)
    assert np.sign(along_x[0]) == np.sign(after) and np.sign(along_x[8]) == -np.sign(after - before)
    reverse = placement.errors(moved, "linear", math.pi)
    assert reverse[0] == pytest.approx(-along_x[0], rel=1e-6)


def test_quadratic_gradient_of_a_unit_moved_out_by_hand():
    moved, _, after = swapped_with_group8(10)
    # mean of x^2 over 32 columns is (32^2 - 1)/12 = 85.25 pitches squared
    q = placement.QUADRATIC
    expected = (1 + q * after ** 2) / (1 + q * 85.25) - 1
    assert placement.errors(moved, "quadratic", 0.0)[0] == pytest.approx(expected, rel=1e-6)


def test_rank_does_not_depend_on_order():
    good, plain = placement.best(), placement.blocks()
    assert placement.rank([good, plain])[0].name == placement.rank([plain, good])[0].name == good.name
    assert placement.worst(good) < placement.worst(plain)


def test_best_is_a_valid_array_with_ring():
    chosen = placement.best()
    assert (chosen.rows, chosen.cols) == (18, 34)
    assert chosen.label(0, 0) == RING
    assert sum(chosen.label(r, c) == DUMMY for r in range(chosen.rows) for c in range(chosen.cols)) == 1
    assert placement.worst(chosen) < 0.01


@pytest.mark.parametrize("change", ["missing", "ragged", "text", "count", "ring", "label"])
def test_garbled_placement_fails(change):
    grid = symmetric_grid().tolist()
    if change == "missing":
        grid = None
    elif change == "ragged":
        grid[3] = grid[3][:-1]
    elif change == "text":
        grid[3][3] = "x"
    elif change == "count":
        grid[5][5] = 7 if grid[5][5] == 8 else 8
    elif change == "ring":
        grid[0][3] = 8
    elif change == "label":
        grid[5][5] = 12
    with pytest.raises(PlacementError):
        Placement(grid)


def test_unknown_gradient_fails():
    with pytest.raises(PlacementError):
        placement.errors(placement.best(), "cubic", 0.0)


def test_facing_pairs_of_the_stripes_counted_by_hand():
    chosen = placement.stripes("88877566s7788888", "stripes")
    # per half six column boundaries of 16 bit-line pairs, the 96 sites beside the ring, four and
    # three changes inside the two small columns (one of them beside the dummy), less the dummy's
    # two sides and its place on the ring
    assert placement.facing(chosen) == 2 * 6 * 16 * 2 + 96 + 8 + 7 - 2 - 1
    for angle in placement.ANGLES:
        assert np.all(np.abs(placement.errors(chosen, "linear", angle)[1:]) < 1e-9)


def test_facing_pairs_rank_within_the_gradient_budget():
    rings = next(p for p in placement.candidates() if p.name == "rings")
    stripes = placement.stripes("88877566s7788888", "stripes")
    outer = placement.stripes("5s88888888777766", "outer")
    assert placement.facing(stripes) < placement.facing(rings) / 2
    assert placement.worst(rings) < placement.worst(stripes) <= placement.GRADIENT_BUDGET
    assert placement.facing(outer) < placement.facing(stripes)
    assert placement.worst(outer) > placement.GRADIENT_BUDGET
    assert [p.name for p in placement.rank([outer, rings, stripes])] == ["stripes", "rings", "outer"]


@pytest.mark.parametrize("sequence", ["88877566s778888", "88877566s778888x", "88877566s7788887"])
def test_garbled_stripes_fail(sequence):
    with pytest.raises(PlacementError):
        placement.stripes(sequence, "garbled")
