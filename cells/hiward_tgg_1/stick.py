# hiward_tgg_1 stick diagram

from hiward.layout import Cell, Crossing, Strip, hline, rect, vline

# stacks of B and A, then the long keeper, in the lower half row
STACK_GATES = [1.44, 1.92]
KEEPER_GATES = [4.10]

# storage inverter and the two output fingers in the upper half row, joined in GatPoly
UPPER_GATES = [1.44, 2.40, 3.36]

CELL = Cell(
    name="hiward_tgg_1",
    sites=13,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=STACK_GATES, nets=["Yb", "B", "n1", "A", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=STACK_GATES, nets=["Yb", "B", "p1", "A", "VDD"]),
        Strip("nmos", width=0.30, length=1.00, end=0.68, gates=KEEPER_GATES, nets=["Yb", "Q", "VSS"]),
        Strip("pmos", width=0.30, length=0.50, end=0.68, gates=KEEPER_GATES, nets=["Yb", "Q", "VDD"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=UPPER_GATES,
              nets=["VSS", "Yb", "X", "Yb", "VSS", "Yb", "Q"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=UPPER_GATES,
              nets=["VDD", "Yb", "X", "Yb", "VDD", "Yb", "Q"], half="upper"),
    ],
    crossings=[Crossing("Yb", 0.24), Crossing("Q", 6.00)],
    tie_gaps=[(0.0, 0.375), (5.865, 6.24)],
    poly=[
        rect("Yb", 1.29, 5.05, 3.51, 5.35),
        rect("Yb", 1.29, 6.27, 3.51, 6.57),
    ],
    metal1=[
        # stack and keeper outputs, joined in Metal2, and the crossing of Yb
        vline("Yb", 0.96, 0.595, 3.24),
        vline("Yb", 3.365, 0.595, 3.24),
        hline("Yb", 1.80, 0.16, 1.065),

        # input gate columns
        vline("B", 1.44, 1.01, 2.49),
        vline("A", 1.92, 1.01, 2.49),

        # keeper gate and the crossing of Q
        vline("Q", 4.10, 0.87, 2.91),
        hline("Q", 1.80, 3.995, 6.08),

        # upper half: Yb into the gates, the output and Q
        hline("Yb", 5.76, 0.16, 1.545),
        vline("Yb", 1.44, 5.07, 6.55),
        vline("Yb", 2.40, 5.07, 5.51),
        rect("Yb", 3.10, 5.07, 3.44, 5.40),
        rect("Yb", 2.32, 6.29, 3.44, 6.55),
        vline("X", 1.92, 4.32, 6.965),
        vline("Q", 3.725, 4.32, 6.965),
        hline("Q", 5.76, 3.62, 6.08),
    ],
    metal2=[
        rect("Yb", 0.815, 0.60, 3.51, 0.87),
    ],
    vias=[
        ("Yb", 0.96, 0.70), ("Yb", 3.365, 0.77),
    ],
    pins={"A": (1.92, 2.10), "B": (1.44, 2.10), "X": (1.92, 5.88)},
)
