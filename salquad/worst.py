import math


def worst(values, limit_kind):
    """Worst of values against a "max" limit (largest) or a "min" limit (smallest)."""
    if limit_kind not in ("max", "min"):
        raise ValueError(f"limit_kind must be 'max' or 'min', not {limit_kind!r}")
    values = [_finite(value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values) if limit_kind == "max" else min(values)


def worst_deviation_pct(measured, expected):
    """Largest |measured/expected - 1| in percent over the pairs."""
    measured = [_finite(value) for value in measured]
    expected = [_finite(value) for value in expected]
    if not measured:
        raise ValueError("no values")
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} measured values for {len(expected)} expected")
    if any(value == 0 for value in expected):
        raise ValueError("an expected value is zero")
    return max(abs(m / e - 1) * 100 for m, e in zip(measured, expected))


def _finite(value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"value {value!r} is not finite")
    return number
