# hiward_broken_1 stick diagram, with a syntax error for the generator's tests

from hiward.layout import Cell, Strip

CELL = Cell(name="hiward_broken_1", sites=4, strips=[
    Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44], nets=["X", "A", "VSS"]
