# Stick diagram to layout

import argparse
import importlib.util
import math
import sys
from dataclasses import dataclass, field, replace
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
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i": 0.30, "pSD.j": 0.30,
    "NW.b": 0.62, "NW.c": 0.31, "NW.e": 0.24, "NW.f": 0.24,
}

# guard-ring columns, from the cell's side edges; the P+ substrate-tie ring's pSD
# keeps pSD.b to a neighbour's mirrored ring across the cell edge
PTIE_RING_X = (0.185, 0.485)

# PMOS implant at the side edges reaches past the P+ ring's pSD by pSD.a, so the
# joint between the two implants is no pinch under pSD.a
EDGE_PSD_X = PTIE_RING_X[0] - RULE["pSD.c1"] + RULE["pSD.a"] + 0.01
# N+ NWell-tie ring column wide enough that the implants on both sides keep pSD.b
NTIE_RING_X = (EDGE_PSD_X + RULE["pSD.d1"], EDGE_PSD_X + RULE["pSD.a"] - RULE["pSD.d1"])

# NWell island edge at a slice edge between slices, NW.e outside the N+ ring column
NWELL_SLICE_INSET = NTIE_RING_X[0] - RULE["NW.e"]

# NMOS strips up to this width share one top edge and one row of gate pads
NMOS_TOP_WIDTH = 0.44

EPS = 1e-6
SUPPLIES = ("VDD", "VSS")
RULES_PATH = Path(__file__).resolve().parent.parent / "rules" / "hardening.toml"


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
class Slice:
    name: str
    width: float
    strips: list
    shared: list = field(default_factory=list)
    output: str = ""
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    tie_gaps: list = field(default_factory=list)
    poly: list = field(default_factory=list)


@dataclass
class Place:
    slice: Slice
    x: float
    suffix: str = ""


@dataclass
class Part:
    x0: float
    x1: float
    place: Place = None

    @property
    def copy(self):
        return self.place is not None and self.place.suffix != ""

    @property
    def title(self):
        if self.place is None:
            return "cell"
        if self.copy:
            return f"copy {self.place.suffix} of slice {self.place.slice.name}"
        return f"slice {self.place.slice.name}"


@dataclass
class Cell:
    name: str
    sites: int
    strips: list = field(default_factory=list)
    metal1: list = field(default_factory=list)
    metal2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    tie_contacts: dict = field(default_factory=dict)
    crossings: list = field(default_factory=list)
    tie_gaps: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    slices: list = field(default_factory=list)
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


# slices and their copies
def copy_net(net, place):
    """Name a slice's net in one placement: supplies and shared nets keep their name, the rest take the suffix."""
    if net in SUPPLIES or net in place.slice.shared:
        return net
    return f"{net}{place.suffix}"


def placed_box(box, place):
    return Box(copy_net(box.net, place), box.x0 + place.x, box.y0, box.x1 + place.x, box.y1)


def flatten(cell, where):
    """Return the cell with every slice placed in cell coordinates, its parts, and the part of each strip."""
    width = snap(cell.sites * cv.SITE_WIDTH)
    if not cell.slices:
        return cell, [Part(0.0, width)], [0] * len(cell.strips)
    if cell.strips:
        raise LayoutError(f"{where}: a cell built from slices draws its strips in the slices, not in the cell")
    flat = Cell(cell.name, cell.sites, metal1=list(cell.metal1), metal2=list(cell.metal2), vias=list(cell.vias),
                pins=dict(cell.pins), tie_contacts=dict(cell.tie_contacts), crossings=list(cell.crossings),
                tie_gaps=list(cell.tie_gaps), poly=list(cell.poly), source=cell.source)
    parts, owners = [], []
    for place in sorted(cell.slices, key=lambda p: p.x):
        shape, x = place.slice, place.x
        index = len(parts)
        parts.append(Part(snap(x), snap(x + shape.width), place))
        for strip in shape.strips:
            flat.strips.append(replace(strip, gates=[g + x for g in strip.gates],
                                       nets=[copy_net(n, place) for n in strip.nets]))
            owners.append(index)
        flat.metal1 += [placed_box(b, place) for b in shape.metal1]
        flat.metal2 += [placed_box(b, place) for b in shape.metal2]
        flat.poly += [placed_box(b, place) for b in shape.poly]
        flat.vias += [(copy_net(net, place), vx + x, vy) for net, vx, vy in shape.vias]
        flat.crossings += [Crossing(copy_net(c.net, place), c.x + x) for c in shape.crossings]
        flat.tie_gaps += [(g0 + x, g1 + x) for g0, g1 in shape.tie_gaps]
    return flat, parts, owners


def least_gap():
    """Return the least space between the edges of two slices and the rule that sets it."""
    limits = {
        "NW.b": RULE["NW.b"] - 2 * NWELL_SLICE_INSET,
        "Act.b": RULE["Act.b"] - 2 * PTIE_RING_X[0],
        "pSD.b": RULE["pSD.b"] - 2 * (PTIE_RING_X[0] - RULE["pSD.c1"]),
    }
    rule = max(limits, key=limits.get)
    return snap_up(max(limits[rule], 0.0)), rule


def snap_up(value, pitch=None):
    pitch = pitch or cv.GRID
    return round(math.ceil(value / pitch - 1e-6) * pitch, 6)


def strip_rows(strip):
    if strip.kind == "nmos":
        # A narrower strip keeps the top of a 0.44 um one, so its contacts stay M1.b clear of the wide rail.
        y0 = cv.TIE_PSD[0][1] + RULE["pSD.j"] + max(NMOS_TOP_WIDTH - strip.width, 0.0)
        return y0, y0 + strip.width
    if strip.kind == "pmos":
        y1 = cv.PSD_EDGE[0][1] - RULE["pSD.i"]
        return y1 - strip.width, y1
    return None


def strip_spans(strip):
    """Return the x span of each source and drain region of a strip, from left to right."""
    half = strip.length / 2
    gates = strip.gates
    left_end, right_end = strip_ends(strip)
    spans = [(gates[0] - half - left_end, gates[0] - half)]
    spans += [(left + half, right - half) for left, right in zip(gates, gates[1:])]
    spans.append((gates[-1] + half, gates[-1] + half + right_end))
    return spans


def strip_ends(strip):
    """Return the lengths of a strip's left and right end diffusions; a single end serves both."""
    if isinstance(strip.end, (tuple, list)):
        return tuple(strip.end)
    return strip.end, strip.end


def strip_junctions(strip):
    """Return the source and drain regions of a strip's non-supply nets, as (net, x0, y0, x1, y1)."""
    rows = strip_rows(strip)
    if rows is None:
        return []
    y0, y1 = rows
    if strip.half == "upper":
        y0, y1 = cv.CELL_HEIGHT - y1, cv.CELL_HEIGHT - y0
    return [(net, x0, y0, x1, y1) for net, (x0, x1) in zip(strip.nets[0::2], strip_spans(strip))
            if net not in SUPPLIES]


def box_distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0.0)
    dy = max(second[1] - first[3], first[1] - second[3], 0.0)
    return math.hypot(dx, dy)


def least_pitch(shape, rules=None):
    """Return the least pitch of copies of a slice, in whole tie-contact pitches, and the rule that sets it."""
    gap, rule = least_gap()
    pitch = shape.width + gap
    limit = (rules or load_rules(RULES_PATH))["HW.SEP"].limit
    junctions = [j[1:] for strip in shape.strips for j in strip_junctions(strip)]

    # the copy to the right must clear every junction of the copy to the left by HW.SEP
    for left in junctions:
        for right in junctions:
            rise = max(right[1] - left[3], left[1] - right[3], 0.0)
            if rise >= limit:
                continue
            need = left[2] - right[0] + math.sqrt(limit ** 2 - rise ** 2)
            if need > pitch + EPS:
                pitch, rule = need, "HW.SEP"
    return snap_up(pitch, cv.TIE_CONTACT_PITCH), rule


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
    part: int = 0


@dataclass
class Diffusion:
    kind: str
    net: str
    x0: float
    x1: float
    y0: float
    y1: float
    contacts: list
    part: int = 0


class Builder:
    def __init__(self, cell, rules=None):
        self.where = cell.source or cell.name
        self.stick = cell
        self.rules = rules
        self.cell, self.parts, self.owners = flatten(cell, self.where)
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
        self.part = 0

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
        self.gaps = sorted(self.crossing_gaps() + self.slice_cuts())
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
        for x0, x1 in self.islands():
            self.add("NWell", x0, cv.NWELL_BOTTOM, x1, cv.NWELL_TOP)
        edge = EDGE_PSD_X
        for part in self.parts:
            for y0, y1 in cv.PSD_EDGE:
                self.add("pSD", part.x0 - cv.PSD_EDGE_OVERHANG, y0, part.x0 + edge, y1)
                self.add("pSD", part.x1 - edge, y0, part.x1 + cv.PSD_EDGE_OVERHANG, y1)

        # fill the PMOS implant across the gap between slices, so the two edge pieces leave no space under pSD.b
        for left, right in zip(self.parts, self.parts[1:]):
            for y0, y1 in cv.PSD_EDGE:
                self.add("pSD", left.x1 - edge, y0, right.x0 + edge, y1)

    def islands(self):
        """Return the NWell islands, one per part, reaching past the cell's side edges as the kit's band does."""
        spans = []
        for part in self.parts:
            x0 = -cv.NWELL_SIDE_OVERHANG if part.x0 < EPS else part.x0 + NWELL_SLICE_INSET
            x1 = self.width + cv.NWELL_SIDE_OVERHANG if part.x1 > self.width - EPS else part.x1 - NWELL_SLICE_INSET
            spans.append((x0, x1))
        return spans

    def slice_cuts(self):
        """Cut the NWell tie strip between slices, NW.e inside each island, since N+ Activ outside NWell is a diode."""
        inset = NWELL_SLICE_INSET + RULE["NW.e"]
        return [(left.x1 - inset, right.x0 + inset) for left, right in zip(self.parts, self.parts[1:])]

    def crossing_gaps(self):
        """Return the gaps of the NWell tie strip, each holding the crossings that pass it."""
        gaps = sorted(tuple(gap) for gap in self.cell.tie_gaps)
        for g0, g1 in gaps:
            if g0 < -EPS or g1 > self.width + EPS or g1 - g0 < EPS:
                raise LayoutError(f"{self.where}: tie strip gap from {g0} to {g1} is not inside the cell")
        half = RULE["Gat.a"] / 2 + RULE["Gat.d"]
        pad = RULE["Cnt.a"] / 2 + RULE["Cnt.d"]
        cut = gaps + self.slice_cuts()
        for crossing in self.cell.crossings:
            part = self.part_at(crossing.x)
            edge = "cell edge" if part.place is None else f"edge of {part.title}"
            if crossing.x - pad < part.x0 + RULE["Gat.b"] / 2 - EPS or \
                    crossing.x + pad > part.x1 - RULE["Gat.b"] / 2 + EPS:
                raise LayoutError(f"{self.where}: crossing of {crossing.net} at x = {crossing.x} puts its pad "
                                  f"closer than Gat.b / 2 to the {edge}")
            if not any(g0 - EPS <= crossing.x - half and crossing.x + half <= g1 + EPS for g0, g1 in cut):
                raise LayoutError(f"{self.where}: crossing of {crossing.net} at x = {crossing.x} has no gap in the "
                                  f"tie strip from {crossing.x - half:.3f} to {crossing.x + half:.3f}")
        return gaps

    def part_at(self, x):
        """Return the part that holds x, or the nearest one."""
        return min(self.parts, key=lambda p: max(p.x0 - x, x - p.x1, 0.0))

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
        rows = strip_rows(strip)
        if rows is None:
            raise LayoutError(f"{self.where}: strip kind {strip.kind!r} is neither nmos nor pmos")
        return rows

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
        spans = strip_spans(strip)
        part = self.parts[self.part]
        if part.place is not None and (spans[0][0] < part.x0 - EPS or spans[-1][1] > part.x1 + EPS):
            raise LayoutError(f"{name}: {strip.kind} strip from x = {spans[0][0]:.3f} to {spans[-1][1]:.3f} "
                              f"reaches out of {part.title}")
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
                                       *self.oriented(y0, y1), self.part))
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
            self.diffusions.append(Diffusion(strip.kind, net, x0, x1, *self.oriented(y0, y1), [], self.part))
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
        self.diffusions.append(Diffusion(strip.kind, net, x0, x1, *self.oriented(y0, y1), contacts, self.part))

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
            key = self.part, strip.half, "nmos"
            self.pad_top[key] = max(pad1, self.pad_top.get(key, pad1))
        else:
            pad1 = y0 - RULE["Gat.d"]
            pad0 = pad1 - 2 * pad_half
            self.add("GatPoly", x - half, pad1, x + half, y1 + RULE["Gat.c"])
            key = self.part, strip.half, "pmos"
            self.pad_top[key] = min(pad0, self.pad_top.get(key, pad0))
        wide = max(pad_half, half)
        self.add("GatPoly", x - wide, pad0, x + wide, pad1)
        cy = (pad0 + pad1) / 2
        self.contact(x, cy)
        self.add_metal("Metal1", net, x - RULE["Cnt.a"] / 2, cy - RULE["Cnt.a"] / 2 - RULE["M1.c1"],
                       x + RULE["Cnt.a"] / 2, cy + RULE["Cnt.a"] / 2 + RULE["M1.c1"])

    # guard rings, each half row of each part in its own
    def part_strips(self, index, half):
        return [s for s, owner in zip(self.cell.strips, self.owners) if owner == index and s.half == half]

    def draw_rings(self, index, half):
        part = self.parts[index]
        left, right = part.x0, part.x1
        kinds = {s.kind for s in self.part_strips(index, half)}
        band = RULE["Act.a"]
        self.flip = half == "upper"
        if "nmos" in kinds:
            top0 = self.pad_top[index, half, "nmos"] + RULE["Gat.d"]
            top1 = top0 + band
            bottom = cv.TIES[0][2]
            a, b = PTIE_RING_X
            for x0, x1 in ((left + a, left + b), (right - b, right - a)):
                self.add("Activ", x0, bottom, x1, top1)
            self.add("Activ", left + a, top0, right - a, top1)
            # join the ring's pSD to the PMOS implant at the side edges, because a gap
            # between them would be narrower than pSD.b
            grow = RULE["pSD.c1"]
            psd_top = cv.PSD_EDGE[0][0]
            if psd_top - (top0 - grow) < RULE["pSD.a"] - EPS:
                raise LayoutError(f"{self.where}: P+ ring at y = {top0:.3f} leaves pSD under pSD.a")
            self.add("pSD", left + a - grow, top0 - grow, right - a + grow, psd_top)
            for x0, x1 in ((left + a - grow, left + b + grow), (right - b - grow, right - a + grow)):
                self.add("pSD", x0, bottom, x1, psd_top)
            y0, y1 = self.oriented(bottom, top1)
            self.rings.append(("nmos", half, left + a, y0, right - a, y1))
        if "pmos" in kinds:
            bottom1 = self.pad_top[index, half, "pmos"] - RULE["Gat.d"]
            bottom0 = bottom1 - band
            top = cv.TIES[1][2]
            a, b = NTIE_RING_X
            if bottom0 - cv.NWELL_BOTTOM < RULE["NW.e"] - EPS:
                raise LayoutError(f"{self.where}: N+ ring at y = {bottom0:.3f} is closer than NW.e to the NWell edge")
            for x0, x1 in ((left + a, left + b), (right - b, right - a)):
                self.add("Activ", x0, bottom0, x1, top)
            self.add("Activ", left + a, bottom0, right - a, bottom1)
            grow = RULE["pSD.d1"]
            self.add("pSD", left + b + grow, bottom1 + grow, right - b - grow, cv.PSD_EDGE[0][1])
            y0, y1 = self.oriented(bottom0, cv.TIES[1][3])
            self.rings.append(("pmos", half, left + a, y0, right - a, y1))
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

    # slices and their copies
    def check_slices(self):
        """Refuse overlapping slices, an open cell edge, copies off the tie-contact pitch and islands under NW.b."""
        if not self.stick.slices:
            return
        name = self.where
        seen = {}
        for part in self.parts:
            place = part.place
            if not on_grid(place.x, cv.GRID) or not on_grid(place.slice.width, cv.GRID):
                raise LayoutError(f"{name}: {part.title} at x = {place.x} is off the {cv.GRID} um grid")
            key = place.slice.name, place.suffix
            if key in seen:
                raise LayoutError(f"{name}: {part.title} is placed twice, at x = {seen[key]} and {place.x}")
            seen[key] = place.x
        for left, right in zip(self.parts, self.parts[1:]):
            if right.x0 < left.x1 - EPS:
                raise LayoutError(f"{name}: {right.title} from x = {right.x0:.3f} to {right.x1:.3f} lies over "
                                  f"{left.title} from x = {left.x0:.3f} to {left.x1:.3f}")
        if self.parts[0].x0 > EPS or abs(self.parts[-1].x1 - self.width) > EPS:
            raise LayoutError(f"{name}: slices span x = {self.parts[0].x0:.3f} to {self.parts[-1].x1:.3f}, "
                              f"not the cell's 0 to {self.width:.3f}")

        # copies of one slice see the same tie contacts only a whole tie-contact pitch apart
        firsts = {}
        for part in self.parts:
            if not part.copy:
                continue
            first = firsts.setdefault(part.place.slice.name, part)
            if not on_grid(part.x0 - first.x0, cv.TIE_CONTACT_PITCH):
                raise LayoutError(f"{name}: {part.title} at x = {part.x0:.3f} is not a whole {cv.TIE_CONTACT_PITCH} um "
                                  f"tie-contact pitch from {first.title} at x = {first.x0:.3f}, so their tie "
                                  f"contacts would differ")

        islands = self.islands()
        for index, (left, right) in enumerate(zip(self.parts, self.parts[1:])):
            space = islands[index + 1][0] - islands[index][1]
            if space < RULE["NW.b"] - EPS:
                raise LayoutError(f"{name}: NWell islands of {left.title} and {right.title} are {space:.3f} um "
                                  f"apart, under NW.b {RULE['NW.b']} um")

    def check_copies(self):
        """Refuse junctions of different copies closer than HW.SEP and routes to the voter of unequal length."""
        if not any(part.copy for part in self.parts):
            return
        rules = self.rules or load_rules(RULES_PATH)
        limit = rules["HW.SEP"].limit
        distance, first, second = copy_separation(self)
        if distance < limit - EPS:
            raise LayoutError(f"{self.where}: junctions of {first.net} and {second.net} in different copies are "
                              f"{distance:.3f} um apart, under HW.SEP {limit:g} um")
        for routes in route_lengths(self).values():
            lengths = sorted(routes.values())
            if lengths[-1] - lengths[0] <= cv.ROUTE_MATCH_TOLERANCE + EPS:
                continue
            middle = lengths[len(lengths) // 2]
            net, length = max(routes.items(), key=lambda item: abs(item[1] - middle))
            others = ", ".join(f"{n} {v:.3f}" for n, v in routes.items() if n != net)
            raise LayoutError(f"{self.where}: route of {net} to the voter is {length:.3f} um against {others} um, "
                              f"more than ROUTE_MATCH_TOLERANCE {cv.ROUTE_MATCH_TOLERANCE} um apart")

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
        self.check_slices()
        self.draw_frame()
        for strip, owner in zip(self.cell.strips, self.owners):
            self.part = owner
            self.draw_strip(strip)
        self.part = 0
        for index in range(len(self.parts)):
            for half in HALVES:
                self.draw_rings(index, half)
        self.check_crossings()
        self.draw_crossings()
        self.draw_poly()
        self.draw_wires()
        self.draw_pins()
        self.check_shorts()
        self.check_copies()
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

    # a PMOS is tapped only by the contacts of its own NWell island
    if well == "nwell" and len(builder.parts) > 1:
        part = builder.parts[diffusion.part]
        points = [(x, y) for x, y in points if part.x0 <= x <= part.x1]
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
    def inside(ring, part):
        return part.x0 - EPS <= ring[2] and ring[4] <= part.x1 + EPS

    closed = all({ring[0] for ring in builder.rings if ring[1] == half and inside(ring, part)} >=
                 {s.kind for s in builder.part_strips(index, half)}
                 for index, part in enumerate(builder.parts) for half in HALVES)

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
    separation = copy_separation(builder)[0]
    if math.isfinite(separation):
        values["HW.SEP"] = separation
    return values


def copy_separation(builder):
    """Return the least distance between junctions of different copies, and the two junctions."""
    best = (math.inf, None, None)
    junctions = [(builder.parts[d.part].place.suffix, d) for d in builder.diffusions
                 if builder.parts[d.part].copy and d.net not in SUPPLIES]
    for i, (suffix, first) in enumerate(junctions):
        for other, second in junctions[i + 1:]:
            if other == suffix:
                continue
            distance = box_distance((first.x0, first.y0, first.x1, first.y1),
                                    (second.x0, second.y0, second.x1, second.y1))
            if distance < best[0]:
                best = (distance, first, second)
    return best


def route_lengths(builder):
    """Return, per copied slice, the summed long sides of each copy's output Metal1 and Metal2 outside its slice."""
    routes = {}
    for part in builder.parts:
        if not part.copy or not part.place.slice.output:
            continue
        net = copy_net(part.place.slice.output, part.place)
        length = 0.0
        for layer in ("Metal1", "Metal2"):
            for x0, y0, x1, y1 in builder.metal[layer].get(net, []):
                for a, b in ((x0, min(x1, part.x0)), (max(x0, part.x1), x1)):
                    if b - a > EPS:
                        length += max(b - a, y1 - y0)
        routes.setdefault(part.place.slice.name, {})[net] = round(length, 6)
    return {name: nets for name, nets in routes.items() if len(nets) > 1}


def slice_values(builder):
    """Return the least NWell space between slices, and the pitch of each copied slice against its least."""
    islands = builder.islands()
    spaces = [right[0] - left[1] for left, right in zip(islands, islands[1:])]
    pitches = {}
    for part in builder.parts:
        if part.copy:
            pitches.setdefault(part.place.slice.name, (part.place.slice, []))[1].append(part.x0)
    return min(spaces, default=None), pitches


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


def load_stick(cell_name, root=Path("."), path=None):
    path = Path(path) if path else root / "cells" / cell_name / "stick.py"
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
    if not builder.stick.slices:
        return lines, values

    # slices, their NWell spaces, pitches and routes
    space, pitches = slice_values(builder)
    if space is not None:
        lines.append(f"  {'NW.b':9s} {space:9.3f}   limit min {RULE['NW.b']:g}, NWell space between slices")
    for name, (shape, xs) in pitches.items():
        least, rule = least_pitch(shape, rules)
        steps = sorted(round(b - a, 6) for a, b in zip(sorted(xs), sorted(xs)[1:]))
        pitch = f"pitch {steps[0]:.2f} um" if steps else "one copy"
        lines.append(f"  slice {name}: {len(xs)} copies, {pitch}, least pitch {least:.2f} um set by {rule}")
    for name, routes in route_lengths(builder).items():
        shown_routes = ", ".join(f"{net} {length:.3f}" for net, length in routes.items())
        lines.append(f"  routes of slice {name} to the voter: {shown_routes} um, "
                     f"tolerance {cv.ROUTE_MATCH_TOLERANCE} um")
    return lines, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.layout")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--stick", help="stick diagram to draw instead of cells/CELL/stick.py")
    parser.add_argument("--rules", default="rules/hardening.toml")
    args = parser.parse_args(argv)
    try:
        rules = load_rules(args.rules)
        cell, path = load_stick(args.cell, path=args.stick)
        print(f"hiward.layout: drawing {args.cell} from {path}")
        builder = Builder(cell, rules).build()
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
