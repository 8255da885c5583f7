import sys

import gdstk

from pieces import (LABEL, METAL1, METAL3, METAL4, METAL5, ROOT, TOPMETAL1, TOPVIA1, VIA1, VIA3, VIA4, SchematicRow,
                    box, capacitor, read_schematic, resistor, route, snap, square)

OUTPUT = ROOT / "build" / "gds" / "salquad_vcm.gds"

# the diode is one finger, as the schematic says, between two dummy fingers over its own tap strip.
# xr1 and xr2 are identical, each four straight strips in series joined by metal1 at alternate ends,
# placed side by side with one dummy strip at each outer side. both ends of every resistor are at the
# top, so that both are wired alike
ROW = ("n", "vss", [["*", "XM1", "*"]])
RESISTORS = ["XR1", "XR2"]
STRIPS = 4
STRIP_PITCH = 1.5

# under the tracks, um
RESISTOR_DROP = 2.0
CAPACITOR_DROP = 3.5


def strips(cell, x, top, width, length):
    """STRIPS straight rppd pieces from x rightwards, hanging from top; ends of the chain first."""
    piece = snap(length / STRIPS)
    assert STRIPS % 2 == 0 and abs(piece * STRIPS - length) < 1e-6, length
    ends = []
    for i in range(STRIPS):
        ends.append(resistor(cell, x + i * STRIP_PITCH, top - piece, width, piece))
    for i in range(STRIPS - 1):
        left = x + i * STRIP_PITCH
        y = top - piece - 0.43 if i % 2 == 0 else top + 0.13
        box(cell, METAL1, left + 0.02, y, left + STRIP_PITCH + width - 0.02, y + 0.3)
    return ends[0][0], ends[-1][0], piece


def dummy(cell, x, top, width, piece, net):
    """One strip like the others, both ends on net through one metal2 riser."""
    resistor(cell, x, top - piece, width, piece)
    centre = x + width / 2
    square(cell, VIA1, centre, top + 0.28, 0.095)
    square(cell, VIA1, centre, top - piece - 0.28, 0.095)
    return centre, top - piece - 0.28, net


def main():
    subcircuit = read_schematic(["salquad_vcm"])["salquad_vcm"]
    elements, ports = subcircuit["elements"], subcircuit["ports"]
    library = gdstk.Library("salquad", unit=1e-6, precision=5e-9)
    cell = gdstk.Cell("salquad_vcm")
    library.add(cell)

    row = SchematicRow(cell, elements)
    row.segment(*ROW, None)
    pins = list(row.pins)
    drawn = set(row.drawn)

    # resistors
    sizes = {(elements[name]["w"], elements[name]["l"], elements[name]["model"]) for name in RESISTORS}
    assert len(sizes) == 1 and sizes.pop()[2] == "rppd", "xr1 and xr2 must be identical rppd"
    width, length = elements[RESISTORS[0]]["w"], elements[RESISTORS[0]]["l"]
    base = row.top + 1.0
    top = base - RESISTOR_DROP
    x = row.x + 0.5
    for name in RESISTORS:
        first, last, piece = strips(cell, x + STRIP_PITCH, top, width, length)
        for (px, py), net in zip((first, last), elements[name]["nets"][:2]):
            square(cell, VIA1, px, py, 0.095)
            pins.append((px, py, net))
        drawn.add(name)
        x += STRIPS * STRIP_PITCH
    pins.append(dummy(cell, row.x + 0.5, top, width, piece, "vss"))
    pins.append(dummy(cell, x + STRIP_PITCH, top, width, piece, "vss"))

    # capacitor beside the resistors, under the tracks
    (name,) = [name for name in elements if elements[name]["model"] == "cap_cmim"]
    top_net, bottom_net = elements[name]["nets"][:2]
    size = elements[name]["w"], elements[name]["l"]
    left = x + 2 * STRIP_PITCH + 2.0
    bottom_drop, top_drop = left + 2, left + 5
    drawn.add(name)

    missing = set(elements) ^ drawn
    if missing:
        raise SystemExit(f"salquad_vcm: the plan and the schematic differ in {', '.join(sorted(missing))}")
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

    # vdd has no device here, only its pin
    tracks.setdefault("vdd", max(tracks.values()) + 0.5)
    box(cell, METAL3, 0, tracks["vdd"] - 0.1, 1.0, tracks["vdd"] + 0.1)
    for net in ports:
        cell.add(gdstk.Label(net, (0.1, tracks[net]), layer=METAL3[0], texttype=LABEL))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
