# Hardening deck test layouts

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
          "pSD": (14, 0), "NWell": (31, 0)}
DBU = 0.001
GRID = 0.005

# device figures, in um
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.07
GATE_LENGTH = 0.13
GATE_EXTENSION = 0.18
WIDTH = 0.44
END = 0.68
INNER = 0.35
DEVICE_IMPLANT = 0.18

# ring, tie and rail figures; the ring's bottom bar is the tie strip under the rail
BAR = 0.30
TIE_Y = 0.0
RING_IMPLANT = 0.03
RING_WELL = 0.24
RAIL_BOTTOM = -0.22
RAIL_SIDE_TOP = 0.22
RAIL_SIDE_MARGIN = 0.18

# the clean cell
LEFT = 0.70
BOTTOM = 0.48
TIES = (1.095, 1.795)
RING_RIGHT = 2.89
RING_TOP = 1.40
RAIL_TOP = 0.38

# HW.TAP: the device lifted so its top corners sit 1.99 and 2.01 um from the tie contacts
TAP_BOTTOM_INSIDE = 1.605
TAP_BOTTOM_PAST = 1.625
TAP_RING_TOP = 2.55

# HW.TAP: one contact under the device and one well to its side
NEAR = 1.04
FAR = 3.95
ORDER_RING_RIGHT = 4.75

# HW.TAP: a second device far from both tie contacts
WORSE_LEFT = 2.60
WORST_RING_RIGHT = 4.80

# HW.TAP: a PMOS with ties of the substrate or of another NWell nearer than its own
OWN_WELL_RING_TOP = 2.35
SUBSTRATE_TIE_Y = 3.35
OTHER_WELL_TIE_Y = 3.90

# HW.CNT: three gates sharing two uncontacted diffusions
STACK_GATES = 3
STACK_RING_RIGHT = 3.85

# HW.RAIL and HW.RING
RAIL_TOP_NARROW = 0.375
RAIL_STEP_X = 1.95
GAP = 0.30

# HW.RAIL: a second rail of the own well above the ring, farther from the device than the one below
FAR_RAIL_Y = 1.85
NEAR_RING_TOP = 1.70
NEAR_FLIP_Y = BOTTOM + WIDTH / 2

# HW.RING: a device inside two rings, the outer one tied under the rail or the inner one
NEST_RIGHT = 3.90
NEST_TOP = 2.45
NEST_INNER = (0.60, 0.45, 3.30, 2.15)
NEST_LEFT = 1.20
NEST_BOTTOM = 1.10
NEST_TIES = (1.60, 2.30)

# ring side contacts and their strap
SIDE_CONTACTS = (0.70, 1.06)
SIDE_STRAP = 0.20

# a ring of its own above the tie strip
FLOAT_RIGHT = 2.89
FLOAT_RING = (0.60, 3.20)
FLOAT_BOTTOM = 1.70


def grown(box, by):
    x0, y0, x1, y1 = box
    return x0 - by, y0 - by, x1 + by, y1 + by


def dbu(value):
    units = round(value / DBU)
    if units % round(GRID / DBU):
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return units


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def contact(self, x, y):
        half = CONTACT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def mos(self, kind, left, bottom, gates=1, contacts=(2, 2)):
        right = left + 2 * END + gates * GATE_LENGTH + (gates - 1) * INNER
        top = bottom + WIDTH
        self.box("Activ", left, bottom, right, top)
        if kind == "pmos":
            self.box("pSD", *grown((left, bottom, right, top), DEVICE_IMPLANT))

        # gates across the strip
        for index in range(gates):
            centre = left + END + GATE_LENGTH / 2 + index * (GATE_LENGTH + INNER)
            self.box("GatPoly", centre - GATE_LENGTH / 2, bottom - GATE_EXTENSION,
                     centre + GATE_LENGTH / 2, top + GATE_EXTENSION)

        # contacts on the outer source and drain, side by side from the far ends
        middle = bottom + WIDTH / 2
        first = CONTACT_ENCLOSURE + CONTACT / 2
        step = CONTACT + CONTACT_SPACE
        for index in range(contacts[0]):
            self.contact(left + first + index * step, middle)
        for index in range(contacts[1]):
            self.contact(right - first - index * step, middle)

    def ring(self, kind, right, top, gap=0.0):
        bars = [(0, TIE_Y - BAR / 2, right, TIE_Y + BAR / 2),
                (0, TIE_Y - BAR / 2, BAR, top + BAR),
                (right - BAR, TIE_Y - BAR / 2, right, top + BAR)]
        if gap:
            middle = right / 2
            bars += [(0, top, middle - gap / 2, top + BAR), (middle + gap / 2, top, right, top + BAR)]
        else:
            bars.append((0, top, right, top + BAR))
        for bar in bars:
            self.box("Activ", *bar)
            if kind == "nmos":
                self.box("pSD", *grown(bar, RING_IMPLANT))
        if kind == "pmos":
            self.box("NWell", *grown((0, TIE_Y - BAR / 2, right, top + BAR), RING_WELL))

    def tie(self, well, y, right, xs, rail=None):
        bar = (0, y - BAR / 2, right, y + BAR / 2)
        self.box("Activ", *bar)
        if well == "sub":
            self.box("pSD", *grown(bar, RING_IMPLANT))
        else:
            self.box("NWell", *grown(bar, RING_WELL))
        for x in xs:
            self.contact(x, y)

        # a labelled rail of the tie's height over the row
        if rail:
            self.box("Metal1", *bar)
            self.label(rail, right / 2, y)

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["Metal1.text"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def rail(self, right, top, step=None, net="VSS", y=TIE_Y):
        self.box("Metal1", 0, y + RAIL_BOTTOM, right, y + RAIL_SIDE_TOP)
        if net:
            self.label(net, right / 2, y)
        if step is None:
            self.box("Metal1", RAIL_SIDE_MARGIN, y + RAIL_BOTTOM, right - RAIL_SIDE_MARGIN, y + top)
            return

        # step down to a lower top from x on
        x, lower = step
        self.box("Metal1", RAIL_SIDE_MARGIN, y + RAIL_BOTTOM, x, y + top)
        self.box("Metal1", x, y + RAIL_BOTTOM, right - RAIL_SIDE_MARGIN, y + lower)

    def mirror(self, axis):
        flip = db.Trans(db.Trans.M90, dbu(2 * axis), 0)
        for index in self.layout.layer_indexes():
            self.cell.shapes(index).transform(flip)

    def flip(self, axis):
        turn = db.Trans(db.Trans.M0, 0, dbu(2 * axis))
        for index in self.layout.layer_indexes():
            self.cell.shapes(index).transform(turn)


def ringed(layout, name, kind="nmos", lefts=(LEFT,), bottom=BOTTOM, gates=1, contacts=(2, 2), ties=TIES,
           ring_right=RING_RIGHT, ring_top=RING_TOP, gap=0.0, rail_top=RAIL_TOP, rail_step=None, mirror=False,
           rail_net=None):
    """Draw MOS inside a tie ring under a labelled supply rail, shapes in the order given; return the sketch."""
    sketch = Sketch(layout, name)
    if rail_net is None:
        rail_net = "VDD" if kind == "pmos" else "VSS"
    sketch.rail(ring_right, rail_top, rail_step, rail_net)
    sketch.ring(kind, ring_right, ring_top, gap)
    for x in ties:
        sketch.contact(x, TIE_Y)
    for left in lefts:
        sketch.mos(kind, left, bottom, gates, contacts)
    if mirror:
        sketch.mirror(ring_right / 2)
    return sketch


# HW.TAP limit
def tap_inside(layout):
    ringed(layout, "tap_inside", bottom=TAP_BOTTOM_INSIDE, ring_top=TAP_RING_TOP)


def tap_past(layout):
    ringed(layout, "tap_past", bottom=TAP_BOTTOM_PAST, ring_top=TAP_RING_TOP)


def pmos_tap_inside(layout):
    ringed(layout, "pmos_tap_inside", kind="pmos", bottom=TAP_BOTTOM_INSIDE, ring_top=TAP_RING_TOP)


def pmos_tap_past(layout):
    ringed(layout, "pmos_tap_past", kind="pmos", bottom=TAP_BOTTOM_PAST, ring_top=TAP_RING_TOP)


# HW.TAP and HW.RAIL own well only; the foreign ties lie nearer, under a narrower rail of their own
def pmos_substrate_tie(layout):
    sketch = ringed(layout, "pmos_substrate_tie", kind="pmos", bottom=TAP_BOTTOM_INSIDE, ring_top=OWN_WELL_RING_TOP)
    sketch.tie("sub", SUBSTRATE_TIE_Y, RING_RIGHT, TIES, rail="VSS")


def pmos_other_well(layout):
    sketch = ringed(layout, "pmos_other_well", kind="pmos", bottom=TAP_BOTTOM_INSIDE, ring_top=OWN_WELL_RING_TOP)
    sketch.tie("nwell", OTHER_WELL_TIE_Y, RING_RIGHT, TIES, rail="VDD")


# HW.TAP nearest contact
def tap_near_first(layout):
    ringed(layout, "tap_near_first", ties=(NEAR, FAR), ring_right=ORDER_RING_RIGHT)


def tap_far_first(layout):
    ringed(layout, "tap_far_first", ties=(FAR, NEAR), ring_right=ORDER_RING_RIGHT, mirror=True)


# HW.TAP worst device
def worst_last(layout):
    ringed(layout, "worst_last", lefts=(LEFT, WORSE_LEFT), ring_right=WORST_RING_RIGHT)


def worst_first(layout):
    ringed(layout, "worst_first", lefts=(WORSE_LEFT, LEFT), ring_right=WORST_RING_RIGHT, mirror=True)


# HW.CNT
def cnt_two(layout):
    ringed(layout, "cnt_two")


def cnt_one(layout):
    ringed(layout, "cnt_one", contacts=(2, 1))


def cnt_one_left(layout):
    ringed(layout, "cnt_one_left", contacts=(1, 2))


def cnt_none(layout):
    ringed(layout, "cnt_none", contacts=(2, 0))


def cnt_stack(layout):
    ringed(layout, "cnt_stack", gates=STACK_GATES, ring_right=STACK_RING_RIGHT)


# HW.RAIL
def rail_wide(layout):
    ringed(layout, "rail_wide")


def rail_narrow(layout):
    ringed(layout, "rail_narrow", rail_top=RAIL_TOP_NARROW)


def rail_step(layout):
    ringed(layout, "rail_step", rail_step=(RAIL_STEP_X, RAIL_TOP_NARROW))


def rail_step_narrow_first(layout):
    ringed(layout, "rail_step_narrow_first", rail_step=(RAIL_STEP_X, RAIL_TOP_NARROW), mirror=True)


# HW.RAIL nearest rail: the ring's top bar is a tie row under a second rail, one of the two rails narrow
def near_rail(layout, name, near_top, far_height, above):
    sketch = ringed(layout, name, ring_top=NEAR_RING_TOP, rail_top=near_top)
    for x in TIES:
        sketch.contact(x, FAR_RAIL_Y)
    sketch.box("Metal1", 0, FAR_RAIL_Y - BAR, RING_RIGHT, FAR_RAIL_Y - BAR + far_height)
    sketch.label("VSS", RING_RIGHT / 2, FAR_RAIL_Y)
    if above:
        sketch.flip(NEAR_FLIP_Y)


def near_rail_narrow_below(layout):
    near_rail(layout, "near_rail_narrow_below", RAIL_TOP_NARROW, 2 * BAR, above=False)


def near_rail_narrow_above(layout):
    near_rail(layout, "near_rail_narrow_above", RAIL_TOP_NARROW, 2 * BAR, above=True)


def near_rail_wide_below(layout):
    near_rail(layout, "near_rail_wide_below", RAIL_TOP, RAIL_TOP_NARROW - RAIL_BOTTOM, above=False)


def near_rail_wide_above(layout):
    near_rail(layout, "near_rail_wide_above", RAIL_TOP, RAIL_TOP_NARROW - RAIL_BOTTOM, above=True)


# HW.RING
def ring_closed(layout):
    ringed(layout, "ring_closed")


def ring_one_contact(layout):
    ringed(layout, "ring_one_contact", ties=TIES[:1])


def ring_gap(layout):
    ringed(layout, "ring_gap", gap=GAP)


# HW.RING nested rings: only one of the two is tied to the rail
def nested(layout, name, tied):
    sketch = Sketch(layout, name)
    x0, y0, x1, y1 = NEST_INNER
    sketch.ring("nmos", NEST_RIGHT, NEST_TOP)
    for bar in ((x0, y0, x1, y0 + BAR), (x0, y1 - BAR, x1, y1), (x0, y0, x0 + BAR, y1), (x1 - BAR, y0, x1, y1)):
        sketch.box("Activ", *bar)
        sketch.box("pSD", *grown(bar, RING_IMPLANT))

    # rail and contacts on the tied ring's bottom bar
    y = TIE_Y if tied == "outer" else y0 + BAR / 2
    sketch.rail(NEST_RIGHT, RAIL_TOP, y=y)
    for x in NEST_TIES:
        sketch.contact(x, y)
    sketch.mos("nmos", NEST_LEFT, NEST_BOTTOM)


def nested_tied_outer(layout):
    nested(layout, "nested_tied_outer", "outer")


def nested_tied_inner(layout):
    nested(layout, "nested_tied_inner", "inner")


# HW.RAIL and HW.TAP: contacts on the ring's side strapped to the rail beside the device
def side_strap(layout):
    sketch = ringed(layout, "side_strap")
    for y in SIDE_CONTACTS:
        sketch.contact(BAR / 2, y)
    sketch.box("Metal1", BAR / 2 - SIDE_STRAP / 2, TIE_Y, BAR / 2 + SIDE_STRAP / 2, SIDE_CONTACTS[-1] + CONTACT)


# HW.TAP and HW.RING: a contacted ring with Metal1 of its own, tied to nothing but the substrate
def floating_ring(layout):
    sketch = Sketch(layout, "floating_ring")
    sketch.rail(FLOAT_RIGHT, RAIL_TOP)
    sketch.tie("sub", TIE_Y, FLOAT_RIGHT, TIES)
    y0, y1 = FLOAT_RING
    for bar in ((0, y0, FLOAT_RIGHT, y0 + BAR), (0, y1 - BAR, FLOAT_RIGHT, y1),
                (0, y0, BAR, y1), (FLOAT_RIGHT - BAR, y0, FLOAT_RIGHT, y1)):
        sketch.box("Activ", *bar)
        sketch.box("pSD", *grown(bar, RING_IMPLANT))
    for x in TIES:
        sketch.contact(x, y0 + BAR / 2)
        sketch.contact(x, y1 - BAR / 2)
    sketch.box("Metal1", 0, y0 - 0.03, FLOAT_RIGHT, y0 + BAR + 0.03)
    sketch.box("Metal1", 0, y1 - BAR - 0.03, FLOAT_RIGHT, y1 + 0.03)
    sketch.mos("nmos", LEFT, FLOAT_BOTTOM)


# every rule that needs a rail: the clean cell with its rail unlabelled
def unlabelled_rail(layout):
    ringed(layout, "unlabelled_rail", rail_net="")


# a PMOS drawn without its NWell, which the deck cannot classify
def pmos_without_well(layout):
    sketch = Sketch(layout, "pmos_without_well")
    sketch.rail(RING_RIGHT, RAIL_TOP)
    sketch.tie("sub", TIE_Y, RING_RIGHT, TIES)
    sketch.mos("pmos", LEFT, BOTTOM)


# a GatPoly island over the whole of its Activ, a gate with no source or drain, beside a measured MOS
def measured_neighbour(layout):
    ringed(layout, "measured_neighbour")


def gate_without_diffusion(layout):
    sketch = Sketch(layout, "gate_without_diffusion")
    sketch.rail(RING_RIGHT, RAIL_TOP)
    sketch.tie("sub", TIE_Y, RING_RIGHT, TIES)
    sketch.box("Activ", LEFT, BOTTOM, LEFT + 2 * END, BOTTOM + WIDTH)
    sketch.box("GatPoly", LEFT - GATE_EXTENSION, BOTTOM - GATE_EXTENSION,
               LEFT + 2 * END + GATE_EXTENSION, BOTTOM + WIDTH + GATE_EXTENSION)


# a gate over the end of its Activ, with a source and no drain, in a ring beside a measured MOS
def gate_at_diffusion_end(layout):
    sketch = ringed(layout, "gate_at_diffusion_end", ring_right=WORST_RING_RIGHT)
    right = WORSE_LEFT + END + GATE_LENGTH
    sketch.box("Activ", WORSE_LEFT, BOTTOM, right, BOTTOM + WIDTH)
    sketch.box("GatPoly", right - GATE_LENGTH, BOTTOM - GATE_EXTENSION, right + GATE_EXTENSION,
               BOTTOM + WIDTH + GATE_EXTENSION)


# one file per rule fired, so each deck run prints one rule list
GROUPS = {
    "clean": (tap_inside, pmos_tap_inside, pmos_substrate_tie, pmos_other_well, tap_near_first, tap_far_first,
              cnt_two, cnt_stack, rail_wide, near_rail_wide_below, near_rail_wide_above, ring_closed,
              nested_tied_outer, nested_tied_inner, side_strap),
    "tap": (tap_past, pmos_tap_past, worst_last, worst_first),
    "cnt": (cnt_one, cnt_one_left, cnt_none),
    "rail": (rail_narrow, rail_step, rail_step_narrow_first, near_rail_narrow_below, near_rail_narrow_above),
    "ring": (ring_one_contact, ring_gap),
    "floating": (floating_ring,),
    "unlabelled": (unlabelled_rail,),
    "unclaimed": (pmos_without_well,),
    "undeviced": (measured_neighbour, gate_without_diffusion),
    "one_sided": (gate_at_diffusion_end,),
}


def write(folder):
    """Write one GDS per group into folder and return the paths by group."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for group, cases in GROUPS.items():
        layout = db.Layout()
        layout.dbu = DBU
        for case in cases:
            case(layout)
        paths[group] = folder / f"harden_{group}.gds"
        layout.write(str(paths[group]))
        print(f"harden_draw: wrote {paths[group]} ({', '.join(case.__name__ for case in cases)})")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python tests/cases/harden_draw.py OUTDIR", file=sys.stderr)
        sys.exit(2)
    write(sys.argv[1])
