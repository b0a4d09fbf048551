# layout_slices stick diagram

from hiward.layout import Cell, Crossing, Place, Slice, Strip, hline, rect, vline

# D into the first inverter in the upper half row, ma across the middle rail into the second in the lower
PAIR = Slice(
    name="pair",
    width=2.88,
    shared=["D"],
    output="sb",
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44], nets=["VSS", "ma", "sb"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44], nets=["VDD", "ma", "sb"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44], nets=["ma", "D", "VSS"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44], nets=["ma", "D", "VDD"], half="upper"),
    ],
    crossings=[Crossing("ma", 0.24)],
    tie_gaps=[(0.0, 0.375)],
    metal1=[
        # second inverter and its output column
        hline("ma", 1.80, 0.16, 1.545),
        vline("ma", 1.44, 1.01, 2.49),
        vline("sb", 1.92, 0.595, 3.24),

        # first inverter
        vline("ma", 0.96, 4.32, 6.965),
        hline("ma", 5.76, 0.16, 1.065),
        vline("D", 1.44, 5.07, 6.55),
    ],
)

# The majority voter of hiward_maj3_1, its inputs taken by the copies' outputs. It is 0.39 um wider, so that
# it starts at the least NWell space from copy 2 and still ends on a site.
VOTER = Slice(
    name="voter",
    width=6.63,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44, 1.92, 2.88, 3.36, 4.32, 4.80],
              nets=["Y", "sb0", "n3", "sb1", "VSS", "sb0", "n1", "sb2", "Y", "sb1", "n2", "sb2", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44, 1.92, 2.88, 3.36, 4.32, 4.80],
              nets=["Y", "sb0", "p3", "sb1", "VDD", "sb0", "p1", "sb2", "Y", "sb1", "p2", "sb2", "VDD"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44, 2.40], nets=["VSS", "Y", "Q", "Y", "VSS"],
              half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=[1.44, 2.40], nets=["VDD", "Y", "Q", "Y", "VDD"],
              half="upper"),
    ],
    crossings=[Crossing("Y", 0.24)],
    tie_gaps=[(0.0, 0.375)],
    poly=[
        rect("Y", 1.29, 5.05, 2.55, 5.35),
        rect("Y", 1.29, 6.27, 2.55, 6.57),
    ],
    metal1=[
        # stack outputs and the crossing
        vline("Y", 0.96, 0.595, 3.24),
        vline("Y", 3.84, 0.595, 3.24),
        hline("Y", 1.80, 0.16, 1.065),

        # gate columns, each input's two of equal length
        vline("sb0", 1.44, 1.01, 2.49),
        vline("sb1", 1.92, 1.01, 2.49),
        vline("sb0", 2.88, 1.01, 2.49),
        vline("sb2", 3.36, 1.01, 2.49),
        vline("sb1", 4.32, 1.01, 2.49),
        vline("sb2", 4.80, 1.01, 2.49),

        # output inverter
        hline("Y", 5.76, 0.16, 1.545),
        vline("Y", 1.44, 5.07, 6.55),
        vline("Q", 1.92, 4.32, 6.965),
        vline("Y", 2.40, 5.07, 5.51),
        vline("Y", 2.40, 6.11, 6.55),
    ],
    metal2=[
        hline("Y", 0.70, 0.815, 3.985),
        hline("sb2", 1.40, 3.215, 4.945),
        hline("sb0", 1.81, 1.295, 3.025),
        hline("sb1", 2.22, 1.775, 4.465),
    ],
    vias=[
        ("Y", 0.96, 0.70), ("Y", 3.84, 0.70),
        ("sb2", 3.36, 1.40), ("sb2", 4.80, 1.40),
        ("sb0", 1.44, 1.81), ("sb0", 2.88, 1.81),
        ("sb1", 1.92, 2.22), ("sb1", 4.32, 2.22),
    ],
)

# copies at their least pitch
PITCH = 3.36
VOTER_X = 9.69

# Copy 0 runs straight to the voter. Copies 1 and 2 first double back to the left by LOOP_1 and LOOP_2,
# so that every route is as long as copy 0's.
LOOP_1 = 0.655
LOOP_2 = 2.095

CELL = Cell(
    name="layout_slices",
    sites=34,
    slices=[Place(PAIR, 0.0, "0"), Place(PAIR, PITCH, "1"), Place(PAIR, 2 * PITCH, "2"), Place(VOTER, VOTER_X)],
    metal2=[
        # routes of sb0, sb1 and sb2 to the voter
        hline("sb0", 1.81, 1.775, VOTER_X + 1.295),
        hline("sb1", 2.63, PITCH - LOOP_1, PITCH + 2.065),
        rect("sb1", PITCH - LOOP_1, 2.12, PITCH - LOOP_1 + 0.20, 2.73),
        hline("sb1", 2.22, PITCH - LOOP_1, VOTER_X + 1.775),
        hline("sb2", 0.99, 2 * PITCH - LOOP_2, 2 * PITCH + 2.065),
        rect("sb2", 2 * PITCH - LOOP_2, 0.89, 2 * PITCH - LOOP_2 + 0.20, 1.50),
        hline("sb2", 1.40, 2 * PITCH - LOOP_2, VOTER_X + 3.215),

        # D to every copy
        hline("D", 6.30, 1.295, 2 * PITCH + 1.585),
    ],
    vias=[
        ("sb0", 1.92, 1.81), ("sb1", PITCH + 1.92, 2.63), ("sb2", 2 * PITCH + 1.92, 0.99),
        ("D", 1.44, 6.30), ("D", PITCH + 1.44, 6.30), ("D", 2 * PITCH + 1.44, 6.30),
    ],
    pins={"D": (1.44, 5.88), "Q": (11.52, 5.88)},
)
