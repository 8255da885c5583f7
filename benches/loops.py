import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "salquad.spice"
PINS = ROOT / "benches" / "include" / "pins.inc"

CORE = "salquad_core"
OUTPUT_OTA = "salquad_ota_out"

DECK = """Salquad loops: phase margin of the output ota and the bias loop, by Tian's method
.include "{header}"
.include "{netlist}"
.include "{top}"
.include "{pins}"
{code}
* Both loops close on a single device terminal inside a cell (the gate of XM2 in OTA_O, the gate of
* XM2 in salquad_bias), so they cannot be opened without a node split. The copies below are made from
* the netlist of this run and from the cells, with only that gate brought out to a pin. The copy is
* checked against the unchanged circuit in the same run, and the margin is not printed if the two differ.

{splits}

vsup vdd 0 {{vdd}}

* unchanged circuit
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad
ep dp 0 vcm 0 1
XRP dp inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
XRN dn inn 0 rppd w=2u l=7.3u
XCL out 0 cap_cmim w=36.5u l=36.5u
iz 0 out dc 0 ac 0

* split copy
XSPL vdd 0 inps inns outs vcms f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8
+ pd gate ng ngs salquad_split
eps dps 0 vcms 0 1
XRPS dps inps 0 rppd w=2u l=7.3u
ens dns 0 vcms 0 1
XRNS dns inns 0 rppd w=2u l=7.3u
XCLS outs 0 cap_cmim w=36.5u l=36.5u
izs 0 outs dc 0 ac 0

* loop probes: series source from driver to sensed gate, current into the driver side
vpo gate outs dc 0 ac 0
ipo 0 outs dc 0 ac 0
vpb ngs ng dc 0 ac 0
ipb 0 ng dc 0 ac 0

.control
set units = degrees
set failed = 0

* operating point of ota_o
op
{operating_point}
let otao_tail_v = v(xdut.xc.to)
let op_dev = vector(3)
let op_dev[0] = abs(v(outs) - v(out))
let op_dev[1] = abs(v(vcms) - v(vcm))
let op_dev[2] = abs(v(xspl.ibd) - v(xdut.ibd))
let op_dev_mv = 1e3 * vecmax(op_dev)
print otao_gm_us otao_ids_ua otao_tail_v op_dev_mv
if op_dev_mv > 0.01
  echo "Error: split copy sits $&op_dev_mv mV away from the unchanged circuit"
  set failed = 1
end

* output impedance, unchanged against copy
alter @iz[acmag] = 1
alter @izs[acmag] = 1
ac dec 50 1k 10g
let zout = mag(v(out))
let zdev = abs(v(outs) / v(out) - 1)
let copy_dev_pct = 100 * vecmax(zdev)
let zedge = zout[0] / sqrt(2)
meas ac out_pole when zout=zedge fall=1 > /dev/null
let out_pole_mhz = out_pole / 1e6
let otao_rout_kohm = zout[0] / 1e3
print copy_dev_pct out_pole_mhz otao_rout_kohm
if copy_dev_pct > 0.01
  echo "Error: split copy differs from the unchanged circuit by $&copy_dev_pct %"
  set failed = 1
end
alter @iz[acmag] = 0
alter @izs[acmag] = 0

* ota_o loop, voltage then current injection
alter @vpo[acmag] = 1
ac dec 50 1k 10g
let tv = -v(outs) / v(gate)
alter @vpo[acmag] = 0
alter @ipo[acmag] = 1
ac dec 50 1k 10g
let ti = (1 + i(vpo)) / -i(vpo)
let loop = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
alter @ipo[acmag] = 0
let otao_loop_db = loop_db[0]
meas ac f_cross when loop_db=0 fall=1 > /dev/null
meas ac ph_cross find loop_ph at=f_cross > /dev/null
let pm_otao_deg = 180 - abs(ph_cross - 360 * floor((ph_cross + 180) / 360))
let otao_cross_mhz = f_cross / 1e6
print otao_loop_db otao_cross_mhz pm_otao_deg

* bias loop, same method
alter @vpb[acmag] = 1
ac dec 50 1k 10g
let tv = -v(ng) / v(ngs)
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 50 1k 10g
let ti = (1 + i(vpb)) / -i(vpb)
let loop = (ac4.tv * ti - 1) / (ac4.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
alter @ipb[acmag] = 0
let bias_loop_db = vecmax(loop_db)
print bias_loop_db
let pm_deg = ac3.pm_otao_deg

* The beta multiplier is a positive-feedback loop held below unity gain, so it normally has no
* crossover and sets no phase margin. A crossover would be judged like the ota_o loop.
if bias_loop_db >= 0
  meas ac f_cross when loop_db=0 fall=1 > /dev/null
  meas ac ph_cross find loop_ph at=f_cross > /dev/null
  let pm_bias_deg = 180 - abs(ph_cross - 360 * floor((ph_cross + 180) / 360))
  print pm_bias_deg
  if pm_bias_deg < pm_deg
    let pm_deg = pm_bias_deg
  end
end

if $failed = 0
  print pm_deg
end
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_]\w*)\s*=\s*({NUMBER})\s*$", re.I | re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|cannot open|undefined parameter|too (few|many) parameters|failed!", re.I)


class SplitError(ValueError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            break
    else:
        raise SplitError(f"no subcircuit {name}")

    for end in range(start + 1, len(lines)):
        if lines[end].split()[0].lower() == ".ends":
            return lines[start:end + 1]
    raise SplitError(f"subcircuit {name} has no .ends")


def positional(fields):
    """How many fields come before the parameters."""
    return next((index for index, field in enumerate(fields) if "=" in field or field.lower() == "params:"),
                len(fields))


def instance(line):
    """Name, nodes, cell and parameters of an x line, or None for any other line."""
    fields = line.split()
    if fields[0][0] not in "xX":
        return None
    count = positional(fields)
    if count < 3:
        raise SplitError(f"cannot read instance line {line!r}")
    return fields[0], fields[1:count - 1], fields[count - 1], fields[count:]


def ports(lines):
    fields = lines[0].split()
    return fields[2:positional(fields)]


def is_nmos(cell):
    return "nmos" in cell.lower()


def feedback_devices(lines, gate, tail):
    """Name and cell of every nmos whose gate is on the net gate, each of which must touch tail."""
    found = {}
    for line in lines[1:-1]:
        parts = instance(line)
        if not parts or not is_nmos(parts[2]):
            continue
        name, nodes, cell, _ = parts
        if len(nodes) != 4:
            raise SplitError(f"{name}: {len(nodes)} terminals on the nmos {cell}")
        if nodes[1].lower() != gate.lower():
            continue
        if tail.lower() not in (nodes[0].lower(), nodes[2].lower()):
            raise SplitError(f"{name} has its gate on {gate} but neither its source nor its drain on {tail}")
        found[name] = cell

    if not found:
        raise SplitError(f"{lines[0].split()[1]}: no nmos has its gate on {gate}")
    return found


def copy_subckt(lines, name, extra, gates=(), cells=()):
    """The subcircuit renamed, with ports added, gates moved ({device: net}) and cells
    swapped ({cell: (new cell, nodes added)}); every cell named must be used exactly once."""
    gates = {device.lower(): net for device, net in dict(gates).items()}
    cells = {cell.lower(): swap for cell, swap in dict(cells).items()}
    header = lines[0].split()
    count = positional(header)
    copied = [" ".join([".subckt", name, *header[2:count], *extra, *header[count:]])]

    moved, swapped = set(), []
    for line in lines[1:-1]:
        parts = instance(line)
        if parts:
            device, nodes, cell, params = parts
            if device.lower() in gates:
                nodes = [nodes[0], gates[device.lower()], *nodes[2:]]
                moved.add(device.lower())
            if cell.lower() in cells:
                swapped.append(cell.lower())
                cell, added = cells[cell.lower()]
                nodes = [*nodes, *added]
            line = " ".join([device, *nodes, cell, *params])
        copied.append(line)

    source = header[1]
    if missing := sorted(set(gates) - moved):
        raise SplitError(f"{source}: no device {', '.join(missing)}")
    for cell in cells:
        if swapped.count(cell) != 1:
            raise SplitError(f"{source}: {swapped.count(cell)} instances of {cell}, not one")
    return copied + [f".ends {name}"]


def split_core(text):
    """Split copy of the core in a netlist, and the moved devices as paths inside the core.

    An extracted core is flat, so every nmos gated by out is a finger of OTA_O's feedback device.
    A schematic core keeps OTA_O as an instance, whose cell is copied instead."""
    core = subckt(text, CORE)
    outputs = [parts for parts in map(instance, core[1:-1]) if parts and parts[2].lower() == OUTPUT_OTA]

    if not outputs:
        devices = feedback_devices(core, "out", "to")
        copy = copy_subckt(core, "core_split", ["gate"], gates=dict.fromkeys(devices, "gate"))
        return copy, [f"{device}.n{cell}".lower() for device, cell in devices.items()]

    if len(outputs) > 1:
        raise SplitError(f"{CORE}: {len(outputs)} instances of {OUTPUT_OTA}, not one")
    name, nodes, _, _ = outputs[0]
    ota = subckt(text, OUTPUT_OTA)
    inner = {node.lower(): port for node, port in zip(nodes, ports(ota))}
    if "out" not in inner or "to" not in inner:
        raise SplitError(f"{CORE}: {name} is not wired to both out and to")

    devices = feedback_devices(ota, inner["out"], inner["to"])
    copy = copy_subckt(ota, "ota_out_split", ["gate"], gates=dict.fromkeys(devices, "gate"))
    copy += copy_subckt(core, "core_split", ["gate"], cells={OUTPUT_OTA: ("ota_out_split", ["gate"])})
    return copy, [f"{name}.{device}.n{cell}".lower() for device, cell in devices.items()]


def split_bias(text):
    """Split copy of the bias; the wide device of the beta multiplier is every nmos gated by ng
    with its source on rs, one device in the schematic and its fingers in an extracted bias."""
    bias = subckt(text, "salquad_bias")
    wide = {}
    for line in bias[1:-1]:
        parts = instance(line)
        if parts and is_nmos(parts[2]) and parts[1][1].lower() == "ng" and "rs" in map(str.lower, parts[1][::2]):
            wide[parts[0]] = "ngs"
    if not wide:
        raise SplitError("salquad_bias: no nmos has its gate on ng and a terminal on rs")
    return copy_subckt(bias, "bias_split", ["ng", "ngs"], gates=wide)


def split_top(text):
    cells = {"salquad_bias": ("bias_split", ["ng", "ngs"]), CORE: ("core_split", ["gate"])}
    return copy_subckt(subckt(text, "salquad"), "salquad_split", ["gate", "ng", "ngs"], cells=cells)


def operating_point(paths):
    """Control lines that add up gm and drain current over the fingers of OTA_O's feedback device."""
    lines = []
    for figure, quantity in (("otao_gm_us", "gm"), ("otao_ids_ua", "ids")):
        terms = " + ".join(f"@n.xdut.xc.{path}[{quantity}]" for path in paths)
        lines.append(f"let {figure} = ({terms}) * 1e6")
    return "\n".join(lines)


def deck(header, netlist):
    core, paths = split_core(Path(netlist).read_text())
    splits = split_bias(Path(netlist).read_text()) + core + split_top(TOP.read_text())
    # a row's code reaches a command bench only through the environment
    code = os.environ.get("SIGNOFF_CODE")
    code_line = f".param code={int(float(code))}\n" if code else ""
    return DECK.format(header=header, netlist=netlist, top=TOP, pins=PINS, splits="\n".join(splits),
                       operating_point=operating_point(paths), code=code_line)


def problems(log, returncode):
    found = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if returncode != 0:
        found.insert(0, f"ngspice exited with {returncode}")
    return found


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        print(f"loops: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        text = deck(header, netlist)
    except SplitError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    path = folder / "loops.sp"
    log = folder / "loops.log"
    path.write_text(text)

    # stdbuf keeps a message on stderr from landing inside a printed number
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    for name, value in FIGURE.findall(done.stdout):
        print(f"{name} = {value}")

    found = problems(done.stdout, done.returncode)
    if found:
        print(f"loops: {'; '.join(found)}; see {log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
