import math
import sys

import gdstk

from pieces import LABEL, METAL3, METAL4, METAL5, ROOT, VIA3, VIA4, box, read_schematic, snap, square

OUTPUT = ROOT / "build" / "gds" / "salquad.gds"

# the bias and the vcm generator are mirrored into one column left of the core, so that the port spines of all
# three blocks face one channel of metal4 lines, one line a net. every metal4 port joins its line by a metal5
# wire, every metal3 port (the vcm's tracks) by metal3. the vcm generator sits under the bias, its tracks at its
# top, so that ibv stays short
PLAN = {"XV": ("left", True), "XB": ("left", True), "XC": ("right", False)}
CHANNEL = ["vss", "q_0", "q_1", "q_2", "ibv", "vcm", "ibd", "ibq", "ibo", "vcasp", "vcasn", "vcaso", "pd",
           "f0_0", "f0_1", "f0_2", "f0_3", "f0_4", "inp", "inn", "out", "en_a8", "en_lp8", "en_bp8", "en_bp16",
           "en_hp8", "vdd"]

# the supply current reaches about 0.3 mA at fast_hot. a 3 um metal4 rail along the 267 um high macro is under
# 90 squares, 9 ohm at the kit's 0.103 ohm a square, so even the whole current drawn at the far end drops under
# 3 mV. each block takes its rails through 0.2 um metal5 straps at most 40 um apart, and one strap with its
# via4 is good for 0.4 mA, so the core's straps share the current well inside their limit
RAILS = ["vdd", "vss"]
RAIL_WIDTH = 3.0
STRAP_SPACING = 40.0
LINE_WIDTH = 0.3
LINE_GAP = 0.5
CLEARANCE = 1.0
BLOCK_GAP = 2.0
WIRE_PITCH = 0.5
METAL5_KEEPOUT = 0.4
SPINE_CLEARANCE = 0.3
SPINE_EXTENSION = 10.0
PIN_LENGTH = 1.0
PIN_OVERHANG = 0.1
PIN_MARGIN = 2.0


def load(library, name, cells):
    """The block's top cell, with its subcells added to cells; a clash of two unlike cells renames the newcomer."""
    source = gdstk.read_gds(ROOT / "build" / "gds" / f"{name}.gds")
    (top,) = [cell for cell in source.top_level() if cell.name == name]
    for cell in source.cells:
        known = cells.get(cell.name)
        if known is not None and signature(known) != signature(cell):
            cell.name = f"{name}_{cell.name}"
        if cell.name not in cells:
            cells[cell.name] = cell
            library.add(cell)
    return top


def signature(cell):
    shapes = sorted((p.layer, p.datatype, p.points.round(3).tobytes()) for p in cell.polygons)
    return shapes, sorted((r.cell.name, tuple(r.origin), r.rotation, r.x_reflection) for r in cell.references)


def ports(top, names):
    """Each port's piece of metal in the block's top cell: (layer, bounding box)."""
    found = {}
    for label in top.labels:
        if label.text not in names:
            continue
        layer = (label.layer, 0)
        pieces = [p for p in top.polygons if (p.layer, p.datatype) == layer and p.contain(label.origin)]
        if not pieces:
            raise SystemExit(f"{top.name}: the label {label.text} lies on no metal")
        found[label.text] = layer, pieces[0].bounding_box()
    missing = set(names) - set(found)
    if missing:
        raise SystemExit(f"{top.name}: no labelled metal for {', '.join(sorted(missing))}")
    return found


def main():
    top_cell = read_schematic(["salquad"])["salquad"]
    instances = {name: element for name, element in top_cell["elements"].items() if element["model"] != "cparasitic"}
    if set(instances) != set(PLAN):
        raise SystemExit(f"salquad: the plan and the schematic differ in {', '.join(sorted(set(instances) ^ set(PLAN)))}")
    subcircuits = read_schematic(sorted({element["model"] for element in instances.values()}))
    nets = {net for element in instances.values() for net in element["nets"]}
    if nets ^ set(CHANNEL):
        raise SystemExit(f"salquad: the channel and the schematic differ in {', '.join(sorted(nets ^ set(CHANNEL)))}")

    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    cells, blocks = {}, {}
    for name, element in instances.items():
        block = load(library, element["model"], cells)
        block_ports = subcircuits[element["model"]]["ports"]
        blocks[name] = block, dict(zip(block_ports, element["nets"])), ports(block, block_ports)
    top = gdstk.Cell("salquad")
    library.add(top)

    # channel lines from left to right
    left_width = max(blocks[name][0].bounding_box()[1][0] - blocks[name][0].bounding_box()[0][0]
                     for name, (side, _) in PLAN.items() if side == "left")
    columns, x = {}, left_width + CLEARANCE
    for net in CHANNEL:
        width = RAIL_WIDTH if net in RAILS else LINE_WIDTH
        columns[net] = x + width / 2, width
        x += width + LINE_GAP
    right_edge = x - LINE_GAP + CLEARANCE

    # blocks up each side of the channel, clear of the pin pads at both edges
    places, heights = {}, {"left": PIN_MARGIN, "right": PIN_MARGIN}
    for name, (side, mirrored) in PLAN.items():
        block = blocks[name][0]
        (x0, y0), (x1, y1) = block.bounding_box()
        y = heights[side] - y0
        origin = (left_width + x0 if mirrored else right_edge - x0), y
        top.add(gdstk.Reference(block, origin, rotation=math.pi if mirrored else 0, x_reflection=mirrored))
        places[name] = origin, mirrored
        heights[side] = y + y1 + BLOCK_GAP
    ceiling = max(heights.values()) - BLOCK_GAP + PIN_MARGIN

    def place(name, x, y):
        (ox, oy), mirrored = places[name]
        return (ox - x if mirrored else ox + x), oy + y

    def flat(layer):
        shapes = []
        for name, (block, _, _) in blocks.items():
            for polygon in block.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                (left, low), (right, high) = sorted([place(name, x0, y0), place(name, x1, y1)])
                shapes.append((left, right, *sorted((low, high))))
        return shapes

    # metal5 of the blocks keeps every wire away, and their metal4 limits how far a spine can be drawn on
    keepouts, metal4 = flat(METAL5), flat(METAL4)

    # each port spine's heights where a wire may land, clear of its own via3s
    wanted = []
    for name, (block, connect, found) in blocks.items():
        vias = [p.bounding_box() for p in block.polygons if (p.layer, p.datatype) == VIA3]
        for port, (layer, ((x0, y0), (x1, y1))) in found.items():
            (left, low), (right, high) = sorted([place(name, x0, y0), place(name, x1, y1)])
            low, high = sorted((low, high))
            stops = [place(name, 0, (a[1] + b[1]) / 2)[1] for a, b in vias if a[0] < (x0 + x1) / 2 < b[0]]
            net = connect[port]
            straps = max(1, math.ceil((high - low) / STRAP_SPACING)) if net in RAILS else 1
            for i in range(straps):
                goal = low + (high - low) * (i + 0.5) / straps if net in RAILS else None
                wanted.append((name, port, net, layer, (left, right), (low, high), stops, goal))

    # the shortest spines choose first, each as near as it can to the middle of its partners
    reach, wires = {net: [] for net in CHANNEL}, []
    for name, port, net, layer, (left, right), (low, high), stops, goal in sorted(
            wanted, key=lambda item: item[5][1] - item[5][0]):
        column = columns[net][0]
        if layer == METAL3:
            y = (low + high) / 2
            end = right - 0.5 if column > right else left + 0.5
            box(top, METAL3, min(end, column - 0.145), y - 0.1, max(end, column + 0.145), y + 0.1)
            square(top, VIA3, column, y, 0.095)
            reach[net].append(y)
            continue
        spine = (left + right) / 2
        span = min(spine, column) - 0.145, max(spine, column) + 0.145
        if goal is None:
            partners = [sum(item[5]) / 2 for item in wanted if item[2] == net and item[0] != name]
            goal = sum(partners) / len(partners) if partners else (low + high) / 2
        bottom, top_y = snap(low + 0.145), snap(high - 0.145)
        blocked = [(y0 - METAL5_KEEPOUT - 0.1, y1 + METAL5_KEEPOUT + 0.1) for x0, x1, y0, y1 in keepouts
                   if x0 - METAL5_KEEPOUT < span[1] and x1 + METAL5_KEEPOUT > span[0]]
        others = [(y0, y1) for x0, x1, y0, y1 in metal4 if x0 < right + SPINE_CLEARANCE and x1 > left - SPINE_CLEARANCE
                  and not (abs(y0 - low) < 1e-3 and abs(y1 - high) < 1e-3)]

        def free(y):
            if any(abs(y - stop) < 0.3 for stop in stops) or any(y0 < y < y1 for y0, y1 in blocked):
                return False
            if y < bottom or y > top_y:
                reach_low, reach_high = min(y - 0.145, low), max(y + 0.145, high)
                if any(y0 - SPINE_CLEARANCE < reach_high and y1 + SPINE_CLEARANCE > reach_low for y0, y1 in others):
                    return False
            return all(abs(y - wy) >= WIRE_PITCH or span[1] < w0 or span[0] > w1 for wy, w0, w1 in wires)

        # on the spine if there is room, else on a piece drawn on from its nearer end
        start = snap(min(max(goal, bottom), top_y))
        inside = [snap(start + sign * step * 0.05) for step in range(20 * int(high - low) + 20) for sign in (1, -1)]
        inside = [y for y in inside if bottom - 1e-6 < y < top_y + 1e-6]
        outside = [snap(end + sign * step * 0.05) for step in range(1, int(20 * SPINE_EXTENSION))
                   for end, sign in ((bottom, -1), (top_y, 1))]
        chosen = next((y for y in inside + outside if free(y)), None)
        if chosen is None:
            raise SystemExit(f"salquad: no free height for the port {port} of {name}")
        if not bottom - 1e-6 < chosen < top_y + 1e-6:
            box(top, METAL4, left, min(chosen - 0.145, low), right, max(chosen + 0.145, high))
        wires.append((chosen, *span))
        box(top, METAL5, span[0], chosen - 0.1, span[1], chosen + 0.1)
        square(top, VIA4, spine, chosen, 0.095)
        square(top, VIA4, column, chosen, 0.095)
        reach[net].append(chosen)

    # channel lines. a port's line goes on to the nearer edge and ends in a pad a little wider than the line,
    # which Magic takes as the pin
    for net, heights_reached in reach.items():
        column, width = columns[net]
        low, high = min(heights_reached) - 0.3, max(heights_reached) + 0.3
        if net in top_cell["ports"]:
            edge = 0.0 if net in RAILS or low < ceiling - high else ceiling
            low, high = min(low, edge), max(high, edge)
            inner = edge + PIN_LENGTH if edge == 0 else edge - PIN_LENGTH
            half = width / 2 + PIN_OVERHANG
            box(top, METAL4, column - half, min(edge, inner), column + half, max(edge, inner))
            top.add(gdstk.Label(net, (column, (edge + inner) / 2), layer=METAL4[0], texttype=LABEL))
        box(top, METAL4, column - width / 2, low, column + width / 2, high)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {len(top.references)} blocks, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
