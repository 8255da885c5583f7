import pytest

from sizing import sizes

PAIR_LINE = ("XM1 da inp tail vss sg13_lv_nmos w={wpair} l=2u ng=1 ad={0.29u*wpair} "
             "as={0.29u*wpair} pd={2*wpair+0.58u} ps={2*wpair+0.58u}")

CELL = """* test cell
.subckt cell vdd vss a b wpair=10u
XMP8 pz8 ib vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 ad=1.39p as=2.09p pd=11.2u ps=14.0u
XMNC8 zx cn8 sn8 vss sg13_lv_nmos w=9.6u
+ l=0.5u ng=4
XR1 rs vss vss rppd w=0.5u l=18.3u b=3
.ends cell
"""


@pytest.mark.parametrize("text, value", [
    ("1.2u", 1.2e-6),
    ("0.58p", 0.58e-12),
    ("10f", 10e-15),
    ("2.5meg", 2.5e6),
    ("3m", 3e-3),
    ("1e-6", 1e-6),
    ("4", 4.0),
    ("0.13um", 0.13e-6),
])
def test_si_suffixes(text, value):
    assert sizes.parse_value(text) == pytest.approx(value)


def test_device_line():
    line = "XMP8 pz8 ib vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4 ad=1.39p as=2.09p pd=11.2u ps=14.0u"
    device = sizes.parse_device_line(line)
    assert device.name == "XMP8"
    assert device.kind == "pmos"
    assert device.w_um == pytest.approx(9.6)
    assert device.l_um == pytest.approx(1.0)
    assert device.ng == 4


def test_subcircuit_parameter():
    device = sizes.parse_device_line(PAIR_LINE, {"wpair": "10u"})
    assert device.kind == "nmos"
    assert device.w_um == pytest.approx(10.0)
    assert device.l_um == pytest.approx(2.0)
    with pytest.raises(ValueError, match="wpair"):
        sizes.parse_device_line(PAIR_LINE)


def test_other_lines_are_skipped():
    assert sizes.parse_device_line("XR1 rs vss vss rppd w=0.5u l=18.3u b=3") is None
    assert sizes.parse_device_line("XC1 ng vss cparasitic c=10f") is None


def test_cell_and_missing_device():
    cells = sizes.parse_cells(CELL)
    assert set(cells["cell"]) == {"XMP8", "XMNC8"}
    assert sizes.find_device(cells, "cell", "xmnc8").l_um == pytest.approx(0.5)
    with pytest.raises(sizes.DeviceNotFound, match="XMISSING"):
        sizes.find_device(cells, "cell", "XMISSING")
    with pytest.raises(sizes.DeviceNotFound, match="other"):
        sizes.find_device(cells, "other", "XMP8")


def test_every_named_device_is_drawn():
    cells = sizes.read_cells()
    for row in sizes.device_rows():
        sizes.find_device(cells, row.cell, row.device)


def test_missing_tables_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizes.gmid, "BUILD", tmp_path)
    assert sizes.main() != 0
    assert "sizing/gmid.py" in capsys.readouterr().err
