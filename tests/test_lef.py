import re
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "salquad.lef"
CASES = Path(__file__).parent / "cases"

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "OUTPUT TRISTATE", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "TIEOFF", "SCAN", "RESET"}

CONTROLS = ["f0_0", "f0_1", "f0_2", "f0_3", "f0_4", "q_0", "q_1", "q_2",
            "en_a8", "en_lp8", "en_bp8", "en_bp16", "en_hp8", "pd"]
EXPECTED = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "inp": ("INPUT", "ANALOG"),
    "inn": ("INPUT", "ANALOG"),
    "out": ("OUTPUT", "ANALOG"),
    "vcm": ("OUTPUT", "ANALOG"),
    **{pin: ("INPUT", "SIGNAL") for pin in CONTROLS},
}


class LefError(ValueError):
    pass


def read_pins(path):
    """Pin name to (DIRECTION, USE) of the one macro in a LEF file."""
    pins, pin, macros = {}, None, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            macros += 1
        elif words[0] == "PIN" and len(words) == 2:
            if pin is not None:
                raise LefError(f"{path.name}:{number}: PIN {words[1]} inside PIN {pin}")
            pin = words[1]
            pins[pin] = {}
        elif pin is not None and words[0] in ("DIRECTION", "USE"):
            value = " ".join(words[1:])
            if value not in (DIRECTIONS if words[0] == "DIRECTION" else USES):
                raise LefError(f"{path.name}:{number}: {words[0]} {value} of pin {pin}")
            pins[pin][words[0]] = value
        elif pin is not None and words == ["END", pin]:
            pin = None
        elif pin is not None and words[0] == "END" and len(words) > 1:
            raise LefError(f"{path.name}:{number}: END {words[1]} inside PIN {pin}")
    if pin is not None:
        raise LefError(f"{path.name}: pin {pin} is not closed at the end")
    if macros != 1:
        raise LefError(f"{path.name}: {macros} macros")
    return {name: (fields.get("DIRECTION"), fields.get("USE")) for name, fields in pins.items()}


def top_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "salquad.spice").read_text())
    (head,) = re.findall(r"^\.subckt\s+salquad\s+(.*)$", text, re.M | re.I)
    return [word for word in head.split() if "=" not in word]


@cache
def top_pins():
    assert LEF.is_file(), f"{LEF.relative_to(ROOT)} is missing; make lef writes it"
    return read_pins(LEF)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_pin_direction_and_use(name):
    pins = top_pins()
    assert name in pins, f"no pin {name}"
    assert pins[name] == EXPECTED[name]


def test_every_port_has_a_pin():
    pins, ports = top_pins(), top_ports()
    assert ports, "no ports read from the top's schematic"
    assert set(ports) <= set(pins), sorted(set(ports) - set(pins))
    assert set(pins) == set(EXPECTED)


def test_garbled_lef_raises():
    with pytest.raises(LefError, match="PIN out inside PIN inp"):
        read_pins(CASES / "garbled.lef")
