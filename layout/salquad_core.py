import sys

import gdstk

from pieces import (FAST_PITCH, LABEL, METAL1, METAL3, METAL4, METAL5, ROOT, TOPMETAL1, TOPVIA1, VIA1, VIA3, VIA4, Row,
                    box, capacitor, read_schematic, resistor, route, square, via_grid)
from salquad_dac import PAD_HALF, PLATE_TOP, draw

OUTPUT = ROOT / "build" / "gds" / "salquad_core.gds"
SPINE_PITCH = 0.5
SUPPLIES = ["vdd", "vss"]
SUPPLY_WIDTH = 4.0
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

# bottom to top. each ota has its tail banks on its right, in a column with the gate lines and code lines
# beside it. ota3 stands between ota1 and ota2, so its bank is the middle one of theirs, and the reference
# sits beside the capacitors among the banks
STACK = ["XO", "XA", "XF", "caps", "X1", "X3", "X2"]
CELLS = ["salquad_core", "salquad_ota", "salquad_ota_in", "salquad_cf", "salquad_ota_out", "salquad_dac", "salquad_zero"]
BANK_GAP = 1.0
ZERO_PITCH = 1.5
CHANNEL = 6.5
LEAVE = 40.0


def block(name, subcircuit, tail):
    """The block's row, its port tracks and the right end of its tail, which keeps a short track of its own."""
    cell = gdstk.Cell(name)
    row = Row(cell, subcircuit["elements"])
    plan = PLANS[name]
    for i, segment in enumerate(plan):
        row.segment(*segment, plan[i + 1] if i + 1 < len(plan) else None)
    missing = set(subcircuit["elements"]) ^ row.drawn
    if missing:
        raise SystemExit(f"{name}: the plan and the schematic differ in {', '.join(sorted(missing))}")
    ports = [net for net in subcircuit["ports"] if net != tail]
    tracks = route(cell, row.pins, ports, row.top + 1.0, fast=FAST)
    end = max(x for x, _, net in row.pins if net == tail)
    return cell, {net: tracks[net] for net in subcircuit["ports"] if net in tracks}, end


def chains(zero):
    """The zero bank's legs as rppd strips in order from c, each with the switch drain that ends it."""
    elements = zero["elements"]
    strips = [name for name in elements if elements[name]["model"] == "rppd"]
    sizes = {(elements[name]["w"], elements[name]["l"]) for name in strips}
    assert len(sizes) == 1, "the zero bank's strips must be identical"
    legs = []
    for name in strips:
        head = elements[name]["nets"][0]
        if head == "c":
            legs.append([name])
        else:
            (leg,) = [leg for leg in legs if elements[leg[-1]]["nets"][1] == head]
            leg.append(name)
    return legs, [elements[leg[-1]]["nets"][1] for leg in legs], sizes.pop()


def zero_bank(cell, zero, x, outer):
    """One zero bank from x rightwards, strips then switches; its pins carry the core's nets through outer."""
    legs, ends, (width, length) = chains(zero)
    pins = []

    # a dummy strip, the legs in schematic order, a dummy strip
    count = sum(len(leg) for leg in legs) + 2
    places = [x + ZERO_PITCH * i for i in range(count)]
    for sx in (places[0], places[-1]):
        resistor(cell, sx, 0, width, length)
        square(cell, VIA1, sx + width / 2, length + 0.28, 0.095)
        pins.append((sx + width / 2, -0.28, "vss"))
    strips = iter(places[1:-1])
    for leg, end in zip(legs, ends):
        for i, name in enumerate(leg):
            sx = next(strips)
            top_pin, bottom_pin = resistor(cell, sx, 0, width, length)
            if i == 0:
                pins.append((*top_pin, outer("c")))
            if i == len(leg) - 1 and len(leg) % 2 == 0:
                pins.append((*top_pin, outer(end)))
            elif i == len(leg) - 1:
                # a lone strip's bottom end is taken into the gap on its right, clear of its top riser
                gap = sx + (width + ZERO_PITCH) / 2
                box(cell, METAL1, sx + 0.02, -0.43, gap + 0.15, -0.13)
                pins.append((gap, -0.28, outer(end)))
            if i:
                # series strips meet by metal1 at alternate ends, the first joint at the bottom
                y = -0.43 if i % 2 else length + 0.13
                box(cell, METAL1, sx - ZERO_PITCH + 0.02, y, sx + width - 0.02, y + 0.3)
    for px, py, _ in pins:
        square(cell, VIA1, px, py, 0.095)

    # switches beside the strips, in the legs' order
    elements = zero["elements"]
    switches = [next(name for name, element in elements.items() if element["model"] == "sg13_lv_nmos"
                     and element["nets"][0] == end) for end in dict.fromkeys(ends)]
    row = Row(cell, elements)
    row.x = places[-1] + ZERO_PITCH
    row.segment("n", "vss", [["*", *switches, "*"]], None)
    pins += [(px, py, outer(net)) for px, py, net in row.pins]
    missing = set(elements) - row.drawn - {name for leg in legs for name in leg}
    if missing:
        raise SystemExit(f"salquad_zero: no place for {', '.join(sorted(missing))}")
    return pins


def capacitors(core, zero):
    """C1 and C2 side by side over their zero banks, both drawn and wired the same way."""
    cell = gdstk.Cell("salquad_caps")
    elements = core["elements"]
    banks = {element["nets"][0]: (name, element) for name, element in elements.items()
             if element["model"] == "salquad_zero"}
    caps = [name for name in sorted(elements) if elements[name]["model"] == "cap_cmim"]
    pins, drops, places = [], [], []
    for i, cap in enumerate(caps):
        top, bottom = elements[cap]["nets"][:2]
        name, bank = banks[bottom]
        outer_nets = dict(zip(zero["ports"], bank["nets"]))
        x = 1.0 + i * (elements[cap]["w"] + 3.2)
        pins += zero_bank(cell, zero, x, lambda net: outer_nets.get(net, f"{name}.{net}"))
        drops += [(x + 8, 0, bottom), (x + 20, 0, top)]
        places.append((x, cap, top, bottom))
    # the banks' shared ports, vss among them, and the capacitors' top plates
    ports = [net for port, net in outer_nets.items() if port != "c"] + [place[2] for place in places]
    _, _, (_, length) = chains(zero)
    tracks = route(cell, pins, ports, length + 1.5, drops, FAST)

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


def wire(cell, x0, x1, y):
    box(cell, METAL3, min(x0, x1) - 0.145, y - 0.1, max(x0, x1) + 0.145, y + 0.1)


def climb(cell, x, y0, y1):
    box(cell, METAL4, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)
    square(cell, VIA3, x, y0, 0.095)
    square(cell, VIA3, x, y1, 0.095)


def main():
    subcircuits = read_schematic(CELLS)
    core = subcircuits["salquad_core"]
    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("salquad_core")
    library.add(top)

    # banks and reference, with their nets named as in the core
    (dac,) = [element for element in core["elements"].values() if element["model"] == "salquad_dac"]
    outer = dict(zip(subcircuits["salquad_dac"]["ports"], dac["nets"]))
    parts = {name: (element["model"], [outer.get(net, net) for net in element["nets"]])
             for name, element in subcircuits["salquad_dac"]["elements"].items()}
    drawn = draw()
    for cell, _, _ in drawn.values():
        library.add(cell, *cell.dependencies(True))
    bank_cell, bank_levels, middle = drawn["salquad_bank"]
    ref_cell, ref_levels, ref_middle = drawn["salquad_dac_ref"]
    bank_ports = subcircuits["salquad_bank"]["ports"]
    (ref_nets,) = [nets for model, nets in parts.values() if model == "salquad_dac_ref"]
    connect_ref = dict(zip(subcircuits["salquad_dac_ref"]["ports"], ref_nets))
    tails = {nets[-1] for model, nets in parts.values() if model == "salquad_bank"}

    blocks = {}
    for name in STACK[:3] + STACK[4:]:
        element = core["elements"][name]
        if element["model"] not in blocks:
            ports = subcircuits[element["model"]]["ports"]
            tail = next(port for port, net in zip(ports, element["nets"]) if net in tails)
            blocks[element["model"]] = block(element["model"], subcircuits[element["model"]], tail)
            library.add(blocks[element["model"]][0])
    caps = capacitors(core, subcircuits["salquad_zero"])
    library.add(caps[0])

    right = max(cell.bounding_box()[1][0] for cell, _, _ in blocks.values())
    column = right + CHANNEL
    channel = ["ib", "ibq", "ibo"] + [net for net in bank_ports if net not in ("vss", "line", "tail")]
    bus = {net: column - 1.0 - 0.5 * i for i, net in enumerate(channel)}
    line_x = column + middle

    # spines for the ports and the nets between blocks
    joined = {net for element in core["elements"].values() if element["model"] != "salquad_dac"
              for net in element["nets"]} | set(core["ports"])
    nets = FILTER_NODES + sorted(joined - tails - set(FILTER_NODES), key=lambda net: (net not in core["ports"], net))
    nets = [net for net in nets if net in joined]
    spine, half, left = {}, {}, -1.0
    for net in nets:
        half[net] = SUPPLY_WIDTH / 2 if net in SUPPLIES else 0.1
        spine[net] = left - half[net] + 0.1
        left = spine[net] - half[net] + 0.1 - (FAST_PITCH if net in FILTER_NODES else SPINE_PITCH)
    reach, taps, pads = {}, {}, []

    def to_spine(net, height, start, width=0.2):
        box(top, METAL3, spine[net] - half[net] - 0.045, height - width / 2, start, height + width / 2)
        via_grid(top, VIA3, spine[net] - half[net], height - width / 2, spine[net] + half[net], height + width / 2,
                 0.5, margin=0.055)
        reach.setdefault(net, []).append(height)

    def to_bus(net, height, start):
        box(top, METAL3, bus[net] - 0.145, height - 0.1, start, height + 0.1)
        square(top, VIA3, bus[net], height, 0.095)
        taps.setdefault(net, []).append(height)

    # a bank takes the height of its ota's tail, and a column still taken below lifts the ota
    y, column_top = 0.0, -BANK_GAP
    (_, bank_bottom), (_, bank_top) = bank_cell.bounding_box()
    for name in STACK:
        if name == "caps":
            cell, tracks = caps
            connect = {net: net for net in tracks}
        else:
            element = core["elements"][name]
            cell, tracks, end = blocks[element["model"]]
            connect = dict(zip(subcircuits[element["model"]]["ports"], element["nets"]))
            tail_net = next(connect[port] for port in tracks if connect[port] in tails)
            tail_track = next(track for port, track in tracks.items() if connect[port] == tail_net)
            lift = bank_levels["tail"] - tail_track + cell.bounding_box()[0][1] - bank_bottom
            y = max(y, column_top + BANK_GAP + lift)
        y -= cell.bounding_box()[0][1]
        top.add(gdstk.Reference(cell, (0, y)))
        for port, track in tracks.items():
            if connect[port] not in tails:
                to_spine(connect[port], y + track, 0.2)

        if name == "caps":
            # reference above the capacitors' tracks
            (_, ref_bottom), (_, ref_top) = ref_cell.bounding_box()
            ref_y = max(y + max(tracks.values()) + 1.0 - min(ref_levels.values()), column_top + BANK_GAP - ref_bottom)
            ref_x = line_x - ref_middle
            top.add(gdstk.Reference(ref_cell, (ref_x, ref_y)))

            # its vss meets the source line through its pads alone
            for port, level in ref_levels.items():
                net = connect_ref[port]
                if net == "vss":
                    continue
                if net in spine:
                    to_spine(net, ref_y + level, ref_x + 0.2)
                    if net in bus:
                        square(top, VIA3, bus[net], ref_y + level, 0.095)
                        taps.setdefault(net, []).append(ref_y + level)
                elif net in bus:
                    to_bus(net, ref_y + level, ref_x + 0.2)
            pads += [ref_y + ref_bottom, ref_y + ref_top]

            # the source line meets vss here, and only here
            join = ref_y + ref_top + 2.0
            if join + 0.6 > y + cell.bounding_box()[1][1]:
                raise SystemExit("salquad_core: the reference's wires leave the capacitors' height")
            box(top, METAL5, line_x - 1.0, join - 0.6, line_x + 1.0, join + 0.6)
            for dx in (-0.42, 0.42):
                square(top, TOPVIA1, line_x + dx, join, 0.21)
            for layer, via in ((METAL4, VIA4), (METAL3, VIA3)):
                box(top, layer, line_x - 1.0, join - 0.6, line_x + 1.0, join + 0.6)
                via_grid(top, via, line_x - 1.0, join - 0.6, line_x + 1.0, join + 0.6, 0.5)
            to_spine("vss", join, line_x, 0.6)
            column_top = join + 0.6
        else:
            # banks beside the ota. a tail pin far from the row's end leaves the row upward at once and comes
            # back down past its end, so that the tail does not run beside the row's own tracks
            tail_y = y + tail_track
            row_end = cell.bounding_box()[1][0]
            if row_end - end > LEAVE and name != STACK[-1]:
                gap = y + cell.bounding_box()[1][1] + BLOCK_GAP / 2
                climb(top, end, tail_y, gap)
                wire(top, end, row_end + 1.0, gap)
                climb(top, row_end + 1.0, gap, tail_y)
                end = row_end + 1.0
            wire(top, end, column, tail_y)
            bank_y = tail_y - bank_levels["tail"]
            banks = [nets for model, nets in parts.values() if model == "salquad_bank" and nets[-1] == tail_net]
            for i, bank_nets in enumerate(banks):
                top.add(gdstk.Reference(bank_cell, (column, bank_y)))
                for port, net in zip(bank_ports, bank_nets):
                    level = bank_y + bank_levels.get(port, 0)
                    if port == "tail" and i:
                        # a second bank's tail drops onto the first one's at the column's edge
                        jog = column + 0.35
                        box(top, METAL4, jog - 0.1, tail_y - 0.145, jog + 0.1, level + 0.145)
                        square(top, VIA3, jog, tail_y, 0.095)
                        square(top, VIA3, jog, level, 0.095)
                    elif port not in ("tail", "vss"):
                        to_bus(net, level, column + 0.2)
                pads += [bank_y - 0.98, bank_y + PLATE_TOP]
                column_top = bank_y + bank_top
                bank_y += bank_top - bank_bottom + BANK_GAP
        y += cell.bounding_box()[1][1] + BLOCK_GAP

    # channel lines and the source line
    for net, heights in taps.items():
        box(top, METAL4, bus[net] - 0.1, min(heights) - 0.145, bus[net] + 0.1, max(heights) + 0.145)
    box(top, TOPMETAL1, line_x - PAD_HALF, min(pads), line_x + PAD_HALF, max(pads))

    for net, heights in reach.items():
        low = min(heights) - 0.145
        box(top, METAL4, spine[net] - half[net], low, spine[net] + half[net], max(max(heights) + 0.145, low + 0.8))
        if net in core["ports"]:
            top.add(gdstk.Label(net, (spine[net], max(heights)), layer=METAL4[0], texttype=LABEL))
    missing = set(core["ports"]) - set(reach)
    if missing:
        raise SystemExit(f"salquad_core: no wire reaches the ports {', '.join(sorted(missing))}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {len(top.references)} blocks, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
