import numpy as np
import pytest

from salquad.thd import amplitude, thd_dbc

F0 = 1e3


def uneven_time(periods, points_per_period, seed=3):
    # ngspice steps are uneven, so sample at random instants
    rng = np.random.default_rng(seed)
    end = periods / F0
    inner = rng.uniform(0, end, periods * points_per_period)
    return np.sort(np.concatenate([[0.0, end], inner]))


def tone(time, amplitude_v, harmonics=()):
    value = 0.6 + amplitude_v * np.sin(2 * np.pi * F0 * time)
    for order, level_dbc, phase in harmonics:
        value += amplitude_v * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * order * F0 * time + phase)
    return value


def test_known_harmonics():
    time = uneven_time(12, 200)
    value = tone(time, 0.4, [(2, -40, 0.3), (3, -50, 1.1)])
    expected = 10 * np.log10(10 ** -4 + 10 ** -5)
    assert thd_dbc(time, value, F0, 10) == pytest.approx(expected, abs=0.5)
    assert amplitude(time, value, F0, 10) == pytest.approx(0.4, rel=1e-3)


def test_pure_sine():
    time = uneven_time(12, 200)
    assert thd_dbc(time, tone(time, 0.4), F0, 10) < -80


def test_tenth_harmonic_is_ignored():
    time = uneven_time(12, 400)
    value = tone(time, 0.4, [(10, -30, 0.0)])
    assert thd_dbc(time, value, F0, 10) < -80


def test_short_record_raises():
    time = uneven_time(8, 200)
    with pytest.raises(ValueError, match="periods need"):
        thd_dbc(time, tone(time, 0.4), F0, 10)


def test_too_few_points_raises():
    time = np.linspace(0, 10 / F0, 101)
    with pytest.raises(ValueError, match="too few"):
        amplitude(time, tone(time, 0.4), F0, 10)


def test_decreasing_time_raises():
    time = uneven_time(12, 200)[::-1]
    with pytest.raises(ValueError, match="decrease"):
        thd_dbc(time, tone(time, 0.4), F0, 10)
