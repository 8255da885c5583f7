import sys

import gdstk

from pieces import (LABEL, METAL1, METAL3, METAL4, METAL5, ROOT, TOPMETAL1, TOPVIA1, VIA1, VIA3, VIA4, SchematicRow,
                    box, capacitor, read_schematic, resistor, route, square)

OUTPUT = ROOT / "build" / "gds" / "salquad_bias.gds"
SPINE_PITCH = 0.5
BLOCK_GAP = 2.0
STRIP_PITCH = 1.5

# under the tracks, um
RESISTOR_DROP = 1.5
CAPACITOR_DROP = 3.5

# rows as in the core, "XM2/0" and "XM2/1" being the two halves of xm2's fingers. xm1 sits between the
# halves (one common centroid) with dummies at both ends. the pmos on pg at l=4u stand in two rows between
# dummies, the loop's own devices in one and xm5 in the other, with the q and output scale stripes split
# evenly around it. xr1 is one straight strip between two dummy strips, with xc1 beside them
ROWS = {
    "salquad_bias_loop": [("n", "vss", [["*", "XM2/0", "XM1", "XM2/1", "*"], ["*", "XM12", "XM16", "*"],
                                        ["*", "XM2C", "XM11", "*"]])],
    "salquad_bias_mirror": [("p", "vdd", [["*", "XMS1", "XM13", "XM3", "XM4", "XM9", "XM6", "XM14", "*"],
                                          ["*", "XM3C", "XM4C", "XM6C", "*"], ["XMS6", "XMS4", "XM8"],
                                          ["XPP", "XPU"]])],
    "salquad_bias_copies": [("p", "vdd", [["*", "XMQ2/0", "XMQ1/0", "XMQF", "XM5", "XMQ0", "XMO", "XMQ1/1",
                                           "XMQ2/1", "*"],
                                          ["*", "XMQ2C", "XMQ1C", "XMQFC", "XM5C", "XMQ0C", "XMOC", "*"]])],
    "salquad_bias_start": [("n", "vss", [["XM10", "XM7", "XM15"], ["XMS5", "XMS7", "XMS3", "XMS2"],
                                         ["XSQ0", "XSQ1", "XSQ2"], ["XPN", "XPG"]])],
}

# inner nets labelled for probes and initial conditions
PROBES = ["ng", "pg", "vcb", "rs", "su", "sen"]


def passives(elements, base):
    """XR1 between two dummy strips, all hanging from under the tracks, and XC1 beside them."""
    cell = gdstk.Cell("salquad_bias_passives")
    (name,) = [name for name in elements if elements[name]["model"] == "rppd"]
    width, length = elements[name]["w"], elements[name]["l"]
    top = base - RESISTOR_DROP
    bottom = top - length
    pins = []

    # dummies tie both ends through one riser; the resistor's low end reaches them on metal1
    for i in (0, 2):
        x = 1.0 + i * STRIP_PITCH
        resistor(cell, x, bottom, width, length)
        square(cell, VIA1, x + width / 2, top + 0.28, 0.095)
        square(cell, VIA1, x + width / 2, bottom - 0.28, 0.095)
        pins.append((x + width / 2, bottom - 0.28, "vss"))
    high, _ = resistor(cell, 1.0 + STRIP_PITCH, bottom, width, length)
    square(cell, VIA1, *high, 0.095)
    pins.append((*high, elements[name]["nets"][0]))
    assert elements[name]["nets"][1] == "vss", name
    drawn = {name}
    box(cell, METAL1, 1.02, bottom - 0.43, 1.0 + 2 * STRIP_PITCH + width - 0.02, bottom - 0.13)

    (name,) = [name for name in elements if elements[name]["model"] == "cap_cmim"]
    top_net, bottom_net = elements[name]["nets"][:2]
    size = elements[name]["w"], elements[name]["l"]
    drawn.add(name)
    left = 1.0 + 3 * STRIP_PITCH + 2.0
    bottom_drop, top_drop = left + 2, left + 5
    ports = sorted({net for *_, net in pins} | {top_net, bottom_net})
    tracks = route(cell, pins, ports, base, [(bottom_drop, 0, bottom_net), (top_drop, 0, top_net)])

    plate = base - CAPACITOR_DROP
    capacitor(cell, left, plate - size[1], *size)

    # bottom plate up to its track
    box(cell, METAL5, bottom_drop - 0.2, plate + 0.5, bottom_drop + 0.2, tracks[bottom_net] + 0.2)
    box(cell, METAL4, bottom_drop - 0.2, tracks[bottom_net] - 0.2, bottom_drop + 0.2, tracks[bottom_net] + 0.2)
    square(cell, VIA4, bottom_drop, tracks[bottom_net], 0.095)
    square(cell, VIA3, bottom_drop, tracks[bottom_net], 0.095)

    # top plate out past the bottom plate, then up
    via = plate + 1.8
    box(cell, TOPMETAL1, top_drop - 0.82, plate - 2.0, top_drop + 0.82, via + 0.65)
    square(cell, TOPVIA1, top_drop, via, 0.21)
    box(cell, METAL5, top_drop - 0.4, via - 0.31, top_drop + 0.4, via + 0.9)
    square(cell, VIA4, top_drop, via + 0.6, 0.095)
    box(cell, METAL4, top_drop - 0.1, via + 0.455, top_drop + 0.1, tracks[top_net] + 0.145)
    square(cell, VIA3, top_drop, tracks[top_net], 0.095)
    return cell, tracks, drawn


def main():
    subcircuit = read_schematic(["salquad_bias"])["salquad_bias"]
    elements, ports = subcircuit["elements"], subcircuit["ports"]
    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("salquad_bias")
    library.add(top)

    # rows first, so that every net used in more than one block gets a track to the spine
    rows, drawn, users = {}, set(), {}
    for name, plan in ROWS.items():
        cell = gdstk.Cell(name)
        row = SchematicRow(cell, elements)
        for i, segment in enumerate(plan):
            row.segment(*segment, plan[i + 1] if i + 1 < len(plan) else None)
        rows[name] = cell, row
        drawn |= row.drawn
        for *_, net in row.pins:
            users.setdefault(net, set()).add(name)
    caps = passives(elements, 0.0)
    drawn |= caps[2]
    for net in caps[1]:
        users.setdefault(net, set()).add("passives")
    missing = set(elements) ^ drawn
    if missing:
        raise SystemExit(f"salquad_bias: the plan and the schematic differ in {', '.join(sorted(missing))}")
    outer = {net for net, blocks in users.items() if len(blocks) > 1} | set(ports) | set(PROBES)

    blocks = []
    for name, (cell, row) in rows.items():
        shared = sorted({net for *_, net in row.pins} & outer)
        tracks = route(cell, row.pins, shared, row.top + 1.0)
        blocks.append((cell, {net: tracks[net] for net in shared}))
    blocks.append(caps[:2])

    nets = ports + sorted(outer - set(ports))
    spine = {net: -1.0 - i * SPINE_PITCH for i, net in enumerate(nets)}
    reach = {}
    y = 0.0
    for cell, tracks in blocks:
        library.add(cell)
        y -= cell.bounding_box()[0][1]
        top.add(gdstk.Reference(cell, (0, y)))
        for net, track in tracks.items():
            height = y + track
            box(top, METAL3, spine[net] - 0.145, height - 0.1, 0.2, height + 0.1)
            square(top, VIA3, spine[net], height, 0.095)
            reach.setdefault(net, []).append(height)
        y += cell.bounding_box()[1][1] + BLOCK_GAP

    for net, heights in reach.items():
        low = min(heights) - 0.145
        box(top, METAL4, spine[net] - 0.1, low, spine[net] + 0.1, max(max(heights) + 0.145, low + 0.8))
        if net in ports or net in PROBES:
            top.add(gdstk.Label(net, (spine[net], max(heights)), layer=METAL4[0], texttype=LABEL))
    missing = set(ports) - set(reach)
    if missing:
        raise SystemExit(f"salquad_bias: no wire reaches the ports {', '.join(sorted(missing))}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
