# hiward_broken_1 stick diagram that defines no CELL, for the generator's tests

from hiward.layout import Strip

STRIPS = [Strip("nmos", width=0.44, length=0.13, end=0.68, gates=[1.44], nets=["X", "A", "VSS"])]
