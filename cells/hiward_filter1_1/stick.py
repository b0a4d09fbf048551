# hiward_filter1_1 stick diagram

from hiward.layout import Cell, Crossing, Strip, hline, rect, vline

# C-element stacks, two of each kind with Yb between them, then the delay line, in the lower half row
STACK_GATES = [1.44, 1.92, 2.77, 3.25]
LINE_NMOS_GATES = [4.95, 5.80, 6.65]
LINE_PMOS_GATES = [4.95, 5.80]

# storage inverter and output fingers, joined in GatPoly, and the keeper, in the upper half row
UPPER_GATES = [1.44, 2.40, 3.36]
KEEPER_GATES = [5.495]

CELL = Cell(
    name="hiward_filter1_1",
    sites=17,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=STACK_GATES,
              nets=["VSS", "A", "n1", "Ad", "Yb", "Ad", "n2", "A", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=STACK_GATES,
              nets=["VDD", "A", "p1", "Ad", "Yb", "Ad", "p2", "A", "VDD"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=LINE_NMOS_GATES,
              nets=["Ab", "A", "VSS", "Ab", "Ad", "Ab", "VSS"]),
        Strip("pmos", width=0.45, length=0.13, end=0.68, gates=LINE_PMOS_GATES, nets=["Ab", "A", "VDD", "Ab", "Ad"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=UPPER_GATES,
              nets=["VSS", "Yb", "X", "Yb", "VSS", "Yb", "Q"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=UPPER_GATES,
              nets=["VDD", "Yb", "X", "Yb", "VDD", "Yb", "Q"], half="upper"),
        Strip("nmos", width=0.30, length=1.00, end=0.68, gates=KEEPER_GATES, nets=["Yb", "Q", "VSS"], half="upper"),
        Strip("pmos", width=0.30, length=0.50, end=0.68, gates=KEEPER_GATES, nets=["Yb", "Q", "VDD"], half="upper"),
    ],
    crossings=[Crossing("Yb", 0.24)],
    tie_gaps=[(0.0, 0.375)],
    poly=[
        rect("Ab", 5.65, 0.99, 6.80, 1.29),
        rect("Yb", 1.29, 5.05, 3.51, 5.35),
        rect("Yb", 1.29, 6.27, 3.51, 6.57),
    ],
    metal1=[
        # stack gate columns and the stacks' Yb, which is narrow beside the Ad columns but at its via
        vline("A", 1.44, 1.01, 2.49),
        vline("Ad", 1.92, 1.01, 2.49),
        vline("Yb", 2.345, 0.595, 3.24, width=0.16),
        vline("Yb", 2.345, 1.65, 1.95),
        vline("Ad", 2.77, 1.01, 2.49),
        vline("A", 3.25, 1.01, 2.49),
        rect("Yb", 0.16, 1.69, 0.95, 1.91),

        # delay line: Ab out of the first inverter into the second, and Ad
        vline("Ab", 4.40, 0.595, 3.18),
        vline("A", 4.95, 1.01, 2.76),
        vline("Ab", 5.80, 1.01, 2.76),
        rect("Ab", 6.545, 1.01, 6.755, 1.45),
        vline("Ad", 6.23, 0.595, 3.18),

        # upper half: Yb into the gates, the output and Q into the keeper
        hline("Yb", 5.76, 0.16, 1.545),
        vline("Yb", 1.44, 5.07, 6.55),
        vline("Yb", 2.40, 5.07, 5.51),
        rect("Yb", 3.10, 5.07, 3.44, 5.40),
        rect("Yb", 2.32, 6.29, 3.44, 6.55),
        vline("X", 1.92, 4.32, 6.965),
        vline("Q", 3.725, 4.32, 6.965),
        hline("Q", 5.76, 3.62, 5.60),
        vline("Q", 5.495, 4.65, 6.55),
    ],
    metal2=[
        # lower half: A, Yb to its crossing, Ab and Ad
        rect("A", 1.295, 1.28, 5.095, 1.48),
        rect("Yb", 0.655, 1.70, 2.49, 1.90),
        rect("Ab", 4.255, 1.70, 5.945, 1.90),
        rect("Ad", 1.775, 2.12, 6.375, 2.32),

        # upper half: the keeper's Yb
        rect("Yb", 4.63, 4.31, 4.93, 4.60),
        rect("Yb", 4.68, 4.31, 4.88, 6.94),
        rect("Yb", 3.12, 5.135, 4.88, 5.335),
    ],
    vias=[
        ("A", 1.44, 1.38), ("A", 3.25, 1.38), ("A", 4.95, 1.38),
        ("Yb", 0.80, 1.80), ("Yb", 2.345, 1.80),
        ("Ab", 4.40, 1.80), ("Ab", 5.80, 1.80),
        ("Ad", 1.92, 2.22), ("Ad", 2.77, 2.22), ("Ad", 6.23, 2.22),
        ("Yb", 4.78, 4.41), ("Yb", 4.78, 6.79), ("Yb", 3.27, 5.235),
    ],
    pins={"A": (1.44, 2.10), "X": (1.92, 5.88)},
)
