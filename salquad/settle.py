import numpy as np


def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("the record has too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def envelope(time, value, freq, points_per_period=128):
    """Peak amplitude at freq over a window of one period sliding along the record, and the window centres."""
    time, value = _record(time, value)
    if not freq > 0:
        raise ValueError("freq must be positive")
    period = 1.0 / freq
    if time[-1] - time[0] < 2 * period:
        raise ValueError(f"record spans {time[-1] - time[0]:.4g} s, less than two periods")

    # a whole period of evenly spaced samples takes out any dc exactly
    step = period / points_per_period
    grid = time[0] + np.arange(int((time[-1] - time[0]) / step) + 1) * step
    products = np.interp(grid, time, value) * np.exp(-2j * np.pi * freq * grid)
    sums = np.concatenate([[0], np.cumsum(products)])
    window = sums[points_per_period:] - sums[:-points_per_period]
    centres = grid[:window.size] + (points_per_period - 1) / 2 * step
    return centres, 2 * np.abs(window) / points_per_period


def falling_edge(time, value, level, after):
    """First time after `after` where value falls through level."""
    time, value = _record(time, value)
    index = np.flatnonzero((time[:-1] >= after) & (value[:-1] >= level) & (value[1:] < level))
    if index.size == 0:
        raise ValueError(f"no fall through {level:g} after {after:g} s")
    k = index[0]
    return float(time[k] + (value[k] - level) * (time[k + 1] - time[k]) / (value[k] - value[k + 1]))


def settle_time(time, value, freq, start, band_db=2.0, final_periods=8, floor=1e-6):
    """Time from start until the amplitude at freq stays within band_db of its value over the last periods.

    The last periods must hold still within a quarter of the band, and their amplitude must exceed floor."""
    centres, amplitude = envelope(time, value, freq)
    period = 1.0 / freq
    final_start = centres[-1] + period / 2 - final_periods * period
    if final_start <= start:
        raise ValueError(f"the record ends {centres[-1] - start:.4g} s after the start, too soon for "
                         f"{final_periods} settled periods")
    last = amplitude[centres >= final_start + period / 2]
    final = np.mean(last)
    if not final > floor:
        raise ValueError(f"no tone at freq in the last periods ({final:.3g} against {floor:.3g})")
    drift = 20 * np.log10(last.max() / last.min())
    if drift > band_db / 4:
        raise ValueError(f"the amplitude still moves by {drift:.3g} dB over the periods taken as settled")

    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / final)
    outside = np.flatnonzero(~(np.abs(level) <= band_db))
    if outside.size == 0:
        return 0.0
    settled = centres[outside[-1]] + (centres[1] - centres[0]) / 2
    if settled >= final_start:
        raise ValueError(f"the amplitude leaves the {band_db:g} dB band {settled - start:.4g} s after the start, "
                         "inside the periods taken as settled")
    return max(0.0, float(settled - start))
