#!/usr/bin/python3

import re
import sys
from dataclasses import dataclass
from pathlib import Path

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent
CELLS = ROOT / "cells"
sys.path.insert(0, str(SIZING))

import gmid  # noqa: E402

# operating point
IB_REF = 1.9e-6
F0_CODE = 18
Q_CODE = 3
F0_BITS = 5

# tail units: every bank stripe and every diode stripe is 4u/4u, one stripe a unit on ib
REF_STRIPES = 13
UNIT = IB_REF / REF_STRIPES
UNIT_WIDTH_UM = 4.0
FIXED_UNITS = 2
CORE_UNITS = F0_CODE + FIXED_UNITS
Q_SCALE = (Q_CODE + 1) / 4
Q_SCALE_STRIPES = 52
OTA_O_UNITS_PER_STEP = 6.5
OTA_O_SCALE_STRIPES = 2
OTA_O_UNITS = OTA_O_UNITS_PER_STEP * CORE_UNITS

# branch currents
CORE_SIDE = CORE_UNITS * UNIT / 2
OTA3_SIDE = CORE_SIDE * (Q_CODE + 1) / 4
OTA_A_SIDE = OTA3_SIDE
OTA_O_SIDE = OTA_O_UNITS * UNIT / 2
CF_BANK = CORE_UNITS * UNIT
CF_BIAS = CF_BANK / 2
VCM_CURRENT = IB_REF * 4 / 3
BETA_K = 8

GM_ID_PAIR = 25.0
GM_ID_LOAD = 10.0
GM_ID_CASCODE = 20.0
# output mirrors outside the loop, below the loop mirrors' gm/id, so that the
# two extra devices of each copy path add little noise
GM_ID_OUT_MIRROR = 7.0
RATIO_LIMIT = 1.5
VDS = 0.3
CORNER_POINTS = (("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85))

SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MOS_MODEL = re.compile(r"sg13_\w+_([np]mos)$")


class DeviceNotFound(LookupError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    m: int = 1

    @property
    def width_um(self):
        return self.w_um * self.m


@dataclass(frozen=True)
class Row:
    block: str
    cell: str
    device: str
    current: float
    gm_id: float = None
    density: float = None
    follows: tuple = None
    spread: bool = False


# netlist parsing

def parse_value(text, params=None):
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if params is None or name not in params:
            raise ValueError(f"cannot resolve {text}, only plain subcircuit parameters are read")
        return parse_value(params[name])
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SI_SCALE.get(match.group(2), 1.0)


def split_params(tokens):
    positional = [token for token in tokens if "=" not in token]
    named = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return positional, named


def parse_device_line(line, params=None):
    """Device on an instance line of a PDK MOSFET, or None for any other line."""
    tokens = line.split()
    if not tokens or not tokens[0].lower().startswith("x"):
        return None
    positional, named = split_params(tokens)
    model = MOS_MODEL.match(positional[-1].lower())
    if not model:
        return None
    if "w" not in named or "l" not in named:
        raise ValueError(f"{tokens[0]} has no w or l: {line.strip()}")
    return Device(name=tokens[0].upper(), kind=model.group(1),
                  w_um=parse_value(named["w"], params) * 1e6,
                  l_um=parse_value(named["l"], params) * 1e6,
                  ng=round(parse_value(named.get("ng", "1"), params)),
                  m=round(parse_value(named.get("m", "1"), params)))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse_cells(text):
    cells = {}
    cell = params = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            positional, params = split_params(line.split())
            cell = positional[1].lower()
            cells[cell] = {}
        elif lower.startswith(".ends"):
            cell = params = None
        elif cell is not None:
            device = parse_device_line(line, params)
            if device is not None:
                cells[cell][device.name] = device
    return cells


def read_cells(directory=CELLS):
    cells = {}
    for path in sorted(Path(directory).glob("*.spice")):
        cells.update(parse_cells(path.read_text()))
    return cells


def find_device(cells, cell, name):
    devices = cells.get(cell.lower())
    if devices is None:
        raise DeviceNotFound(f"cell {cell} is not in {CELLS}")
    if name.upper() not in devices:
        raise DeviceNotFound(f"device {name} is not in cell {cell}")
    return devices[name.upper()]


# devices

def bank_rows(block, line_unit, code=F0_CODE):
    density = line_unit / UNIT_WIDTH_UM
    rows = [Row(block, "salquad_bank", "XMF", FIXED_UNITS * line_unit, density=density)]
    for bit in range(F0_BITS):
        if code >> bit & 1:
            rows.append(Row(block, "salquad_bank", f"XM{bit}", 2 ** bit * line_unit, density=density))
    return rows


def ota_rows(block, cell, side, full=True):
    rows = [
        Row(block, cell, "XM1", side, GM_ID_PAIR, spread=True),
        Row(block, cell, "XMPA", side, GM_ID_LOAD),
        Row(block, cell, "XMND", side, GM_ID_LOAD),
    ]
    if full:
        rows += [
            Row(block, cell, "XMPCA", side, GM_ID_CASCODE),
            Row(block, cell, "XMNCD", side, GM_ID_CASCODE),
            Row(block, cell, "XMPAT", side, GM_ID_LOAD),
            Row(block, cell, "XMNT", side, GM_ID_LOAD),
            Row(block, cell, "XMNS", side, GM_ID_OUT_MIRROR),
            Row(block, cell, "XMPS", side, GM_ID_OUT_MIRROR),
            Row(block, cell, "XMP8", 8 * side, GM_ID_OUT_MIRROR),
            Row(block, cell, "XMPC8", 8 * side, GM_ID_CASCODE),
            Row(block, cell, "XMN8", 8 * side, GM_ID_OUT_MIRROR),
            Row(block, cell, "XMNC8", 8 * side, GM_ID_CASCODE),
        ]
    return rows


def device_rows():
    unit_density = UNIT / UNIT_WIDTH_UM
    return [
        Row("bias", "salquad_bias", "XM1", IB_REF, GM_ID_PAIR, spread=True),
        Row("bias", "salquad_bias", "XM2", IB_REF, follows=("XM1", BETA_K), spread=True),
        Row("bias", "salquad_bias", "XM3", IB_REF, GM_ID_LOAD, spread=True),
        Row("bias", "salquad_bias", "XM4", IB_REF, GM_ID_LOAD, spread=True),
        Row("vcm", "salquad_vcm", "XM1", VCM_CURRENT, GM_ID_PAIR),
        Row("tails", "salquad_dac_ref", "XMR", IB_REF, density=unit_density),
        Row("tails", "salquad_dac_ref", "XMQ", (Q_CODE + 1) * IB_REF, density=Q_SCALE * unit_density),
        Row("tails", "salquad_dac_ref", "XMO", IB_REF, density=OTA_O_UNITS_PER_STEP * unit_density),
        *bank_rows("ota1 tail", UNIT),
        *bank_rows("ota3 tail", Q_SCALE * UNIT),
        *bank_rows("ota_o tail", OTA_O_UNITS_PER_STEP * UNIT),
        *ota_rows("ota1", "salquad_ota", CORE_SIDE),
        *ota_rows("ota3", "salquad_ota", OTA3_SIDE, full=False),
        *ota_rows("ota_a", "salquad_ota_in", OTA_A_SIDE, full=False),
        Row("ota_o", "salquad_ota_out", "XM1", OTA_O_SIDE, GM_ID_PAIR, spread=True),
        Row("ota_o", "salquad_ota_out", "XM3", OTA_O_SIDE, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMPD", CF_BANK, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMPXC", CF_BIAS, GM_ID_CASCODE),
        Row("cf", "salquad_cf", "XMCG", CF_BIAS, GM_ID_PAIR),
        Row("cf", "salquad_cf", "XMND", CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMNCD", CF_BIAS, GM_ID_CASCODE),
        Row("cf", "salquad_cf", "XMNT", CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMPS", CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMNB", CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMP8", 8 * CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMPC8", 8 * CF_BIAS, GM_ID_CASCODE),
        Row("cf", "salquad_cf", "XMN8", 8 * CF_BIAS, GM_ID_LOAD),
        Row("cf", "salquad_cf", "XMNC8", 8 * CF_BIAS, GM_ID_CASCODE),
    ]


# sizing

@dataclass(frozen=True)
class Sized:
    row: Row
    device: Device
    gm_id: float
    density: float

    @property
    def table_width_um(self):
        return self.row.current / self.density

    @property
    def ratio(self):
        return self.device.width_um / self.table_width_um


def size_rows(cells, rows=None):
    sized = {}
    for row in rows if rows is not None else device_rows():
        device = find_device(cells, row.cell, row.device)

        # the beta multiplier sets its own current, so M2 is sized from M1 and K
        if row.follows is not None:
            leader, factor = row.follows
            density = sized[(row.block, leader)].density / factor
        elif row.density is not None:
            density = row.density
        else:
            density = gmid.lookup(device.kind, device.l_um, row.gm_id, vds=VDS)["id_per_um"]

        point = gmid.lookup_density(device.kind, device.l_um, density, vds=VDS)
        sized[(row.block, row.device)] = Sized(row, device, point["gm_id"], density)
    return list(sized.values())


def corner_gm_id(entry):
    density = entry.row.current / entry.device.width_um
    values = []
    for corner, temp_c in CORNER_POINTS:
        try:
            point = gmid.lookup_density(entry.device.kind, entry.device.l_um, density,
                                        corner=corner, vds=VDS, temp_c=temp_c)
            values.append(point["gm_id"])
        except ValueError:
            values.append(None)
    return density, values


# report

def print_table(entries):
    print(f"sizes at f0 code {F0_CODE}, q code {Q_CODE}, tt 27 C, |VDS| = {VDS} V, "
          f"ib = {IB_REF * 1e6:.2f} uA")
    print(f"{'block':10} {'cell':16} {'device':7} {'type':4} {'L/um':>5} {'I/uA':>7} "
          f"{'gm/id':>6} {'W table':>8} {'W drawn':>8} {'ng':>3} {'ratio':>6}")
    for entry in entries:
        row, device = entry.row, entry.device
        target = f"{row.gm_id:.0f}" if row.gm_id is not None else f"({entry.gm_id:.1f})"
        print(f"{row.block:10} {row.cell:16} {row.device:7} {device.kind:4} {device.l_um:5.2f} "
              f"{row.current * 1e6:7.3f} {target:>6} {entry.table_width_um:8.2f} "
              f"{device.width_um:8.2f} {device.ng:3d} {entry.ratio:6.2f}")
    print("gm/id in parentheses is read at the density of a unit or of the leading device")


def print_spread(entries):
    labels = " ".join(f"{f'{corner} {temp_c}':>7}" for corner, temp_c in CORNER_POINTS)
    print("\ngm/id at the drawn density and tt current")
    print(f"{'block':10} {'device':7} {'A/um':>8} {labels}")
    for entry in entries:
        if not entry.row.spread:
            continue
        density, values = corner_gm_id(entry)
        columns = " ".join(f"{value:7.1f}" if value is not None else f"{'-':>7}"
                         for value in values)
        print(f"{entry.row.block:10} {entry.row.device:7} {density:8.2e} {columns}")


def print_outliers(entries):
    outliers = [entry for entry in entries
                if not 1 / RATIO_LIMIT <= entry.ratio <= RATIO_LIMIT]
    print(f"\ndrawn width off the table by more than x{RATIO_LIMIT}")
    if not outliers:
        print("none")
    for entry in outliers:
        print(f"{entry.row.block:10} {entry.row.device:7} x{entry.ratio:.2f}")
    return outliers


def main():
    missing = [gmid.table_name(kind, corner, temp_c)
               for corner, temp_c in CORNER_POINTS for kind in gmid.DEVICES
               if not (gmid.BUILD / f"{gmid.table_name(kind, corner, temp_c)}.npz").exists()]
    if missing:
        print(f"sizes: gm/ID tables missing in {gmid.BUILD}: {', '.join(missing)}", file=sys.stderr)
        print("sizes: run /usr/bin/python3 sizing/gmid.py first", file=sys.stderr)
        return 1

    try:
        entries = size_rows(read_cells())
    except DeviceNotFound as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"sizes: no table point, {error}", file=sys.stderr)
        return 1

    print_table(entries)
    print_spread(entries)
    print_outliers(entries)
    return 0


if __name__ == "__main__":
    sys.exit(main())
