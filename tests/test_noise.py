import subprocess
from pathlib import Path

import numpy as np
import pytest

from salquad.noise import integrate
from salquad.rawfile import read

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(0, 7, 71)


def test_flat_density():
    density = np.full(FREQ.size, 12e-9)
    expected = 12e-9 * np.sqrt(1e6 - 30)
    assert integrate(FREQ, density, 30, 1e6) == pytest.approx(expected, rel=0.01)


def test_flicker_density_is_exact():
    density = np.sqrt(1e-14 / FREQ)
    expected = np.sqrt(1e-14 * np.log(1e6 / 30))
    assert integrate(FREQ, density, 30, 1e6) == pytest.approx(expected, rel=1e-6)


def test_band_outside_sweep_raises():
    density = np.full(FREQ.size, 12e-9)
    with pytest.raises(ValueError, match="not inside the sweep"):
        integrate(FREQ, density, 0.5, 1e6)
    with pytest.raises(ValueError, match="not inside the sweep"):
        integrate(FREQ, density, 10, 2e7)


@pytest.mark.parametrize("bad", [-1e-9, np.nan, np.inf])
def test_bad_density_raises(bad):
    density = np.full(FREQ.size, 12e-9)
    density[5] = bad
    with pytest.raises(ValueError):
        integrate(FREQ, density, 10, 1e6)


def test_rc_output_noise_is_kt_over_c(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "rc_noise.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    spectrum = read(tmp_path / "rc_noise.raw")

    # ngspice simulates at 27 C
    expected = np.sqrt(1.380649e-23 * 300.15 / 1e-9)
    vrms = integrate(spectrum["frequency"], spectrum["onoise_spectrum"], 1, 1e9)
    assert vrms == pytest.approx(expected, rel=0.01)
