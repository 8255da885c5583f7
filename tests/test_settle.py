import numpy as np
import pytest

from salquad.settle import envelope, falling_edge, settle_time

F0 = 1e6
START = 10e-6


def uneven_time(stop, points_per_period=100, seed=5):
    # ngspice steps are uneven, so sample at random instants
    rng = np.random.default_rng(seed)
    inner = rng.uniform(0, stop, int(stop * F0 * points_per_period))
    return np.sort(np.concatenate([[0.0, stop], inner]))


def burst(time, envelope_of):
    after = np.clip(time - START, 0, None)
    return 0.5 + np.where(time >= START, envelope_of(after), 0) * np.sin(2 * np.pi * F0 * time)


def test_envelope_of_a_steady_tone_ignores_dc():
    time = uneven_time(20e-6)
    centres, amplitude = envelope(time, 0.3 + 0.01 * np.sin(2 * np.pi * F0 * time + 0.4), F0)
    assert centres[0] == pytest.approx(0.5e-6, rel=0.02)
    assert amplitude == pytest.approx(0.01, rel=5e-3)


def test_rising_amplitude_known_answer():
    # 20 log10(1 - exp(-t / tau)) reaches -2 dB at t = 1.58 tau
    tau = 2e-6
    time = uneven_time(60e-6)
    value = burst(time, lambda t: 0.01 * (1 - np.exp(-t / tau)))
    assert settle_time(time, value, F0, START) == pytest.approx(1.58 * tau, abs=0.25e-6)


def test_overshoot_counts_against_the_upper_edge():
    # 20 log10(1 + 0.5 exp(-t / tau)) falls to +2 dB at t = 0.658 tau
    tau = 5e-6
    time = uneven_time(70e-6)
    value = burst(time, lambda t: 0.01 * (1 + 0.5 * np.exp(-t / tau)))
    assert settle_time(time, value, F0, START) == pytest.approx(0.658 * tau, abs=0.6e-6)


def test_amplitude_still_moving_at_the_end_fails():
    time = uneven_time(30e-6)
    value = burst(time, lambda t: 0.01 * (1 - np.exp(-t / 10e-6)))
    with pytest.raises(ValueError, match="still moves"):
        settle_time(time, value, F0, START)


def test_no_tone_fails():
    time = uneven_time(40e-6)
    with pytest.raises(ValueError, match="no tone"):
        settle_time(time, np.full(time.size, 0.5), F0, START)


@pytest.mark.parametrize("time, value, freq", [
    (np.linspace(0, 1e-6, 50), np.zeros(50), F0),
    (np.linspace(0, 1e-5, 50), np.zeros(49), F0),
    (np.linspace(0, 1e-5, 50), np.full(50, np.nan), F0),
    (np.linspace(0, 1e-5, 50)[::-1], np.zeros(50), F0),
    (np.linspace(0, 1e-5, 50), np.zeros(50), 0),
])
def test_garbled_record_fails(time, value, freq):
    with pytest.raises(ValueError):
        envelope(time, value, freq)


def test_falling_edge_interpolates():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    value = np.array([0, 1.2, 1.2, 1.2, 0.0, 0.0])
    assert falling_edge(time, value, 0.6, 1.5) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        falling_edge(time, value, 0.6, 4.5)
