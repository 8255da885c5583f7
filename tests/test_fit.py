import subprocess
from pathlib import Path

import numpy as np
import pytest

from salquad.fit import KINDS, bandpass_peak, fit_biquad
from salquad.rawfile import read

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 8, 81)


def biquad(freq, kind, f0, q, k, far_pole=None):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    numerator = {
        "lp": w0 ** 2 + 0 * s,
        "bp": s * w0 / q,
        "hp": s ** 2,
        "bs": s ** 2 + w0 ** 2,
        "ap": s ** 2 - s * w0 / q + w0 ** 2,
    }[kind]
    h = k * numerator / (s ** 2 + s * w0 / q + w0 ** 2)
    if far_pole is not None:
        h = h / (1 + s / (2 * np.pi * far_pole))
    return h


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("f0", [1e6, 2e6])
@pytest.mark.parametrize("q, k", [(1.0, 1.0), (1.0, -1.0), (4.0, 2.5)])
def test_ideal_response(kind, f0, q, k):
    f0_fit, q_fit, k_fit = fit_biquad(FREQ, biquad(FREQ, kind, f0, q, k), kind)
    assert f0_fit == pytest.approx(f0, rel=0.01)
    assert q_fit == pytest.approx(q, rel=0.01)
    assert k_fit == pytest.approx(k, rel=0.01)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("q", [0.7, 3.0])
def test_far_pole_is_tolerated(kind, q):
    h = biquad(FREQ, kind, 1e6, q, 1.0, far_pole=20e6)
    f0_fit, q_fit, _ = fit_biquad(FREQ, h, kind)
    assert f0_fit == pytest.approx(1e6, rel=0.03)
    assert q_fit == pytest.approx(q, rel=0.03)


@pytest.mark.parametrize("kind", ["lp", "bp"])
def test_far_pole_without_pole_model(kind):
    h = biquad(FREQ, kind, 1e6, 1.0, 1.0, far_pole=20e6)
    f0_fit, q_fit, _ = fit_biquad(FREQ, h, kind, parasitic_pole=False)
    assert f0_fit == pytest.approx(1e6, rel=0.05)
    assert q_fit == pytest.approx(1.0, rel=0.05)


def test_noisy_response():
    rng = np.random.default_rng(7)
    h = biquad(FREQ, "bp", 1e6, 2.0, 1.0)
    h = h + 0.005 * (rng.standard_normal(FREQ.size) + 1j * rng.standard_normal(FREQ.size))
    f0_fit, q_fit, k_fit = fit_biquad(FREQ, h, "bp")
    assert f0_fit == pytest.approx(1e6, rel=0.01)
    assert q_fit == pytest.approx(2.0, rel=0.03)
    assert k_fit == pytest.approx(1.0, rel=0.03)


@pytest.mark.parametrize("kind", ["bp", "hp", "bs", "ap"])
def test_wrong_kind_raises(kind):
    with pytest.raises(ValueError, match="not a biquad"):
        fit_biquad(FREQ, biquad(FREQ, "lp", 1e6, 1.0, 1.0), kind)


def test_bad_input_raises():
    h = biquad(FREQ, "lp", 1e6, 1.0, 1.0)
    with pytest.raises(ValueError, match="unknown kind"):
        fit_biquad(FREQ, h, "notch")
    with pytest.raises(ValueError, match="equal length"):
        fit_biquad(FREQ[1:], h, "lp")
    broken = h.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit_biquad(FREQ, broken, "lp")


def test_f0_outside_sweep_raises():
    freq = np.logspace(4, 5.5, 31)
    with pytest.raises(ValueError, match="outside the sweep"):
        fit_biquad(freq, biquad(freq, "lp", 1e6, 1.0, 1.0), "lp")


@pytest.mark.parametrize("f0", [1e6, 2e6])
@pytest.mark.parametrize("q", [1.0, 5.0])
def test_bandpass_peak(f0, q):
    freq = np.logspace(4, 8, 401)
    found_f0, found_q, peak = bandpass_peak(freq, 3 * np.abs(biquad(freq, "bp", f0, q, 1.0)))
    assert found_f0 == pytest.approx(f0, rel=0.01)
    assert found_q == pytest.approx(q, rel=0.01)
    assert peak == pytest.approx(3.0, rel=0.01)


def test_bandpass_edge_outside_sweep_raises():
    freq = np.logspace(5.9, 8, 101)
    with pytest.raises(ValueError, match="lower -3 dB"):
        bandpass_peak(freq, np.abs(biquad(freq, "bp", 1e6, 1.0, 1.0)))
    freq = np.logspace(4, 6.1, 101)
    with pytest.raises(ValueError, match="upper -3 dB"):
        bandpass_peak(freq, np.abs(biquad(freq, "bp", 1e6, 1.0, 1.0)))
    freq = np.logspace(4, 5, 51)
    with pytest.raises(ValueError, match="edge"):
        bandpass_peak(freq, np.abs(biquad(freq, "bp", 1e6, 1.0, 1.0)))


def test_rlc_bandpass_from_ngspice(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "rlc_bandpass.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    ac = read(tmp_path / "rlc_bandpass.raw")

    inductance, capacitance, resistance = 10e-6, 2.533e-9, 62.83
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    q = np.sqrt(inductance / capacitance) / resistance

    f0_fit, q_fit, k_fit = fit_biquad(ac["frequency"], ac["v(out)"], "bp")
    assert f0_fit == pytest.approx(f0, rel=1e-3)
    assert q_fit == pytest.approx(q, rel=1e-3)
    assert k_fit == pytest.approx(1.0, rel=1e-3)

    peak_f0, peak_q, peak = bandpass_peak(ac["frequency"], np.abs(ac["v(out)"]))
    assert peak_f0 == pytest.approx(f0, rel=0.01)
    assert peak_q == pytest.approx(q, rel=0.01)
    assert peak == pytest.approx(1.0, rel=0.01)
