import subprocess

import pytest

from benches import trim
from benches.trim import (TrimError, analysis_temperatures, band_f0, error_pct, nearest_code,
                          read_measures)

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 244
peak_db             =  3.262378e-01 at=  9.942601e+05
f_low               =  6.230069e+05
f_high              =  1.585462e+06
Note: Simulation executed from .control section
"""


def counted(function):
    calls = []

    def measure(code):
        calls.append(code)
        return function(code)

    return measure, calls


def test_search_rising():
    measure, calls = counted(lambda code: (code + 3) * 47.6e3)
    assert nearest_code(measure, 1e6) == 18
    assert len(calls) <= 7


def test_search_falling():
    measure, calls = counted(lambda code: (34 - code) * 47.6e3)
    assert nearest_code(measure, 1e6) == 13
    assert len(calls) <= 7


@pytest.mark.parametrize("offset, code", [(140e3, 17), (110e3, 18)])
def test_search_picks_nearer_side(offset, code):
    assert nearest_code(lambda candidate: offset + 50e3 * candidate, 1e6) == code
    assert nearest_code(lambda candidate: offset + 50e3 * (31 - candidate), 1e6) == 31 - code


@pytest.mark.parametrize("function", [lambda code: 100e3 + 10e3 * code, lambda code: 2e6 - 10e3 * code])
def test_search_without_bracket(function):
    with pytest.raises(TrimError, match="bracket"):
        nearest_code(function, 1e6)


def test_read_measures():
    values = read_measures(LOG, ["f_low", "f_high"])
    assert values == {"f_low": pytest.approx(6.230069e5), "f_high": pytest.approx(1.585462e6)}
    assert analysis_temperatures(LOG) == {-40.0}


@pytest.mark.parametrize("text, reason", [
    ("", "no value of f_low"),
    (LOG.replace("f_high", "f_top"), "no value of f_high"),
    (LOG.replace("1.585462e+06", "1.58-5462e"), "not a number"),
    (LOG + " meas ac f_high when mag=edge fall=1 failed!\n", "f_high failed"),
    (LOG + "Error: no such vector mag\n", "no such vector"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
])
def test_read_measures_refuses(text, reason):
    with pytest.raises(TrimError, match=reason):
        read_measures(text, ["f_low", "f_high"])


def test_band_f0():
    assert band_f0(0.5e6, 2e6) == pytest.approx(1e6)
    with pytest.raises(TrimError):
        band_f0(2e6, 0.5e6)
    with pytest.raises(TrimError):
        band_f0(float("nan"), 2e6)


@pytest.mark.parametrize("frequencies", [[0.95e6, 1.02e6, 1e6], [1e6, 1.02e6, 0.95e6], [1.05e6, 0.98e6, 1e6]])
def test_error_pct(frequencies):
    assert error_pct(frequencies, 1e6) == pytest.approx(5.0)


@pytest.mark.parametrize("returncode, output, reason", [
    (1, LOG, "exited with 1"),
    (0, LOG, r"ran at \[-40.0\] C, not 85 C"),
    (0, LOG.replace("TEMP = -40", "TEMP = 85").replace("f_low ", "f_lo "), "no value of f_low"),
])
def test_simulate_refuses(tmp_path, monkeypatch, returncode, output, reason):
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, returncode, output))
    bench = trim.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(TrimError, match=reason):
        bench.f0(18, 85)
    assert "alterparam code = 18" in (tmp_path / "trim_code18_85c.sp").read_text()
