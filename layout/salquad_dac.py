import sys

import gdstk

from pieces import (FAST_PITCH, ISLAND_GAP, LABEL, METAL2, METAL3, METAL4, PSD, ROOT, TAP_TOP, VIA3,
                    Row, box, read_schematic, route, square, tap_strip)

OUTPUT = ROOT / "build" / "gds" / "salquad_dac.gds"

# one array of 1 um / 4 um fingers, two fingers of a device around each drain column, a dummy finger at each row
# end and a dummy row under and over the array. every row is split at the centre, where each end column takes one
# finger. each top row mirrors a bottom row through the array centre, so every device is two groups about that
# centroid: the reference in the middle of the centre rows, single fingers facing each other at the split beside
# it, two-finger devices at a split column and its mirror, the rest largest first into the rows with the fewest
# devices. the switches take one row above, and every net joins its metal4 spine at the left.
# the tail of ota3 follows half of n1 and carries the smallest current, so the capacitance on its line turns
# into tail current at the signal frequency and into a second harmonic: its line and the nets that its
# switches join to it take tracks and spines set apart at the wide pitch, and its switches sit at the left
# end of the switch row, next to the spines
SLOTS = 13
QUIET_TAIL = "t3"
ROW_GAP = 0.5
SPINE_PITCH = 0.5
LEFT = 1.7


def half_row(slots, end):
    """Columns and gates of a half row from its dummy finger to the split; None is a dummy."""
    columns, gates = ["vss", "vss"], ["vss"]
    for net in reversed(slots):
        columns += [net or "vss", "vss"]
        gates += ["ib" if net else "vss"] * 2
    columns.append(end or "vss")
    gates.append("ib" if end else "vss")
    return columns, gates


def array_row(name, content, elements, apart):
    cell = gdstk.Cell(name)
    row = Row(cell, elements)
    left = half_row(content["left"], content["ends"][0])
    right = [list(reversed(side)) for side in half_row(content["right"], content["ends"][1])]
    last = row.strip(LEFT, *left, 1.0, 4.0, "vss")
    last = row.strip(last + ISLAND_GAP, *right, 1.0, 4.0, "vss")
    tap_strip(cell, row.pins, 0.5, last + 0.65, "vss")
    box(cell, PSD, 0.77, -1.03, last + 0.38, TAP_TOP + 0.03)
    nets = {net for _, _, net in row.pins}
    return cell, route(cell, row.pins, nets, row.top + 1.0, fast=sorted(nets & apart))


def switch_row(switches, inner, elements, apart):
    """Every switch on its own island, or a series pair on one island around its inner node."""
    cell = gdstk.Cell("salquad_dac_switches")
    row = Row(cell, elements)
    x, last = LEFT, None
    for name, device in switches.items():
        if name in row.drawn:
            continue
        drain, gate, source = device["nets"][:3]
        columns, gates = [drain, source], [gate]
        middle = next((net for net in (drain, source) if net in inner), None)
        if middle:
            partner = next(other for other in switches if other != name and middle in switches[other]["nets"][:3:2])
            outer = [net for net in switches[partner]["nets"][:3:2] if net != middle]
            assert switches[partner]["w"] == device["w"] and partner not in row.drawn and len(outer) == 1, name
            columns = [drain if middle == source else source, middle, outer[0]]
            gates = [gate, switches[partner]["nets"][1]]
            row.drawn.add(partner)
        row.drawn.add(name)
        last = row.strip(x, columns, gates, device["w"], device["l"], "vss")
        x = last + ISLAND_GAP
    tap_strip(cell, row.pins, 0.5, last + 0.65, "vss")
    box(cell, PSD, 0.77, -1.03, last + 0.38, TAP_TOP + 0.03)

    # inner nodes keep their via, under a pad of metal2 big enough to stand alone
    for px, py, net in [pin for pin in row.pins if pin[2] in inner]:
        box(cell, METAL2, px - 0.1, py - 0.145, px + 0.1, py + 0.615)
    pins = [pin for pin in row.pins if pin[2] not in inner]
    nets = {net for _, _, net in pins}
    return cell, route(cell, pins, nets, row.top + 1.0, fast=sorted(nets & apart)), row.drawn


def assign(units, reference):
    """Bottom and top rows of the array: slot drains from the split outwards, and the two split columns."""
    need = {name: units[name]["ng"] // 2 // 2 for name in units}
    ends = [name for name in units if units[name]["ng"] // 2 % 2]
    singles = [name for name in units if units[name]["ng"] % 2]
    slots = sum(need.values())

    # one spare row in each half leaves room to keep few devices, and so few tracks, in every row
    bottom = max(-(-slots // (2 * SLOTS)) + 1, -(-(len(ends) + -(-len(singles) // 2)) // 2))
    count = 2 * bottom
    rows = [{"left": [None] * SLOTS, "right": [None] * SLOTS, "ends": [None, None]} for _ in range(count)]
    members = [set() for _ in range(count)]

    def place(index, side, slot, name):
        other = {"left": "right", "right": "left"}[side]
        rows[index][side][slot] = rows[count - 1 - index][other][slot] = units[name]["nets"][0]
        members[index].add(name)
        members[count - 1 - index].add(name)

    # split columns from the centre outwards, each followed by its mirror
    splits = []
    for index in reversed(range(bottom)):
        for end in (0, 1):
            splits += [(index, end), (count - 1 - index, 1 - end)]
    for name, (index, end) in zip(singles, splits):
        rows[index]["ends"][end] = units[name]["nets"][0]
        members[index].add(name)
    for name, place_at in zip(ends, range(-(-len(singles) // 2) * 2, len(splits), 2)):
        (index, end), (mirror, other) = splits[place_at], splits[place_at + 1]
        rows[index]["ends"][end] = rows[mirror]["ends"][other] = units[name]["nets"][0]
        members[index].add(name)
        members[mirror].add(name)

    order = [(side, slot) for slot in range(SLOTS) for side in ("left", "right")]
    free = {index: list(order) for index in range(bottom)}
    for name in [reference] + sorted(set(units) - {reference}, key=lambda name: (-need[name], name)):
        left = need[name]
        while left:
            if name == reference:
                index = max(index for index in free if free[index])
            else:
                fits = [index for index in free if len(free[index]) >= left]
                index = (min(fits, key=lambda index: (name not in members[index], len(members[index]),
                                                      -len(free[index]), -index)) if fits else
                         max(free, key=lambda index: (len(free[index]), index)))
            take = min(left, len(free[index]))
            for side, slot in free[index][:take]:
                place(index, side, slot, name)
            free[index] = free[index][take:]
            left -= take
    return rows


def joined(switches, tail):
    """The tail line and every net that a chain of switches joins to it."""
    nets, grown = {tail}, True
    while grown:
        grown = False
        for device in switches.values():
            ends = set(device["nets"][:3:2])
            if ends & nets and not ends <= nets:
                nets |= ends
                grown = True
    return nets


def main():
    cell_name = "salquad_dac"
    dac = read_schematic([cell_name])[cell_name]
    elements, ports = dac["elements"], dac["ports"]
    units = {name: device for name, device in elements.items() if device["l"] == 4 and device["w"] == device["ng"]}
    switches = {name: device for name, device in elements.items() if name not in units}
    reference = next(name for name, device in units.items() if device["nets"][0] == device["nets"][1])
    for name, device in units.items():
        if device["nets"][1:] != ["ib", "vss", "vss"]:
            raise SystemExit(f"{cell_name}: {name} is no finger of the bank")
    for name, device in switches.items():
        if device["ng"] != 1 or device["nets"][3] != "vss":
            raise SystemExit(f"{cell_name}: {name} is no switch")
    drains = {device["nets"][0] for device in units.values()}
    terminals = [net for device in switches.values() for net in device["nets"][:3:2]]
    inner = {net for net in terminals if terminals.count(net) == 2 and net not in drains and net not in ports}
    apart = joined(switches, QUIET_TAIL)
    switches = dict(sorted(switches.items(), key=lambda item: not set(item[1]["nets"][:3:2]) & apart))

    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    top = gdstk.Cell(cell_name)
    library.add(top)
    rows = assign(units, reference)
    empty = {"left": [None] * SLOTS, "right": [None] * SLOTS, "ends": [None, None]}
    dummy = array_row("salquad_dac_dummy", empty, elements, apart)
    library.add(dummy[0])
    stack = [dummy]
    for index, content in enumerate(rows):
        stack.append(array_row(f"salquad_dac_row{index}", content, elements, apart))
        library.add(stack[-1][0])
    stack.append(dummy)
    switch = switch_row(switches, inner, elements, apart)
    library.add(switch[0])

    drawn = {}
    for row in rows:
        for net in row["left"] + row["right"]:
            drawn[net] = drawn.get(net, 0) + 2
        for net in row["ends"]:
            drawn[net] = drawn.get(net, 0) + 1
    wrong = [name for name, device in units.items() if drawn.get(device["nets"][0]) != device["ng"]]
    wrong += sorted(set(switches) ^ switch[2])
    if wrong:
        raise SystemExit(f"{cell_name}: the array and the schematic differ in {', '.join(wrong)}")

    # rows at one pitch, so that the mirrored rows stay mirrored
    pitch = max(cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell, _ in stack) + ROW_GAP
    bottom = stack[0][0].bounding_box()[0][1]
    placed = [(cell, tracks, index * pitch - bottom) for index, (cell, tracks) in enumerate(stack)]
    placed.append((switch[0], switch[1], len(stack) * pitch - switch[0].bounding_box()[0][1]))

    # ota3's nets take the spines next to the array, so that their joins to the rows cross no other spine
    nets = ports + sorted({net for _, tracks, _ in placed for net in tracks} - set(ports))
    nets = sorted(nets, key=lambda net: (net not in apart, net != QUIET_TAIL))
    spine, x = {}, -1.0
    for before, net in zip([None] + nets, nets):
        x -= 0 if before is None else FAST_PITCH if {before, net} & apart else SPINE_PITCH
        spine[net] = x
    reach = {}
    for cell, tracks, y in placed:
        top.add(gdstk.Reference(cell, (0, y)))
        for net, track in tracks.items():
            height = y + track
            box(top, METAL3, spine[net] - 0.145, height - 0.1, 0.2, height + 0.1)
            square(top, VIA3, spine[net], height, 0.095)
            reach.setdefault(net, []).append(height)
    for net, heights in reach.items():
        low = min(heights) - 0.145
        box(top, METAL4, spine[net] - 0.1, low, spine[net] + 0.1, max(max(heights) + 0.145, low + 0.8))
        if net in ports:
            top.add(gdstk.Label(net, (spine[net], max(heights)), layer=METAL4[0], texttype=LABEL))

    # a port that no device uses, such as vdd, still needs a labelled piece of metal
    used = {net for device in elements.values() for net in device["nets"]}
    for net in [net for net in ports if net not in used]:
        box(top, METAL4, spine[net] - 0.1, 0, spine[net] + 0.1, 0.8)
        top.add(gdstk.Label(net, (spine[net], 0.4), layer=METAL4[0], texttype=LABEL))
    missing = set(ports) & used - set(reach)
    if missing:
        raise SystemExit(f"{cell_name}: no wire reaches the ports {', '.join(sorted(missing))}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {len(rows)} rows of {4 * SLOTS + 4} fingers, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
