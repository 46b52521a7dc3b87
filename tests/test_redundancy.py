# =============================================================================
# test_redundancy.py   the jump vector's conditions
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import redundancy  # noqa: E402
import search      # noqa: E402

JUMPS = [209, 147, 76, 40, 20, 8, 6, 3, 1, 1]
TOLERANCES = [94, 9, 4, 0, 0, 4, 0, 0, 1, 0]
WEIGHTS = [418, 294, 152, 80, 40, 16, 12, 6, 2, 2, 1]
PUBLISHED = [210, 147, 76, 40, 20, 8, 6, 3, 1, 1]


def test_design_vector_is_accepted():
    assert redundancy.problems(JUMPS, TOLERANCES, WEIGHTS) == []


def test_either_order_gives_the_same_verdict():
    assert redundancy.problems(JUMPS[::-1], TOLERANCES[::-1], WEIGHTS[::-1]) == []
    assert redundancy.problems(PUBLISHED[::-1]) == redundancy.problems(PUBLISHED)


def test_published_vector_breaks_the_sum_by_one():
    found = redundancy.problems(PUBLISHED)
    assert found == ["1 + sum of jumps is 513, not 512"]


@pytest.mark.parametrize("field, wrong", [("tolerances", [94, 9, 4, 0, 0, 4, 0, 0, 0, 0]),
                                          ("weights", [418, 294, 152, 80, 40, 16, 12, 6, 2, 2, 2])])
def test_wrong_tolerance_or_weight_is_refused(field, wrong):
    given = {"expected_tolerances": TOLERANCES, "expected_weights": WEIGHTS}
    given["expected_" + field] = wrong
    assert len(redundancy.problems(JUMPS, **given)) == 1


def test_jump_larger_than_its_tail_is_refused():
    found = redundancy.problems([256, 100, 100, 55])
    assert any("exceeds one plus the jumps after it" in line for line in found)


def test_search_and_logic_use_the_checked_vector():
    assert list(search.JUMPS) == JUMPS
    assert list(search.WEIGHTS) + [1] == WEIGHTS
