import math
import sys

import gdstk

from pieces import (ISLAND_GAP, LABEL, METAL2, METAL3, METAL4, METAL5, POLY, PSD, ROOT, TOPMETAL1, TOPVIA1, VIA1,
                    VIA2, VIA3, VIA4, Row, box, read_schematic, route, square, tap_strip, via_grid)

OUTPUT = ROOT / "build" / "gds"

# a bank is one row of 4 um / 4 um stripes under one poly gate line. bit 0's stripe stands alone at the row
# centre, and every other stripe shares its drain column with a stripe of its own bit. the pairs are mirrored
# about the centre, so bits 2 to 4 keep the centre as their centroid, while the fixed leg and bit 1, one pair
# each, face each other beside it. a dummy stripe closes each row end. the switches stand in a short row over
# the row centre, above the tracks, in fingers of 1 um at most. the fixed leg, bit 0 and bit 1 each have one
# drain column, which rises straight into its switch, and the other drains run on tracks that span only their
# own stripes, so that the tail is the one track that runs to the bank's left end. the reference draws
# its diode stripes the same way in two rows, the upper one turned about the common centre: a device with an
# odd count takes a single stripe at a row centre, one with an odd number of pairs a pair centred there.
#
# every source column has a via stack into a source plate of metal2 to metal4, 4.8 um wide under the whole
# row, and a topmetal1 pad over the row centre. the core joins the pads by a 12 um topmetal1 line, which is
# tied to vss at one point just above the reference. at 88 mohm a square, one plate layer of 155 um is 32
# squares, so the three layers give 0.95 ohm, and a current spread evenly along a row and taken out at its
# centre drops i r / 8, which is 5.3 uv for the output ota's 45 ua. the topmetal1 line has 1.5 mohm a um at
# 18 mohm a square. the banks below the join (output, input and follower, 75 ua in all) load it with about
# 8,300 ua um, or 12 uv at the bottom bank, and the via arrays add about 3 uv. the worst stripe source thus
# sits about 20 uv from a diode source at fast_hot, code 31, q code 7. the extraction carries no resistance.
STRIPE = 4.0
BANK_SLOTS = [("XMF", "XM1"), ("XM2", "XM2"), ("XM3", "XM3"), ("XM4", "XM4"), ("XM4", "XM4"), ("XM3", "XM3"),
              ("XM4", "XM4"), ("XM4", "XM4")]
BANK_CENTRE = ("XM0", 1)
LOGIC = [
    ("n", "vss", [["XHR", "XHQ", "XHO", "XIN"]] + [[f"XNA{bit}", f"XNB{bit}", f"XNI{bit}"] for bit in range(5)]),
    ("p", "vdd", [["XIP"]] + [[f"XPA{bit}", f"XPB{bit}", f"XPI{bit}"] for bit in range(5)]),
]

# left to right over the row centre; a flipped switch has its source column on the right
SWITCHES = [("XSF", False), ("XS4", False), ("XS2", False), ("XS3", False), ("XS0", False), ("XS1", True)]
SWITCH_FINGER = 1.0

BASE = 5.0
BANK_START = 5.4
DRAIN_PITCH = 1.2
TRACK_GAP = 1.0
PLATE_TOP = 3.8
PAD_HALF = 6.0
ROW_GAP = 1.0
MARGIN = 5.0


def stripe_row(cell, elements, x, left, centre, right):
    """Left dummy and pairs, the centre stripe or pair, right pairs and dummy, over one source plate."""
    row = Row(cell, elements)

    def drain(name):
        return elements[name]["nets"][0] if name else "vss"

    def gate(name):
        return elements[name]["nets"][1] if name else "vss"

    islands = [
        (["vss", "vss"] + [net for name in reversed(left) for net in (drain(name), "vss")],
         ["vss"] + [gate(name) for name in reversed(left) for _ in (0, 1)]),
        (["vss", drain(centre[0]), "vss"][:centre[1] + 1], [gate(centre[0])] * centre[1]),
        (["vss"] + [net for name in right for net in (drain(name), "vss")] + ["vss"],
         [gate(name) for name in right for _ in (0, 1)] + ["vss"]),
    ]
    start, gates, sources = x, [], []
    for columns, names in islands:
        last = row.strip(x, columns, names, STRIPE, STRIPE, "vss")
        pitch = (last - x) / (len(columns) - 1)
        gates.append([(x + (i + 0.5) * pitch, net) for i, net in enumerate(names)])
        sources += [x + i * pitch for i, net in enumerate(columns) if net == "vss"]
        x = last + ISLAND_GAP

    # a gate net that goes on past an island gap keeps its poly
    via = STRIPE + 0.25
    for before, after in zip(gates, gates[1:]):
        if before[-1][1] == after[0][1] != "vss":
            box(cell, POLY, before[-1][0], via - 0.15, after[0][0], via + 0.15)

    # source plate
    x0, x1 = start - 0.3, last + 0.3
    for source in sources:
        for k in range(10):
            square(cell, VIA1, source, -0.5 + k * 0.46, 0.095)
    for layer in (METAL2, METAL3, METAL4):
        box(cell, layer, x0, -0.98, x1, PLATE_TOP)
    via_grid(cell, VIA2, x0, -0.98, x1, PLATE_TOP, 0.6)
    via_grid(cell, VIA3, x0, -0.98, x1, PLATE_TOP, 0.6)

    # pad for the topmetal1 line
    middle = sum(gate for gate, _ in gates[1]) / len(gates[1])
    box(cell, METAL5, middle - PAD_HALF, -0.98, middle + PAD_HALF, PLATE_TOP)
    via_grid(cell, VIA4, middle - PAD_HALF, -0.98, middle + PAD_HALF, PLATE_TOP, 0.6)
    box(cell, TOPMETAL1, middle - PAD_HALF, -0.98, middle + PAD_HALF, PLATE_TOP)
    via_grid(cell, TOPVIA1, middle - PAD_HALF, -0.98, middle + PAD_HALF, PLATE_TOP, 0.84, 0.42, 0.42)

    # dummy gates drop onto the plate
    for px, py, net in row.pins:
        if net == "vss":
            box(cell, METAL2, px - 0.1, PLATE_TOP - 0.1, px + 0.1, py + 0.145)
    return [pin for pin in row.pins if pin[2] != "vss"], middle, (x0, x1)


def taps(cell, start, end):
    pins = []
    tap_strip(cell, pins, start, end, "vss")
    box(cell, PSD, start + 0.27, -1.03, end - 0.27, -0.61)
    return pins


def riser(cell, x, y, level):
    box(cell, METAL2, x - 0.1, min(y, level) - 0.145, x + 0.1, max(y, level) + 0.145)
    square(cell, VIA2, x, level, 0.095)


def tracks(cell, pins, levels, ports):
    """Risers from the pins to each net's level, and one metal3 track a net; ports reach x = 0."""
    spans = {}
    for px, py, net in pins:
        riser(cell, px, py, levels[net])
        spans[net] = min(spans.get(net, (px, px))[0], px), max(spans.get(net, (px, px))[1], px)
    for net, (x0, x1) in spans.items():
        box(cell, METAL3, 0 if net in ports else x0 - 0.145, levels[net] - 0.1, x1 + 0.145, levels[net] + 0.1)


def bank(elements, ports):
    cell = gdstk.Cell("salquad_bank")
    stripes = {name: device for name, device in elements.items() if device["l"] == STRIPE}
    switches = {name: device for name, device in elements.items() if name not in stripes}
    counted = {name: 0 for name in stripes}
    counted[BANK_CENTRE[0]] += BANK_CENTRE[1]
    for pair in BANK_SLOTS:
        for name in pair:
            counted[name] += 2
    wrong = [name for name, device in stripes.items()
             if device["ng"] != counted[name] or device["w"] != STRIPE * device["ng"]]
    if wrong:
        raise SystemExit(f"salquad_bank: the slots and the schematic differ in {', '.join(wrong)}")
    if {name for name, _ in SWITCHES} != set(switches):
        raise SystemExit("salquad_bank: the switch plan and the schematic differ")

    pins, middle, (_, end) = stripe_row(cell, elements, BANK_START, [pair[0] for pair in BANK_SLOTS], BANK_CENTRE,
                                        [pair[1] for pair in BANK_SLOTS])
    for px, py, _ in taps(cell, 0.5, end + 0.4):
        box(cell, METAL2, px - 0.1, py - 0.16, px + 0.1, py + 0.62)

    # line riser at the row's left end
    line = elements[BANK_CENTRE[0]]["nets"][1]
    first = min(px for px, _, net in pins if net == line)
    for px, py, net in pins:
        if net == line and px != first:
            box(cell, METAL2, px - 0.1, py - 0.145, px + 0.1, py + 0.615)
    pins = [pin for pin in pins if pin[2] != line or pin[0] == first]

    # switches over the row centre. a drain with a single stripe column is met by its switch's source column
    # right above it, and the others sit between them
    single = {net: (px, py) for px, py, net in pins if net != line and sum(pin[2] == net for pin in pins) == 1}
    switch_cell = gdstk.Cell("salquad_bank_switches")
    row = Row(switch_cell, elements)
    cursor = None
    for name, flipped in SWITCHES:
        drain, gate, source = switches[name]["nets"][:3]
        count = math.ceil(switches[name]["w"] / SWITCH_FINGER - 1e-9)
        columns = [drain if i % 2 else source for i in range(count + 1)][::-1 if flipped else 1]
        strip = columns, [gate] * count, switches[name]["w"] / count, switches[name]["l"]
        length = Row(gdstk.Cell("scratch"), elements).strip(0, *strip, "vss")
        x = cursor
        if source in single:
            x = single[source][0] - (length if flipped else 0)
        if x is None or cursor is not None and x < cursor - 1e-6:
            raise SystemExit(f"salquad_bank: {name} does not fit between the single drain columns")
        cursor = row.strip(x, *strip, "vss") + ISLAND_GAP

    # tail lowest, then the drains by riser count, the line sharing a level where it keeps clear
    tail = ports[-1]
    spans = {}
    for px, _, net in pins + row.pins:
        spans[net] = min(spans.get(net, (px, px))[0], px), max(spans.get(net, (px, px))[1], px)
    levels, shelves = {tail: BASE}, []
    for net in sorted({net for _, _, net in pins} - set(single), key=lambda net: (-sum(p[2] == net for p in pins), net)):
        left, right = (0 if net in ports else spans[net][0]), spans[net][1]
        k = next(k for k, used in enumerate(shelves + [[]])
                 if all(right + TRACK_GAP < start or left - TRACK_GAP > stop for start, stop in used))
        if k == len(shelves):
            shelves.append([])
        shelves[k].append((left, right))
        levels[net] = BASE + (k + 1) * DRAIN_PITCH

    # switch row above the tracks, then the switch gates in the order of their pins
    lift = max(levels.values()) + 0.6 - min(py for _, py, _ in row.pins)
    cell.add(gdstk.Reference(switch_cell, (0, lift)))
    switch_pins = [(px, py + lift, net) for px, py, net in row.pins]
    controls = {device["nets"][1] for device in switches.values()}
    gates = sorted((px, net) for px, _, net in switch_pins if net in controls)
    base = max(py for _, py, _ in switch_pins) + 0.6
    levels.update({net: base + 0.5 * k for k, (_, net) in enumerate(gates)})

    for px, py, net in switch_pins:
        if net in single:
            box(cell, METAL2, px - 0.1, single[net][1] - 0.145, px + 0.1, py + 0.145)
    tracks(cell, [pin for pin in pins + switch_pins if pin[2] not in single], levels, ports)
    for net in ports:
        if net != "vss":
            cell.add(gdstk.Label(net, (0.1, levels[net]), layer=METAL3[0], texttype=LABEL))
    cell.add(gdstk.Label("vss", (middle, 1.0), layer=METAL2[0], texttype=LABEL))
    return cell, {net: levels[net] for net in ports if net in levels}, middle


def plan(elements, stripes):
    """Centre pieces of the two rows, and the lower row's pairs from the centre out on each side."""
    counts = {name: elements[name]["ng"] for name in stripes}
    centres = []
    for size in (1, 2):
        for name in sorted(counts, key=lambda name: (counts[name], name)):
            if counts[name] // size % 2:
                centres.append((name, size))
                counts[name] -= size
    centres += [(None, 1)] * (2 - len(centres))
    if len(centres) > 2 or any(count % 4 for count in counts.values()):
        raise SystemExit("salquad_dac_ref: the diode counts do not split into two rows turned about the centre")
    pairs = [name for name in sorted(counts, key=lambda name: (counts[name], name)) for _ in range(counts[name] // 4)]
    return centres, pairs[0::2], pairs[1::2]


def reference(elements, ports):
    cell = gdstk.Cell("salquad_dac_ref")
    stripes = [name for name, device in elements.items() if device["l"] == STRIPE]
    if any(elements[name]["w"] != STRIPE * elements[name]["ng"] for name in stripes):
        raise SystemExit("salquad_dac_ref: a diode is no whole number of stripes")
    centres, left, right = plan(elements, stripes)
    lines = sorted({elements[name]["nets"][1] for name in stripes})

    # two rows of diodes, the upper one turned about the common centre, each with its gate lines above
    y, heights, middle = 0.0, {net: [] for net in lines + ["vss"]}, None
    for i, (centre, (first, second)) in enumerate(zip(centres, [(left, right), (right, left)])):
        sub = gdstk.Cell(f"salquad_dac_diodes{i}")
        pins, centre_x, (x0, x1) = stripe_row(sub, elements, MARGIN, first, centre, second)
        shift = 0 if middle is None else middle - centre_x
        middle = centre_x + shift
        x0 += shift
        for px, py, _ in taps(sub, x0 - shift - 1.4, x1 + 0.4):
            box(sub, METAL2, px - 0.1, py - 0.16, px + 0.1, py + 0.62)
        present = sorted({net for _, _, net in pins}, key=lambda net: (-sum(pin[2] == net for pin in pins), net))
        levels = {net: BASE + k * 0.5 for k, net in enumerate(present)}
        for px, py, net in pins:
            riser(sub, px, py, levels[net])
        y -= sub.bounding_box()[0][1]
        cell.add(gdstk.Reference(sub, (shift, y)))
        for net, level in levels.items():
            box(cell, METAL3, 0, y + level - 0.1, max(px for px, _, name in pins if name == net) + shift + 0.145,
                y + level + 0.1)
            heights[net].append(y + level)

        # the logic's vss joins each plate at its left end
        joint = 0.5 * len(lines) + 0.5
        box(cell, METAL4, joint - 0.1, y - 0.98, x0 + 0.1, y + PLATE_TOP)
        heights["vss"].append(y + 1.4)
        y += sub.bounding_box()[1][1] + ROW_GAP

    logic = gdstk.Cell("salquad_dac_logic")
    row = Row(logic, elements)
    for i, segment in enumerate(LOGIC):
        row.segment(*segment, LOGIC[i + 1] if i + 1 < len(LOGIC) else None)
    missing = (set(elements) - set(stripes)) ^ row.drawn
    if missing:
        raise SystemExit(f"salquad_dac_ref: the plan and the schematic differ in {', '.join(sorted(missing))}")
    levels = route(logic, row.pins, ports, row.top + 1.0)
    y -= logic.bounding_box()[0][1]
    cell.add(gdstk.Reference(logic, (0, y)))
    levels = {net: y + levels[net] for net in ports}
    for net in ports:
        cell.add(gdstk.Label(net, (0.1, levels[net]), layer=METAL3[0], texttype=LABEL))
    for net in heights:
        heights[net].append(levels[net])

    # metal4 joins at the left end, clear of the plates
    box(cell, METAL3, 0, heights["vss"][-1] - 0.1, joint + 0.145, heights["vss"][-1] + 0.1)
    for i, net in enumerate(lines + ["vss"]):
        x = 0.5 + 0.5 * i
        for height in heights[net][-1:] if net == "vss" else heights[net]:
            square(cell, VIA3, x, height, 0.095)
        box(cell, METAL4, x - 0.1, min(heights[net]) - 0.145, x + 0.1, max(heights[net]) + 0.145)
    return cell, levels, middle


def draw():
    """The bank and the reference, each with its ports' track heights and the x of its row centre."""
    subcircuits = read_schematic(["salquad_dac"])
    return {name: function(subcircuits[name]["elements"], subcircuits[name]["ports"])
            for name, function in (("salquad_bank", bank), ("salquad_dac_ref", reference))}


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for cell, _, _ in draw().values():
        library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(OUTPUT / f"{cell.name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"build/gds/{cell.name}.gds: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
