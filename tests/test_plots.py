import subprocess
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from doc import plots

CASES = Path(__file__).parent / "cases"


def tuning_log(path, codes=range(32), figures=True):
    lines = [f"code {code}: f0 {135.824 + 40 * code:g} kHz, q 1.0" for code in codes]
    if figures:
        lines += ["f0_min_khz = 1.3582400230e+02", "f0_max_khz = 1.3581712218e+03"]
    path.write_text("\n".join(lines) + "\n")
    return path


def thd_csv(path, corners=plots.CORNERS, extra=""):
    lines = ["corner,amplitude_mv,thd_dbc"]
    for corner in corners:
        lines += [f"{corner},50,-30", f"{corner},10,-55", f"{corner},2,-80"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# runs and logs

def test_run_folder_takes_the_1mhz_code(tmp_path):
    for name in ("tt_code_13.0", "tt_code_18.0", "fast_hot_code_18.0"):
        (tmp_path / "spec" / "ac" / name).mkdir(parents=True)
    assert plots.run_folder(tmp_path, "ac", "tt").name == "tt_code_18.0"
    with pytest.raises(plots.PlotError, match="0 runs of slow_cold"):
        plots.run_folder(tmp_path, "ac", "slow_cold")


def test_printed_needs_exactly_one_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_low               =  5.922274e+05\nf0_khz = 9.7642246659e+02\nq = 9.59e-01\n")
    assert plots.printed(log, "f0_khz") == pytest.approx(976.42246659)
    with pytest.raises(plots.PlotError, match="0 lines 'gain_db"):
        plots.printed(log, "gain_db")
    log.write_text("f0_khz = 9.76e+02\nf0_khz = 9.80e+02\n")
    with pytest.raises(plots.PlotError, match="2 lines"):
        plots.printed(log, "f0_khz")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.printed(tmp_path / "absent.log", "f0_khz")


def test_tuning_points_reads_every_code(tmp_path):
    codes, f0 = plots.tuning_points(tuning_log(tmp_path / "run.log"))
    assert list(codes) == list(range(32))
    assert f0[0] == pytest.approx(135.824)
    assert f0[18] == pytest.approx(855.824)


def test_tuning_points_refuses_a_gap(tmp_path):
    log = tuning_log(tmp_path / "run.log", codes=[code for code in range(32) if code != 7])
    with pytest.raises(plots.PlotError, match="expected 0 to 31"):
        plots.tuning_points(log)


def test_tuning_points_refuses_a_failed_run(tmp_path):
    with pytest.raises(plots.PlotError, match="f0_min_khz"):
        plots.tuning_points(tuning_log(tmp_path / "run.log", figures=False))


def test_core_kind(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(plots.PlotError, match="no netlist"):
        plots.core_kind(tmp_path)
    (netlists / "salquad_core.schematic.spice").write_text("* salquad_core\n")
    assert plots.core_kind(tmp_path) == "schematic core"
    (netlists / "salquad_core.spice").write_text("* salquad_core, extracted by Magic\n.subckt salquad_core\n")
    assert plots.core_kind(tmp_path) == "extracted core"
    (netlists / "salquad_core.spice").write_text("* salquad_core\n")
    with pytest.raises(plots.PlotError, match="names no extraction"):
        plots.core_kind(tmp_path)


# reductions

def test_bandpass_case_peaks_at_1mhz(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "rlc_bandpass.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    vectors = plots.raw_vectors(tmp_path / "rlc_bandpass.raw", ["v(out)"])
    gain = plots.gain_db(vectors["v(out)"])
    freq = vectors["frequency"]
    assert gain.max() == pytest.approx(0, abs=0.01)
    assert freq[np.argmax(gain)] == pytest.approx(1e6, rel=0.05)
    assert np.interp(0.618e6, freq, gain) == pytest.approx(-3.01, abs=0.05)
    with pytest.raises(plots.PlotError, match="no vector v\\(x\\)"):
        plots.raw_vectors(tmp_path / "rlc_bandpass.raw", ["v(x)"])


def test_allpass_phase_is_unwrapped():
    freq = np.logspace(4, 8, 401)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 1e6
    h = (s ** 2 - s * w0 + w0 ** 2) / (s ** 2 + s * w0 + w0 ** 2)
    phase = plots.phase_deg(h)
    assert np.all(np.diff(phase) < 0)
    assert np.interp(1e6, freq, phase) == pytest.approx(-180, abs=0.5)
    assert phase[0] == pytest.approx(0, abs=2)
    assert phase[-1] == pytest.approx(-360, abs=2)
    np.testing.assert_allclose(plots.gain_db(h), 0, atol=1e-9)


# model table

def test_thd_table_sorts_each_corner(tmp_path):
    table = plots.thd_table(thd_csv(tmp_path / "thd.csv"))
    assert set(table) == set(plots.CORNERS)
    amplitude, thd = table["slow_hot"]
    assert list(amplitude) == [2, 10, 50]
    assert list(thd) == [-80, -55, -30]


def test_missing_thd_table_names_its_target(tmp_path):
    with pytest.raises(plots.PlotError, match="make model-thd"):
        plots.thd_table(tmp_path / "thd_amplitude.csv")


@pytest.mark.parametrize("damage, message", [
    (lambda path: thd_csv(path, corners=plots.CORNERS[:4]), "fast_hot"),
    (lambda path: thd_csv(path, extra="tt,10,-54\n"), "twice"),
    (lambda path: thd_csv(path, extra="ss,10,-54\n"), "unknown corner"),
    (lambda path: thd_csv(path, extra="tt,20,nan\n"), "bad amplitude"),
    (lambda path: thd_csv(path, extra="tt,20\n"), "not a number"),
    (lambda path: path.write_text("corner,amplitude,thd\ntt,10,-55\n"), "columns"),
])
def test_damaged_thd_table_raises(tmp_path, damage, message):
    path = tmp_path / "thd.csv"
    damage(path)
    with pytest.raises(plots.PlotError, match=message):
        plots.thd_table(path)


def test_thd_plot_is_small(tmp_path):
    path = tmp_path / "plot_thd.png"
    plots.plot_thd(thd_csv(tmp_path / "thd.csv"), path)
    image = Image.open(path)
    assert image.size == (600, 400)
    assert "model" in image.info["Description"]
    assert path.stat().st_size < 60e3
