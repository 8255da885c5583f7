import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.responses import (BenchError, CORE, PINS, TOP, core_lines, core_origin, dac_lines, schematic_lines,
                               split_instance, subckt_ports)
from salquad import rawfile, thd

ROOT = Path(__file__).resolve().parent.parent

# cells of the blocks, run as they are when the netlist holds the core's schematic
CELLS = {cell: ROOT / "cells" / f"{cell}.spice"
         for cell in ("salquad_ota", "salquad_ota_in", "salquad_ota_out", "salquad_cf")}

# model prefix and core instance of each transconductor
OTAS = {"a": "XA", "1": "X1", "2": "X2", "3": "X3"}
CORE_CELL = "salquad_core"
FOLLOWER = "XF"
OUTPUT = "XO"
CAPACITORS = {"1": "n1", "2": "n2"}
ZERO_CELL = "salquad_zero"
ZERO = ROOT / "cells" / f"{ZERO_CELL}.spice"
WIRED_NODES = {"cwn1": "n1", "cwn2": "n2", "cwx": "x", "cwo": "out"}

# copy segments of each ota, with the enables that turn each on alone
SEGMENTS = {"a": {"ka8": ("en8",)}, "1": {}, "2": {"k28": ("en8",)}, "3": {"k38": ("en8",), "k316": ("en16",)}}

LOW_FREQ = 1e3
CAP_FREQ = 1e6
DC_SPAN = 0.3
TARGET_HZ = 1e6
THD_AMPLITUDES_MV = (5, 10, 20, 30, 40, 50)
THD_PERIODS = 16
TRIM_TEMPERATURES = {"cold": -40, "room": 27, "hot": 85}

REPORTED = set()

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|cannot open|undefined parameter|too (few|many) parameters|failed!|"
                   r"osdi.*(error|fail)", re.I | re.M)


def run(folder, name, lines):
    """Run one deck in ngspice in the run folder and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {done.returncode}")
    found = ERROR.search(done.stdout)
    if found:
        line = done.stdout[done.stdout.rfind("\n", 0, found.start()) + 1:done.stdout.find("\n", found.start())]
        raise BenchError(f"{name}: ngspice reports {line.strip()!r}; see {name}.log")
    return done.stdout


def vectors(folder, raw):
    path = folder / raw
    if not path.exists():
        raise BenchError(f"{raw}: ngspice wrote no raw file")
    try:
        return rawfile.read(path)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None


def printed(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if not values:
        raise BenchError(f"no value of {name} in the ngspice output")
    return float(values[-1])


class Setting:
    """Header, netlist, f0 code and temperature of one set of runs."""

    def __init__(self, header, netlist, code=None, temp=None, tag=""):
        self.header = header
        self.netlist = netlist
        self.code = code
        self.temp = temp
        self.tag = tag

    def lines(self, title):
        # the default solver stalled in gmin stepping on a block run's operating point at fast_cold once the
        # drawn tail bank was in the runs; KLU reaches it, and gave the same figures to five digits on the ac
        # and tone decks compared (Design failures, "Model bench stalled on a block run")
        lines = [title, f".include {self.header}", ".option klu"]
        if self.temp is not None:
            lines.append(f".temp {self.temp}")
        return lines + [f".include {self.netlist}"]

    def support(self, tail_used):
        lines = [f".include {PINS}"]
        if self.code is not None:
            lines.append(f".param code={self.code}")
        lines += dac_lines(self.netlist) + [
            "vsup vdd 0 {vdd}",
            "XB vdd 0 q_0 q_1 q_2 pd ibd ibq ibo ibv vcasp vcasn vcaso salquad_bias",
            "XV vdd 0 ibv vcm salquad_vcm",
            "XD vdd 0 ibd ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd t1 t2 t3 ta to cfb salquad_dac",
        ]

        # idle tails sink into vdd so that their mirrors stay in saturation
        tails = ("t1", "t2", "t3", "ta", "to", "cfb")
        return lines + [f"vidle_{tail} vdd {tail} dc 0" for tail in tails if tail != tail_used]

    @property
    def label(self):
        parts = [f"f0 code {self.code if self.code is not None else 'from the pins'}"]
        if self.temp is not None:
            parts.append(f"{self.temp} C")
        return ", ".join(parts)


def core_instance(name):
    for line in core_lines():
        if line.split()[0].lower() == name.lower():
            return split_instance(line)
    raise BenchError(f"{CORE}: no instance {name}")


def held_instance(name, held):
    """The core's instance line with every port on a bench node; the tail keeps its dac net."""
    nodes, cell, params = core_instance(name)
    if cell not in CELLS:
        raise BenchError(f"{name}: no schematic cell for {cell}")
    ports = subckt_ports(cell, [CELLS[cell]])
    if len(ports) != len(nodes):
        raise BenchError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    bench_nodes, tail = [], None
    for port, node in zip(ports, nodes):
        if port in ("tail", "ib"):
            tail = node
            bench_nodes.append(node)
        elif port in held:
            bench_nodes.append(held[port])
        else:
            raise BenchError(f"{cell}: no bench node for port {port}")
    return " ".join(["XT", *bench_nodes, cell, *params]), cell, tail


def block_lines(setting, name, held, title):
    """Deck lines of one block, cut out of an extracted core, or from its schematic cell."""
    lines = setting.lines(title)
    drawn = extracted_core(setting.netlist)
    if not drawn:
        instance, cell, tail = held_instance(name, held)
        return lines + [f".include {CELLS[cell]}"] + setting.support(tail) + [instance]

    block, nets, count = cut_block(name, drawn)
    if not setting.tag and name not in REPORTED:
        REPORTED.add(name)
        print(f"{name}: {count} devices and capacitors cut out of the extracted core")
    ports = port_map(name)
    bench_nodes = []
    for net in nets:
        if net not in ports:
            raise BenchError(f"{name}: the extracted block reaches {net}, which is none of its ports")
        port, tail = ports[net]
        bench_nodes.append(net if tail else held[port])
    tail = next((net for net, (_, is_tail) in ports.items() if is_tail), None)
    return lines + block + setting.support(tail) + [" ".join(["XT", *bench_nodes, block[0].split()[1]])]


def port_map(name):
    """Each core net that the block's instance touches, with its cell port; the tail keeps its net."""
    nodes, cell, _ = core_instance(name)
    ports = subckt_ports(cell, [CELLS[cell]])
    if len(ports) != len(nodes):
        raise BenchError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    found = {}
    for port, node in zip(ports, nodes):
        node = node.lower()
        entry = (port, port in ("tail", "ib"))

        # ports parked on one core net (ox and inn of ota1 on vcm) are held together
        if node in found and found[node][0] != port:
            entry = found[node]
        found[node] = entry
    return found


def extracted_core(netlist):
    """Device and capacitor lines of the core's subcircuit when the netlist holds it extracted."""
    lines, inside, extracted = [], False, False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*" and len(fields) > 2 and fields[1].rstrip(",") == CORE_CELL:
            extracted = "extracted" in line
        elif fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == CORE_CELL
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xXcC":
            lines.append(fields)
    return lines if extracted else []


def core_nets():
    """Ports and named nets of the core's schematic, which no single block owns."""
    nets = set()
    for line in CORE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            nets.update(field.lower() for field in fields[2:])
        elif fields and fields[0][0] in "xX":
            nodes, _, _ = split_instance(line)
            nets.update(node.lower() for node in nodes)
    return nets


def cut_block(name, core):
    """One block of a flat extraction as a subcircuit, and the core nets that are its ports.

    The extraction names a block's inner nets after its instance (x1_gn for gn of X1), so a device
    belongs to the block when it touches one of them or a net that only the block's devices reach.
    The tail is a port and the cut stops there, because the tail bank's switches sit on it too: a
    device on the tail belongs to the block unless it reaches a net that is neither the block's nor
    the core's (a bank's own drain or gate). A capacitor from the block to a net outside it goes to
    vss, an ac ground."""
    prefix = name.lower() + "_"
    known = core_nets()
    tail = next(net for net, (_, is_tail) in port_map(name).items() if is_tail)

    # nets that the extraction left unnamed belong to the block whose devices reach them
    inner = {net.lower() for fields in core for net in fields[1:5 if fields[0][0] in "xX" else 3]
             if net.lower().startswith(prefix)}
    devices = []
    while True:
        found = []
        for fields in core:
            if fields[0][0] in "xX" and fields not in devices:
                terminals = [field.lower() for field in fields[1:5]]
                if any(net in inner for net in terminals) or (
                        tail in terminals and all(net in inner or net in known for net in terminals)):
                    found.append(fields)
        if not found:
            break
        devices += found
        for fields in found:
            inner.update(net.lower() for net in fields[1:5] if net.lower() not in known)

    nets = {net.lower() for fields in devices for net in fields[1:5]} - inner
    capacitors = []
    for fields in core:
        if fields[0][0] in "cC":
            ends = [field.lower() for field in fields[1:3]]
            if not any(net in inner for net in ends):
                continue
            ends = [net if net in inner or net in nets else "vss" for net in ends]
            nets.update(net for net in ends if net not in inner)
            capacitors.append([fields[0], *ends, fields[3]])
    if not devices:
        raise BenchError(f"{name}: no device of the extracted core belongs to it")

    nets = sorted(nets)
    cell = f"{name.lower()}_drawn"
    body = [" ".join(fields) for fields in devices + capacitors]
    return [f".subckt {cell} {' '.join(nets)}", *body, f".ends {cell}"], nets, len(body)


def admittance(current, voltage):
    """Conductance and capacitance of a terminal, from its current and voltage at CAP_FREQ."""
    y = current / voltage
    return y.real, y.imag / (2 * math.pi * CAP_FREQ)


def lag_time(gain, stem):
    """Time constant of the first-order lag that gives a complex gain its phase at CAP_FREQ."""
    phase = math.atan2(gain.imag, gain.real)
    if not -math.pi / 2 < phase <= 0:
        raise BenchError(f"{stem}: phase {math.degrees(phase):.3f} deg at {CAP_FREQ:g} Hz is no lag")
    return -math.tan(phase) / (2 * math.pi * CAP_FREQ)


def at(data, name, frequency):
    index = int(np.argmin(np.abs(np.real(data["frequency"]) - frequency)))
    if not math.isclose(np.real(data["frequency"][index]), frequency, rel_tol=1e-6):
        raise BenchError(f"no point at {frequency:g} Hz")
    return complex(data[name][index])


def one_at_a_time(stem, steps):
    """Control lines that drive each ac source alone in turn and write each run to its own raw file."""
    lines, driven = [], None
    for source, suffix, saved in steps:
        if driven:
            lines.append(f"alter @{driven}[acmag] = 0")
        lines += [f"alter @{source}[acmag] = 1", f"ac dec 1 {LOW_FREQ:g} {CAP_FREQ:g}",
                  f"write {stem}_{suffix}.raw {saved}"]
        driven = source
    return lines


def dc_span(stem, source, saved):
    return [f"dc {source} {-DC_SPAN:g} {DC_SPAN:g} {DC_SPAN:g}", f"write {stem}_dc.raw {saved}"]


def ota_block(setting, folder, prefix, enables):
    """gm, copy ratio, output and input admittances and peak current of one ota."""
    held = {"vdd": "vdd", "vss": "0", "inp": "ip", "inn": "vcm", "o1": "o", "ox": "ox",
            "en8": "en8", "en16": "en16", "vcasp": "vcasp", "vcasn": "vcasn"}
    stem = setting.tag + f"ota{prefix}_" + ("_".join(enables) if enables else "off")
    lines = block_lines(setting, OTAS[prefix], held, f"Salquad model: ota{prefix} block, {setting.label}")
    lines += [
        f"een8 en8 0 vdd 0 {int('en8' in enables)}",
        f"een16 en16 0 vdd 0 {int('en16' in enables)}",
        "ei ir 0 vcm 0 1",
        "vi ip ir dc 0 ac 0",
        "eh oh 0 vcm 0 1",
        "vh oh o dc 0 ac 0",
        "vx oh ox dc 0 ac 0",
        ".control",
        *one_at_a_time(stem, [("vi", "in", "v(ip) v(ir) i(vi) i(vh) i(vx)"), ("vh", "o1", "v(o) i(vh)"),
                              ("vx", "ox", "v(ox) i(vx)")]),
        *dc_span(stem, "vi", "i(vh)"),
        ".endc",
        ".end",
    ]
    run(folder, stem, lines)

    # currents into o and ox are the negatives of the holding sources' branch currents
    drive = vectors(folder, f"{stem}_in.raw")
    vin = at(drive, "v(ip)", LOW_FREQ) - at(drive, "v(ir)", LOW_FREQ)
    io1 = -at(drive, "i(vh)", LOW_FREQ)
    iox = -at(drive, "i(vx)", LOW_FREQ)
    gm = (io1 / vin).real
    vin_high = at(drive, "v(ip)", CAP_FREQ) - at(drive, "v(ir)", CAP_FREQ)
    lag = lag_time(-at(drive, "i(vh)", CAP_FREQ) / vin_high, stem)
    _, cin = admittance(-at(drive, "i(vi)", CAP_FREQ), vin_high)

    out = vectors(folder, f"{stem}_o1.raw")
    go, co = admittance(at(out, "i(vh)", CAP_FREQ), at(out, "v(o)", CAP_FREQ))
    copy = vectors(folder, f"{stem}_ox.raw")
    _, cox = admittance(at(copy, "i(vx)", CAP_FREQ), at(copy, "v(ox)", CAP_FREQ))

    sweep = vectors(folder, f"{stem}_dc.raw")
    current = -np.real(sweep["i(vh)"])
    if current.size != 3:
        raise BenchError(f"{stem}: {current.size} points in the dc sweep, not 3")
    peak = (current[-1] - current[0]) / 2
    if not (gm > 0 and peak > 0 and go > 0):
        raise BenchError(f"{stem}: gm {gm:g} S, peak {peak:g} A, output conductance {go:g} S")
    return {"gm": gm, "vl": peak / gm, "ro": 1 / go, "ci": cin, "co": co, "cox": cox, "tau": lag,
            "ratio": (iox / io1).real}


def follower_block(setting, folder):
    """Input resistance, current gain, copy ratio and terminal capacitances of the current follower."""
    held = {"vdd": "vdd", "vss": "0", "x": "x", "z1": "z", "zx": "zx", "en8": "en8",
            "vcasp": "vcasp", "vcasn": "vcasn"}
    stem = setting.tag + "follower"
    lines = block_lines(setting, FOLLOWER, held, f"Salquad model: current follower block, {setting.label}")
    lines += [
        "een8 en8 0 vdd 0 1",
        "iin 0 x dc 0 ac 0",
        "ez zh 0 vcm 0 1",
        "vz zh z dc 0 ac 0",
        "vzx zh zx dc 0 ac 0",
        ".control",
        *one_at_a_time(stem, [("iin", "in", "v(x) i(vz) i(vzx)"), ("vz", "z1", "v(z) i(vz)"),
                              ("vzx", "zx", "v(zx) i(vzx)")]),
        ".endc",
        ".end",
    ]
    run(folder, stem, lines)

    # one ampere ac goes into x, and the holding sources carry the currents taken into z1 and zx
    drive = vectors(folder, f"{stem}_in.raw")
    rin = at(drive, "v(x)", LOW_FREQ).real
    gain = at(drive, "i(vz)", LOW_FREQ).real
    ratio = (at(drive, "i(vzx)", LOW_FREQ) / at(drive, "i(vz)", LOW_FREQ)).real
    _, cin = admittance(1, at(drive, "v(x)", CAP_FREQ))
    lag = lag_time(at(drive, "i(vz)", CAP_FREQ) * rin / at(drive, "v(x)", CAP_FREQ), stem)

    out = vectors(folder, f"{stem}_z1.raw")
    gz, cz = admittance(at(out, "i(vz)", CAP_FREQ), at(out, "v(z)", CAP_FREQ))
    copy = vectors(folder, f"{stem}_zx.raw")
    _, czx = admittance(at(copy, "i(vzx)", CAP_FREQ), at(copy, "v(zx)", CAP_FREQ))
    if not (rin > 0 and gain > 0 and gz > 0):
        raise BenchError(f"{stem}: input resistance {rin:g} ohm, gain {gain:g}, output conductance {gz:g} S")
    return {"rif": rin, "cif": cin, "af": gain, "tauf": lag, "rzf": 1 / gz, "czf": cz, "kf8": ratio, "cox": czx}


def output_block(setting, folder):
    """Conductance, capacitance and peak current of the output ota between out and vcm."""
    held = {"vdd": "vdd", "vss": "0", "vcm": "vcm", "out": "o", "vcasp": "vcasp", "vcaso": "vcaso"}
    stem = setting.tag + "output"
    lines = block_lines(setting, OUTPUT, held, f"Salquad model: output ota block, {setting.label}")
    lines += [
        "eh oh 0 vcm 0 1",
        "vh oh o dc 0 ac 0",
        ".control",
        *one_at_a_time(stem, [("vh", "ac", "v(o) i(vh)")]),
        *dc_span(stem, "vh", "i(vh)"),
        ".endc",
        ".end",
    ]
    run(folder, stem, lines)

    data = vectors(folder, f"{stem}_ac.raw")
    gmo = (at(data, "i(vh)", LOW_FREQ) / at(data, "v(o)", LOW_FREQ)).real
    _, coo = admittance(at(data, "i(vh)", CAP_FREQ), at(data, "v(o)", CAP_FREQ))

    # vh high pulls o below vcm, where the ota sinks less than it sources
    sweep = vectors(folder, f"{stem}_dc.raw")
    current = np.real(sweep["i(vh)"])
    if current.size != 3:
        raise BenchError(f"{stem}: {current.size} points in the dc sweep, not 3")
    peak = abs(current[-1] - current[0]) / 2
    if not (gmo > 0 and peak > 0):
        raise BenchError(f"{stem}: gm {gmo:g} S, peak {peak:g} A")
    return {"gmo": gmo, "vlo": peak / gmo, "coo": coo}


def capacitor_block(setting, folder, suffix):
    """Capacitance and series resistance of one integrating capacitor branch at the setting's f0 code."""
    node = CAPACITORS[suffix]
    capacitor = bank = None
    for line in core_lines():
        nodes, cell, params = split_instance(line)
        if cell == "cap_cmim" and nodes[0] == node:
            capacitor = (nodes, params)
    if capacitor is None:
        raise BenchError(f"{CORE}: no cap_cmim on {node}")
    middle = capacitor[0][1]
    for line in core_lines():
        nodes, cell, params = split_instance(line)
        if cell == ZERO_CELL and nodes[0] == middle:
            bank = nodes
    if bank is None:
        raise BenchError(f"{CORE}: no {ZERO_CELL} from {middle}")
    ports = subckt_ports(ZERO_CELL, [ZERO])
    if len(ports) != len(bank):
        raise BenchError(f"{CORE}: {len(bank)} nodes for the {len(ports)} ports of {ZERO_CELL}")
    outer = {"c": "m", "vss": "0"}

    stem = setting.tag + f"capacitor{suffix}"
    lines = setting.lines(f"Salquad model: capacitor c{suffix} with its series resistor, {setting.label}")
    lines += setting.support(None) + schematic_lines(setting.netlist, ZERO_CELL, ZERO) + [
        f"XT o m cap_cmim {' '.join(capacitor[1])}",
        f"XR {' '.join(outer.get(port, net) for port, net in zip(ports, bank))} {ZERO_CELL}",
        "eh oh 0 vcm 0 1",
        "vh oh o dc 0 ac 1",
        ".control",
        f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
        f"write {stem}.raw v(o) i(vh)",
        ".endc",
        ".end",
    ]
    run(folder, stem, lines)
    data = vectors(folder, f"{stem}.raw")
    impedance = at(data, "v(o)", CAP_FREQ) / at(data, "i(vh)", CAP_FREQ)
    return {f"cc{suffix}": -1 / (2 * math.pi * CAP_FREQ * impedance.imag), f"rs{suffix}": impedance.real}


def core_capacitors(netlist):
    """Both nodes and the value of every capacitor in the core's subcircuit; a schematic core has none."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == CORE_CELL
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "cC":
            if len(fields) < 4:
                raise BenchError(f"cannot read capacitor line {line!r}")
            found.append((fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
    return found


def wiring(netlist):
    """Capacitance of the core's wiring on each loop node, besides what the cut blocks carry.

    A coupling capacitor counts fully on each of its two nodes, which sit near ac ground for one another."""
    capacitors = core_capacitors(netlist)
    prefixes = tuple(name.lower() + "_" for name in (*OTAS.values(), FOLLOWER, OUTPUT))
    totals = dict.fromkeys(WIRED_NODES, 0.0)
    for first, second, value in capacitors:
        if first.startswith(prefixes) or second.startswith(prefixes):
            continue
        for name, node in WIRED_NODES.items():
            if node in (first, second):
                totals[name] += value
    return totals, len(capacitors)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1)


def parameters(setting, folder):
    """Every model parameter, from the block runs and the wiring of the netlist."""
    values = {}
    copies = 0.0
    for prefix, segments in SEGMENTS.items():
        block = ota_block(setting, folder, prefix, ())
        name = "gma" if prefix == "a" else f"gm{prefix}"
        values[name] = block["gm"]
        for key in ("vl", "ro", "ci", "co", "tau"):
            values[f"{key}{prefix}"] = block[key]
        copies += block["cox"]
        for parameter, enables in segments.items():
            values[parameter] = ota_block(setting, folder, prefix, enables)["ratio"]

    follower = follower_block(setting, folder)
    copies += follower.pop("cox")
    values.update(follower)
    values.update(output_block(setting, folder))
    for suffix in CAPACITORS:
        values.update(capacitor_block(setting, folder, suffix))

    # every copy's capacitance at out, on or off, is taken with its segment off
    values["cox"] = copies
    wires, count = wiring(setting.netlist)
    values.update(wires)
    return values, count


def model_card(values):
    lines = [".model salquad_model salquad"]
    lines += [f"+ {name}={value:.8g}" for name, value in sorted(values.items())]
    return lines


def drive_lines():
    return [
        "* differential driver on vcm, 1 kohm each side",
        "ep dp 0 vcm 0 1",
        "vp dp dps dc 0 ac 0.5 sin(0 {amp / 2} {fsig})",
        "XRP dps inp 0 rppd w=2u l=7.3u",
        "en dn 0 vcm 0 1",
        "vn dn dns dc 0 ac -0.5 sin(0 {-amp / 2} {fsig})",
        "XRN dns inn 0 rppd w=2u l=7.3u",
        "",
        "* next stage, 2 pf",
        "XCL out 0 cap_cmim w=36.5u l=36.5u",
    ]


BAND_PASS = [
    "ac dec 400 10k 20meg",
    "let mag = vdb(out)",
    "meas ac peak_db max mag",
    "let edge = peak_db - 3",
    "meas ac f_low when mag=edge rise=1",
    "meas ac f_high when mag=edge fall=1",
    "let f0_khz = sqrt(f_low * f_high) / 1e3",
    "let q = sqrt(f_low * f_high) / (f_high - f_low)",
    "let gain_db = peak_db",
    "print f0_khz q gain_db",
]


def model_lines(setting, values, title, vcm):
    lines = [title, f".include {setting.header}"]
    if setting.temp is not None:
        lines.append(f".temp {setting.temp}")
    lines += model_card(values) + [
        ".param amp=0 fsig=1meg",
        f"vcm vcm 0 dc {vcm:.6g}",
        "N1 inp inn out vcm salquad_model mode=1",
    ]
    return lines + drive_lines()


def model_band_pass(setting, folder, values, vcm):
    lines = model_lines(setting, values, f"Salquad model: band-pass response, {setting.label}", vcm)
    stem = setting.tag + "model_bp"
    text = run(folder, stem, lines + [".control", *BAND_PASS, f"write {stem}.raw v(out)", ".endc", ".end"])
    return {name: printed(text, name) for name in ("f0_khz", "q", "gain_db")}


def circuit_band_pass(setting, folder):
    """f0, Q and gain of the whole circuit's band-pass response, and its vcm."""
    lines = setting.lines(f"Salquad model: whole circuit, band-pass, {setting.label}")
    lines += [f".include {TOP}", f".include {PINS}"]
    if setting.code is not None:
        lines.append(f".param code={setting.code}")
    lines += [
        ".param amp=0 fsig=1meg",
        "vsup vdd 0 {vdd}",
        "XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad",
    ]
    lines += drive_lines()
    stem = setting.tag + "circuit_bp"
    lines += [".control", *BAND_PASS, f"write {stem}.raw v(out)", "op", "let vcm_v = v(vcm)", "print vcm_v",
              ".endc", ".end"]
    text = run(folder, stem, lines)
    return {name: printed(text, name) for name in ("f0_khz", "q", "gain_db", "vcm_v")}


def model_tone(setting, folder, values, vcm, f0_hz, amplitude):
    """THD in dBc of out for a tone at f0 on the model, after the response has settled."""
    stem = f"model_tone_{amplitude * 1e3:g}mv"
    lines = model_lines(setting, values, f"Salquad model: tone of {amplitude * 1e3:g} mV at f0, {setting.label}", vcm)
    lines = [line.replace(".param amp=0 fsig=1meg", f".param amp={amplitude:g} fsig={f0_hz:.8g}")
             for line in lines]
    settle = 20 / f0_hz
    stop = settle + THD_PERIODS / f0_hz
    step = 1 / (256 * f0_hz)
    lines += [".control", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"write {stem}.raw v(out) v(vcm)",
              ".endc", ".end"]
    run(folder, stem, lines)
    data = vectors(folder, f"{stem}.raw")
    time = np.real(data["time"])
    try:
        return thd.thd_dbc(time, np.real(data["v(out)"] - data["v(vcm)"]), f0_hz, THD_PERIODS)
    except ValueError as error:
        raise BenchError(f"{stem}: {error}") from None


def compare(setting, folder):
    values, count = parameters(setting, folder)
    circuit = circuit_band_pass(setting, folder)
    model = model_band_pass(setting, folder, values, circuit["vcm_v"])
    return values, count, circuit, model


def report_parameters(values, count, netlist):
    print(f"core: {core_origin(netlist)}")
    print("model: block parameters from the otas' and the follower's schematic cells biased by the bias, "
          f"vcm and tail bank of this run; wiring from {count} capacitors of the core in its netlist")
    units = {"tau": ("ns", 1e9), "gm": ("us", 1e6), "ro": ("mohm", 1e-6), "ri": ("kohm", 1e-3), "rz": ("mohm", 1e-6),
             "rs": ("kohm", 1e-3), "vl": ("mv", 1e3), "c": ("pf", 1e12)}
    for name, value in sorted(values.items()):
        unit = next((units[key] for key in sorted(units, key=len, reverse=True) if name.startswith(key)), None)
        if unit:
            print(f"{name}_{unit[0]} = {value * unit[1]:.6g}")
        else:
            print(f"{name} = {value:.6g}")


def main_compare(setting, folder):
    values, count, circuit, model = compare(setting, folder)
    report_parameters(values, count, setting.netlist)
    error = abs(model["f0_khz"] / circuit["f0_khz"] - 1) * 100
    print(f"model_f0_khz = {model['f0_khz']:.6g}")
    print(f"model_q = {model['q']:.6g}")
    print(f"model_gain_db = {model['gain_db']:.6g}")
    print(f"transistor_f0_khz = {circuit['f0_khz']:.6g}")
    print(f"transistor_q = {circuit['q']:.6g}")
    print(f"transistor_gain_db = {circuit['gain_db']:.6g}")
    print(f"model: band-pass f0 of the Verilog-A model against the whole circuit at the same corner")
    print(f"f0_error_pct = {error:.6g}")


def main_thd(setting, folder):
    values, count, circuit, model = compare(setting, folder)
    report_parameters(values, count, setting.netlist)
    print(f"model_f0_khz = {model['f0_khz']:.6g}")
    print(f"transistor_f0_khz = {circuit['f0_khz']:.6g}")
    for amplitude in THD_AMPLITUDES_MV:
        value = model_tone(setting, folder, values, circuit["vcm_v"], model["f0_khz"] * 1e3, amplitude / 1e3)
        print(f"model_thd_{amplitude}mv_dbc = {value:.6g}")


def main_trim(header, netlist, folder):
    """Trim on the model at 27 C, then the model's f0 at the trimmed code at each temperature."""
    cache = {}

    def model_f0(code, temp):
        if (code, temp) not in cache:
            # ngspice reads the .spiceinit that loads the model from the run folder only
            tag = f"code{code}_{temp}c_".replace("-", "m")
            setting = Setting(header, netlist, code, temp, tag)
            values, _ = parameters(setting, folder)
            vcm = circuit_vcm(setting, folder)
            cache[code, temp] = model_band_pass(setting, folder, values, vcm)["f0_khz"] * 1e3
            print(f"code {code} at {temp} C: model f0 {cache[code, temp] / 1e3:.2f} kHz")
        return cache[code, temp]

    from benches.trim import TrimError, nearest_code
    try:
        code = nearest_code(lambda candidate: model_f0(candidate, TRIM_TEMPERATURES["room"]), TARGET_HZ)
    except TrimError as error:
        raise BenchError(str(error)) from None
    print(f"model_code = {code}")
    for name, temp in TRIM_TEMPERATURES.items():
        print(f"model_f0_{name}_khz = {model_f0(code, temp) / 1e3:.6g}")


def circuit_vcm(setting, folder):
    lines = setting.lines(f"Salquad model: vcm of the bias, {setting.label}") + setting.support(None)
    text = run(folder, setting.tag + "vcm", lines + [".control", "op", "let vcm_v = v(vcm)", "print vcm_v", ".endc", ".end"])
    return printed(text, "vcm_v")


def main():
    parser = argparse.ArgumentParser(description="Verilog-A model against the transistors")
    parser.add_argument("--thd", action="store_true", help="model THD at f0 over the input amplitude")
    parser.add_argument("--trim", action="store_true", help="trim on the model at 27 C")
    options = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    # a row's code reaches a command bench only through the environment
    code = os.environ.get("SIGNOFF_CODE")
    setting = Setting(header, netlist, int(float(code)) if code else None)
    try:
        if options.trim:
            main_trim(header, netlist, folder)
        elif options.thd:
            main_thd(setting, folder)
        else:
            main_compare(setting, folder)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
