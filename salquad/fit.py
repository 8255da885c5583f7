import numpy as np

KINDS = ("lp", "bp", "hp", "bs", "ap")

_NUMERATOR_POWERS = {
    "lp": (0,),
    "bp": (1,),
    "hp": (2,),
    "bs": (0, 2),
    "ap": (0, 1, 2),
}


def fit_biquad(freq, h, kind, parasitic_pole=True, span=10.0, max_residual=0.05):
    """Fit k N(s) / (s^2 + s w0/Q + w0^2) to complex samples h at freq (Hz).

    Returns (f0_hz, q, k). With parasitic_pole set, a real pole is fitted
    alongside and discarded, so one far parasitic pole does not bias f0
    and Q. After a first fit over the whole sweep the fit is repeated on
    the points within a factor span of f0. A fit whose rms error exceeds
    max_residual times the peak of |h|, or whose f0 lies outside the
    sweep, raises ValueError.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown kind {kind!r}, expected one of {KINDS}")
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise ValueError("freq and h must be 1-D arrays of equal length")
    if freq.size < 8:
        raise ValueError(f"{freq.size} points are too few for a biquad fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ValueError("freq and h must be finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    if span <= 1:
        raise ValueError("span must exceed 1")
    if np.max(np.abs(h)) == 0:
        raise ValueError("response is zero everywhere")

    with np.errstate(all="ignore"):
        f0, q, k, rms = _fit(freq, h, kind, parasitic_pole)
        window = (freq >= f0 / span) & (freq <= f0 * span)
        if np.isfinite(f0) and np.count_nonzero(window) >= 8:
            f0, q, k, rms = _fit(freq[window], h[window], kind, parasitic_pole)

    if not (np.isfinite(f0) and np.isfinite(q) and np.isfinite(k)):
        raise ValueError("biquad fit did not converge")
    if rms > max_residual:
        raise ValueError(
            f"{kind} fit error {rms:.3g} of peak exceeds {max_residual:g}, "
            "the response is not a biquad of this kind")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"fitted f0 {f0:.4g} Hz lies outside the sweep")
    return float(f0), float(q), float(k)


def _fit(freq, h, kind, parasitic_pole):
    # normalize to the sweep centre for conditioning
    f_ref = np.sqrt(freq[0] * freq[-1])
    scale = np.max(np.abs(h))
    s = 1j * freq / f_ref
    target = h / scale

    w0, q, tau = _initial_poles(s, target, kind, parasitic_pole)
    k = _best_gain(s, target, kind, w0, q, tau)
    params = np.array([np.log(w0), np.log(q), k, tau])
    params = _refine(s, target, kind, params, parasitic_pole)

    residual = _residual(s, target, kind, params)
    rms = np.sqrt(2 * np.mean(residual ** 2))
    return np.exp(params[0]) * f_ref, np.exp(params[1]), params[2] * scale, rms


def _model(s, kind, w0, q, k, tau):
    if kind == "lp":
        numerator = w0 * w0 * np.ones_like(s)
    elif kind == "bp":
        numerator = s * w0 / q
    elif kind == "hp":
        numerator = s * s
    elif kind == "bs":
        numerator = s * s + w0 * w0
    else:
        numerator = s * s - s * w0 / q + w0 * w0
    return k * numerator / ((s * s + s * w0 / q + w0 * w0) * (1 + s * tau))


def _residual(s, target, kind, params):
    w0, q = np.exp(params[0]), np.exp(params[1])
    error = _model(s, kind, w0, q, params[2], params[3]) - target
    return np.concatenate([error.real, error.imag])


def _initial_poles(s, target, kind, parasitic_pole):
    powers = _NUMERATOR_POWERS[kind]
    weight = np.ones(s.size)

    # sanathanan-koerner, denominator c0 + c1 s + s^2 (+ c3 s^3)
    for _ in range(12):
        columns = [target, target * s]
        if parasitic_pole:
            columns.append(target * s ** 3)
        columns += [-s ** power for power in powers]
        matrix = np.column_stack(columns) * weight[:, None]
        rhs = -target * s * s * weight
        matrix = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([rhs.real, rhs.imag])
        solution = np.linalg.lstsq(matrix, rhs, rcond=None)[0]

        c0, c1 = solution[0], solution[1]
        c3 = solution[2] if parasitic_pole else 0.0
        denominator = c0 + c1 * s + s * s + c3 * s ** 3
        magnitude = np.abs(denominator)
        if not np.all(magnitude > 0):
            break
        weight = 1.0 / magnitude

    roots = np.roots([c3, 1.0, c1, c0])
    roots = roots[np.argsort(np.abs(roots))]
    pair = roots[:2]
    tau = 0.0
    if roots.size == 3:
        far = roots[2].real
        if far != 0:
            tau = -1.0 / far

    w0 = np.sqrt(np.abs(pair[0] * pair[1]))
    damping = -(pair[0] + pair[1]).real
    if not (np.isfinite(w0) and w0 > 0):
        w0 = 1.0
    q = w0 / damping if damping > 0 else 1.0
    return w0, q, tau


def _best_gain(s, target, kind, w0, q, tau):
    shape = _model(s, kind, w0, q, 1.0, tau)
    return np.sum((np.conj(shape) * target).real) / np.sum(np.abs(shape) ** 2)


def _refine(s, target, kind, params, parasitic_pole):
    # levenberg-marquardt on ln w0, ln q, k and the parasitic time constant
    free = 4 if parasitic_pole else 3
    if not parasitic_pole:
        params[3] = 0.0
    damping = 1e-3
    residual = _residual(s, target, kind, params)
    cost = residual @ residual

    for _ in range(200):
        jacobian = np.empty((residual.size, free))
        for index in range(free):
            step = 1e-7 * max(1.0, abs(params[index]))
            upper = params.copy()
            lower = params.copy()
            upper[index] += step
            lower[index] -= step
            jacobian[:, index] = (_residual(s, target, kind, upper)
                                  - _residual(s, target, kind, lower)) / (2 * step)

        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            lhs = normal + damping * np.diag(np.diag(normal) + 1e-12)
            try:
                delta = np.linalg.solve(lhs, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = params.copy()
            trial[:free] += delta
            trial_residual = _residual(s, target, kind, trial)
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break

        change = cost - trial_cost
        params, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-12)
        if change <= 1e-14 * max(cost, 1e-30) or cost < 1e-28:
            break
    return params


def bandpass_peak(freq, mag):
    """Return (f0, q, peak) of a bandpass magnitude sweep (linear units).

    The peak is interpolated parabolically in dB over log frequency, the
    -3 dB points linearly in dB over log frequency, and f0 is their
    geometric mean.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.ndim != 1 or freq.shape != mag.shape or freq.size < 3:
        raise ValueError("freq and mag must be 1-D arrays of equal length, at least 3")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))):
        raise ValueError("freq and mag must be finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    if np.any(mag <= 0):
        raise ValueError("mag must be a positive linear magnitude")

    log_f = np.log(freq)
    db = 20 * np.log10(mag)
    top = int(np.argmax(db))
    if top == 0 or top == freq.size - 1:
        raise ValueError("the peak lies on the edge of the sweep")

    # parabola through the three points at the peak
    x = log_f[top - 1:top + 2]
    y = db[top - 1:top + 2]
    curve = np.polyfit(x - x[1], y, 2)
    peak_db = db[top]
    if curve[0] < 0:
        offset = -curve[1] / (2 * curve[0])
        if abs(offset) <= max(x[1] - x[0], x[2] - x[1]):
            peak_db = np.polyval(curve, offset)

    level = peak_db - 20 * np.log10(np.sqrt(2))
    below = np.nonzero(db[:top] < level)[0]
    above = np.nonzero(db[top + 1:] < level)[0]
    if below.size == 0:
        raise ValueError("the lower -3 dB point lies below the sweep")
    if above.size == 0:
        raise ValueError("the upper -3 dB point lies above the sweep")
    low = below[-1]
    high = top + 1 + above[0]
    f_low = np.exp(np.interp(level, [db[low], db[low + 1]], [log_f[low], log_f[low + 1]]))
    f_high = np.exp(np.interp(level, [db[high], db[high - 1]], [log_f[high], log_f[high - 1]]))

    f0 = np.sqrt(f_low * f_high)
    return float(f0), float(f0 / (f_high - f_low)), float(10 ** (peak_db / 20))
