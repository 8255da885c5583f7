import numpy as np


def integrate(freq, density, f_low, f_high):
    """Integrate a noise density (V/sqrt(Hz)) over [f_low, f_high], return Vrms.

    The power density is interpolated as a power law between points.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("freq and density must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("freq and density must be finite")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    if not 0 < f_low < f_high:
        raise ValueError("the band must satisfy 0 < f_low < f_high")

    # sweep ends are written with a few digits of rounding
    tolerance = 1e-9
    if f_low < freq[0] * (1 - tolerance) or f_high > freq[-1] * (1 + tolerance):
        raise ValueError(
            f"band {f_low:.4g}..{f_high:.4g} Hz is not inside the sweep "
            f"{freq[0]:.4g}..{freq[-1]:.4g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    power = density ** 2
    total = 0.0
    for i in range(freq.size - 1):
        lower = max(freq[i], f_low)
        upper = min(freq[i + 1], f_high)
        if upper <= lower:
            continue
        total += _segment(freq[i], freq[i + 1], power[i], power[i + 1], lower, upper)
    return float(np.sqrt(total))


def _segment(f1, f2, p1, p2, lower, upper):
    if p1 == 0 or p2 == 0:
        slope = (p2 - p1) / (f2 - f1)
        return (p1 + slope * ((lower + upper) / 2 - f1)) * (upper - lower)
    exponent = np.log(p2 / p1) / np.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return p1 * f1 * np.log(upper / lower)
    rise = exponent + 1
    return p1 * f1 / rise * ((upper / f1) ** rise - (lower / f1) ** rise)
