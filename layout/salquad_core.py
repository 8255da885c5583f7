import sys

import gdstk

from pieces import (CONT, FAST_PITCH, LABEL, METAL1, METAL2, METAL3, METAL4, METAL5, ROOT, TOPMETAL1, TOPVIA1,
                    VIA1, VIA3, VIA4, Row, box, capacitor, read_schematic, resistor, route, square)

OUTPUT = ROOT / "build" / "gds" / "salquad_core.gds"
SPINE_PITCH = 0.5
BLOCK_GAP = 2.0

# rows: (well, tap net, groups); "*" is a dummy finger, "*NAME" a dummy shaped like NAME and "A|B" an
# interdigitated pair. the output copies and their mirror lines sit at the spine end of each row, while
# the pair sits next to its loads to keep da, db and gn short
OTA = [
    ("p", "vdd", [["XSU8", "XIP8", "XSU16", "XIP16"], ["*", "XMPS", "XMP8", "XMP16", "*"],
                  ["*", "XMPCS", "XMPCAT", "XMPC8", "XMPC16", "*"]]),
    ("n", "vss", [["*", "XMNCT", "XMNCS", "XMNC8", "XMNC16", "*"], ["*", "XMNS", "XMN8", "XMN16", "*"],
                  ["XSP8", "XSN8", "XSD8", "XIN8", "XSP16", "XSN16", "XSD16", "XIN16"],
                  ["*", "XMNC1", "XMNCD", "*"], ["*", "XMND", "XMN1", "XMNT", "*"], ["*", "XM1|XM2", "*"]]),
    ("p", "vdd", [["*", "XMPA", "XMPB", "XMPBN", "XMPA1", "XMPAT", "*"],
                  ["*", "XMPCA", "XMPCB", "XMPCBN", "XMPCA1", "*"]]),
]

# the second segment is filled with dummies, so that sa and sb run as in the other otas
OTA_IN = [
    ("p", "vdd", [["XSU8", "XIP8", "*XSU8", "*XIP8"], ["*", "XMPS", "XMP8", "XMPL", "*"],
                  ["*", "XMPCS", "XMPCAT", "XMPC8", "*XMPC8", "*"]]),
    ("n", "vss", [["*", "XMNCT", "XMNCS", "XMNC8", "*XMNC8", "*"], ["*", "XMNS", "XMN8", "XMNL", "*"],
                  ["XSP8", "XSN8", "XSD8", "XIN8"], ["*", "XMNC1", "XMNCD", "*"], ["*", "XMND", "XMN1", "XMNT", "*"],
                  ["*", "XM1|XM2", "*"]]),
    ("p", "vdd", [["*", "XMPA", "XMPB", "XMPBN", "XMPA1", "XMPAT", "*"],
                  ["*", "XMPCA", "XMPCB", "XMPCBN", "XMPCA1", "*"]]),
]
CF = [
    ("p", "vdd", [["XSU8", "XIP8"], ["*", "XMPS", "XMP8", "*"], ["*", "XMPCS", "XMPCN", "XMPC8", "*"]]),
    ("n", "vss", [["*", "XMNCT", "XMNCB", "XMNC8", "*"], ["*", "XMNB", "XMN8", "*"], ["XSP8", "XSN8", "XSD8", "XIN8"],
                  ["*", "XMNC1", "XMNCD", "*"], ["*", "XMND", "XMN1", "XMNT", "*"], ["*", "XMNG", "*"]]),
    ("p", "x", [["*", "XMCG", "*"]]),
    ("p", "vdd", [["*", "XMPXC", "XMPGC", "XMPC1", "*"], ["*", "XMPX", "XMPG", "XMPD", "XMP1", "XMPN", "*"]]),
]
OTA_OUT = [
    ("n", "vss", [["*", "XM1|XM2", "*"], ["*", "XM1C", "*"]]),
    ("p", "vdd", [["*", "XM3", "XM4", "*"], ["*", "XM3C", "XM4C", "*"]]),
]
PLANS = {"salquad_ota": OTA, "salquad_ota_in": OTA_IN, "salquad_cf": CF, "salquad_ota_out": OTA_OUT}

# nets whose wiring delays the filter paths, as block ports or inner nets, from the lowest track up; the
# current follower's lines take the places of the ota lines they match
FAST = ["da", "db", "gn", "dcg", "ox", "zx", "out", "o1", "x", "sa", "nb", "sb", "sp", "pat", "pn", "snt", "inp", "inn", "z1"]
FILTER_NODES = ["out", "n1", "n2", "x"]

# bottom to top, with the capacitors last
STACK = ["XO", "XA", "X1", "X2", "X3", "XF"]
CELLS = ["salquad_core", "salquad_ota", "salquad_ota_in", "salquad_cf", "salquad_ota_out"]

def block(name, subcircuit):
    cell = gdstk.Cell(name)
    row = Row(cell, subcircuit["elements"])
    plan = PLANS[name]
    for i, segment in enumerate(plan):
        row.segment(*segment, plan[i + 1] if i + 1 < len(plan) else None)
    missing = set(subcircuit["elements"]) ^ row.drawn
    if missing:
        raise SystemExit(f"{name}: the plan and the schematic differ in {', '.join(sorted(missing))}")
    tracks = route(cell, row.pins, subcircuit["ports"], row.top + 1.0, fast=FAST)
    return cell, {net: tracks[net] for net in subcircuit["ports"] if net in tracks}


def capacitors(core):
    """C1 and C2 side by side over their series resistors, both wired the same way."""
    cell = gdstk.Cell("salquad_caps")
    elements = core["elements"]
    pairs = [(name, "XR" + name[2:]) for name in sorted(elements) if elements[name]["model"] == "cap_cmim"]
    pins, drops, places = [], [], []
    for i, (cap, res) in enumerate(pairs):
        top, bottom = elements[cap]["nets"][:2]
        resistor_size = elements[res]["w"], elements[res]["l"]
        assert elements[res]["nets"][0] == bottom and elements[res]["model"] == "rppd", (cap, res)
        x = 1.0 + i * (elements[cap]["w"] + 3.2)
        ends = resistor(cell, x + 3, 0, *resistor_size)
        for (px, py), net in zip(ends, elements[res]["nets"][:2]):
            square(cell, VIA1, px, py, 0.095)
            pins.append((px, py, net))
        drops += [(x + 8, 0, bottom), (x + 20, 0, top)]
        places.append((x, cap, top, bottom))
    ports = ["vss"] + [place[2] for place in places]
    tracks = route(cell, pins, ports, max(elements[res]["l"] for _, res in pairs) + 1.5, drops, FAST)

    base = max(tracks.values()) + 4.0
    for x, cap, top, bottom in places:
        width, length = elements[cap]["w"], elements[cap]["l"]
        capacitor(cell, x, base, width, length)

        # bottom plate down to its track
        box(cell, METAL5, x + 7.8, tracks[bottom] - 0.2, x + 8.2, base - 0.5)
        box(cell, METAL4, x + 7.8, tracks[bottom] - 0.2, x + 8.2, tracks[bottom] + 0.2)
        square(cell, VIA4, x + 8, tracks[bottom], 0.095)
        square(cell, VIA3, x + 8, tracks[bottom], 0.095)

        # top plate out past the bottom plate, then down
        via = base - 1.8
        box(cell, TOPMETAL1, x + 19.18, via - 0.65, x + 20.82, base + 2.0)
        square(cell, TOPVIA1, x + 20, via, 0.21)
        box(cell, METAL5, x + 19.6, via - 0.9, x + 20.4, via + 0.31)
        square(cell, VIA4, x + 20, via - 0.6, 0.095)
        box(cell, METAL4, x + 19.9, tracks[top] - 0.145, x + 20.1, via - 0.455)
        square(cell, VIA3, x + 20, tracks[top], 0.095)
    return cell, {net: tracks[net] for net in ports}


def main():
    subcircuits = read_schematic(CELLS)
    core = subcircuits["salquad_core"]
    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("salquad_core")
    library.add(top)

    blocks = {}
    for name in STACK:
        model = core["elements"][name]["model"]
        if model not in blocks:
            blocks[model] = block(model, subcircuits[model])
            library.add(blocks[model][0])
    caps = capacitors(core)
    library.add(caps[0])

    inner = sorted({net for element in core["elements"].values() for net in element["nets"]} - set(core["ports"]))
    nets = FILTER_NODES + [net for net in core["ports"] + inner if net not in FILTER_NODES]
    spine, left = {}, -1.0
    for net in nets:
        spine[net] = left
        left -= FAST_PITCH if net in FILTER_NODES else SPINE_PITCH
    reach = {}
    y = 0.0
    for name in STACK + ["caps"]:
        if name == "caps":
            cell, tracks = caps
            connect = {net: net for net in tracks}
        else:
            element = core["elements"][name]
            cell, tracks = blocks[element["model"]]
            connect = dict(zip(subcircuits[element["model"]]["ports"], element["nets"]))
        bottom = cell.bounding_box()[0][1]
        y -= bottom
        top.add(gdstk.Reference(cell, (0, y)))
        for port, track in tracks.items():
            net, height = connect[port], y + track
            box(top, METAL3, spine[net] - 0.145, height - 0.1, 0.2, height + 0.1)
            square(top, VIA3, spine[net], height, 0.095)
            reach.setdefault(net, []).append(height)
        y += cell.bounding_box()[1][1] + BLOCK_GAP

    for net, heights in reach.items():
        low = min(heights) - 0.145
        box(top, METAL4, spine[net] - 0.1, low, spine[net] + 0.1, max(max(heights) + 0.145, low + 0.8))
        if net in core["ports"]:
            top.add(gdstk.Label(net, (spine[net], max(heights)), layer=METAL4[0], texttype=LABEL))
    missing = set(core["ports"]) - set(reach)
    if missing:
        raise SystemExit(f"salquad_core: no wire reaches the ports {', '.join(sorted(missing))}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)}: {len(top.references)} blocks")


if __name__ == "__main__":
    sys.exit(main())
