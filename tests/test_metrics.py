# ============================================================================
# test_metrics.py   ideal code and code error
# ============================================================================

import pytest

from mactools.metrics import code_error, dot, ideal_code, worst_error


def test_known_codes():
    assert ideal_code(0) == 1
    assert ideal_code(127) == 1
    assert ideal_code(128) == 2
    assert ideal_code(1919) == 15
    assert ideal_code(3600) == 29


def test_dot_keeps_row_order():
    inputs = [1] + [0] * 15
    weights = [15] + [0] * 14 + [1]
    assert dot(inputs, weights) == 15
    assert dot(inputs[::-1], weights) == 1


def test_factor_of_two_is_caught():
    assert code_error(29, 3600) == 0
    assert code_error(15, 3600) == 14
    assert code_error(29, 1800) == 14


def test_tie_counts_from_the_ideal_code_alone():
    assert code_error(1, 0) == 0
    assert code_error(0, 0) == 1
    assert code_error(2, 0) == 1
    assert code_error(16, 1920) == 0
    assert code_error(15, 1920) == 1
    assert code_error(14, 1920) == 2
    assert code_error(17, 1920) == 1
    assert code_error(15, 1919) == 0
    assert code_error(15, 1921) == 1


def test_error_sign_does_not_matter():
    assert code_error(10, 1000) == 2
    assert code_error(6, 1000) == 2


def test_worst_in_both_orders():
    low = ((1,) * 16, (1,) * 16)        # S = 16, D = 1
    high = ((15,) * 16, (15,) * 16)     # S = 3600, D = 29
    assert worst_error([1, 26], [low, high]) == (3, 1)
    assert worst_error([26, 1], [high, low]) == (3, 0)
    assert worst_error([3, 29], [low, high]) == (2, 0)


@pytest.mark.parametrize("code", [-1, 32, 2.0, "5", None, True])
def test_garbled_code_fails(code):
    with pytest.raises((TypeError, ValueError)):
        code_error(code, 100)


def test_mismatched_lists_fail():
    vector = ((1,) * 16, (1,) * 16)
    with pytest.raises(ValueError):
        worst_error([1, 2], [vector])
    with pytest.raises(ValueError):
        worst_error([], [])
