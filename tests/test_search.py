"""Tests of the drift bench's code search (pondwake/search.py)."""
import pytest

from pondwake.search import SearchError, best_code, next_code


def ladder(offset, lsb=1.5):
    """A side whose trip point is 6 LSB + code LSB + offset (mV), as the ladder."""
    return lambda c: offset + (6 + c) * lsb


def run_search(side, first=8):
    seen = {first: side(first)}
    for _ in range(8):
        c = next_code(seen)
        if c is None:
            return best_code(seen), seen
        seen[c] = side(c)
    raise AssertionError("search did not end")


def test_nominal_side_lands_on_the_code_nearest_20_mv():
    # 6 + c LSB of 1.5 mV, no offset: 19.5 mV at code 7, 21.0 at code 8
    code, seen = run_search(ladder(0.0))
    assert code == 7
    assert {6, 7, 8} <= set(seen)


def test_offset_moves_the_code_by_its_lsb_count_both_signs():
    # +4.5 mV of offset (3 LSB) pulls the code 3 down; -4.5 mV pushes it 3 up
    assert run_search(ladder(4.5))[0] == 4
    assert run_search(ladder(-4.5))[0] == 10


def test_first_guess_uses_the_nominal_lsb_then_the_measured_step():
    # at code 8 the side reads 26 mV: 6 mV high, 4 codes down at 1.5 mV
    assert next_code({8: 26.0}) == 4
    # with a measured step of 3 mV a code, 2 codes down
    assert next_code({8: 26.0, 4: 14.0}) == 6


def test_ties_pick_the_lower_code_in_either_order():
    assert best_code({5: 19.0, 6: 21.0}) == 5
    assert best_code({6: 21.0, 5: 19.0}) == 5


def test_done_when_the_best_code_has_its_neighbours():
    assert next_code({6: 18.5, 7: 20.0, 8: 21.5}) is None
    # a side that cannot reach 20 mV ends at code 15 with its one neighbour
    assert next_code({14: 17.0, 15: 18.5}) is None
    assert next_code({0: 9.0}) is not None


def test_a_trip_point_that_falls_with_the_code_fails():
    with pytest.raises(SearchError):
        next_code({8: 21.0, 4: 25.0})


@pytest.mark.parametrize("seen", [{}, {16: 20.0}, {-1: 20.0}, {8: float("nan")}, {8: "21.0"}])
def test_missing_or_garbled_input_fails(seen):
    with pytest.raises(SearchError):
        next_code(seen)
