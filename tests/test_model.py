import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.model import BenchError, cut_block, extracted_core, lag_time, spice_number, wiring
from salquad.rawfile import read

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORE = CASES / "model_core.spice"


def fields_of(block, name):
    return next(line.split() for line in block if line.split()[0] == name)


# cutting a block out of a flat extraction

def test_block_takes_its_devices_and_unnamed_nets():
    block, nets, count = cut_block("X1", extracted_core(CORE))
    names = [line.split()[0] for line in block[1:-1]]
    assert names == ["X0", "X1", "X2", "X3", "X6", "C0", "C1", "C4", "C5"]
    assert count == 9
    assert nets == ["n1", "n2", "t1", "vcasp", "vcm", "vdd", "vss"]
    assert block[0] == ".subckt x1_drawn n1 n2 t1 vcasp vcm vdd vss"
    assert block[-1] == ".ends x1_drawn"


def test_block_capacitor_to_another_block_goes_to_vss():
    block, _, _ = cut_block("X1", extracted_core(CORE))
    assert fields_of(block, "C1") == ["C1", "x1_da", "vss", "2f"]
    assert fields_of(block, "C4") == ["C4", "n1", "x1_da", "5f"]


def test_block_cut_stops_at_the_tail(tmp_path):
    netlist = tmp_path / "cells.spice"
    bank = ("X7 t1 xd_g0 net_9_1 vss sg13_lv_nmos w=0.5u l=0.13u\n"
            "X8 net_9_1 ib vss vss sg13_lv_nmos w=4u l=4u\n"
            "C6 net_9_1 vss 3f\n")
    netlist.write_text(CORE.read_text().replace(".ends salquad_core", bank + ".ends salquad_core"))
    block, nets, count = cut_block("X1", extracted_core(netlist))
    names = [line.split()[0] for line in block[1:-1]]
    assert names == ["X0", "X1", "X2", "X3", "X6", "C0", "C1", "C4", "C5"]
    assert nets == ["n1", "n2", "t1", "vcasp", "vcm", "vdd", "vss"]


def test_block_keeps_its_device_on_the_tail_and_supplies(tmp_path):
    netlist = tmp_path / "cells.spice"
    extra = ("X7 t1 xd_g0 net_9_1 vss sg13_lv_nmos w=0.5u l=0.13u\n"
             "X9 t1 t1 vdd vdd sg13_lv_pmos w=2.4u l=1u\n")
    netlist.write_text(CORE.read_text().replace(".ends salquad_core", extra + ".ends salquad_core"))
    block, _, _ = cut_block("X1", extracted_core(netlist))
    names = [line.split()[0] for line in block[1:-1]]
    assert "X9" in names
    assert "X7" not in names


def test_block_without_devices_fails():
    with pytest.raises(BenchError):
        cut_block("X2", extracted_core(CORE))


def test_schematic_core_is_not_cut(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.read_text().replace("extracted by Magic", "from the schematic"))
    assert extracted_core(netlist) == []


def test_loop_node_wiring_leaves_out_block_nets():
    totals, count = wiring(CORE)
    assert count == 6
    assert totals["cwn1"] == pytest.approx(7e-15)
    assert totals["cwn2"] == pytest.approx(3e-15)
    assert totals["cwx"] == 0
    assert totals["cwo"] == 0


# numbers

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2p", 2e-12), ("3e-15", 3e-15), ("4meg", 4e6),
                                         ("5", 5.0), ("0.6u", 0.6e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_text():
    with pytest.raises(BenchError):
        spice_number("vdd")


def test_lag_time_of_a_first_order_lag():
    tau = 7e-9
    gain = 1 / (1 + 2j * math.pi * 1e6 * tau)
    assert lag_time(gain, "case") == pytest.approx(tau)


def test_lead_is_no_lag():
    with pytest.raises(BenchError):
        lag_time(1 + 0.05j, "case")


# the compiled model against the biquad's equations

def ideal(mode, freq):
    s = 2j * np.pi * freq
    w0, q = 37.7e-6 / 6e-12, 1.0
    d = s ** 2 + s * w0 / q + w0 ** 2
    responses = {0: w0 ** 2 / d, 1: s * w0 / q / d, 2: s ** 2 / d, 3: (s ** 2 + w0 ** 2) / d,
                 4: (s ** 2 - s * w0 / q + w0 ** 2) / d, 5: 0 * s}
    return responses[mode] * 8 * 37.7e-6 / 301.6e-6


@pytest.fixture(scope="module")
def modes(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "salquad.va"), "-o", str(folder / "model.osdi")],
                   check=True, capture_output=True)
    done = subprocess.run(["ngspice", "-b", str(CASES / "model_modes.cir")], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower()
    return {mode: read(folder / f"mode_{mode}") for mode in range(6)}


@pytest.mark.parametrize("mode", range(6))
def test_model_follows_the_equations(modes, mode):
    freq = np.real(modes[mode]["frequency"])
    gain = modes[mode]["gain"]
    expected = ideal(mode, freq)
    assert np.abs(gain) == pytest.approx(np.abs(expected), rel=0.01, abs=1e-6)
