import subprocess
from pathlib import Path

import numpy as np
import pytest

from salquad.rawfile import RawFileError, read, read_plots

CASES = Path(__file__).parent / "cases"
R1 = 1e3
C1 = 159.155e-9


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_raw")
    result = subprocess.run(["ngspice", "-b", str(CASES / "rc_raw.cir")], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"binary": folder / "rc_binary.raw", "ascii": folder / "rc_ascii.raw"}


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_plot_matches_rc(raw_files, form):
    ac = read(raw_files[form], plot="ac analysis")
    assert set(ac) == {"frequency", "v(in)", "v(out)", "i(v1)"}
    assert np.isrealobj(ac["frequency"])
    assert np.iscomplexobj(ac["v(out)"])
    assert ac["frequency"].size == 41

    expected = 1 / (1 + 2j * np.pi * ac["frequency"] * R1 * C1)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-6)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_last_plot_is_transient(raw_files, form):
    tran = read(raw_files[form])
    time = tran["time"]
    assert time[0] == 0
    assert time[-1] == pytest.approx(2e-3)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(tran["v(in)"], 0.5 * np.sin(2e3 * np.pi * time), atol=1e-9)


def test_binary_and_ascii_agree(raw_files):
    binary = read_plots(raw_files["binary"])
    ascii = read_plots(raw_files["ascii"])
    assert [name for name, _ in binary] == ["AC Analysis", "Transient Analysis"]
    assert [name for name, _ in ascii] == ["AC Analysis", "Transient Analysis"]
    for (_, left), (_, right) in zip(binary, ascii):
        assert left.keys() == right.keys()
        for name in left:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-12, atol=1e-300)


def test_unknown_plot_raises(raw_files):
    with pytest.raises(RawFileError, match="no plot named"):
        read(raw_files["ascii"], plot="Noise Spectral Density Curves")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


def _replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


ASCII_DAMAGE = {
    "truncated": (lambda text: text[:len(text) * 2 // 3], "fields"),
    "bad number": (lambda text: _replace(text, "\t0.000000000000000e+00\n", "\t0.0000000x0000000e+00\n"),
                   "not a number"),
    "nan": (lambda text: _replace(text, "\t0.000000000000000e+00\n", "\tnan\n"), "non-finite"),
    "no header": (lambda text: text.split("\n", 1)[1], "Title"),
    "no point count": (lambda text: _replace(text, "No. Points: 41\n", ""), "No. Points"),
    "unknown flags": (lambda text: _replace(text, "Flags: complex", "Flags: quaternion"), "flags"),
    "unknown header": (lambda text: _replace(text, "Flags:", "Colour: red\nFlags:"), "unknown header"),
    "variable count": (lambda text: _replace(text, "No. Variables: 4", "No. Variables: 5"), "variable"),
    "point count": (lambda text: _replace(text, "No. Points: 41", "No. Points: 40"), "fields"),
    "empty": (lambda text: "", "empty"),
}


@pytest.mark.parametrize("damage", ASCII_DAMAGE)
def test_garbled_ascii_raises(raw_files, tmp_path, damage):
    change, message = ASCII_DAMAGE[damage]
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(change(raw_files["ascii"].read_text()))
    with pytest.raises(RawFileError, match=message):
        read(garbled)


def test_truncated_binary_raises(raw_files, tmp_path):
    garbled = tmp_path / "truncated.raw"
    garbled.write_bytes(raw_files["binary"].read_bytes()[:-5])
    with pytest.raises(RawFileError, match="truncated"):
        read(garbled)


def test_binary_with_trailing_bytes_raises(raw_files, tmp_path):
    garbled = tmp_path / "trailing.raw"
    garbled.write_bytes(raw_files["binary"].read_bytes() + b"\x00" * 16)
    with pytest.raises(RawFileError, match="Title"):
        read(garbled)

