import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402
from rules import db  # noqa: E402

DBU = 0.001


def region(*boxes):
    result = db.Region()
    for x0, y0, x1, y1 in boxes:
        result.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return result


# TIE DISTANCE

def test_tie_at_known_distance():
    ties = region((0, 0, 1, 1))
    targets = region((11, 0, 12, 1))
    assert rules.farthest_from_ties(targets, ties, DBU) == pytest.approx(11.0, abs=0.01)


def test_tie_distance_diagonal():
    ties = region((0, 0, 1, 1))
    targets = region((4, 5, 5, 5.5))
    assert rules.farthest_from_ties(targets, ties, DBU) == pytest.approx(math.hypot(4, 4.5), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_distance_takes_the_worst_area(order):
    ties = region((0, 0, 1, 1))
    near, far = (3, 0, 4, 1), (0, 16, 1, 17)
    targets = region(*([near, far] if order == 0 else [far, near]))
    assert rules.farthest_from_ties(targets, ties, DBU) == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_distance_takes_the_nearest_tie(order):
    near, far = (0, 0, 1, 1), (30, 0, 31, 1)
    ties = region(*([near, far] if order == 0 else [far, near]))
    targets = region((6, 0, 7, 1))
    assert rules.farthest_from_ties(targets, ties, DBU) == pytest.approx(6.0, abs=0.01)


def test_target_on_tie_is_zero():
    assert rules.farthest_from_ties(region((0, 0, 2, 2)), region((0, 0, 3, 3)), DBU) == 0.0


def test_tie_distance_refuses_empty_input():
    with pytest.raises(ValueError):
        rules.farthest_from_ties(db.Region(), region((0, 0, 1, 1)), DBU)
    with pytest.raises(ValueError):
        rules.farthest_from_ties(region((0, 0, 1, 1)), db.Region(), DBU)


def test_tie_distance_refuses_garbled_input():
    with pytest.raises(TypeError):
        rules.farthest_from_ties("Activ 1/0", region((0, 0, 1, 1)), DBU)
    with pytest.raises(ValueError):
        rules.farthest_from_ties(region((2, 0, 3, 1)), region((0, 0, 1, 1)), 0)


# WIDE-LINE SPACE

@pytest.mark.parametrize("order", [0, 1])
def test_space_beside_wide_line(order):
    wide, thin = (0, 0, 0.5, 5), (0.8, 0, 1.0, 5)
    metal = region(*([wide, thin] if order == 0 else [thin, wide]))
    assert rules.wide_line_space(metal, 0.39, 1.0, DBU) == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_least_space_of_two_neighbours(order):
    wide, left, right = (0, 0, 0.5, 5), (-0.45, 0, -0.25, 5), (0.76, 0, 0.96, 5)
    metal = region(*([wide, left, right] if order == 0 else [right, left, wide]))
    assert rules.wide_line_space(metal, 0.39, 1.0, DBU) == pytest.approx(0.25, abs=1e-6)


def test_short_run_is_left_out():
    metal = region((0, 0, 0.5, 5), (0.8, 0, 1.0, 0.8))
    assert rules.wide_line_space(metal, 0.39, 1.0, DBU) == math.inf


def test_no_wide_line_drawn():
    metal = region((0, 0, 0.3, 5), (0.6, 0, 0.9, 5))
    assert rules.wide_line_space(metal, 0.39, 1.0, DBU) is None


def test_thin_lines_beside_each_other_are_not_wide():
    metal = region((0, 0, 0.39, 5), (0.6, 0, 0.99, 5))
    assert rules.wide_line_space(metal, 0.39, 1.0, DBU) is None


def test_wide_line_space_refuses_empty_or_garbled_input():
    with pytest.raises(ValueError):
        rules.wide_line_space(db.Region(), 0.39, 1.0, DBU)
    with pytest.raises(TypeError):
        rules.wide_line_space([(0, 0, 1, 1)], 0.39, 1.0, DBU)
