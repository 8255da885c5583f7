import pytest

from benches.loops import TOP, SplitError, split_bias, split_core, split_top

EXTRACTED = """* salquad_core, extracted by Magic
.subckt salquad_core vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn en_a8 en_lp8 en_bp8 en_bp16
+ en_hp8
X0 to out out vss sg13_lv_nmos ad=1p pd=5.6u as=1p ps=5.6u w=5.25u l=0.5u pre_layout=0
X1 xo_d1 vcm to vss sg13_lv_nmos ad=1p pd=5.6u as=1p ps=5.6u w=5.25u l=0.5u pre_layout=0
X2 out out to vss sg13_lv_nmos ad=1p pd=5.6u as=1p ps=5.6u w=5.25u l=0.5u pre_layout=0
X3 out xo_d1 vdd vdd sg13_lv_pmos ad=0.5p pd=2.9u as=0.5p ps=2.9u w=2.5u l=0.5u pre_layout=0
X4 x3_nn8 x3_cn8 out vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1.2u l=0.5u pre_layout=0
C0 out vss 12f
.ends
"""

SCHEMATIC = """.subckt salquad_ota_out vdd vss vcm out tail
XM1 d1 vcm tail vss sg13_lv_nmos w=42u l=0.5u ng=8
XM2 out out tail vss sg13_lv_nmos w=42u l=0.5u ng=8
XM3 d1 d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
XM4 out d1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
.ends salquad_ota_out

.subckt salquad_core vdd vss inp inn out vcm t1 t2 t3 ta to cfb vcasp vcasn en_a8 en_lp8 en_bp8 en_bp16 en_hp8
X2 vdd vss n2 vcm t2 x out en_lp8 vss vcasp vcasn salquad_ota
XO vdd vss vcm out to salquad_ota_out
XC1 n1 c1 cap_cmim w=63.2u l=63.2u
.ends salquad_core
"""


def device_lines(lines, name):
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}", start)
    return {line.split()[0]: line.split() for line in lines[start + 1:end]}


def test_extracted_fingers_move():
    lines, paths = split_core(EXTRACTED)
    assert lines[0].endswith(" en_hp8 gate")
    devices = device_lines(lines, "core_split")
    assert devices["X0"][1:5] == ["to", "gate", "out", "vss"]
    assert devices["X2"][1:5] == ["out", "gate", "to", "vss"]
    assert devices["X1"][2] == "vcm"
    assert devices["X3"][2] == "xo_d1"
    assert devices["X4"][2] == "x3_cn8"
    assert devices["C0"] == ["C0", "out", "vss", "12f"]
    assert paths == ["x0.nsg13_lv_nmos", "x2.nsg13_lv_nmos"]


def test_schematic_output_ota_is_copied():
    lines, paths = split_core(SCHEMATIC)
    ota = device_lines(lines, "ota_out_split")
    assert ota["XM2"][1:4] == ["out", "gate", "tail"]
    assert ota["XM1"][2] == "vcm"
    core = device_lines(lines, "core_split")
    assert core["XO"][1:] == ["vdd", "vss", "vcm", "out", "to", "gate", "ota_out_split"]
    assert core["X2"][-1] == "salquad_ota"
    assert paths == ["xo.xm2.nsg13_lv_nmos"]


def test_bank_switch_on_the_tail_stays():
    text = EXTRACTED.replace("C0 out vss 12f", "X5 to xd_g0 xd_d0 vss sg13_lv_nmos w=0.5u l=0.13u\nC0 out vss 12f")
    lines, paths = split_core(text)
    devices = device_lines(lines, "core_split")
    assert devices["X5"][1:5] == ["to", "xd_g0", "xd_d0", "vss"]
    assert paths == ["x0.nsg13_lv_nmos", "x2.nsg13_lv_nmos"]


def test_top_copy_keeps_the_power_down_pin():
    lines = split_top(TOP.read_text())
    ports = lines[0].split()
    assert ports[:2] == [".subckt", "salquad_split"]
    assert ports[-4:] == ["pd", "gate", "ng", "ngs"]
    core = next(line.split() for line in lines if line.split()[0] == "XC")
    assert core[-1] == "core_split" and core[-2] == "gate"


@pytest.mark.parametrize("text, reason", [
    (EXTRACTED.replace("to out out", "to x out").replace("out out to", "out x to"), "no nmos"),
    (EXTRACTED.replace("X2 out out to", "X2 out out t3"), "X2"),
    (SCHEMATIC.replace("XM2 out out tail", "XM2 out d1 tail"), "no nmos"),
    (SCHEMATIC.replace("salquad_core", "salquad_top"), "no subcircuit"),
])
def test_split_refuses(text, reason):
    with pytest.raises(SplitError, match=reason):
        split_core(text)


def test_bias_gate_moves():
    text = """.subckt salquad_bias vdd vss ib_dac ib_vcm vcasp vcasn
XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1
XM2 s2 ng rs vss sg13_lv_nmos w=80u l=2u ng=8
.ends salquad_bias
"""
    lines = split_bias(text)
    assert lines[0] == ".subckt bias_split vdd vss ib_dac ib_vcm vcasp vcasn ng ngs"
    assert lines[1] == "XM1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=1"
    assert lines[2] == "XM2 s2 ngs rs vss sg13_lv_nmos w=80u l=2u ng=8"
    with pytest.raises(SplitError, match="no nmos"):
        split_bias(text.replace("XM2 s2 ng rs", "XM2 s2 pg rs"))


def test_bias_fingers_move():
    text = """.subckt salquad_bias vdd vss ib_dac ib_vcm vcasp vcasn vcaso
X3 ng ng vss vss sg13_lv_nmos w=5u l=2u
X4 net_1 ng rs vss sg13_lv_nmos w=5u l=2u
X5 rs ng net_1 vss sg13_lv_nmos w=5u l=2u
X6 vss vss vss vss sg13_lv_nmos w=5u l=2u
.ends salquad_bias
"""
    lines = split_bias(text)
    assert lines[1] == "X3 ng ng vss vss sg13_lv_nmos w=5u l=2u"
    assert lines[2] == "X4 net_1 ngs rs vss sg13_lv_nmos w=5u l=2u"
    assert lines[3] == "X5 rs ngs net_1 vss sg13_lv_nmos w=5u l=2u"
    assert lines[4] == "X6 vss vss vss vss sg13_lv_nmos w=5u l=2u"
