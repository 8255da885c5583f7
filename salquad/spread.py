import math
from typing import NamedTuple


class Spread(NamedTuple):
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


def spread(values):
    """Count, mean, sample standard deviation (n - 1), smallest and largest value."""
    numbers = [float(value) for value in values]
    if len(numbers) < 2:
        raise ValueError(f"a spread needs at least two values, not {len(numbers)}")
    for number in numbers:
        if not math.isfinite(number):
            raise ValueError(f"value {number!r} is not finite")
    mean = math.fsum(numbers) / len(numbers)
    variance = math.fsum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1)
    return Spread(len(numbers), mean, math.sqrt(variance), min(numbers), max(numbers))
