import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from salquad import fit, rawfile

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "salquad_core.spice"
TOP = ROOT / "cells" / "salquad.spice"
PINS = ROOT / "benches" / "include" / "pins.inc"
DAC = ROOT / "cells" / "salquad_dac.spice"

# the netlist holds the core extracted flat, so block runs take the blocks from their schematics
BLOCK_CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("salquad_ota", "salquad_ota_in", "salquad_ota_out")]

MODES = {
    "lp": {"enlp8": 1},
    "bp": {"enbp8": 1},
    "hp": {"enhp8": 1},
    "bs": {"enlp8": 1, "enhp8": 1},
    "ap": {"ena8": 1, "enbp8": 1, "enbp16": 1},
}
ENABLES = ("ena8", "enlp8", "enbp8", "enbp16", "enhp8")

# core instance of each block, rebuilt with its o1 on the held node o
BLOCKS = {"gm1": "X1", "gm2": "X2", "gm3": "X3", "gma": "XA", "gmo": "XO"}

# the x8 segments stay off because they load neither da nor gn at low frequency
HELD = {
    "vdd": "vdd", "vss": "0", "inp": "ip", "inn": "vcm", "o1": "o", "ox": "ox",
    "en8": "0", "en16": "0", "vcasp": "vcasp", "vcasn": "vcasn", "vcaso": "vcaso", "vcm": "vcm", "out": "o",
}
TAILS = ("t1", "t2", "t3", "ta", "to", "cfb")
BLOCK_FREQ = 1e3
CAP_FREQ = 1e6
SWEEP = (20e3, 20e6, 100)
FIT_BAND = (20e3, 5e6)
OUTPUT_GAIN = 8

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


class BenchError(RuntimeError):
    pass


def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def schematic_lines(netlist, cell, schematic):
    """An include of the cell's schematic, unless the netlist already defines the cell."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            return []
    return [f".include {schematic}"]


def dac_lines(netlist):
    """The tail banks' schematic, unless the netlist already defines salquad_dac."""
    return schematic_lines(netlist, "salquad_dac", DAC)


def support_lines(tail_used, netlist):
    lines = dac_lines(netlist) + [
        f".include {PINS}",
        "vsup vdd 0 {vdd}",
        "XB vdd 0 q_0 q_1 q_2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias",
        "XV vdd 0 ibv vcm salquad_vcm",
        "XD vdd 0 ibd ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd t1 t2 t3 ta to cfb salquad_dac",
    ]

    # idle tails sink into vdd so that their mirrors stay in saturation
    lines += [f"vidle_{tail} vdd {tail} dc 0" for tail in TAILS if tail != tail_used]
    return lines


def control_lines(analysis, vectors, raw):
    return [
        ".control",
        "save " + " ".join(vectors),
        analysis,
        f"write {raw} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def block_deck(name, header, netlist):
    """Deck lines, raw file name and saved vectors for one transconductance or capacitance."""
    raw = f"block_{name}.raw"
    analysis = f"ac lin 1 {BLOCK_FREQ:g} {BLOCK_FREQ:g}"
    lines = header_lines(f"Salquad responses: block {name} at the 1 MHz code", header, netlist)
    if name in BLOCKS:
        lines += [f".include {path}" for path in BLOCK_CELLS]

    if name in BLOCKS and name != "gmo":
        instance, tail = block_instance(name, *BLOCK_CELLS)
        lines += support_lines(tail, netlist)
        lines += [
            instance,
            "ei ir 0 vcm 0 1",
            "vi ir ip dc 0 ac 1",
            "eh oh 0 vcm 0 1",
            "vh oh o dc 0",
            "vx oh ox dc 0",
        ]
        vectors = ["v(ip)", "v(ir)", "i(vh)"]
    else:
        # a one-port: OTA_O as a resistor or a capacitor, driven at o about vcm
        if name == "gmo":
            instance, tail = block_instance(name, *BLOCK_CELLS)
        elif name in ("c1", "c2"):
            width, length = capacitor_size(name)
            analysis = f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}"
            instance, tail = f"XT o 0 cap_cmim w={width} l={length}", None
        else:
            raise ValueError(f"unknown block {name!r}")
        lines += support_lines(tail, netlist)
        lines += [
            instance,
            "eh oh 0 vcm 0 1",
            "vh oh o dc 0 ac 1",
        ]
        vectors = ["v(o)", "i(vh)"]

    return lines + control_lines(analysis, vectors, raw), raw, vectors


def split_instance(line):
    """Nodes, cell and parameters of one instance line."""
    fields = line.split()
    positional = [field for field in fields[1:] if "=" not in field]
    params = [field for field in fields[1:] if "=" in field]
    if len(positional) < 2:
        raise BenchError(f"cannot read instance line {line!r}")
    return positional[:-1], positional[-1], params


def core_lines():
    return [line for line in CORE.read_text().splitlines()
            if line.strip() and line.split()[0][0] in "xX"]


def subckt_ports(cell, netlists):
    for netlist in netlists:
        for line in Path(netlist).read_text().splitlines():
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return [field for field in fields[2:] if "=" not in field]
    raise BenchError(f"{', '.join(map(str, netlists))}: no subcircuit {cell}")


def block_instance(name, *netlists):
    """Instance line of one ota as the core wires it, with the tail net it draws from."""
    for line in core_lines():
        if line.split()[0].lower() == BLOCKS[name].lower():
            nodes, cell, params = split_instance(line)
            break
    else:
        raise BenchError(f"{CORE}: no instance {BLOCKS[name]}")

    ports = subckt_ports(cell, netlists)
    if len(ports) != len(nodes):
        raise BenchError(f"{BLOCKS[name]}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    held = []
    tail = None
    for port, node in zip(ports, nodes):
        if port == "tail":
            tail = node
            held.append(node)
        elif port in HELD:
            held.append(HELD[port])
        else:
            raise BenchError(f"{cell}: no block node for port {port}")
    return " ".join(["XT"] + held + [cell] + params), tail


def capacitor_size(name):
    node = {"c1": "n1", "c2": "n2"}[name]
    for line in core_lines():
        nodes, cell, params = split_instance(line)
        if cell == "cap_cmim" and nodes[0] == node:
            sizes = dict(param.split("=", 1) for param in params)
            return sizes["w"], sizes["l"]
    raise BenchError(f"{CORE}: no cap_cmim on {node}")


def circuit_deck(mode, header, netlist):
    raw = f"circuit_{mode}.raw"
    start, stop, per_decade = SWEEP
    enables = {name: MODES[mode].get(name, 0) for name in ENABLES}
    lines = header_lines(f"Salquad responses: {mode} mode at the 1 MHz code", header, netlist)
    lines += [
        f".include {TOP}",
        f".include {PINS}",
        ".param " + " ".join(f"{name}={value}" for name, value in enables.items()),
        "",
        "vsup vdd 0 {vdd}",
        "XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 "
        "en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad",
        "ep dp 0 vcm 0 1",
        "vp dp dps dc 0 ac 0.5",
        "XRP dps inp 0 rppd w=2u l=7.3u",
        "en dn 0 vcm 0 1",
        "vn dn dns dc 0 ac -0.5",
        "XRN dns inn 0 rppd w=2u l=7.3u",
        "XCL out 0 cap_cmim w=36.5u l=36.5u",
    ]
    analysis = f"ac dec {per_decade} {start:g} {stop:g}"
    vectors = ["v(out)", "v(inp)", "v(inn)"]
    return lines + control_lines(analysis, vectors, raw), raw, vectors


def run_deck(lines, raw, vectors, folder):
    """Run one deck in ngspice and return the named vectors of its raw file."""
    name = Path(raw).stem
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    raw = Path(folder) / raw
    if raw.exists():
        raw.unlink()

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    check_log(log, result.returncode, name)
    return read_vectors(raw, vectors)


def check_log(log, returncode, name):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {returncode}")
    found = ERROR_LINE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.start())]
        raise BenchError(f"{name}: ngspice reports {line.strip()!r}")


def read_vectors(path, names):
    """Read an ac raw file and return its frequency and the named vectors."""
    if not Path(path).exists():
        raise BenchError(f"{path}: ngspice wrote no raw file")
    try:
        vectors = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None
    wanted = ["frequency"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    if vectors["frequency"].size == 0:
        raise BenchError(f"{path}: no points")
    return {name: vectors[name] for name in wanted}


def block_value(name, vectors):
    """Transconductance in S, or capacitance in F, from a block run."""
    current = vectors["i(vh)"][0]
    if name in BLOCKS and name != "gmo":
        drive = vectors["v(ip)"][0] - vectors["v(ir)"][0]
    else:
        # oh follows vcm, which carries no signal, so v(o) alone is the drive
        drive = vectors["v(o)"][0]
    if drive == 0 or current == 0:
        raise BenchError(f"block {name}: zero drive or zero current")
    admittance = abs(current / drive)
    if name in ("c1", "c2"):
        return admittance / (2 * math.pi * vectors["frequency"][0])
    return admittance


def predict(gm1, gm2, gm3, gma, gmo, c1, c2):
    """f0 (Hz), Q and passband gain from the published equation (12)."""
    w0 = math.sqrt(gm1 * gm2 / (c1 * c2))
    q = math.sqrt(c1 * gm1 * gm2 / c2) / gm3
    return {"f0": w0 / (2 * math.pi), "q": q, "h": OUTPUT_GAIN * gma / gmo}


def compare(measured, predicted):
    """Deviations in percent of each fitted f0, q and |h| from the prediction, and the worst."""
    if not measured:
        raise ValueError("no responses to compare")
    deviations = {}
    for mode, values in measured.items():
        row = {}
        for key in ("f0", "q", "h"):
            expected = predicted[key]
            value = abs(values[key]) if key == "h" else values[key]
            if not (math.isfinite(value) and math.isfinite(expected)) or expected == 0:
                raise ValueError(f"{mode} {key}: cannot compare {value!r} with {expected!r}")
            row[key] = abs(value / expected - 1) * 100
        deviations[mode] = row
    worst = max(value for row in deviations.values() for value in row.values())
    return deviations, worst


def response(mode, vectors):
    """Fitted f0 (Hz), Q and gain constant of out / (inp - inn)."""
    freq = np.real(vectors["frequency"])
    h = vectors["v(out)"] / (vectors["v(inp)"] - vectors["v(inn)"])

    # the x8 copies and the output node add poles near 20 MHz, more than the
    # fit's one parasitic pole can absorb, so the fit stops at 5 f0
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    try:
        f0, q, gain = fit.fit_biquad(freq[band], h[band], mode)
    except ValueError as error:
        raise BenchError(f"{mode}: {error}") from None
    return {"f0": f0, "q": q, "h": gain}


def summary(mode, fitted, predicted):
    return (f"{mode}: f0 {fitted['f0'] / 1e6:.3f} MHz (eq. {predicted['f0'] / 1e6:.3f} MHz)"
            f" q {fitted['q']:.3f} ({predicted['q']:.3f})"
            f" h {fitted['h']:+.3f} ({predicted['h']:.3f})")


def core_origin(netlist):
    """The title that the netlist gives the core, which says whether it was extracted."""
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith("* salquad_core"):
            return line[2:]
    return "salquad_core from the schematic"


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    for path in (header, netlist, folder):
        if not Path(path).exists():
            raise BenchError(f"{path} does not exist")
    print(f"core: {core_origin(netlist)}")

    # blocks
    values = {}
    for name in ("gm1", "gm2", "gm3", "gma", "gmo", "c1", "c2"):
        values[name] = block_value(name, run_deck(*block_deck(name, header, netlist), folder))
    predicted = predict(**values)

    for name in ("gm1", "gm2", "gm3", "gma", "gmo"):
        print(f"{name}_us = {values[name] * 1e6:.4f}")
    for name in ("c1", "c2"):
        print(f"{name}_pf = {values[name] * 1e12:.4f}")

    # whole circuit, every mode even after a failed fit
    measured = {}
    failures = []
    for mode in MODES:
        vectors = run_deck(*circuit_deck(mode, header, netlist), folder)
        try:
            measured[mode] = response(mode, vectors)
        except BenchError as error:
            failures.append(str(error))
            print(f"{mode}: no biquad fit")
            continue
        print(summary(mode, measured[mode], predicted))
    if failures:
        raise BenchError("; ".join(failures))

    _, worst = compare(measured, predicted)
    print(f"worst_dev_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"responses: {error}", file=sys.stderr)
        sys.exit(1)
