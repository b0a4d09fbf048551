# hiward_tmrdfrq_1 stick diagram

from hiward.conventions import CELL_HEIGHT
from hiward.layout import Box, Cell, Crossing, Place, Slice, Strip, hline, rect, vline

# Metal2 tracks of a half row, lower-row y; the upper row uses their mirror images
TRACK_A, TRACK_B, TRACK_K, TRACK_E, TRACK_F, TRACK_H = 0.74, 1.15, 1.63, 2.04, 2.45, 2.86

# Copy slice and pitch. The PMOS leaves of cn and cp at both slice edges set the pitch by HW.SEP, and
# the voter sits NW.b after copy 1 with copy 2 on the next whole tie-contact pitch.
WIDTH = 11.04
PITCH = 11.52
VOTER_X = 22.65
LAST_X = 28.80


def up(y):
    return CELL_HEIGHT - y


def mirrored(boxes):
    """Return lower-row boxes reflected into the upper row."""
    return [Box(b.net, b.x0, up(b.y1), b.x1, up(b.y0)) for b in boxes]


def mirrored_vias(vias):
    return [(net, x, up(y)) for net, x, y in vias]


# Clock and reset buffers and the master latch in the upper half row, drawn in lower-row coordinates
# and mirrored
MASTER_METAL1 = [
    # CLK from its Metal2 track in the edge zone to the first gate
    rect("CLK", 0.16, 0.595, 0.37, 1.22),
    rect("CLK", 0.16, 1.06, 1.545, 1.22),
    vline("CLK", 1.44, 1.01, 2.30),

    # cn from both diffusions to its crossing
    rect("cn", 0.16, 1.70, 1.155, 1.90),
    rect("cn", 0.945, 1.70, 1.155, 3.23),
    vline("cn", 1.865, 0.595, 2.185),

    # reset inverter and r into both NOR gates; RESET_B reaches the pin grid beside its gate
    vline("r", 2.29, 1.01, 2.595),
    vline("RESET_B", 3.14, 1.01, 3.005),
    rect("RESET_B", 2.80, 1.01, 3.245, 1.275),
    rect("r", 3.425, 0.595, 3.635, 3.24),
    rect("r", 3.425, 1.70, 4.945, 1.90),
    vline("r", 4.84, 1.01, 2.49),

    # master NOR output, and its P leaf down to the keeper's mb pad
    vline("mb", 5.265, 0.595, 1.295),
    vline("ma", 5.69, 1.01, 2.595),
    rect("mb", 6.005, 1.005, 6.215, 3.23),
    rect("mb", 6.005, 2.28, 6.95, 2.44),

    # master latch and cp inverter
    vline("D", 6.87, 1.01, 1.775),
    vline("cn", 7.35, 1.01, 2.49),
    rect("ma", 7.635, 0.595, 7.845, 3.24),
    vline("cp", 8.25, 1.01, 2.595),
    rect("mb", 8.535, 1.005, 8.925, 1.295),
    vline("D", 8.73, 1.485, 2.49),
    vline("cn", 9.58, 1.01, 2.30),
    rect("cp", 9.865, 0.595, 10.075, 3.24),

    # mb to its crossing
    rect("mb", 10.72, 1.045, 10.88, 1.93),
    rect("mb", 10.335, 1.045, 10.88, 1.255),
]

MASTER_METAL2 = [
    hline("cn", TRACK_E, 0.905, 9.725),
    hline("r", TRACK_F, 2.145, 3.675),
    hline("ma", TRACK_F, 5.545, 7.885),
    hline("cp", TRACK_F, 8.105, 10.115),
    hline("mb", TRACK_B, 5.12, 10.625),
]

MASTER_VIAS = [
    ("CLK", 0.265, TRACK_A),
    ("cn", 1.05, TRACK_E), ("cn", 1.865, TRACK_E), ("cn", 7.35, TRACK_E), ("cn", 9.58, TRACK_E),
    ("r", 2.29, TRACK_F), ("r", 3.53, TRACK_F),
    ("RESET_B", 3.14, TRACK_H),
    ("ma", 5.69, TRACK_F), ("ma", 7.74, TRACK_F),
    ("cp", 8.25, TRACK_F), ("cp", 9.97, TRACK_F),
    ("mb", 5.265, TRACK_B), ("mb", 6.11, TRACK_B), ("mb", 8.73, TRACK_B), ("mb", 10.48, TRACK_B),
    ("D", 6.87, TRACK_K), ("D", 8.73, TRACK_K),
]

# Slave and its local clock inverter in the lower half row, fed by the crossed cn and mb
SLAVE_METAL1 = [
    # cn from its crossing to the cs inverter, and up to both Metal2 tracks
    rect("cn", 0.16, 1.005, 0.37, 2.595),
    rect("cn", 0.16, 1.70, 1.545, 1.90),
    vline("cn", 1.44, 1.01, 2.49),
    rect("cs", 1.725, 0.595, 1.935, 3.24),

    # slave inverter, its sb into the keeper's data gate
    vline("sa", 3.14, 1.01, 2.49),
    rect("sb", 3.425, 0.595, 3.635, 3.24),
    rect("sb", 3.425, 1.70, 4.945, 1.90),
    vline("sb", 4.84, 1.01, 2.49),

    # clock pads of the keeper and the slave input stage
    rect("cn", 5.125, 1.005, 5.515, 1.295),
    vline("cs", 5.32, 1.485, 2.49),
    rect("sa", 5.695, 0.595, 5.905, 3.24),
    vline("cs", 6.28, 1.01, 1.775),
    vline("cn", 6.28, 2.05, 2.595),

    # mb from its crossing
    vline("mb", 6.76, 1.01, 2.49),
    rect("mb", 6.655, 1.70, 10.88, 1.90),
]

SLAVE_METAL2 = [
    hline("cn", TRACK_B, 0.12, 5.465),
    hline("cn", TRACK_F, 0.12, 6.425),
    hline("cs", TRACK_K, 1.685, 6.425),
    hline("sa", TRACK_E, 2.995, 5.945),
]

SLAVE_VIAS = [
    ("cn", 0.265, TRACK_B), ("cn", 0.265, TRACK_F), ("cn", 5.32, TRACK_B), ("cn", 6.28, TRACK_F),
    ("cs", 1.83, TRACK_K), ("cs", 5.32, TRACK_K), ("cs", 6.28, TRACK_K),
    ("sa", 3.14, TRACK_E), ("sa", 5.80, TRACK_E),
]

COPY = Slice(
    name="copy",
    width=WIDTH,
    shared=["D", "CLK", "RESET_B"],
    output="sb",
    strips=[
        # upper half row: clock NOR and reset inverter, then master NOR, master latch and cp inverter
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44, 2.29, 3.14],
              nets=["VSS", "CLK", "cn", "r", "VSS", "RESET_B", "r"], half="upper"),
        # The cn leaf is the shortest that keeps M1.b to the CLK pad, so the copies keep HW.SEP at this
        # pitch; the r leaf is longer to clear the RESET_B column's via.
        Strip("pmos", width=0.72, length=0.13, end=(0.36, 0.48), gates=[1.44, 2.29, 3.14],
              nets=["cn", "CLK", "clock_n_p", "r", "VDD", "RESET_B", "r"], half="upper"),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[4.84, 5.69, 6.87, 7.35, 8.25, 8.73, 9.58],
              nets=["VSS", "r", "mb", "ma", "VSS", "D", "master_in_n", "cn", "ma", "cp", "master_keep_n", "mb",
                    "VSS", "cn", "cp"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.48, gates=[4.84, 5.69],
              nets=["VDD", "r", "master_p", "ma", "mb"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.36, gates=[6.87, 7.35, 8.25, 8.73, 9.58],
              nets=["VDD", "mb", "master_keep_p", "cn", "ma", "cp", "master_in_p", "D", "VDD", "cn", "cp"],
              half="upper"),

        # lower half row: cs inverter, slave inverter, slave keeper and input stage around sa
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44], nets=["VSS", "cn", "cs"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44], nets=["VDD", "cn", "cs"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[3.14], nets=["VSS", "sa", "sb"]),
        Strip("pmos", width=0.72, length=0.13, end=0.48, gates=[3.14], nets=["VDD", "sa", "sb"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[4.84, 5.32, 6.28, 6.76],
              nets=["VSS", "sb", "slave_keep_n", "cn", "sa", "cs", "slave_in_n", "mb", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[4.84, 5.32, 6.28, 6.76],
              nets=["VDD", "sb", "slave_keep_p", "cs", "sa", "cn", "slave_in_p", "mb", "VDD"]),
    ],
    crossings=[Crossing("cn", 0.24), Crossing("mb", WIDTH - 0.24)],
    tie_gaps=[(0.0, 0.375), (WIDTH - 0.375, WIDTH)],
    metal1=mirrored(MASTER_METAL1) + SLAVE_METAL1,
    metal2=mirrored(MASTER_METAL2) + SLAVE_METAL2,
    vias=mirrored_vias(MASTER_VIAS) + SLAVE_VIAS,
)

# Voter as in hiward_maj3_1 with its contacted gaps closed to 0.85 um: stacks of sb0 and sb1, sb1 and
# sb2, sb2 and sb0 in the lower half row, the two-finger output inverter in the upper
VOTER = Slice(
    name="voter",
    width=6.02,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44, 1.92, 2.77, 3.25, 4.10, 4.58],
              nets=["Y", "sb0", "vn2", "sb2", "VSS", "sb0", "vn0", "sb1", "Y", "sb2", "vn1", "sb1", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44, 1.92, 2.77, 3.25, 4.10, 4.58],
              nets=["Y", "sb0", "vp2", "sb2", "VDD", "sb0", "vp0", "sb1", "Y", "sb2", "vp1", "sb1", "VDD"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44, 2.40], nets=["VSS", "Y", "Q", "Y", "VSS"],
              half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44, 2.40], nets=["VDD", "Y", "Q", "Y", "VDD"],
              half="upper"),
    ],
    crossings=[Crossing("Y", 0.24)],
    poly=[
        rect("Y", 1.29, 5.05, 2.55, 5.35),
        rect("Y", 1.29, 6.27, 2.55, 6.57),
    ],
    metal1=[
        # stack outputs and the crossing
        vline("Y", 0.96, 0.595, 3.24),
        vline("Y", 3.675, 0.595, 3.24),
        hline("Y", 1.80, 0.16, 1.065),

        # gate columns
        vline("sb0", 1.44, 1.005, 2.49),
        vline("sb2", 1.92, 1.01, 2.49),
        vline("sb0", 2.77, 1.005, 2.49),
        vline("sb1", 3.25, 1.01, 2.49),
        vline("sb2", 4.10, 1.01, 2.49),
        vline("sb1", 4.58, 1.01, 2.49),

        # output inverter
        hline("Y", 5.76, 0.16, 1.545),
        vline("Y", 1.44, 5.07, 6.55),
        vline("Q", 1.92, 4.32, 6.965),
        vline("Y", 2.40, 5.07, 5.51),
        vline("Y", 2.40, 6.11, 6.55),
    ],
    metal2=[
        hline("Y", TRACK_F, 0.815, 3.82),
    ],
    vias=[
        ("Y", 0.96, TRACK_F), ("Y", 3.675, TRACK_F),
        ("sb0", 1.44, TRACK_B), ("sb0", 2.77, TRACK_B),
        ("sb2", 1.92, TRACK_K), ("sb2", 4.10, TRACK_K),
        ("sb1", 3.25, TRACK_E), ("sb1", 4.58, TRACK_E),
    ],
)

# Routes of sb0, sb1 and sb2 to the voter, matched in length. sb0 runs over copy 1 to the voter. sb1 and
# sb2 reach it sooner, so each carries an open stub outside its own slice that makes up the difference:
# sb1 back over copy 0 to SB1_START, sb2 through the voter onto the free end of copy 1, folded back to
# SB2_TURN.
SB0_JOG = 21.70
SB1_JOG = 22.30
SB1_START = 0.99
SB2_JOG = 27.85
SB2_LEFT = 18.16
SB2_TURN = 20.555

ROUTES_METAL2 = [
    # sb0 from copy 0 to its gates
    hline("sb0", TRACK_A, 3.385, SB0_JOG + 0.10),
    rect("sb0", SB0_JOG - 0.10, TRACK_A - 0.10, SB0_JOG + 0.10, TRACK_B + 0.10),
    hline("sb0", TRACK_B, SB0_JOG - 0.10, VOTER_X + 2.915),

    # sb1 from copy 1, reaching back over copy 0
    hline("sb1", TRACK_H, SB1_START, SB1_JOG + 0.10),
    rect("sb1", SB1_JOG - 0.10, TRACK_E - 0.10, SB1_JOG + 0.10, TRACK_H + 0.10),
    hline("sb1", TRACK_E, SB1_JOG - 0.10, VOTER_X + 4.725),

    # sb2 from copy 2, through the voter to the free end of copy 1 and back
    hline("sb2", TRACK_A, SB2_JOG - 0.10, LAST_X + 3.675),
    rect("sb2", SB2_JOG - 0.10, TRACK_A - 0.10, SB2_JOG + 0.10, TRACK_K + 0.10),
    hline("sb2", TRACK_K, SB2_LEFT, SB2_JOG + 0.10),
    rect("sb2", SB2_LEFT, TRACK_K - 0.10, SB2_LEFT + 0.20, TRACK_F + 0.10),
    hline("sb2", TRACK_F, SB2_LEFT, SB2_TURN),
]

ROUTES_VIAS = [
    ("sb0", 3.53, TRACK_A),
    ("sb1", PITCH + 3.53, TRACK_H),
    ("sb2", LAST_X + 3.53, TRACK_A),
]

# D, CLK and RESET_B along the upper half row to every copy
INPUTS_METAL2 = [
    hline("CLK", up(TRACK_A), 0.12, LAST_X + 0.41),
    hline("D", up(TRACK_K), 6.725, LAST_X + 8.875),
    hline("RESET_B", up(TRACK_H), 2.995, LAST_X + 3.285),
]

# The D pin stands in the voter slice, because the copies' own Metal2 tracks leave the router no room for a
# via onto D's gate column in copy 0.
D_PIN_X = 26.88

CELL = Cell(
    name="hiward_tmrdfrq_1",
    sites=83,
    slices=[Place(COPY, 0.0, "0"), Place(COPY, PITCH, "1"), Place(VOTER, VOTER_X), Place(COPY, LAST_X, "2")],
    metal1=[vline("D", D_PIN_X, 5.07, 6.08)],
    metal2=ROUTES_METAL2 + INPUTS_METAL2,
    vias=ROUTES_VIAS + [("D", D_PIN_X, up(TRACK_K))],
    pins={"CLK": (1.44, 5.46), "RESET_B": (2.88, 6.30), "D": (D_PIN_X, 5.46), "Q": (24.48, 5.88)},
)
