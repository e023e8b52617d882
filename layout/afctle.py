#!/usr/bin/env python3
# AF-CTLE layout, written to build/gds/afctle.gds (the design note "AF-CTLE layout" has its floorplan)

import collections
import dataclasses
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "afctle.spice"
OUTPUT = ROOT / "build" / "gds" / "afctle.gds"

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
TEXT = {"met3": (70, 5)}

# spacing between shapes of different nets, for the check before writing
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# nets whose wiring load the CTLE, the comparator and the fd ramps feel
SENSITIVE = {"outp", "outn", "xa", "xb", "sa", "sb", "s2", "inp", "inn", "c", "q", "qb", "qd", "qbd", "kp", "kn", "km", "cbf",
             "ramp_rise", "ramp_fall", "og", "ncm"}

# the feedback loop at fd 0, which takes the lowest track of every channel it is in
LOOP = {"c", "kp", "kn", "km", "cbf", "q", "qb", "outp", "outn"}

# transistor islands
SD = 0.46          # source and drain strip, so the columns sit 0.61 um apart at L 0.15
GAP = 0.6          # between islands
RING = 1.2         # device area to the inner edge of the tap ring

# channels
COLUMN = 0.3
TRACK = 0.4
TRACK_PITCH = 0.7
SPINE = 0.4
SPINE_PITCH = 0.8


def snap(value):
    return round(value / GRID) * GRID


# netlist

@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    @property
    def kind(self):
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        if "res_" in self.model:
            return "res"
        if "cap_mim" in self.model:
            return "mim"
        raise SystemExit(f"error: {self.name} is a {self.model}, which this layout does not draw")

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def read_schematic(path):
    cells, current = {}, None
    for raw in path.read_text().splitlines():
        line = raw.partition("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells[words[1]] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return cells


def flatten(cells, top="afctle"):
    devices = {}

    def walk(cell, prefix, outer):
        for words in cell["elements"]:
            if words[0][0].upper() != "X":
                raise SystemExit(f"error: {prefix}{words[0]} is an ideal element, which LVS refuses")
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], positional[:-1]
            nets = [outer.get(node, prefix + node) for node in nodes]
            name = prefix + words[0]
            if model.startswith("sky130_fd_pr__"):
                devices[name] = Device(name, model, nets, float(values.get("w", 0)), float(values.get("l", 0)),
                                       int(values.get("nf", 1)))
            else:
                child = cells[model]
                walk(child, name + ".", dict(zip(child["ports"], nets)))

    walk(cells[top], "", {port: port for port in cells[top]["ports"]})
    return devices, cells[top]["ports"]


# drawing

class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []        # (layer, x0, y0, x1, y1, net)

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        self.shapes.append((layer, x0, y0, x1, y1, net))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, text, x, y):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def check(self):
        """Shapes of two nets on one metal that touch or sit closer than the spacing."""
        problems, bucket = [], 4.0
        for layer, space in SPACING.items():
            grid = collections.defaultdict(list)
            shapes = [shape for shape in self.shapes if shape[0] == layer and shape[5] is not None]
            for index, (_, x0, y0, x1, y1, _) in enumerate(shapes):
                for i in range(int(x0 // bucket), int(x1 // bucket) + 1):
                    for j in range(int(y0 // bucket), int(y1 // bucket) + 1):
                        grid[i, j].append(index)
            seen = set()
            for members in grid.values():
                for a in range(len(members)):
                    for b in range(a + 1, len(members)):
                        one, other = shapes[members[a]], shapes[members[b]]
                        if one[5] == other[5] or (members[a], members[b]) in seen:
                            continue
                        seen.add((members[a], members[b]))
                        dx = max(one[1] - other[3], other[1] - one[3], 0)
                        dy = max(one[2] - other[4], other[2] - one[4], 0)
                        if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                            problems.append(f"{layer}: {one[5]} at ({one[1]:.3f}, {one[2]:.3f}) and {other[5]} "
                                            f"at ({other[1]:.3f}, {other[2]:.3f}) are {max(dx, dy):.3f} apart")
        return problems


    def pieces(self):
        """Nets whose metal falls into more than one piece, joining through the vias."""
        cuts = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
        wires = {"li", "met1", "met2", "met3", "met4", "capm"}
        metals = [index for index, shape in enumerate(self.shapes) if shape[5] is not None and shape[0] in wires]
        parent = {index: index for index in metals}

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        grid, bucket = collections.defaultdict(list), 4.0
        for index in metals:
            layer, x0, y0, x1, y1, _ = self.shapes[index]
            for i in range(int(x0 // bucket), int(x1 // bucket) + 1):
                for j in range(int(y0 // bucket), int(y1 // bucket) + 1):
                    grid[layer, i, j].append(index)

        def touching(layer, x0, y0, x1, y1):
            found = set()
            for i in range(int(x0 // bucket), int(x1 // bucket) + 1):
                for j in range(int(y0 // bucket), int(y1 // bucket) + 1):
                    for index in grid[layer, i, j]:
                        _, a0, b0, a1, b1, _ = self.shapes[index]
                        if a0 <= x1 and x0 <= a1 and b0 <= y1 and y0 <= b1:
                            found.add(index)
            return found

        # shapes of one layer that touch, and shapes that a cut joins
        for index in metals:
            layer, x0, y0, x1, y1, _ = self.shapes[index]
            for other in touching(layer, x0, y0, x1, y1):
                parent[find(other)] = find(index)
        for layer, x0, y0, x1, y1, _ in self.shapes:
            if layer in cuts:
                # a via3 on a capacitor lands on its top plate, not on the met3 below
                metals_of = ("capm", "met4") if layer == "via3" and touching("capm", x0, y0, x1, y1) else cuts[layer]
                joined = [found for metal in metals_of for found in touching(metal, x0, y0, x1, y1)]
                nets = {self.shapes[index][5] for index in joined}
                if len(nets) > 1:
                    raise SystemExit(f"error: a {layer} at ({x0:.3f}, {y0:.3f}) joins {' '.join(sorted(nets))}")
                if len({self.shapes[index][0] for index in joined}) < 2:
                    raise SystemExit(f"error: a {layer} at ({x0:.3f}, {y0:.3f}) lands on one metal only")
                for index in joined[1:]:
                    parent[find(index)] = find(joined[0])
        groups = collections.defaultdict(set)
        for index in metals:
            groups[self.shapes[index][5]].add(find(index))
        return {net: len(roots) for net, roots in groups.items() if len(roots) > 1}


@dataclasses.dataclass
class Column:
    x: float
    y: float          # bottom of its met2, which already covers the via below
    net: str
    down: bool = False  # goes down into the channel below its row, from y + 0.37


def contact_stack(layout, x, y, net, poly=False):
    """licon, li, mcon, met1 and via1 on one spot; returns the bottom of the met2 above it."""
    layout.square("licon", x, y, 0.17)
    if poly:
        layout.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    layout.square("li", x, y, 0.33, net)
    layout.square("mcon", x, y, 0.17)
    layout.square("met1", x, y, 0.32, net)
    layout.square("via1", x, y, 0.15)
    return y - 0.16


# transistors

@dataclasses.dataclass
class Island:
    kind: str           # n or p
    lvt: bool
    w: float            # of one finger
    l: float
    gate: str
    strips: list        # nets of the source and drain strips, left to right


@dataclasses.dataclass
class Space:
    width: float        # empty x in a row, so that two facing rows line up


def island_width(island):
    if isinstance(island, Space):
        return island.width - GAP
    fingers = len(island.strips) - 1
    return 0.75 + len(island.strips) * SD + fingers * island.l


def draw_island(layout, island, left, y0, columns, tie=None):
    """Fingers with one gate bar below them; returns the right edge of the diffusion.

    With tie (a supply and the height of its ring's met1), every strip, strap and gate on
    that supply drops a met1 tab straight onto the ring below instead of a column."""

    def tab(x, top):
        layout.box("met1", x - 0.145, tie[1] - 0.2, x + 0.145, top, tie[0])
    w, l = island.w, island.l
    gate_x = left + 0.2
    diff_left = left + 0.75
    fingers = len(island.strips) - 1
    diff_right = diff_left + len(island.strips) * SD + fingers * l
    layout.box("diff", diff_left, y0, diff_right, y0 + w)
    if island.lvt:
        layout.box("lvtn", diff_left - 0.2, y0 - 0.2, diff_right + 0.2, y0 + w + 0.2)

    # gate fingers and bar
    last = diff_left
    for finger in range(fingers):
        x = diff_left + SD + finger * (SD + l)
        layout.box("poly", x, y0 - 0.55, x + l, y0 + w + 0.13, island.gate)
        last = x + l
    layout.box("poly", gate_x - 0.165, y0 - 0.55, last, y0 - 0.2, island.gate)
    if tie and island.gate == tie[0]:
        layout.square("licon", gate_x, y0 - 0.375, 0.17)
        layout.square("npc", gate_x, y0 - 0.375, 0.37)
        layout.square("li", gate_x, y0 - 0.375, 0.33, island.gate)
        layout.square("mcon", gate_x, y0 - 0.375, 0.17)
        tab(gate_x, y0 - 0.215)
    else:
        bottom = contact_stack(layout, gate_x, y0 - 0.375, island.gate, poly=True)
        columns.append(Column(gate_x, bottom, island.gate))

    # source and drain strips
    count = int((w - 0.25 - 0.17) / 0.34 + 1e-6) + 1
    licon_start = y0 + (w - 0.17 - (count - 1) * 0.34) / 2
    mcons = int((w - 0.25 - 0.17) / 0.36 + 1e-6) + 1
    mcon_start = y0 + (w - 0.17 - (mcons - 1) * 0.36) / 2
    # An island of one source and one drain net gets a met1 strap for each, so that it
    # needs two columns rather than one a strip. The sources join below the fingers.
    nets = list(dict.fromkeys(island.strips))
    strapped = len(island.strips) > 2 and len(nets) == 2 and all(
        net == nets[index % 2] for index, net in enumerate(island.strips))
    # The split tails (source, drain a, source, drain b, ...) get three: the sources join above
    # on met1, one drain below on met1 and the other on a met2 strap across the bottom of the
    # fingers, so each drain needs one column and the two never run side by side.
    split = len(nets) == 3 and len(island.strips) > 4 and all(
        net == (nets[0] if index % 2 == 0 else nets[1 + (index // 2) % 2]) for index, net in enumerate(island.strips))
    mcon_end = mcon_start + (mcons - 1) * 0.36 + 0.17
    places = collections.defaultdict(list)
    for index, net in enumerate(island.strips):
        x = diff_left + index * (SD + l) + SD / 2
        places[net].append(x)
        for k in range(count):
            layout.box("licon", x - 0.085, licon_start + k * 0.34, x + 0.085, licon_start + k * 0.34 + 0.17)
        layout.box("li", x - 0.165, y0 + 0.085, x + 0.165, y0 + w - 0.085, net)
        for k in range(mcons):
            layout.box("mcon", x - 0.085, mcon_start + k * 0.36, x + 0.085, mcon_start + k * 0.36 + 0.17)
        if split:
            bottom = y0 - 1.0 if net == nets[1] else mcon_start - 0.06
            top = y0 + w + 0.52 if net == nets[0] else mcon_end + 0.06
            layout.box("met1", x - 0.145, bottom, x + 0.145, top, net)
            if net == nets[2]:
                layout.square("via1", x, mcon_start + 0.15, 0.15)
        elif not strapped and tie and net == tie[0]:
            layout.box("met1", x - 0.145, mcon_start - 0.06, x + 0.145, mcon_end + 0.06, net)
            tab(x, mcon_start)
        elif not strapped:
            layout.box("met1", x - 0.145, mcon_start - 0.06, x + 0.145, y0 + w + 0.46, net)
            layout.box("via1", x - 0.075, y0 + w + 0.225, x + 0.075, y0 + w + 0.375)
            columns.append(Column(x, y0 + w + 0.14, net))
        elif net == nets[0]:
            layout.box("met1", x - 0.145, y0 - 0.62, x + 0.145, mcon_end + 0.06, net)
        else:
            layout.box("met1", x - 0.145, mcon_start - 0.06, x + 0.145, y0 + w + 0.52, net)
    if split:
        source, lower, upper = places[nets[0]], places[nets[1]], places[nets[2]]
        layout.box("met1", source[0] - 0.145, y0 + w + 0.2, source[-1] + 0.145, y0 + w + 0.52, nets[0])
        layout.square("via1", source[0], y0 + w + 0.36, 0.15)
        columns.append(Column(source[0], y0 + w + 0.2, nets[0]))
        layout.box("met1", lower[0] - 0.145, y0 - 1.0, lower[-1] + 0.145, y0 - 0.68, nets[1])
        middle = lower[len(lower) // 2]
        layout.square("via1", middle, y0 - 0.84, 0.15)
        columns.append(Column(middle, y0 - 1.0, nets[1]))
        strap = mcon_start + 0.15
        layout.box("met2", upper[0] - 0.2, strap - 0.15, upper[-1] + 0.2, strap + 0.15, nets[2])
        columns.append(Column(upper[len(upper) // 2], strap - 0.22, nets[2]))
    if strapped:
        source, drain = places[nets[0]], places[nets[1]]
        layout.box("met1", source[0] - 0.145, y0 - 0.62, source[-1] + 0.145, y0 - 0.3, nets[0])
        if tie and nets[0] == tie[0]:
            tab(source[0], y0 - 0.3)
        else:
            layout.square("via1", source[0], y0 - 0.46, 0.15)
            columns.append(Column(source[0], y0 - 0.62, nets[0]))
        layout.box("met1", drain[0] - 0.145, y0 + w + 0.2, drain[-1] + 0.145, y0 + w + 0.52, nets[1])
        layout.square("via1", drain[0], y0 + w + 0.36, 0.15)
        columns.append(Column(drain[0], y0 + w + 0.2, nets[1]))
    return diff_right


def tap_ring(layout, x0, y0, x1, y1, kind, net):
    """Tap ring whose inner edge is the given box; returns its outer box."""
    width = 0.41
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for a, b, c, d in sides:
        layout.box("tap", a, b, c, d)
    layout.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    layout.box(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    layout.box(implant, outer[0] - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125)
    layout.box(implant, x1 - 0.125, y0 + 0.125, outer[2] + 0.125, y1 - 0.125)
    middle = width / 2
    lines = [("x", y0 - middle, outer[0] + 0.6, outer[2] - 0.6), ("x", y1 + middle, outer[0] + 0.6, outer[2] - 0.6),
             ("y", x0 - middle, outer[1] + 0.6, outer[3] - 0.6), ("y", x1 + middle, outer[1] + 0.6, outer[3] - 0.6)]
    for axis, at, start, end in lines:
        count = int((end - start - 0.17) / 0.51) + 1
        for k in range(count):
            along = start + k * 0.51 + 0.085
            x, y = (along, at) if axis == "x" else (at, along)
            layout.square("licon", x, y, 0.17)
            layout.square("mcon", x, y, 0.17)
    # the side pieces run through the corners, so each metal is one ring
    for layer, size in (("li", 0.33), ("met1", 0.32)):
        shrink = (width - size) / 2
        layout.box(layer, outer[0] + shrink, outer[1] + shrink, outer[2] - shrink, y0 - shrink, net)
        layout.box(layer, outer[0] + shrink, y1 + shrink, outer[2] - shrink, outer[3] - shrink, net)
        layout.box(layer, outer[0] + shrink, outer[1] + shrink, x0 - shrink, outer[3] - shrink, net)
        layout.box(layer, x1 + shrink, outer[1] + shrink, outer[2] - shrink, outer[3] - shrink, net)
    return outer


# resistors

def draw_resistor(layout, device, x, y, columns, column_at=(1.08, 1.08)):
    """res_high_po lying along x from x with its lower edge at y; returns the right end."""
    w, length = device.w, device.l
    head = 2.16
    right = x + 2 * head + length
    layout.box("poly", x, y, right, y + w)
    layout.box("polyres", x + head, y, x + head + length, y + w)
    slots = int((w - 0.16 + 0.35) / 0.54 + 1e-6)
    span = slots * 0.19 + (slots - 1) * 0.35
    for end, net, offset in ((x, device.nets[0], column_at[0]), (right - head, device.nets[1], head - column_at[1])):
        for k in range(slots):
            bottom = y + (w - span) / 2 + k * 0.54
            layout.box("licon", end + 0.08, bottom, end + 2.08, bottom + 0.19)
        layout.box("li", end, y, end + head, y + w, net)
        spot = end + offset
        layout.square("mcon", spot, y + w / 2, 0.17)
        layout.square("met1", spot, y + w / 2, 0.32, net)
        layout.square("via1", spot, y + w / 2, 0.15)
        columns.append(Column(spot, y + w / 2 - 0.16, net))
    return right


# capacitors

def via3_array(layout, x0, y0, x1, y1):
    """via3 at 0.4 um pitch, centred in the box."""
    nx = int((x1 - x0 - 0.2) / 0.4 + 1e-6) + 1
    ny = int((y1 - y0 - 0.2) / 0.4 + 1e-6) + 1
    sx = x0 + (x1 - x0 - 0.2 - (nx - 1) * 0.4) / 2
    sy = y0 + (y1 - y0 - 0.2 - (ny - 1) * 0.4) / 2
    for i in range(nx):
        for j in range(ny):
            layout.box("via3", sx + i * 0.4, sy + j * 0.4, sx + i * 0.4 + 0.2, sy + j * 0.4 + 0.2)


def landing(layout, x, y, net, columns):
    """met4 down to a met2 column through a met3 pad."""
    layout.square("met4", x, y, 0.5, net)
    layout.square("via3", x, y, 0.2)
    layout.square("met3", x, y, 0.5, net)
    layout.square("via2", x, y, 0.2)
    columns.append(Column(x, y - 0.185, net))


def plate_via(layout, x, y, net, columns):
    layout.square("via2", x, y, 0.2)
    columns.append(Column(x, y - 0.185, net))


def draw_mim(layout, device, x, y, columns):
    """One capacitor, top plate first; returns the right edge of what it takes."""
    w, l = device.w, device.l
    top, bottom = device.nets
    layout.box("capm", x, y, x + w, y + l, top)
    layout.box("met3", x - 1.2, y - 0.2, x + w + 0.2, y + l + 0.2, bottom)
    plate_via(layout, x - 0.8, y + l / 2, bottom, columns)
    via3_array(layout, x + 0.35, y + 0.35, x + w - 0.35, y + l - 0.35)
    pad = x + w + 2.2
    layout.box("met4", x + 0.25, y + 0.25, pad + 0.25, y + l - 0.25, top)
    landing(layout, pad, y + l / 2, top, columns)
    return pad + 0.25


def draw_bank(layout, units, x, y, columns):
    """Binary bank on one top plate: bit k has 2**k units on its own bottom plate, stacked upwards."""
    unit_w, unit_l = units[0][1].w, units[0][1].l
    pitch = unit_w + 0.84
    top = units[0][1].nets[0]
    widest = max(len(group) for _, _, group in bits(units))
    strap = x + widest * pitch - 0.84 + 0.2 + 2.0
    row = y
    rows = []
    for bit, bottom, group in bits(units):
        count = len(group)
        left = x - 1.4 - 0.8 * bit
        layout.box("met3", left, row - 0.2, x + count * pitch - 0.84 + 0.2, row + unit_l + 0.2, bottom)
        plate_via(layout, left + 0.3, row + unit_l / 2, bottom, columns)
        for k in range(count):
            cx = x + k * pitch
            layout.box("capm", cx, row, cx + unit_w, row + unit_l, top)
            via3_array(layout, cx + 0.35, row + 0.35, cx + unit_w - 0.35, row + unit_l - 0.35)
        layout.box("met4", x + 0.25, row + 0.25, strap + 0.25, row + unit_l - 0.25, top)
        rows.append(row)
        row += unit_l + 0.4 + 1.6
    layout.box("met4", strap - 0.25, rows[0] + 0.25, strap + 0.25, rows[-1] + unit_l + 0.6, top)
    landing(layout, strap, rows[-1] + unit_l + 0.6, top, columns)
    return strap + 0.25, rows[-1] + unit_l + 0.85


def bits(units):
    groups = collections.defaultdict(list)
    for bit, device in units:
        groups[bit].append(device)
    return [(bit, groups[bit][0].nets[1], groups[bit]) for bit in sorted(groups)]


# placement

class Placer:
    def __init__(self, devices):
        self.devices = devices
        self.used = set()

    def take(self, name):
        if name in self.used:
            raise SystemExit(f"error: {name} is placed twice")
        if name not in self.devices:
            raise SystemExit(f"error: {name} is not in the schematic")
        self.used.add(name)
        return self.devices[name]

    def units(self, name, parts=1):
        """A device as parts islands, each with its share of the schematic's fingers, drain strips inside."""
        device = self.take(name)
        if device.nf % parts:
            raise SystemExit(f"error: {name} has {device.nf} fingers, which {parts} islands can't share")
        fingers = device.nf // parts
        d, g, s = device.nets[:3]
        w = device.w / parts / fingers
        strips = [s if k % 2 == 0 else d for k in range(fingers + 1)]
        return [Island(device.kind, device.lvt, w, device.l, g, list(strips)) for _ in range(parts)]

    def pair(self, a, b, pattern):
        """Two matched devices as units in the given order (A, B, or D for a dummy)."""
        one, other = self.units(a, pattern.count("A")), self.units(b, pattern.count("B"))
        template = one[0]
        supply = "VDD" if template.kind == "p" else "VSS"
        out = []
        for letter in pattern:
            if letter == "A":
                out.append(one.pop())
            elif letter == "B":
                out.append(other.pop())
            else:
                out.append(Island(template.kind, template.lvt, template.w, template.l, supply, [supply, supply]))
        return out

    def shared(self, a, b):
        """Two devices with the same gate and source in one island, drains alternating."""
        one, other = self.take(a), self.take(b)
        if one.nf != other.nf or one.nf % 2:
            raise SystemExit(f"error: {a} and {b} need the same even number of fingers to share an island")
        fingers = 2 * one.nf
        w = one.w / one.nf
        strips = []
        for k in range(fingers + 1):
            strips.append(one.nets[2] if k % 2 == 0 else (one.nets[0] if k % 4 == 1 else other.nets[0]))
        return [Island(one.kind, one.lvt, w, one.l, one.nets[1], strips)]

    def dummy(self, kind, w, l, lvt=False):
        supply = "VDD" if kind == "p" else "VSS"
        return [Island(kind, lvt, w, l, supply, [supply, supply])]

    def rest(self, kind):
        names = [name for name, device in self.devices.items() if name not in self.used and device.kind == kind]
        return [island for name in names for island in self.units(name)]


def aligned(groups):
    """Two facing rows from (pfets, nfets) groups, each group starting at the same x in both."""
    pfet_row, nfet_row = [], []
    for pfets, nfets in groups:
        widths = [sum(island_width(island) + GAP for island in side) for side in (pfets, nfets)]
        for side, width, row in ((pfets, widths[0], pfet_row), (nfets, widths[1], nfet_row)):
            row.extend(side)
            if width < max(widths):
                row.append(Space(max(widths) - width))
    return pfet_row, nfet_row


def loop_rows(placer):
    # The loop's pfets face their nfets across one short channel, each below its partner,
    # so that a net of the loop joins its two rows on one met3 track and no spine. The
    # offset pairs follow the decision inverters, so that q and qb stay short.
    p = placer
    groups = [(p.units("Xkz"), [])]
    loads, pair = p.pair("Xkp", "Xkq", "DABBAD"), p.pair("Xka", "Xkb", "DABBAD")
    groups += [([load], [unit]) for load, unit in zip(loads, pair)]
    groups += [(p.units("Xkm"), p.units("Xkd")), (p.units("Xko"), p.units("Xkl") + p.units("Xkr"))]
    for name in ("Xqb", "Xcbf", "Xq", "Xy", "Xyb", "Xfs"):
        groups.append((p.units(name + ".Xp"), p.units(name + ".Xn")))
    # Xrf sits 0.3 um further right, so that its ramp_fall column clears the VDD
    # columns of the logic pfets in the channel below.
    groups.append(([Space(0.3)] + p.units("Xrf.Xa"), [Space(0.3)] + p.units("Xrf.Xd")))
    groups.append(([], p.dummy("n", 1, 0.15)
                   + p.units("Xdp") + p.units("Xhn") + p.units("Xdn") + p.units("Xhp") + p.units("Xep") + p.units("Xen")
                   + p.dummy("n", 1, 0.15)
                   + p.units("Xpf") + p.units("Xpe") + p.units("Xph") + p.units("Xpz")
                   + p.units("Xrsi.Xn") + p.units("Xrr.Xd") + p.units("Xkg") + p.units("Xkt")))
    return aligned(groups)


def output_nfets(placer):
    p = placer
    return p.pair("Xsa", "Xsb", "ABBA") + p.units("Xcn")


def output_pfets(placer):
    p = placer
    return p.pair("Xm2a", "Xm2b", "DABABABD") + p.pair("Xm1a", "Xm1b", "DABBAD")


def tail_pfets(placer):
    p = placer
    return (p.shared("Xt1a", "Xt1b") + p.units("Xt2", parts=4)
            + p.units("Xbias") + p.units("Xot") + p.units("Xpm")
            + p.units("Xpn")
            + p.pair("Xcp", "Xcm", "AB")
            + p.pair("Xoa", "Xob", "DABBAD"))


def bias_nfets(placer):
    p = placer
    return (p.units("Xnos") + p.units("Xub") + p.units("Xu0") + p.units("Xu1")
            + p.units("Xu3")
            + p.units("Xs0") + p.units("Xs1") + p.units("Xs3")
            + p.units("Xct") + p.pair("Xca", "Xcb", "DABD") + p.pair("Xom", "Xon", "AB")
            + p.units("Xor"))


def island_nets(islands):
    return {net for island in islands if not isinstance(island, Space) for net in island.strips + [island.gate]}


def wrap(islands, limit):
    rows, current, width = [], [], 0.0
    for island in islands:
        size = island_width(island) + GAP
        if current and width + size > limit:
            rows.append(current)
            current, width = [], 0.0
        current.append(island)
        width += size
    return rows + [current] if current else rows


class Floor:
    def __init__(self, layout):
        self.layout = layout
        self.y = 0.0
        self.rows = []          # (name, columns, channel bottom, track offsets)
        self.right = 0.0
        self.blocked = []       # no spine crosses these boxes

    def mos_row(self, name, islands, down=(), below=(), lanes=None, margins=(RING + 0.6, RING), gap=1.0, tie=False):
        layout = self.layout
        devices = [island for island in islands if not isinstance(island, Space)]
        kind = devices[0].kind
        supply = "VDD" if kind == "p" else "VSS"
        columns = []
        y0 = self.y + 0.41 + margins[0]
        x = 0.41 + RING
        diffs = []
        for island in islands:
            if isinstance(island, Space):
                x += island.width
                continue
            start = x
            x = draw_island(layout, island, x, y0, columns, (supply, self.y + 0.41 - 0.045) if tie else None) + GAP
            diffs.append((start + 0.75, x - GAP))
        height = max(island.w for island in devices)
        implant = "psdm" if kind == "p" else "nsdm"
        layout.box(implant, diffs[0][0] - 0.125, y0 - 0.125, diffs[-1][1] + 0.125, y0 + height + 0.125)
        inner = (0.41, self.y + 0.41, x + 0.6, y0 + height + margins[1])
        outer = tap_ring(layout, *inner, "p" if kind == "n" else "n", supply)
        if kind == "p":
            layout.box("nwell", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        # ring to its track
        ring_x = inner[2] - 0.5
        top_edge = inner[3] + 0.205
        layout.square("via1", ring_x, top_edge, 0.15)
        layout.square("met1", ring_x, top_edge, 0.32, supply)
        columns.append(Column(ring_x, top_edge - 0.16, supply))
        for column in columns:
            column.down = column.net in down
        self.finish(name, columns, outer[3] + 0.3 + gap, outer[2] + 0.3, below, lanes, gap)

    def finish(self, name, columns, channel, right, below=(), lanes=None, gap=1.0):
        """Tracks for the row's upward columns and for the nets that the next row brings down."""
        # the loaded nets and the busiest get the lowest tracks, so their columns are short
        # Nets that come only from the row above take the highest tracks and those that come
        # only from below the lowest, so that a column going down never crosses one going up.
        count = collections.Counter(column.net for column in columns if not column.down)
        group = {net: 0 if net not in below else 1 for net in count}
        group.update({net: 2 for net in below if net not in count})
        nets = sorted(group, key=lambda net: (group[net], net not in LOOP, net not in SENSITIVE, -count[net], net))
        # a loaded net keeps the track above its own empty, against coupling
        offsets, height = {}, 0.0
        for net in nets:
            offsets[net] = height
            height += TRACK_PITCH * (2 if net in SENSITIVE else 1)
        # Given lanes, nets whose columns do not overlap in x share one track height.
        if lanes:
            if set(group) - set(lanes):
                raise SystemExit(f"error: no lane above {name} for {' '.join(sorted(set(group) - set(lanes)))}")
            offsets = {net: lanes[net] * TRACK_PITCH for net in group}
            height = (max(offsets.values()) + TRACK_PITCH)
        self.rows.append((name, columns, channel, offsets))
        self.right = max(self.right, right)
        self.y = channel + height + gap

    def resistor_row(self, name, lanes, placer, down_lanes=0, below=()):
        """Resistors in lanes along x; the lowest down_lanes take their heads down into the channel below."""
        layout = self.layout
        columns = []
        y = self.y + 0.41 + 1.5
        x0 = 0.41 + 1.5
        bodies, extents = [], []
        for lane, entries in enumerate(lanes):
            tallest = 0.0
            for entry in entries:
                device_name, offset = entry[0], entry[1]
                at = entry[2] if len(entry) > 2 else (1.08, 1.08)
                device = placer.take(device_name)
                left = x0 + offset
                first = len(columns)
                if device.kind == "mim":
                    # A capacitor lies here beside the resistor it serves, so no spine may cross it.
                    right = draw_mim(layout, device, left + 1.2, y, columns)
                    self.blocked.append((left - 0.5, y - 0.7, right + 0.5, y + device.l + 0.7))
                    extents.append((left, y, right, y + device.l + 0.2))
                    tallest = max(tallest, device.l)
                else:
                    right = draw_resistor(layout, device, left, y, columns, at)
                    bodies.append((left, y, right, y + device.w))
                    tallest = max(tallest, device.w)
                for column in columns[first:]:
                    column.down = lane < down_lanes
            y += tallest + 1.2
        x_min = min(b[0] for b in bodies)
        x_max = max(b[2] for b in bodies)
        y_min = min(b[1] for b in bodies)
        y_max = max(b[3] for b in bodies)
        for layer, margin in (("rpm", 0.3), ("psdm", 0.3), ("npc", 0.3)):
            layout.box(layer, x_min - margin, y_min - margin, x_max + margin, y_max + margin)
        x_max = max([x_max] + [e[2] for e in extents])
        y_max = max([y_max] + [e[3] for e in extents])
        inner = (0.41, self.y + 0.41, x_max + 1.5, y_max + 1.5)
        outer = tap_ring(layout, *inner, "p", "VSS")
        ring_x = inner[2] - 0.5
        top_edge = inner[3] + 0.205
        layout.square("via1", ring_x, top_edge, 0.15)
        layout.square("met1", ring_x, top_edge, 0.32, "VSS")
        columns.append(Column(ring_x, top_edge - 0.16, "VSS"))
        self.finish(name, columns, outer[3] + 1.0, outer[2], below)

    def mim_row(self, name, placer):
        layout = self.layout
        columns = []
        y = self.y + 2.0
        x = 6.0
        tops = []
        for bank in ("Xbr", "Xbf"):
            units = []
            for name_ in list(placer.devices):
                if name_.startswith(bank + ".Xc"):
                    bit = int(name_.split(".Xc")[1].split("_")[0])
                    units.append((bit, placer.take(name_)))
            right, top = draw_bank(layout, units, x, y, columns)
            tops.append(top)
            x = right + 8.0
        for device_name in ("Xcog",):
            device = placer.take(device_name)
            right = draw_mim(layout, device, x, y, columns)
            tops.append(y + device.l + 0.2)
            x = right + 3.0
        self.finish(name, columns, max(tops) + 2.0, x)

    def channels(self, ports):
        layout = self.layout
        track_ys = [{net: channel + TRACK / 2 + offset for net, offset in offsets.items()}
                    for _, _, channel, offsets in self.rows]
        # a channel takes its own row's upward columns and the next row's downward ones
        served = [[column for column in columns if not column.down] for _, columns, _, _ in self.rows]
        for index, (name, columns, _, _) in enumerate(self.rows):
            for column in columns:
                if column.down:
                    if index == 0 or column.net not in track_ys[index - 1]:
                        raise SystemExit(f"error: {name} brings {column.net} down to a channel without its track")
                    served[index - 1].append(column)
        heights = collections.defaultdict(list)
        xs = collections.defaultdict(list)
        for (name, _, _, _), track_y, columns in zip(self.rows, track_ys, served):
            unused = set(track_y) - {column.net for column in columns}
            if unused:
                raise SystemExit(f"error: tracks without columns above {name}: {' '.join(sorted(unused))}")
            for net, y in track_y.items():
                heights[net].append(y)
            for column in columns:
                xs[column.net].append(column.x)
        shared = [net for net, ys in heights.items() if len(ys) > 1]
        spine_x = self.spines(shared, heights, xs)

        labelled = set()
        for track_y, columns in zip(track_ys, served):
            reach = collections.defaultdict(list)
            for column in columns:
                y = track_y[column.net]
                if column.down:
                    layout.box("met2", column.x - COLUMN / 2, y - 0.185, column.x + COLUMN / 2, column.y + 0.37, column.net)
                else:
                    layout.box("met2", column.x - COLUMN / 2, column.y, column.x + COLUMN / 2, y + 0.185, column.net)
                # A column coming down and one going up may nearly line up on their track.
                # Their met2 is then bridged there and one via2 serves both, since two would
                # make an oversized cut or a notch below the met2 spacing.
                near = [x for x, going in reach[column.net] if abs(x - column.x) < 0.44]
                if any(going == column.down for x, going in reach[column.net] if abs(x - column.x) < 0.44):
                    raise SystemExit(f"error: columns of {column.net} at x {column.x:.3f} are too close")
                if near:
                    layout.box("met2", min(near + [column.x]) - COLUMN / 2, y - 0.185,
                               max(near + [column.x]) + COLUMN / 2, y + 0.185, column.net)
                else:
                    layout.square("via2", column.x, y, 0.2)
                reach[column.net].append((column.x, column.down))
            for net, places in reach.items():
                y = track_y[net]
                places = [x for x, _ in places]
                if net in spine_x:
                    places = places + [spine_x[net]]
                    layout.square("via3", spine_x[net], y, 0.2)
                x0, x1 = min(places) - 0.2, max(places) + 0.2
                x1 = max(x1, x0 + 0.7)  # met3 area
                layout.box("met3", x0, y - TRACK / 2, x1, y + TRACK / 2, net)
                if net in ports and net not in labelled:
                    layout.label("met3", net, x0 + 0.2, y)
                    labelled.add(net)
        for net, x in spine_x.items():
            ys = heights[net]
            layout.box("met4", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2, net)
        missing = [port for port in ports if port not in labelled]
        if missing:
            raise SystemExit(f"error: ports without a track: {' '.join(missing)}")

    def spines(self, shared, heights, xs):
        """Each spine as near the middle of its net's columns as the spines placed before it allow."""
        # The loop's spines keep the others further off than a loaded net's do.
        def weight(net):
            return 3 if net in LOOP else 2 if net in SENSITIVE else 1

        placed, spine_x = [], {}
        for net in sorted(shared, key=lambda net: (net not in SENSITIVE, min(heights[net]) - max(heights[net]))):
            low, high = min(heights[net]) - 0.5, max(heights[net]) + 0.5
            wanted = sorted(xs[net])[len(xs[net]) // 2]
            for step in range(4000):
                x = snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if x < 1.0 or x > self.right:
                    continue
                if any(x0 - 0.2 < x < x1 + 0.2 and low < y1 and high > y0 for x0, y0, x1, y1 in self.blocked):
                    continue
                if all(abs(x - other) >= SPINE_PITCH * max(weight(net), loaded) or high < bottom or low > top
                       for other, bottom, top, loaded in placed):
                    break
            else:
                raise SystemExit(f"error: no room for the spine of {net}")
            placed.append((x, low, high, weight(net)))
            spine_x[net] = x
        return spine_x

    def check_columns(self):
        """Columns of one row must keep their spacing where they overlap in height."""
        problems = []
        for name, columns, channel, nets in self.rows:
            ordered = sorted((column for column in columns if not column.down), key=lambda column: column.x)
            for a, one in enumerate(ordered):
                for other in ordered[a + 1:]:
                    if other.x - one.x >= COLUMN + 0.3:
                        break
                    if one.net != other.net:
                        problems.append(f"{name}: columns of {one.net} and {other.net} at x {one.x:.3f} and {other.x:.3f}")
        return problems


def build(output):
    devices, ports = flatten(read_schematic(SCHEMATIC))
    placer = Placer(devices)
    layout = Layout("afctle")
    floor = Floor(layout)

    # Capacitors at the bottom, since no spine may cross their met4. The CTLE's output devices
    # lie right above the loop rows, so that outp and outn cross as few rows as they can. The
    # tall tails go to the top.
    loop_p, loop_n = loop_rows(placer)
    output_n, output_p = output_nfets(placer), output_pfets(placer)
    tails, bias_n = tail_pfets(placer), bias_nfets(placer)
    floor.mim_row("capacitors", placer)
    for index, row in enumerate(wrap(placer.rest("n"), 170.0)):
        floor.mos_row(f"logic nfets {index}", row)
    # The loop's pfets take every net but the loop's down to the logic pfets' channel, and
    # its nfets bring the loop's nets down, so the channel between them holds the loop only.
    # Nets that follow one another along x share a lane. km lies above kp and kn, because
    # Xkm and Xko have gate columns under the gates of Xkd and Xkl. The channels of the loop
    # rows reach over their tap rings, so the columns between the rows stay short.
    loop = {"kp": 0, "c": 0, "cbf": 0, "q": 0, "kn": 1, "y": 1, "yb": 1, "km": 2, "qb": 2}
    away = {"VDD", "rstb", "ramp_fall", "rise_start"}
    logic_p = wrap(placer.rest("p"), 170.0)
    for index, row in enumerate(logic_p):
        floor.mos_row(f"logic pfets {index}", row, below=away if index == len(logic_p) - 1 else ())
    tight = {"margins": (0.8, 0.7), "gap": -0.8, "tie": True}
    floor.mos_row("loop pfets", loop_p, down=away, below=set(loop), lanes=loop, **tight)
    floor.mos_row("loop nfets", loop_n, down=set(loop), **tight)
    floor.mos_row("output nfets", output_n)
    # The CTLE's resistors and Xcs take the lowest lanes and bring their heads down into the
    # output pfets' channel, so that outp, xa and sa meet their devices in one channel.
    resistors = [
        [("Xrla", 0.0), ("Xrfa", 14.59, (1.08, 1.92)), ("Xr1a", 52.32)],
        [("Xrlb", 0.8), ("Xrfb", 15.39, (1.08, 0.96)), ("Xr1b", 53.12)],
        [("Xcs", 27.0), ("Xrs", 39.09)],
        [("Xros", 0.0)],
        [("Xrr1", 0.8)],
        [("Xrr2", 1.6), ("Xrr3", 77.0)],
    ]
    down = {net for lane in resistors[:3] for entry in lane for net in devices[entry[0]].nets[:2]}
    floor.mos_row("output pfets", output_p, below=down)
    # The tails bring their drains down too, so sa, sb and s2 cross the resistors only.
    tail_rows = wrap(tails, 140.0)
    drains = {"sa", "sb", "s2"}
    floor.resistor_row("resistors", resistors, placer, down_lanes=3, below=drains & island_nets(tail_rows[0]))
    for index, row in enumerate(tail_rows):
        below = drains & island_nets(tail_rows[index + 1]) if index + 1 < len(tail_rows) else set()
        floor.mos_row(f"tail pfets {index}", row, down=drains, below=below)
    floor.mos_row("bias nfets", bias_n)

    left = sorted(set(devices) - placer.used)
    if left:
        raise SystemExit(f"error: not placed: {' '.join(left)}")
    problems = floor.check_columns()
    floor.channels(ports)
    problems += layout.check()
    # Supply rings and the source strips of one row meet only through their tracks, so
    # every net, the supplies too, must come out in one piece.
    problems += [f"{net} is in {count} pieces" for net, count in sorted(layout.pieces().items())]
    if problems:
        print("\n".join(problems[:40]), file=sys.stderr)
        raise SystemExit(f"error: {len(problems)} problems in the drawing")

    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("afctle", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    library.write_gds(str(output))

    box = layout.cell.bounding_box()
    print(f"{output}: {len(devices)} devices, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")


if __name__ == "__main__":
    build(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
