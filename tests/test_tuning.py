import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def tuning(tmp_path, **params):
    """The tuning bench's control block on a band-pass with f0 = f0base + f0step code and q = qbase + qstep code."""
    bench = (ROOT / "benches" / "tuning.sp").read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    circuit = (CASES / "tuning_rlc.cir").read_text()
    lines = [circuit.rstrip(), *(f".param {name}={value}" for name, value in params.items()),
             ".save v(out)", control, ".end"]
    deck = tmp_path / "tuning.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, done.stdout


def test_shift_against_the_code_below_1mhz(tmp_path):
    # code 21 gives 990 kHz and code 22 1030 kHz, so q = 1.21 is the reference and code 2 (230 kHz) is the worst
    figures, log = tuning(tmp_path)
    assert "taken against code 21" in log
    assert figures["f0_min_khz"] == pytest.approx(150, rel=0.005)
    assert figures["f0_max_khz"] == pytest.approx(1390, rel=0.005)
    assert figures["q_shift_pct"] == pytest.approx(100 * (1 - 1.02 / 1.21), abs=0.3)


def test_shift_with_q_falling_over_the_codes(tmp_path):
    figures, _ = tuning(tmp_path, qbase=1.3, qstep=-0.01)
    assert figures["q_shift_pct"] == pytest.approx(100 * (1.28 / 1.09 - 1), abs=0.3)


def test_shift_against_the_code_above_1mhz(tmp_path):
    # code 21 gives 1005 kHz and code 20 965 kHz, so code 21 is the reference; code 20 would give 15.0 %
    figures, log = tuning(tmp_path, f0base="165k")
    assert "taken against code 21" in log
    assert figures["q_shift_pct"] == pytest.approx(100 * (1 - 1.02 / 1.21), abs=0.3)


def test_band_outside_the_sweep_prints_no_figures(tmp_path):
    figures, log = tuning(tmp_path, f0base="20k")
    assert "Error: code 0 has its -3 dB band outside the sweep" in log
    assert "q_shift_pct" not in figures
