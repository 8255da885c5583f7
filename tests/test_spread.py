import math

import pytest

from salquad.spread import spread

VALUES = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]


@pytest.mark.parametrize("values", [VALUES, VALUES[::-1]])
def test_known_spread(values):
    result = spread(values)
    assert result.count == 8
    assert result.mean == pytest.approx(5.0)
    assert result.sigma == pytest.approx(math.sqrt(32 / 7))
    assert (result.least, result.greatest) == (2.0, 9.0)


def test_two_values_and_text():
    result = spread(["0.92668305437", "0.94611877139"])
    assert result.mean == pytest.approx(0.93640091288)
    assert result.sigma == pytest.approx((0.94611877139 - 0.92668305437) / math.sqrt(2))


def test_equal_values_have_no_sigma():
    assert spread([-3.5, -3.5, -3.5]).sigma == 0.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf], [1.0, "1.2.3"], [1.0, ""]])
def test_rejects_short_or_garbled_input(values):
    with pytest.raises(ValueError):
        spread(values)
