import math
from pathlib import Path

import numpy as np
import pytest

from benches.responses import (BenchError, block_instance, block_value, check_log, compare, predict,
                                read_vectors, support_lines)

PREDICTED = {"f0": 1.0e6, "q": 1.0, "h": 1.0}

RAW = """Title: responses test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(out)\tvoltage
\t2\tv(inp)\tvoltage
Values:
 0\t1.0e3,0.0
\t0.5,0.1
\t0.5,0.0
 1\t1.0e4,0.0
\t0.4,0.2
\t0.5,0.0
"""


def test_equation_12_known_answer():
    values = predict(gm1=37.7e-6, gm2=37.7e-6, gm3=18.85e-6, gma=37.7e-6, gmo=150.8e-6,
                     c1=6e-12, c2=6e-12)
    assert values["f0"] == pytest.approx(37.7e-6 / 6e-12 / (2 * math.pi), rel=1e-9)
    assert values["q"] == pytest.approx(2.0, rel=1e-9)
    assert values["h"] == pytest.approx(2.0, rel=1e-9)


def test_equation_12_unequal_capacitors():
    values = predict(gm1=40e-6, gm2=10e-6, gm3=20e-6, gma=1e-6, gmo=8e-6, c1=8e-12, c2=2e-12)
    assert values["f0"] == pytest.approx(20e-6 / 4e-12 / (2 * math.pi), rel=1e-9)
    assert values["q"] == pytest.approx(2.0, rel=1e-9)
    assert values["h"] == pytest.approx(1.0, rel=1e-9)


def test_factor_of_two_is_caught():
    deviations, worst = compare({"bp": {"f0": 2.0e6, "q": 1.0, "h": 1.0}}, PREDICTED)
    assert worst == pytest.approx(100.0)
    assert deviations["bp"]["f0"] == pytest.approx(100.0)
    assert deviations["bp"]["q"] == 0


def test_gain_sign_is_fitted():
    deviations, worst = compare({"bp": {"f0": 1.0e6, "q": 1.0, "h": -1.05}}, PREDICTED)
    assert deviations["bp"]["h"] == pytest.approx(5.0)
    assert worst == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [
        ("lp", {"f0": 1.03e6, "q": 1.01, "h": 1.0}),
        ("hp", {"f0": 1.0e6, "q": 0.93, "h": -1.02}),
        ("bs", {"f0": 0.98e6, "q": 1.0, "h": 1.04}),
    ]
    _, worst = compare(dict(rows[::order]), PREDICTED)
    assert worst == pytest.approx(7.0)


@pytest.mark.parametrize("measured", [{}, {"bp": {"f0": math.nan, "q": 1.0, "h": 1.0}}])
def test_compare_rejects_empty_and_nan(measured):
    with pytest.raises(ValueError):
        compare(measured, PREDICTED)


def test_raw_vectors(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    vectors = read_vectors(path, ["v(out)", "v(inp)"])
    np.testing.assert_allclose(vectors["frequency"], [1e3, 1e4])
    assert vectors["v(out)"][1] == pytest.approx(0.4 + 0.2j)


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(BenchError, match="no raw file"):
        read_vectors(tmp_path / "absent.raw", ["v(out)"])


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW)
    with pytest.raises(BenchError, match="v\\(inn\\)"):
        read_vectors(path, ["v(out)", "v(inp)", "v(inn)"])


@pytest.mark.parametrize("text", [
    "",
    "ngspice aborted before writing\n",
    RAW.replace("\t0.4,0.2", "\tnan,0.2"),
    RAW.replace(" 1\t1.0e4,0.0\n\t0.4,0.2\n\t0.5,0.0\n", ""),
])
def test_garbled_raw_file_raises(tmp_path, text):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_vectors(path, ["v(out)"])


@pytest.mark.parametrize("log, status", [
    ("Note: Simulation executed from .control section\n", 1),
    ("Error on line 12 or its substitute:\n  vsup vdd 0\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("ac simulation(s) aborted\n", 0),
])
def test_ngspice_failure_raises(log, status):
    with pytest.raises(BenchError):
        check_log(log, status, "deck")


def test_clean_log_passes():
    check_log("OSDI(debug) n.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
              "Note: Simulation executed from .control section\n", 0, "deck")


def test_block_value_known_answer():
    vectors = {"frequency": np.array([1e6]), "v(o)": np.array([-1.0 + 0j]),
               "i(vh)": np.array([2j * math.pi * 1e6 * 6e-12])}
    assert block_value("c1", vectors) == pytest.approx(6e-12, rel=1e-9)
    vectors = {"frequency": np.array([1e3]), "v(ip)": np.array([-1.0 + 0j]),
               "v(ir)": np.array([0j]), "i(vh)": np.array([37.7e-6 + 0j])}
    assert block_value("gm3", vectors) == pytest.approx(37.7e-6, rel=1e-9)


def test_dead_block_raises():
    vectors = {"frequency": np.array([1e3]), "v(o)": np.array([-1.0 + 0j]), "i(vh)": np.array([0j])}
    with pytest.raises(BenchError):
        block_value("gmo", vectors)


@pytest.mark.parametrize("name, tail", [("gm1", "t1"), ("gm3", "t3"), ("gma", "ta"), ("gmo", "to")])
def test_block_holds_o1_and_keeps_tail(tmp_path, name, tail):
    cells = Path(__file__).parent.parent / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((cells / f"{cell}.spice").read_text()
                               for cell in ("salquad_ota", "salquad_ota_in", "salquad_ota_out")))
    instance, found = block_instance(name, netlist)
    nodes = instance.split()
    assert found == tail
    assert nodes[:3] == ["XT", "vdd", "0"]
    if name == "gmo":
        assert nodes[3:6] == ["vcm", "o", "to"]
    else:
        assert nodes[3:7] == ["ip", "vcm", tail, "o"]


def test_block_with_unknown_port_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt salquad_ota vdd vss inp inn tail o1 ox en8 en16 vcasp vbad\n.ends\n")
    with pytest.raises(BenchError):
        block_instance("gm1", netlist)


def test_support_feeds_the_tails_from_the_bank(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt salquad_dac vdd vss ib ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd t1 t2 t3 ta to cfb\n.ends\n")
    lines = support_lines("t3", netlist)
    bias = next(line.split() for line in lines if line.startswith("XB "))
    bank = next(line.split() for line in lines if line.startswith("XD "))
    assert bias[-1] == "salquad_bias" and bias[6:11] == ["pd", "ibd", "ibq", "ibo", "ibv"]
    assert bank[-1] == "salquad_dac" and bank[3:6] == ["ibd", "ibq", "ibo"] and bank[11] == "pd"
    idle = sorted(line.split()[2] for line in lines if line.startswith("vidle_"))
    assert idle == ["cfb", "t1", "t2", "ta", "to"]
    assert not any("salquad_dac.spice" in line for line in lines)


def test_support_includes_the_bank_for_an_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* salquad_core, extracted by Magic\n.subckt salquad_core vdd vss\n.ends\n")
    assert support_lines(None, netlist)[0].endswith("cells/salquad_dac.spice")
