# hiward_maj3_1 stick diagram

from hiward.layout import Cell, Crossing, Strip, hline, rect, vline

# stacks CA, AB and BC in the lower half row, Y at the outer and middle diffusions
STACK_GATES = [1.44, 1.92, 2.88, 3.36, 4.32, 4.80]

# output inverter in the upper half row, two fingers joined in GatPoly
OUTPUT_GATES = [1.44, 2.40]

CELL = Cell(
    name="hiward_maj3_1",
    sites=13,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=STACK_GATES,
              nets=["Y", "A", "n3", "C", "VSS", "A", "n1", "B", "Y", "C", "n2", "B", "VSS"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=STACK_GATES,
              nets=["Y", "A", "p3", "C", "VDD", "A", "p1", "B", "Y", "C", "p2", "B", "VDD"]),
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=OUTPUT_GATES,
              nets=["VSS", "Y", "X", "Y", "VSS"], half="upper"),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=OUTPUT_GATES,
              nets=["VDD", "Y", "X", "Y", "VDD"], half="upper"),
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

        # gate columns, one input of each reaching up for pin access
        vline("A", 1.44, 1.01, 2.49),
        vline("C", 1.92, 1.01, 3.30),
        vline("A", 2.88, 1.01, 3.30),
        vline("B", 3.36, 1.01, 3.30),
        vline("C", 4.32, 1.01, 2.49),
        vline("B", 4.80, 1.01, 2.49),

        # output inverter
        hline("Y", 5.76, 0.16, 1.545),
        vline("Y", 1.44, 5.07, 6.55),
        vline("X", 1.92, 4.32, 6.965),

        # landings of the second finger's pads, grown to the Metal1 area rule
        vline("Y", 2.40, 5.07, 5.51),
        vline("Y", 2.40, 6.11, 6.55),
    ],
    # Y at the bottom of the band, B, whose span overlaps Y's least, next to it, and room above C for
    # the router's access to the input pins
    metal2=[
        hline("Y", 0.70, 0.815, 3.985),
        hline("B", 1.40, 3.215, 4.945),
        hline("A", 1.81, 1.295, 3.025),
        hline("C", 2.22, 1.775, 4.465),
    ],
    vias=[
        ("Y", 0.96, 0.70), ("Y", 3.84, 0.70),
        ("B", 3.36, 1.40), ("B", 4.80, 1.40),
        ("A", 1.44, 1.81), ("A", 2.88, 1.81),
        ("C", 1.92, 2.22), ("C", 4.32, 2.22),
    ],
    pins={"A": (2.88, 2.94), "B": (3.36, 2.94), "C": (1.92, 2.94), "X": (1.92, 5.88)},
)
