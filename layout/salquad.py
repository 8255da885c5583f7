import math
import sys

import gdstk

from pieces import LABEL, METAL3, METAL4, METAL5, ROOT, VIA3, VIA4, box, read_schematic, snap, square

OUTPUT = ROOT / "build" / "gds" / "salquad.gds"

# the tail bank is mirrored left of the core, so that both port spines face one channel of metal4 lines, one
# line a net. every block port joins its line by one metal5 wire from its metal4 spine (metal3 from the vcm's
# tracks), so the six tail lines are neighbours of one shape, each with at most one jog. the vcm sits over the
# bank and the bias over the core, both with their ports towards the channel
PLAN = {"XD": ("left", True), "XV": ("left", True), "XC": ("right", False), "XB": ("right", False)}
CHANNEL = ["vss", "f0_0", "f0_1", "f0_2", "f0_3", "f0_4", "q_0", "q_1", "q_2", "ibd", "ibv", "vcm",
           "t1", "t2", "t3", "ta", "to", "cfb", "vcasp", "vcasn", "vcaso",
           "inp", "inn", "out", "en_a8", "en_lp8", "en_bp8", "en_bp16", "en_hp8", "vdd"]

# the largest supply current, band-stop at fast_hot, is about 0.22 mA (power bench). a 3 um metal4 rail along
# the 552 um channel is about 184 squares, 16 ohm at the 88 mohm a square of magic's extraction rules, so even
# the whole current drawn at the far end drops under 4 mV; the extraction of the top carries no resistance
RAILS = ["vdd", "vss"]
RAIL_WIDTH = 3.0
LINE_WIDTH = 0.3
LINE_GAP = 0.5
CLEARANCE = 1.0
BLOCK_GAP = 2.0
WIRE_PITCH = 0.5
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
    models = sorted({element["model"] for element in instances.values()})
    subcircuits = read_schematic(models)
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

    # one metal5 wire a port spine, each at a height clear of the wires it crosses and of the spine's own via3s.
    # the vcm's ports are metal3 tracks, which go on in metal3 to their lines
    wanted = []
    for name, (block, connect, found) in blocks.items():
        vias = [p.bounding_box() for p in block.polygons if (p.layer, p.datatype) == VIA3]
        for port, (layer, ((x0, y0), (x1, y1))) in found.items():
            (left, low), (right, high) = sorted([place(name, x0, y0), place(name, x1, y1)])
            low, high = sorted((low, high))
            stops = [place(name, 0, (a[1] + b[1]) / 2)[1] for a, b in vias if a[0] < (x0 + x1) / 2 < b[0]]
            wanted.append((name, port, connect[port], layer, (left, right), (low, high), stops))
    reach, wires = {net: [] for net in CHANNEL}, []
    for name, port, net, layer, (left, right), (low, high), stops in sorted(wanted, key=lambda item: item[5][1] - item[5][0]):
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
        partners = [sum(item[5]) / 2 for item in wanted if item[2] == net and item[:2] != (name, port)]
        target = sum(partners) / len(partners) if partners and net not in RAILS else (low + high) / 2
        bottom, top_y = snap(low + 0.145), snap(high - 0.145)
        chosen = None
        for step in range(20 * int(high - low) + 20):
            for sign in (1, -1):
                y = snap(min(max(target, bottom), top_y) + sign * step * 0.05)
                if not bottom - 1e-6 < y < top_y + 1e-6 or any(abs(y - stop) < 0.3 for stop in stops):
                    continue
                if all(abs(y - wy) >= WIRE_PITCH or span[1] < w0 or span[0] > w1 for wy, w0, w1 in wires):
                    chosen = y
                    break
            if chosen is not None:
                break
        if chosen is None:
            raise SystemExit(f"salquad: no free height for the port {port} of {name}")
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
    print(f"{OUTPUT.relative_to(ROOT)}: {len(top.references)} blocks, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
