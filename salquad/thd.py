import numpy as np

HARMONICS = range(2, 10)


def thd_dbc(time, value, f0, periods, points_per_period=256):
    """THD of harmonics 2 to 9 in dBc over the last whole periods of f0."""
    spectrum, periods = _spectrum(time, value, f0, periods, points_per_period)
    fundamental = np.abs(spectrum[periods]) ** 2
    if fundamental == 0:
        raise ValueError("the fundamental is zero")
    distortion = sum(np.abs(spectrum[order * periods]) ** 2 for order in HARMONICS)
    if distortion == 0:
        return float("-inf")
    return float(10 * np.log10(distortion / fundamental))


def amplitude(time, value, f0, periods, points_per_period=256):
    """Peak amplitude of the fundamental over the last whole periods of f0."""
    spectrum, periods = _spectrum(time, value, f0, periods, points_per_period)
    return float(2 * np.abs(spectrum[periods]) / (periods * points_per_period))


def _spectrum(time, value, f0, periods, points_per_period):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite")
    if not f0 > 0:
        raise ValueError("f0 must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive whole number")
    periods = int(periods)
    if points_per_period < 64:
        raise ValueError("points_per_period must be at least 64")
    if time.size < 2:
        raise ValueError("the record has too few points")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time must not decrease")

    # drop repeated time points, which would divide by zero in the interpolation
    keep = np.append(step > 0, True)
    time = time[keep]
    value = value[keep]

    period = 1.0 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise ValueError(
            f"record spans {time[-1] - time[0]:.4g} s, {periods} periods need "
            f"{periods * period:.4g} s")
    inside = np.count_nonzero(time >= start)
    if inside < 2 * max(HARMONICS) * periods or time.size < 4:
        raise ValueError(
            f"{inside} points in the last {periods} periods are too few for harmonic {max(HARMONICS)}")

    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = _cubic(time, value, np.clip(grid, time[0], time[-1]))
    samples = samples - samples.mean()
    return np.fft.rfft(samples), periods


def _cubic(time, value, grid):
    # use a cubic through the four nearest samples, because linear
    # interpolation of a non-uniform time step adds harmonics of its own
    index = np.searchsorted(time, grid, side="right") - 2
    index = np.clip(index, 0, time.size - 4)
    nodes = np.stack([time[index + offset] for offset in range(4)])
    values = np.stack([value[index + offset] for offset in range(4)])
    result = np.zeros_like(grid)
    for i in range(4):
        weight = np.ones_like(grid)
        for j in range(4):
            if j != i:
                weight *= (grid - nodes[j]) / (nodes[i] - nodes[j])
        result += weight * values[i]
    return result
