import math

import pytest

from salquad.worst import worst, worst_deviation_pct

VALUES = [1.2, -0.5, 3.75, 0.0]


@pytest.mark.parametrize("values", [VALUES, VALUES[::-1]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 3.75
    assert worst(values, "min") == -0.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan]])
@pytest.mark.parametrize("limit_kind", ["max", "min"])
def test_worst_rejects_empty_and_nan(values, limit_kind):
    with pytest.raises(ValueError):
        worst(values, limit_kind)


def test_worst_rejects_unknown_limit():
    with pytest.raises(ValueError, match="limit_kind"):
        worst(VALUES, "typ")


@pytest.mark.parametrize("order", [1, -1])
def test_deviation_in_both_orders(order):
    measured = [1.01e6, 0.97e6, 2.0e6][::order]
    expected = [1.0e6, 1.0e6, 2.0e6][::order]
    assert worst_deviation_pct(measured, expected) == pytest.approx(3.0)


def test_deviation_of_negative_values():
    assert worst_deviation_pct([-1.1], [-1.0]) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, expected", [
    ([], []),
    ([1.0, math.nan], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, math.nan]),
    ([1.0, 2.0], [1.0]),
    ([1.0], [0.0]),
])
def test_deviation_rejects_bad_input(measured, expected):
    with pytest.raises(ValueError):
        worst_deviation_pct(measured, expected)
