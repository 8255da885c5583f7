import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
TOPVIA1, TOPMETAL1, MIM, VMIM = (125, 0), (126, 0), (36, 0), (129, 0)
POLYRES, SALBLOCK, EXTBLOCK = (128, 0), (28, 0), (111, 0)
LABEL = 25

# row grid, um
MAX_FINGER = 5.5
ISLAND_GAP = 0.66
GROUP_GAP = 0.6
TRACK_PITCH = 0.5
FAST_PITCH = 1.5
TAP_TOP = -0.64

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text, params):
    text = text.strip("{}")
    for name, number in params.items():
        text = re.sub(rf"\b{name}\b", repr(number), text)
    text = re.sub(r"(\d*\.?\d+)([fpnumk])\b", lambda match: repr(float(match[1]) * SCALE[match[2]]), text)
    return eval(text, {"__builtins__": {}})


def read_schematic(cells):
    subcircuits = {}
    for cell in cells:
        text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{cell}.spice").read_text())
        for body in re.findall(r"^\.subckt\s+(.*?)^\.ends", text, re.M | re.S | re.I):
            head, *lines = body.split("\n")
            name, *words = head.split()
            params = {key: value(raw, {}) for key, raw in (word.split("=", 1) for word in words if "=" in word)}
            elements = {}
            for line in lines:
                fields = line.split()
                if not fields or fields[0][0] not in "xX":
                    continue
                nodes = [field for field in fields[1:] if "=" not in field]
                sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                element = {"nets": nodes[:-1], "model": nodes[-1]}
                for key in ("w", "l"):
                    if key in sizes:
                        element[key] = round(value(sizes[key], params) * 1e6, 4)
                element["ng"] = int(sizes.get("ng", 1))
                elements[fields[0]] = element
            subcircuits[name] = {"ports": [word for word in words if "=" not in word], "elements": elements}
    return subcircuits


def snap(number):
    return round(number / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def fingers(device):
    return device["ng"] * math.ceil(device["w"] / device["ng"] / MAX_FINGER - 1e-9)


class Row:
    def __init__(self, cell, elements):
        self.cell, self.elements = cell, elements
        self.x, self.top, self.pins, self.drawn = 0.5, 0.3, [], set()

    def strip(self, x0, columns, gates, width, length, tap):
        cell = self.cell

        # short gates get a wider contact to gate gap, so that gate and column risers keep a 0.42 um pitch.
        # the full width pads of narrow fingers need 0.22 um to the gate, or long gates come within 0.04 um
        reach = max(0.22 if width < 0.3 else 0.19, math.ceil((0.84 - length) / 2 / 0.005) * 0.005)
        pitch = 2 * reach + length
        top = max(width, 0.3)
        via = top + 0.25
        xs = [x0 + i * pitch for i in range(len(columns))]

        # narrow fingers get contact pads of full width
        if width < 0.3:
            bottom = 0.15 - width / 2
            box(cell, ACTIV, xs[0], bottom, xs[-1], bottom + width)
            for x in xs:
                box(cell, ACTIV, x - 0.15, 0, x + 0.15, 0.3)
            contacts = [0.07]
        else:
            bottom = 0
            box(cell, ACTIV, xs[0] - 0.15, 0, xs[-1] + 0.15, width)
            count = int((width - 0.3) / 0.34 + 1e-6) + 1
            first = snap((width - (count - 1) * 0.34 - 0.16) / 2)
            contacts = [first + k * 0.34 for k in range(count)]

        for x, net in zip(xs, columns):
            for y in contacts:
                box(cell, CONT, x - 0.08, y, x + 0.08, y + 0.16)
            if net == tap:
                box(cell, METAL1, x - 0.105, TAP_TOP - 0.05, x + 0.105, contacts[-1] + 0.21)
            else:
                box(cell, METAL1, x - 0.105, contacts[0] - 0.05, x + 0.105, via + 0.145)
                square(cell, VIA1, x, via, 0.095)
                self.pins.append((x, via, net))

        # adjacent gates of one net share a poly bar and one riser
        for i, (x, net) in enumerate(zip(xs, gates)):
            x += pitch / 2
            box(cell, POLY, x - length / 2, bottom - 0.18, x + length / 2, via)
            box(cell, POLY, x - max(length, 0.3) / 2, via - 0.15, x + max(length, 0.3) / 2, via + 0.15)
            if gates[i + 1:i + 2] == [net]:
                box(cell, POLY, x, via - 0.15, x + pitch, via + 0.15)
            if gates[i - 1:i] == [net]:
                continue
            square(cell, CONT, x, via, 0.08)
            box(cell, METAL1, x - 0.105, via - 0.145, x + 0.105, via + 0.305)
            square(cell, VIA1, x, via, 0.095)
            self.pins.append((x, via, net))

        self.top = max(self.top, top)
        return xs[-1]

    def device(self, name):
        device = self.elements[name]
        drain, gate, source = device["nets"][:3]
        count = fingers(device)
        self.drawn.add(name)
        columns = [drain if i % 2 else source for i in range(count + 1)]
        return columns, [gate] * count, device["w"] / count, device["l"]

    def dummy(self, name, tap):
        device = self.elements[name]
        count = fingers(device)
        return [tap] * (count + 1), [tap] * count, device["w"] / count, device["l"]

    def pair(self, names):
        a, b = (self.elements[name] for name in names)
        assert a["nets"][2] == b["nets"][2] and fingers(a) == fingers(b) and fingers(a) % 2 == 0, names
        self.drawn.update(names)
        count = 2 * fingers(a)

        # ABBA, so both halves share one centroid
        columns = [a["nets"][2] if j % 2 else (a["nets"][0] if j % 4 == 0 else b["nets"][0]) for j in range(count + 1)]
        gates = [a["nets"][1] if i % 4 in (0, 3) else b["nets"][1] for i in range(count)]
        return columns, gates, a["w"] / fingers(a), a["l"]

    def segment(self, well, tap, groups, after):
        cell, start = self.cell, self.x
        x, top, last = start + 1.2, 0.3, None
        for group in groups:
            strips = [self.pair(item.split("|")) if "|" in item else None if item == "*" else
                      self.dummy(item[1:], tap) if item[0] == "*" else self.device(item) for item in group]
            for i, strip in enumerate(strips):
                if strip is None:
                    _, _, width, length = strips[i + 1] if i == 0 else strips[i - 1]
                    strip = [tap, tap], [tap], width, length
                last = self.strip(x, *strip, tap)
                top = max(top, strip[2])
                x = last + ISLAND_GAP
            x += GROUP_GAP
        end = last + 0.65

        # tap strip under the fingers
        tap_strip(cell, self.pins, start, end, tap)
        if well == "n":
            box(cell, PSD, start + 0.27, -1.03, end - 0.27, TAP_TOP + 0.03)
        else:
            box(cell, NWELL, start, -1.3, end, max(top, 0.3) + 0.31)
            box(cell, PSD, start + 0.85, -0.3, end - 0.3, max(top, 0.3) + 0.5)
        self.x = end + (2.2 if after and after[0] == well == "p" and after[1] != tap else 1.0)


class SchematicRow(Row):
    """Row drawing each device in exactly its schematic's ng fingers, or half of them ("XM2/0", "XM2/1")."""

    # a finger narrower than the schematic's moves vgs by the kit's narrow-width effect
    def device(self, name):
        name, _, half = name.partition("/")
        device = self.elements[name]
        drain, gate, source = device["nets"][:3]
        self.drawn.add(name)
        count = device["ng"] // 2 if half else device["ng"]
        columns = [drain if i % 2 else source for i in range(count + 1)]
        return columns, [gate] * count, device["w"] / device["ng"], device["l"]


def tap_strip(cell, pins, start, end, tap):
    box(cell, ACTIV, start + 0.3, -1.0, end - 0.3, TAP_TOP)
    x = start + 0.45
    while x + 0.16 <= end - 0.45:
        box(cell, CONT, x, -0.9, x + 0.16, -0.74)
        x += 0.5
    box(cell, METAL1, start + 0.38, -0.98, end - 0.38, TAP_TOP - 0.02)
    square(cell, VIA1, start + 0.6, -0.82, 0.095)
    pins.append((start + 0.6, -0.82, tap))


def route(cell, pins, ports, base, drops=(), fast=()):
    """One Metal3 track per net from base up; Metal2 risers from the pins, Via3 drops from above."""
    spans = {}
    for x, _, net in [*pins, *drops]:
        spans[net] = min(spans.get(net, (x, x))[0], x), max(spans.get(net, (x, x))[1], x)

    # fast nets take the lowest levels, set apart from each other and from the rest; nets that keep
    # clear of each other along the row share a level
    tracks, levels = {}, []
    for net in [net for net in fast if net in spans]:
        left, right = 0 if net in ports else spans[net][0], spans[net][1]
        level = next(i for i, used in enumerate(levels + [[]])
                     if all(right + FAST_PITCH < start or left - FAST_PITCH > end for start, end in used))
        if level == len(levels):
            levels.append([])
        levels[level].append((left, right))
        tracks[net] = base + level * FAST_PITCH

    # short inner nets come next, so that they get short risers
    y = base + len(levels) * FAST_PITCH
    for net in sorted(set(spans) - set(tracks), key=lambda net: (net in ports, spans[net][1] - spans[net][0], net)):
        tracks[net] = y
        y += TRACK_PITCH
    for x, y, net in pins:
        box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, tracks[net] + 0.145)
        square(cell, VIA2, x, tracks[net], 0.095)
    for net, y in tracks.items():
        box(cell, METAL3, 0 if net in ports else spans[net][0] - 0.145, y - 0.1, spans[net][1] + 0.145, y + 0.1)
    return tracks


def resistor(cell, x, y, width, length):
    box(cell, POLY, x, y - 0.43, x + width, y + length + 0.43)
    box(cell, POLYRES, x, y, x + width, y + length)
    box(cell, SALBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    box(cell, PSD, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    box(cell, EXTBLOCK, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    box(cell, EXTBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    for end in (y - 0.36, y + length + 0.2):
        box(cell, CONT, x + 0.07, end, x + width - 0.07, end + 0.16)
        box(cell, METAL1, x + 0.02, end - 0.07, x + width - 0.02, end + 0.23)
    return [(x + 0.75 * width, y + length + 0.28), (x + 0.25 * width, y - 0.28)]


def capacitor(cell, x, y, width, length):
    box(cell, MIM, x, y, x + width, y + length)
    box(cell, METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
    box(cell, TOPMETAL1, x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)
    columns, rows = (int((size - 0.76 + 0.84) / 1.26 + 1e-6) for size in (width, length))
    left = x + snap((width - (columns - 1) * 1.26 - 0.42) / 2)
    bottom = y + snap((length - (rows - 1) * 1.26 - 0.42) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, VMIM, left + i * 1.26, bottom + j * 1.26, left + i * 1.26 + 0.42, bottom + j * 1.26 + 0.42)


def via_grid(cell, layer, x0, y0, x1, y1, pitch, size=0.19, margin=0.06):
    """Vias of one size on a grid inside a rectangle, kept margin inside its edges."""
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    left = snap(x0 + (x1 - x0 - (columns - 1) * pitch) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, left + i * pitch, bottom + j * pitch, size / 2)
