# hiward register bank, figures of the routed database

import json
import sys
from collections import Counter

import odb

# Load the routed block
database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
units = block.getDbUnitsPerMicron()

# Count instances by cell, filler apart
cells = Counter()
fill = Counter()
cell_area = 0.0
for inst in block.getInsts():
    master = inst.getMaster()
    area = master.getWidth() * master.getHeight() / units**2
    if master.getType() == "CORE_SPACER":
        fill[master.getName()] += 1
    else:
        cells[master.getName()] += 1
        cell_area += area

# Count the cells that touch a side of a hiward cell, once for each half row
row_height = min(row.getSite().getHeight() for row in block.getRows())
right_edges = {}
left_edges = {}
for inst in block.getInsts():
    box = inst.getBBox()
    for bottom in range(box.yMin(), box.yMax(), row_height):
        right_edges[(box.xMax(), bottom)] = inst
        left_edges[(box.xMin(), bottom)] = inst
neighbours = Counter()
for inst in block.getInsts():
    if not inst.getMaster().getName().startswith("hiward_"):
        continue
    box = inst.getBBox()
    for bottom in range(box.yMin(), box.yMax(), row_height):
        for other in (right_edges.get((box.xMin(), bottom)), left_edges.get((box.xMax(), bottom))):
            if other is not None:
                neighbours[other.getMaster().getName()] += 1

# Measure the core and the routed wires
core = block.getCoreArea()
core_area = core.dx() * core.dy() / units**2
wire_length = 0.0
for net in block.getNets():
    wire = net.getWire()
    if wire and net.getSigType() in ("SIGNAL", "CLOCK"):
        wire_length += wire.getLength() / units

print("hiward: " + json.dumps({
    "cells": dict(sorted(cells.items())),
    "fill": dict(sorted(fill.items())),
    "neighbours": dict(sorted(neighbours.items())),
    "cell_area_um2": round(cell_area, 4),
    "core_area_um2": round(core_area, 4),
    "core_um": [core.dx() / units, core.dy() / units],
    "wire_length_um": round(wire_length, 3),
}))
