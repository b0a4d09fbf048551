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

# NMOS strips up to this width share one top edge and one row of gate pads
NMOS_TOP_WIDTH = 0.44

EPS = 1e-6


class LayoutError(Exception):
    pass


HALVES = ("lower", "upper")


@dataclass
class Strip:
    kind: str
    width: float
    length: float
    gates: list
    nets: list
    end: float
    half: str = "lower"


@dataclass
class Crossing:
    net: str
    x: float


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
    crossings: list = field(default_factory=list)
    tie_gaps: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    source: str = ""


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
        self.tie_strips = {}
        self.pad_top = {}
        self.rings = []
        self.gaps = []
        self.flip = False
        self.where = cell.source or cell.name

    # shape helpers; the upper half row is drawn as the lower one, mirrored about the middle rail
    def oriented(self, y0, y1):
        return (self.height - y1, self.height - y0) if self.flip else (y0, y1)

    def add(self, layer, x0, y0, x1, y1):
        y0, y1 = self.oriented(y0, y1)
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        if x1 - x0 < EPS or y1 - y0 < EPS:
            raise LayoutError(f"{self.where}: empty {layer} box at ({x0}, {y0})")
        self.shapes[layer].append((x0, y0, x1, y1))

    def add_metal(self, layer, net, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        y0, y1 = self.oriented(y0, y1)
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
        self.gaps = self.crossing_gaps()
        for index, (net, well, y0, y1) in enumerate(cv.TIES):
            pieces = self.tie_pieces(self.gaps if well == "nwell" else [])
            self.tie_strips[index] = (pieces, [])
            for x0, x1 in pieces:
                self.add("Activ", x0, y0, x1, y1)
            xs = self.cell.tie_contacts.get(index)
            listed = xs is not None
            if not listed:
                count = int(round((w - 2 * cv.TIE_CONTACT_OFFSET) / cv.TIE_CONTACT_PITCH)) + 1
                xs = [cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(count)]
            for x in xs:
                if not on_grid(x, cv.TIE_CONTACT_PITCH, cv.TIE_CONTACT_OFFSET):
                    raise LayoutError(f"{self.where}: tie contact at x = {x} is off the grid "
                                      f"x = {cv.TIE_CONTACT_OFFSET} + {cv.TIE_CONTACT_PITCH} k")
                if x - RULE["Cnt.a"] / 2 < RULE["Cnt.c"] - EPS or x + RULE["Cnt.a"] / 2 > w - RULE["Cnt.c"] + EPS:
                    raise LayoutError(f"{self.where}: tie contact at x = {x} is outside the cell")

                # keep contacts out of the gaps that crossings cut into the NWell tie strip
                if not any(x0 + RULE["Cnt.c"] - EPS <= x - RULE["Cnt.a"] / 2 and
                           x + RULE["Cnt.a"] / 2 <= x1 - RULE["Cnt.c"] + EPS for x0, x1 in pieces):
                    if listed:
                        raise LayoutError(f"{self.where}: tie contact at x = {x} leaves no gap in the tie strip "
                                          "for the crossing beside it")
                    continue
                self.contact(x, (y0 + y1) / 2)
                self.tie_contacts[well].append((x, (y0 + y1) / 2))
                self.tie_strips[index][1].append(x)
        for y0, y1 in cv.TIE_PSD:
            self.add("pSD", -cv.TIE_PSD_OVERHANG, y0, w + cv.TIE_PSD_OVERHANG, y1)
        self.add("NWell", -cv.NWELL_SIDE_OVERHANG, cv.NWELL_BOTTOM, w + cv.NWELL_SIDE_OVERHANG, cv.NWELL_TOP)
        edge = EDGE_PSD_X
        for y0, y1 in cv.PSD_EDGE:
            self.add("pSD", -cv.PSD_EDGE_OVERHANG, y0, edge, y1)
            self.add("pSD", w - edge, y0, w + cv.PSD_EDGE_OVERHANG, y1)

    def crossing_gaps(self):
        """Return the gaps of the NWell tie strip, each holding the crossings that pass it."""
        gaps = sorted(tuple(gap) for gap in self.cell.tie_gaps)
        for g0, g1 in gaps:
            if g0 < -EPS or g1 > self.width + EPS or g1 - g0 < EPS:
                raise LayoutError(f"{self.where}: tie strip gap from {g0} to {g1} is not inside the cell")
        half = RULE["Gat.a"] / 2 + RULE["Gat.d"]
        pad = RULE["Cnt.a"] / 2 + RULE["Cnt.d"]
        for crossing in self.cell.crossings:
            if crossing.x - pad < RULE["Gat.b"] / 2 - EPS or crossing.x + pad > self.width - RULE["Gat.b"] / 2 + EPS:
                raise LayoutError(f"{self.where}: crossing of {crossing.net} at x = {crossing.x} puts its pad "
                                  f"closer than Gat.b / 2 to the cell edge")
            if not any(g0 - EPS <= crossing.x - half and crossing.x + half <= g1 + EPS for g0, g1 in gaps):
                raise LayoutError(f"{self.where}: crossing of {crossing.net} at x = {crossing.x} has no gap in the "
                                  f"tie strip from {crossing.x - half:.3f} to {crossing.x + half:.3f}")
        return gaps

    def tie_pieces(self, gaps):
        """Cut the gaps out of a tie strip, dropping pieces under Act.a."""
        pieces = [(0.0, self.width)]
        for g0, g1 in gaps:
            pieces = [part for x0, x1 in pieces for part in ((x0, min(x1, g0)), (max(x0, g1), x1))
                      if part[1] - part[0] > EPS]
        return [(x0, x1) for x0, x1 in pieces if x1 - x0 >= RULE["Act.a"] - EPS]

    def rail_pin(self, net, y0, y1, s0, s1):
        w, m = self.width, cv.RAIL_SIDE_MARGIN
        self.add("Metal1.pin", m, y0, w - m, y1)
        self.add("Metal1.pin", 0, s0, w, s1)
        self.labels.append((net, w / 2, (s0 + s1) / 2))

    # device strips
    def strip_rows(self, strip):
        if strip.kind == "nmos":
            # A narrower strip keeps the top of a 0.44 um one, so its contacts stay M1.b clear of the wide rail.
            y0 = cv.TIE_PSD[0][1] + RULE["pSD.j"] + max(NMOS_TOP_WIDTH - strip.width, 0.0)
            return y0, y0 + strip.width
        if strip.kind == "pmos":
            y1 = cv.PSD_EDGE[0][1] - RULE["pSD.i"]
            return y1 - strip.width, y1
        raise LayoutError(f"{self.where}: strip kind {strip.kind!r} is neither nmos nor pmos")

    def draw_strip(self, strip):
        name = self.where
        if strip.half not in HALVES:
            raise LayoutError(f"{name}: {strip.kind} strip names half row {strip.half!r}, not lower or upper")
        self.flip = strip.half == "upper"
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
                                       nets[2 * index], nets[2 * index + 2], x - half, x + half,
                                       *self.oriented(y0, y1)))
        self.flip = False

    def draw_diffusion(self, strip, net, x0, x1, y0, y1, outer):
        name = self.where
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
            self.diffusions.append(Diffusion(strip.kind, net, x0, x1, *self.oriented(y0, y1), []))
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
                contacts.append((cx, self.oriented(cy, cy)[0]))
        self.diffusions.append(Diffusion(strip.kind, net, x0, x1, *self.oriented(y0, y1), contacts))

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
        y0, y1 = self.oriented(y0, y1)
        rails = [(r0, r1) for n, r0, r1 in cv.RAILS_WIDE if n == net]
        r0, r1 = min(rails, key=lambda r: min(abs(r[0] - y1), abs(r[1] - y0)))
        flip, self.flip = self.flip, False
        if r1 <= y0:
            self.add_metal("Metal1", net, x0, r1 - 0.01, x1, y0 + 0.01)
        else:
            self.add_metal("Metal1", net, x0, y1 - 0.01, x1, r0 + 0.01)
        self.flip = flip

    def draw_gate(self, strip, net, x, y0, y1):
        half = strip.length / 2
        pad_half = RULE["Cnt.a"] / 2 + RULE["Cnt.d"]
        if strip.kind == "nmos":
            pad0 = y1 + RULE["Gat.d"]
            pad1 = pad0 + 2 * pad_half
            self.add("GatPoly", x - half, y0 - RULE["Gat.c"], x + half, pad0)
            self.pad_top[strip.half, "nmos"] = max(pad1, self.pad_top.get((strip.half, "nmos"), pad1))
        else:
            pad1 = y0 - RULE["Gat.d"]
            pad0 = pad1 - 2 * pad_half
            self.add("GatPoly", x - half, pad1, x + half, y1 + RULE["Gat.c"])
            self.pad_top[strip.half, "pmos"] = min(pad0, self.pad_top.get((strip.half, "pmos"), pad0))
        wide = max(pad_half, half)
        self.add("GatPoly", x - wide, pad0, x + wide, pad1)
        cy = (pad0 + pad1) / 2
        self.contact(x, cy)
        self.add_metal("Metal1", net, x - RULE["Cnt.a"] / 2, cy - RULE["Cnt.a"] / 2 - RULE["M1.c1"],
                       x + RULE["Cnt.a"] / 2, cy + RULE["Cnt.a"] / 2 + RULE["M1.c1"])

    # guard rings, each half row in its own
    def draw_rings(self, half):
        w = self.width
        kinds = {s.kind for s in self.cell.strips if s.half == half}
        band = RULE["Act.a"]
        self.flip = half == "upper"
        if "nmos" in kinds:
            top0 = self.pad_top[half, "nmos"] + RULE["Gat.d"]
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
                raise LayoutError(f"{self.where}: P+ ring at y = {top0:.3f} leaves pSD under pSD.a")
            self.add("pSD", a - grow, top0 - grow, w - a + grow, psd_top)
            for x0, x1 in ((a - grow, b + grow), (w - b - grow, w - a + grow)):
                self.add("pSD", x0, bottom, x1, psd_top)
            y0, y1 = self.oriented(bottom, top1)
            self.rings.append(("nmos", half, a, y0, w - a, y1))
        if "pmos" in kinds:
            bottom1 = self.pad_top[half, "pmos"] - RULE["Gat.d"]
            bottom0 = bottom1 - band
            top = cv.TIES[1][2]
            a, b = NTIE_RING_X
            if bottom0 - cv.NWELL_BOTTOM < RULE["NW.e"] - EPS:
                raise LayoutError(f"{self.where}: N+ ring at y = {bottom0:.3f} is closer than NW.e to the NWell edge")
            for x0, x1 in ((a, b), (w - b, w - a)):
                self.add("Activ", x0, bottom0, x1, top)
            self.add("Activ", a, bottom0, w - a, bottom1)
            grow = RULE["pSD.d1"]
            self.add("pSD", b + grow, bottom1 + grow, w - b - grow, cv.PSD_EDGE[0][1])
            y0, y1 = self.oriented(bottom0, cv.TIES[1][3])
            self.rings.append(("pmos", half, a, y0, w - a, y1))
        self.flip = False

    # poly crossings of the middle rail
    def crossing_poly(self, crossing):
        pad = RULE["Cnt.a"] / 2 + RULE["Cnt.d"]
        half = RULE["Gat.a"] / 2
        low, high = cv.CROSSING_PAD_Y, self.height - cv.CROSSING_PAD_Y
        x = crossing.x
        return [(x - half, low, x + half, high),
                (x - pad, low - pad, x + pad, low + pad), (x - pad, high - pad, x + pad, high + pad)]

    @staticmethod
    def near(first, second, space):
        """Tell whether two boxes come closer than space, measured square at the corners."""
        return (first[0] < second[2] + space - EPS and first[2] > second[0] - space + EPS and
                first[1] < second[3] + space - EPS and first[3] > second[1] - space + EPS)

    def check_crossings(self):
        """Refuse a crossing that comes near Activ or another gate."""
        for crossing in self.cell.crossings:
            for layer, rule in (("Activ", "Gat.d"), ("GatPoly", "Gat.b")):
                space = RULE[rule]
                for b in self.shapes[layer]:
                    for p in self.crossing_poly(crossing):
                        if self.near(b, p, space):
                            raise LayoutError(f"{self.where}: crossing of {crossing.net} at x = {crossing.x} comes "
                                              f"within {rule} of {layer} from ({b[0]:.3f}, {b[1]:.3f}) "
                                              f"to ({b[2]:.3f}, {b[3]:.3f})")

    def draw_crossings(self):
        pad = RULE["Cnt.a"] / 2
        for crossing in self.cell.crossings:
            for box in self.crossing_poly(crossing):
                self.add("GatPoly", *box)
            for y in (cv.CROSSING_PAD_Y, self.height - cv.CROSSING_PAD_Y):
                self.contact(crossing.x, y)
                self.add_metal("Metal1", crossing.net, crossing.x - pad, y - pad - RULE["M1.c1"],
                               crossing.x + pad, y + pad + RULE["M1.c1"])

    # gate straps that join the pads of one net's fingers
    def draw_poly(self):
        space = RULE["Gat.d"]
        activ = list(self.shapes["Activ"])
        for box in self.cell.poly:
            for b in activ:
                if self.near(b, (box.x0, box.y0, box.x1, box.y1), space):
                    raise LayoutError(f"{self.where}: GatPoly of net {box.net} at ({box.x0:.3f}, {box.y0:.3f}) comes "
                                      f"within Gat.d of Activ from ({b[0]:.3f}, {b[1]:.3f}) to ({b[2]:.3f}, {b[3]:.3f})")
            self.add("GatPoly", box.x0, box.y0, box.x1, box.y1)

    # wires, vias and pins
    def draw_wires(self):
        for layer, boxes in (("Metal1", self.cell.metal1), ("Metal2", self.cell.metal2)):
            for box in boxes:
                if layer == "Metal2" and not any(b0 - EPS <= box.y0 and box.y1 <= b1 + EPS
                                                 for b0, b1 in cv.METAL2_BANDS):
                    raise LayoutError(f"{self.where}: Metal2 of net {box.net} at y = {box.y0:.3f} "
                                      f"to {box.y1:.3f} enters a rail band")

                # Keep signal Metal1 M1.b clear of every wide rail, because the grid's own Metal1 runs there.
                if layer == "Metal1" and box.net not in ("VDD", "VSS") and any(
                        box.y0 < r1 + RULE["M1.b"] - EPS and box.y1 > r0 - RULE["M1.b"] + EPS
                        for _, r0, r1 in cv.RAILS_WIDE):
                    raise LayoutError(f"{self.where}: Metal1 of net {box.net} at y = {box.y0:.3f} "
                                      f"to {box.y1:.3f} enters a rail band")
                self.add_metal(layer, box.net, box.x0, box.y0, box.x1, box.y1)
        half = RULE["V1.a"] / 2
        for net, x, y in self.cell.vias:
            self.add("Via1", x - half, y - half, x + half, y + half)
            for layer in ("Metal1", "Metal2"):
                if not any(b[0] <= x - half + EPS and b[2] >= x + half - EPS and
                           b[1] <= y - half + EPS and b[3] >= y + half - EPS
                           for b in self.metal[layer].get(net, [])):
                    raise LayoutError(f"{self.where}: via of net {net} at ({x}, {y}) has no {layer} of its net")

    def draw_pins(self):
        name = self.where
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
                        raise LayoutError(f"{self.where}: {layer} of {first} and {second} touch near "
                                          f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})")

    def build(self):
        self.labels = []
        self.draw_frame()
        for strip in self.cell.strips:
            self.draw_strip(strip)
        for half in HALVES:
            self.draw_rings(half)
        self.check_crossings()
        self.draw_crossings()
        self.draw_poly()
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
    """Return whether every device kind of each half row has its ring, and the least tie-contact count of a ring."""
    closed = all({kind for kind, which, *_ in builder.rings if which == half} >=
                 {s.kind for s in builder.cell.strips if s.half == half} for half in HALVES)

    # An N+ ring closes on the NWell tie strip, so a gap in the strip within its span opens it.
    if any(kind == "pmos" and g0 < x1 - EPS and g1 > x0 + EPS
           for kind, _, x0, _, x1, _ in builder.rings for g0, g1 in builder.gaps):
        closed = False
    # count the contacts on the pieces of the tie strip that each ring closes on
    counts = []
    for kind, half, x0, _, x1, _ in builder.rings:
        index = 1 if kind == "pmos" else 0 if half == "lower" else 2
        pieces, xs = builder.tie_strips[index]
        joined = [(p0, p1) for p0, p1 in pieces if p0 < x1 - EPS and p1 > x0 + EPS]
        counts.append(sum(any(p0 - EPS <= x <= p1 + EPS for p0, p1 in joined) for x in xs))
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
    cell.source = str(path)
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
