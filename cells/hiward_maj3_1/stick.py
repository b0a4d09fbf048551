# hiward_maj3_1 stick diagram

from hiward.layout import Cell, Strip, hline, vline

GATES = [1.44, 2.40, 2.88, 3.84, 4.32, 5.28, 5.76]

CELL = Cell(
    name="hiward_maj3_1",
    sites=15,
    strips=[
        Strip("nmos", width=0.44, length=0.13, end=0.68, gates=GATES,
              nets=["X", "Y", "VSS", "A", "n1", "B", "Y", "C", "n2", "B", "VSS", "C", "n3", "A", "Y"]),
        Strip("pmos", width=0.72, length=0.13, end=0.41, gates=GATES,
              nets=["X", "Y", "VDD", "A", "p1", "B", "Y", "C", "p2", "B", "VDD", "C", "p3", "A", "Y"]),
    ],
    metal1=[
        # output and inner node columns
        vline("X", 1.05, 0.595, 3.24),
        vline("Y", 3.36, 0.595, 3.24),
        vline("Y", 6.15, 0.595, 3.24),

        # gate columns, inputs reach up for pin access
        vline("Y", 1.44, 1.01, 2.49),
        vline("A", 2.40, 1.01, 3.30),
        vline("B", 2.88, 1.01, 3.30),
        vline("C", 3.84, 1.01, 3.30),
        vline("B", 4.32, 1.01, 2.49),
        vline("C", 5.28, 1.01, 2.49),
        vline("A", 5.76, 1.01, 2.49),
    ],
    metal2=[
        hline("Y", 0.70, 1.34, 6.295),
        vline("Y", 1.44, 0.60, 1.35, width=0.20),
        hline("A", 1.20, 2.255, 5.905),
        hline("B", 1.61, 2.735, 4.465),
        hline("C", 2.02, 3.695, 5.425),
    ],
    vias=[
        ("Y", 1.44, 1.20), ("Y", 3.36, 0.70), ("Y", 6.15, 0.70),
        ("A", 2.40, 1.20), ("A", 5.76, 1.20),
        ("B", 2.88, 1.61), ("B", 4.32, 1.61),
        ("C", 3.84, 2.02), ("C", 5.28, 2.02),
    ],
    pins={"A": (2.40, 2.94), "B": (2.88, 2.94), "C": (3.84, 2.94), "X": (0.96, 2.94)},
)
