# Stick diagram to layout

import argparse
import importlib.util
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hiward import conventions as cv
from hiward.rules import RuleError, load_rules

# kit layers, GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# kit design rules that the construction keeps, in um
RULE = {
    "Act.a": 0.15, "Act.b": 0.21,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05,
    "V1.a": 0.19, "Mn.a": 0.20,
    "pSD.a": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i": 0.30, "pSD.j": 0.30,
    "NW.c": 0.31, "NW.e": 0.24, "NW.f": 0.24,
}

# guard-ring columns, from the cell's side edges; the P+ substrate-tie ring's pSD
# keeps pSD.b to a neighbour's mirrored ring across the cell edge
PTIE_RING_X = (0.185, 0.485)

# PMOS implant at the side edges reaches past the P+ ring's pSD by pSD.a, so the
# joint between the two implants is no pinch under pSD.a
EDGE_PSD_X = PTIE_RING_X[0] - RULE["pSD.c1"] + RULE["pSD.a"] + 0.01
# N+ NWell-tie ring column wide enough that the implants on both sides keep pSD.b
NTIE_RING_X = (EDGE_PSD_X + RULE["pSD.d1"], EDGE_PSD_X + RULE["pSD.a"] - RULE["pSD.d1"])

EPS = 1e-6


class LayoutError(Exception):
    pass


@dataclass
class Strip:
    kind: str
    width: float
    length: float
    gates: list
    nets: list
    end: float


@dataclass
class Box:
    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Cell:
    name: str
    sites: int
    strips: list
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    tie_contacts: dict = field(default_factory=dict)


def vline(net, x, y0, y1, width=0.21):
    return Box(net, x - width / 2, y0, x + width / 2, y1)


def hline(net, y, x0, x1, width=0.20):
    return Box(net, x0, y - width / 2, x1, y + width / 2)


def rect(net, x0, y0, x1, y1):
    return Box(net, x0, y0, x1, y1)


def snap(value):
    return round(value / cv.GRID) * cv.GRID


def on_grid(value, pitch, offset=0.0):
    k = (value - offset) / pitch
    return abs(k - round(k)) < 1e-6


@dataclass
class Device:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    x0: float
    x1: float
    y0: float
    y1: float


@dataclass
class Diffusion:
    kind: str
    net: str
    x0: float
    x1: float
    y0: float
    y1: float
    contacts: list


class Builder:
    def __init__(self, cell):
        self.cell = cell
        self.width = snap(cell.sites * cv.SITE_WIDTH)
        self.height = cv.CELL_HEIGHT
        self.shapes = {name: [] for name in LAYERS}
        self.metal = {"Metal1": {}, "Metal2": {}}
        self.devices = []
        self.diffusions = []
        self.tie_contacts = {"sub": [], "nwell": []}
        self.pad_top = {}
        self.rings = []

    # shape helpers
    def add(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        if x1 - x0 < EPS or y1 - y0 < EPS:
            raise LayoutError(f"{self.cell.name}: empty {layer} box at ({x0}, {y0})")
        self.shapes[layer].append((x0, y0, x1, y1))

    def add_metal(self, layer, net, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        self.metal[layer].setdefault(net, []).append(tuple(map(snap, (x0, y0, x1, y1))))

    def contact(self, x, y):
        half = RULE["Cnt.a"] / 2
        self.add("Cont", x - half, y - half, x + half, y + half)

    # rails, ties and wells
    def draw_frame(self):
        w, m = self.width, cv.RAIL_SIDE_MARGIN
        self.add("prBoundary", 0, 0, w, self.height)
        for (net, y0, y1), (_, s0, s1) in zip(cv.RAILS_WIDE, cv.RAILS_SIDE):
            self.add_metal("Metal1", net, m, y0, w - m, y1)
            self.add_metal("Metal1", net, 0, s0, w, s1)
            self.rail_pin(net, y0, y1, s0, s1)
        for index, (net, well, y0, y1) in enumerate(cv.TIES):
            self.add("Activ", 0, y0, w, y1)
            xs = self.cell.tie_contacts.get(index)
            if xs is None:
                count = int(round((w - 2 * cv.TIE_CONTACT_OFFSET) / cv.TIE_CONTACT_PITCH)) + 1
                xs = [cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(count)]
            for x in xs:
                if not on_grid(x, cv.TIE_CONTACT_PITCH, cv.TIE_CONTACT_OFFSET):
                    raise LayoutError(f"{self.cell.name}: tie contact at x = {x} is off the grid "
                                      f"x = {cv.TIE_CONTACT_OFFSET} + {cv.TIE_CONTACT_PITCH} k")
                if x - RULE["Cnt.a"] / 2 < RULE["Cnt.c"] - EPS or x + RULE["Cnt.a"] / 2 > w - RULE["Cnt.c"] + EPS:
                    raise LayoutError(f"{self.cell.name}: tie contact at x = {x} is outside the cell")
                self.contact(x, (y0 + y1) / 2)
                self.tie_contacts[well].append((x, (y0 + y1) / 2))
        for y0, y1 in cv.TIE_PSD:
            self.add("pSD", -cv.TIE_PSD_OVERHANG, y0, w + cv.TIE_PSD_OVERHANG, y1)
        self.add("NWell", -cv.NWELL_SIDE_OVERHANG, cv.NWELL_BOTTOM, w + cv.NWELL_SIDE_OVERHANG, cv.NWELL_TOP)
        edge = EDGE_PSD_X
        for y0, y1 in cv.PSD_EDGE:
            self.add("pSD", -cv.PSD_EDGE_OVERHANG, y0, edge, y1)
            self.add("pSD", w - edge, y0, w + cv.PSD_EDGE_OVERHANG, y1)

    def rail_pin(self, net, y0, y1, s0, s1):
        w, m = self.width, cv.RAIL_SIDE_MARGIN
        self.add("Metal1.pin", m, y0, w - m, y1)
        self.add("Metal1.pin", 0, s0, w, s1)
        self.labels.append((net, w / 2, (s0 + s1) / 2))

    # device strips
    def strip_rows(self, strip):
        if strip.kind == "nmos":
            y0 = cv.TIE_PSD[0][1] + RULE["pSD.j"]
            return y0, y0 + strip.width
        if strip.kind == "pmos":
            y1 = cv.PSD_EDGE[0][1] - RULE["pSD.i"]
            return y1 - strip.width, y1
        raise LayoutError(f"{self.cell.name}: strip kind {strip.kind!r} is neither nmos nor pmos")

    def draw_strip(self, strip):
        name = self.cell.name
        gates, nets = strip.gates, strip.nets
        if len(nets) != 2 * len(gates) + 1:
            raise LayoutError(f"{name}: {strip.kind} strip needs {2 * len(gates) + 1} nets "
                              f"(diffusion, gate, ..., diffusion), not {len(nets)}")
        if strip.length < RULE["Gat.a"] - EPS:
            raise LayoutError(f"{name}: gate length {strip.length} is under Gat.a")
        y0, y1 = self.strip_rows(strip)
        half = strip.length / 2
        for left, right in zip(gates, gates[1:]):
            if right - left < strip.length + RULE["Act.a"] - EPS:
                raise LayoutError(f"{name}: gates at {left} and {right} are too close")
        spans = [(gates[0] - half - strip.end, gates[0] - half)]
        spans += [(left + half, right - half) for left, right in zip(gates, gates[1:])]
        spans.append((gates[-1] + half, gates[-1] + half + strip.end))
        self.add("Activ", spans[0][0], y0, spans[-1][1], y1)

        # source and drain regions
        regions = []
        for index, (x0, x1) in enumerate(spans):
            outer = "left" if index == 0 else "right" if index == len(gates) else None
            regions.append(self.draw_diffusion(strip, nets[2 * index], x0, x1, y0, y1, outer))

        # gates and their pads
        for index, x in enumerate(gates):
            self.draw_gate(strip, nets[2 * index + 1], x, y0, y1)
            number = len(self.devices)
            self.devices.append(Device(f"{strip.kind[0].upper()}{number}", strip.kind, nets[2 * index + 1],
                                       nets[2 * index], nets[2 * index + 2], x - half, x + half, y0, y1))

    def draw_diffusion(self, strip, net, x0, x1, y0, y1, outer):
        name = self.cell.name
        size, space = RULE["Cnt.a"], RULE["Cnt.b"]
        gap_gate, enclosure = RULE["Cnt.f"], RULE["Cnt.c"]
        left = x0 + (enclosure if outer == "left" else gap_gate)
        right = x1 - (enclosure if outer == "right" else gap_gate)
        bottom, top = y0 + enclosure, y1 - enclosure
        columns = int(math.floor((right - left + space) / (size + space) + EPS))
        rows = int(math.floor((top - bottom + space) / (size + space) + EPS))
        if columns < 1 or rows < 1:
            uses = sum(n == net for s in self.cell.strips for n in s.nets[0::2])
            if uses != 1 or net in self.cell.pins or net in ("VDD", "VSS"):
                raise LayoutError(f"{name}: {strip.kind} diffusion of net {net} at x = {x0:.3f} "
                                  f"is too narrow for a contact but the net is not internal")
            self.diffusions.append(Diffusion(strip.kind, net, x0, x1, y0, y1, []))
            return
        if rows >= 2:
            columns = 1
        else:
            columns = min(columns, 2)
        if rows * columns < 2:
            raise LayoutError(f"{name}: {strip.kind} diffusion of net {net} at x = {x0:.3f} holds "
                              f"{rows * columns} contact; every contacted source and drain needs two")
        rows = min(rows, 2) if columns == 1 else 1
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        if outer == "left":
            cx0 = left
        elif outer == "right":
            cx0 = right - span_x
        else:
            cx0 = (left + right - span_x) / 2
        cy0 = (bottom + top - span_y) / 2
        contacts = []
        for i in range(columns):
            for j in range(rows):
                cx = cx0 + size / 2 + i * (size + space)
                cy = cy0 + size / 2 + j * (size + space)
                self.contact(cx, cy)
                contacts.append((cx, cy))
        self.diffusions.append(Diffusion(strip.kind, net, x0, x1, y0, y1, contacts))

        # metal over the contacts
        cap, side = RULE["M1.c1"], 0.025
        if columns == 1:
            mx0, mx1, my0, my1 = cx0, cx0 + span_x, cy0 - cap, cy0 + span_y + cap
        else:
            mx0, mx1, my0, my1 = cx0 - cap, cx0 + span_x + cap, cy0 - side, cy0 + span_y + side
        self.add_metal("Metal1", net, mx0, my0, mx1, my1)
        if net in ("VDD", "VSS"):
            self.strap(net, mx0, my0, mx1, my1)

    def strap(self, net, x0, y0, x1, y1):
        rails = [(r0, r1) for n, r0, r1 in cv.RAILS_WIDE if n == net]
        r0, r1 = min(rails, key=lambda r: min(abs(r[0] - y1), abs(r[1] - y0)))
        if r1 <= y0:
            self.add_metal("Metal1", net, x0, r1 - 0.01, x1, y0 + 0.01)
        else:
            self.add_metal("Metal1", net, x0, y1 - 0.01, x1, r0 + 0.01)

    def draw_gate(self, strip, net, x, y0, y1):
        half = strip.length / 2
        pad_half = RULE["Cnt.a"] / 2 + RULE["Cnt.d"]
        if strip.kind == "nmos":
            pad0 = y1 + RULE["Gat.d"]
            pad1 = pad0 + 2 * pad_half
            self.add("GatPoly", x - half, y0 - RULE["Gat.c"], x + half, pad0)
            self.pad_top["nmos"] = pad1
        else:
            pad1 = y0 - RULE["Gat.d"]
            pad0 = pad1 - 2 * pad_half
            self.add("GatPoly", x - half, pad1, x + half, y1 + RULE["Gat.c"])
            self.pad_top["pmos"] = pad0
        self.add("GatPoly", x - pad_half, pad0, x + pad_half, pad1)
        cy = (pad0 + pad1) / 2
        self.contact(x, cy)
        self.add_metal("Metal1", net, x - RULE["Cnt.a"] / 2, cy - RULE["Cnt.a"] / 2 - RULE["M1.c1"],
                       x + RULE["Cnt.a"] / 2, cy + RULE["Cnt.a"] / 2 + RULE["M1.c1"])

    # guard rings
    def draw_rings(self):
        w = self.width
        kinds = {s.kind for s in self.cell.strips}
        band = RULE["Act.a"]
        if "nmos" in kinds:
            top0 = self.pad_top["nmos"] + RULE["Gat.d"]
            top1 = top0 + band
            bottom = cv.TIES[0][2]
            a, b = PTIE_RING_X
            for x0, x1 in ((a, b), (w - b, w - a)):
                self.add("Activ", x0, bottom, x1, top1)
            self.add("Activ", a, top0, w - a, top1)
            # join the ring's pSD to the PMOS implant at the side edges, because a gap
            # between them would be narrower than pSD.b
            grow = RULE["pSD.c1"]
            psd_top = cv.PSD_EDGE[0][0]
            if psd_top - (top0 - grow) < RULE["pSD.a"] - EPS:
                raise LayoutError(f"{self.cell.name}: P+ ring at y = {top0:.3f} leaves pSD under pSD.a")
            self.add("pSD", a - grow, top0 - grow, w - a + grow, psd_top)
            for x0, x1 in ((a - grow, b + grow), (w - b - grow, w - a + grow)):
                self.add("pSD", x0, bottom, x1, psd_top)
            self.rings.append(("nmos", a, bottom, w - a, top1))
        if "pmos" in kinds:
            bottom1 = self.pad_top["pmos"] - RULE["Gat.d"]
            bottom0 = bottom1 - band
            top = cv.TIES[1][2]
            a, b = NTIE_RING_X
            if bottom0 - cv.NWELL_BOTTOM < RULE["NW.e"] - EPS:
                raise LayoutError(f"{self.cell.name}: N+ ring at y = {bottom0:.3f} is closer than NW.e to the NWell edge")
            for x0, x1 in ((a, b), (w - b, w - a)):
                self.add("Activ", x0, bottom0, x1, top)
            self.add("Activ", a, bottom0, w - a, bottom1)
            grow = RULE["pSD.d1"]
            self.add("pSD", b + grow, bottom1 + grow, w - b - grow, cv.PSD_EDGE[0][1])
            self.rings.append(("pmos", a, bottom0, w - a, cv.TIES[1][3]))

    # wires, vias and pins
    def draw_wires(self):
        for layer, boxes in (("Metal1", self.cell.metal1), ("Metal2", self.cell.metal2)):
            for box in boxes:
                if layer == "Metal2" and not any(b0 - EPS <= box.y0 and box.y1 <= b1 + EPS
                                                 for b0, b1 in cv.METAL2_BANDS):
                    raise LayoutError(f"{self.cell.name}: Metal2 of net {box.net} at y = {box.y0:.3f} "
                                      f"to {box.y1:.3f} enters a rail band")
                self.add_metal(layer, box.net, box.x0, box.y0, box.x1, box.y1)
        half = RULE["V1.a"] / 2
        for net, x, y in self.cell.vias:
            self.add("Via1", x - half, y - half, x + half, y + half)
            for layer in ("Metal1", "Metal2"):
                if not any(b[0] <= x - half + EPS and b[2] >= x + half - EPS and
                           b[1] <= y - half + EPS and b[3] >= y + half - EPS
                           for b in self.metal[layer].get(net, [])):
                    raise LayoutError(f"{self.cell.name}: via of net {net} at ({x}, {y}) has no {layer} of its net")

    def draw_pins(self):
        name = self.cell.name
        for net, (x, y) in self.cell.pins.items():
            if not (on_grid(x, cv.PIN_PITCH_X) and on_grid(y, cv.PIN_PITCH_Y)):
                raise LayoutError(f"{name}: pin {net} point ({x}, {y}) is off the pin grid "
                                  f"x = {cv.PIN_PITCH_X} k, y = {cv.PIN_PITCH_Y} j")
            boxes = self.metal["Metal1"].get(net, [])
            if not any(b[0] - EPS <= x <= b[2] + EPS and b[1] - EPS <= y <= b[3] + EPS for b in boxes):
                raise LayoutError(f"{name}: pin {net} point ({x}, {y}) is not on its Metal1")
            for b in boxes:
                self.add("Metal1.pin", *b)
            self.labels.append((net, x, y))

    def check_shorts(self):
        for layer, nets in self.metal.items():
            regions = {net: db.Region([db.Box(*[int(round(v * 1000)) for v in b]) for b in boxes]).merged()
                       for net, boxes in nets.items()}
            names = sorted(regions)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    touch = regions[first].sized(1) & regions[second]
                    if not touch.is_empty():
                        b = touch.bbox()
                        raise LayoutError(f"{self.cell.name}: {layer} of {first} and {second} touch near "
                                          f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})")

    def build(self):
        self.labels = []
        self.draw_frame()
        for strip in self.cell.strips:
            self.draw_strip(strip)
        self.draw_rings()
        self.draw_wires()
        self.draw_pins()
        self.check_shorts()
        return self

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell.name)
        for layer, boxes in self.shapes.items():
            if not boxes:
                continue
            index = layout.layer(*LAYERS[layer])
            region = db.Region([db.Box(*[int(round(v * 1000)) for v in b]) for b in boxes]).merged()
            top.shapes(index).insert(region)
        text = layout.layer(*LAYERS["Metal1.text"])
        for net, x, y in self.labels:
            top.shapes(text).insert(db.Text(net, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


# designed hardening values
def nearest(points, x, y):
    return min(math.hypot(px - x, py - y) for px, py in points)


def worst_tap(builder, diffusion):
    well = "sub" if diffusion.kind == "nmos" else "nwell"
    points = builder.tie_contacts[well]
    half = RULE["Cnt.a"] / 2
    worst = 0.0
    steps = 12
    for i in range(steps + 1):
        for j in range(steps + 1):
            x = diffusion.x0 + (diffusion.x1 - diffusion.x0) * i / steps
            y = diffusion.y0 + (diffusion.y1 - diffusion.y0) * j / steps
            distance = min(math.hypot(max(abs(px - x) - half, 0), max(abs(py - y) - half, 0)) for px, py in points)
            worst = max(worst, distance)
    return worst


def rail_width(builder, device):
    net = "VSS" if device.kind == "nmos" else "VDD"
    m = cv.RAIL_SIDE_MARGIN
    rails = [(r, s) for r, s in zip(cv.RAILS_WIDE, cv.RAILS_SIDE) if r[0] == net]
    (_, w0, w1), (_, s0, s1) = min(rails, key=lambda rs: abs((rs[0][1] + rs[0][2]) / 2 - device.y0))
    if device.x0 >= m - EPS and device.x1 <= builder.width - m + EPS:
        return w1 - w0
    return s1 - s0


def ring_value(builder):
    """Return whether every device kind has its ring, and the least tie-contact count of a ring."""
    kinds = {s.kind for s in builder.cell.strips}
    closed = {r[0] for r in builder.rings} >= kinds
    counts = []
    for kind, x0, _, x1, _ in builder.rings:
        well = "sub" if kind == "nmos" else "nwell"
        counts.append(sum(x0 - EPS <= x <= x1 + EPS for x, _ in builder.tie_contacts[well]))
    return closed, min(counts, default=0)


def designed_values(builder):
    contacted = [d for d in builder.diffusions if d.contacts]
    values = {
        "HW.TAP": max(worst_tap(builder, d) for d in builder.diffusions),
        "HW.CNT": min(len(d.contacts) for d in contacted),
        "HW.RAIL": min(rail_width(builder, d) for d in builder.devices),
        "HW.RING": ring_value(builder),
        "HW.STACK": max_stack(builder),
    }
    return values


def misses(values, rules):
    """Return the rules that the designed values miss, each compared through the rule table."""
    failed = []
    for name, value in values.items():
        rule = rules[name]
        if rule.sense == "closed":
            held = rule.ring_holds(*value)
        else:
            held = rule.holds(value, EPS)
        if not held:
            failed.append(name)
    return failed


def max_stack(builder):
    deepest = 0
    for kind in ("nmos", "pmos"):
        run = 0
        for diffusion in [d for d in builder.diffusions if d.kind == kind]:
            if diffusion.contacts:
                run = 0
            else:
                run += 1
                deepest = max(deepest, run + 1)
        deepest = max(deepest, 1)
    return deepest


def load_stick(cell_name, root=Path(".")):
    path = root / "cells" / cell_name / "stick.py"
    if not path.is_file():
        raise LayoutError(f"{path}: stick diagram not found")
    spec = importlib.util.spec_from_file_location(f"stick_{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise LayoutError(f"{path}: cannot be read: {error.__class__.__name__}: {error}") from error
    cell = getattr(module, "CELL", None)
    if not isinstance(cell, Cell):
        raise LayoutError(f"{path}: defines no CELL of type hiward.layout.Cell")
    if cell.name != cell_name:
        raise LayoutError(f"{path}: CELL is named {cell.name}, not {cell_name}")
    return cell, path


def shown(value):
    if isinstance(value, tuple):
        closed, contacts = value
        return f"closed/{contacts}" if closed else "open"
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def report(builder, rules):
    lines = [f"{builder.cell.name}: {builder.width:.2f} x {builder.height:.2f} um, "
             f"{len(builder.devices)} MOS, designed hardening values:"]
    values = designed_values(builder)
    for name, value in values.items():
        rule = rules[name]
        lines.append(f"  {name:9s} {shown(value):>9s}   limit {rule.sense} {rule.limit:g}")
    return lines, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.layout")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--rules", default="rules/hardening.toml")
    args = parser.parse_args(argv)
    try:
        rules = load_rules(args.rules)
        cell, path = load_stick(args.cell)
        print(f"hiward.layout: drawing {args.cell} from {path}")
        builder = Builder(cell).build()
        lines, values = report(builder, rules)
        failed = misses(values, rules)
    except (LayoutError, RuleError) as error:
        print(f"hiward.layout: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if failed:
        print(f"hiward.layout: error: {args.cell} misses {', '.join(failed)} by construction", file=sys.stderr)
        return 1
    builder.write(args.out)
    print(f"hiward.layout: wrote {args.out}")
    return 0


if __name__ == "__main__":
    # run the imported module, so stick diagrams and this code share one Cell class
    from hiward.layout import main as package_main
    sys.exit(package_main())
