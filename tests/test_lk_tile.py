"""Tests of the sensitive pair spacing of the tile layout script."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "lk_tile.py"
spec = importlib.util.spec_from_file_location("lk_tile", SCRIPT)
lk_tile = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lk_tile)


def cell(q1, q2, qn1, qn2):
    return {"q1": q1, "q2": q2, "qn1": qn1, "qn2": qn2}


FAR = cell([(0, 0, 0.3, 0.3)], [(3.0, 0, 3.3, 0.3)], [(1, 0, 1.3, 0.3)], [(4.0, 0, 4.3, 0.3)])
NEAR = cell([(0, 0, 0.3, 0.3)], [(1.5, 0, 1.8, 0.3)], [(1, 0, 1.3, 0.3)], [(4.0, 0, 4.3, 0.3)])


def test_diagonal_distance():
    # 3 um across and 4 um up between the nearest corners
    assert lk_tile.pair_distance([(0, 0, 1, 1)], [(4, 5, 6, 6)]) == pytest.approx(5.0)


def test_distance_is_least_over_rectangles():
    first = [(0, 0, 1, 1), (10, 0, 11, 1)]
    second = [(3.5, 0, 4, 1), (12, 0, 13, 1)]
    assert lk_tile.pair_distance(first, second) == pytest.approx(1.0)
    assert lk_tile.pair_distance(second, first) == pytest.approx(1.0)


def test_touching_rectangles_are_zero_apart():
    assert lk_tile.pair_distance([(0, 0, 1, 1)], [(1, 0.5, 2, 2)]) == 0.0


def test_tile_far_apart_passes():
    least, passed = lk_tile.check_pairs({"r0c0": FAR})
    assert passed
    assert least[("q1", "q2")][0] == pytest.approx(2.7)
    assert least[("qn1", "qn2")][0] == pytest.approx(2.7)


def test_pair_under_2um_fails():
    least, passed = lk_tile.check_pairs({"r0c0": FAR, "r1c1": NEAR})
    assert not passed
    assert least[("q1", "q2")] == (pytest.approx(1.2), "r1c1")


def test_worst_cell_found_in_either_order():
    for cells in ({"a": FAR, "b": NEAR}, {"b": NEAR, "a": FAR}):
        least, _ = lk_tile.check_pairs(cells)
        assert least[("q1", "q2")][1] == "b"


def test_node_without_diffusion_fails():
    with pytest.raises(ValueError):
        lk_tile.pair_distance([], [(0, 0, 1, 1)])
    with pytest.raises(KeyError):
        lk_tile.check_pairs({"r0c0": {"q1": [(0, 0, 1, 1)]}})


def test_drawn_tile_meets_2um():
    least, passed = lk_tile.check_pairs(lk_tile.tile_diffusions())
    assert passed
    assert len(lk_tile.tile_diffusions()) == 16
