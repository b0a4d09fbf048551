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

# Find the hiward_maj3_1 whose poly crossing, 0.24 um from its left edge, lies under a TopMetal1 stripe
top_metal = database.getTech().findLayer("TopMetal1")
stripes = []
for net in block.getNets():
    if net.getSigType() not in ("POWER", "GROUND"):
        continue
    for swire in net.getSWires():
        for wire in swire.getWires():
            if wire.getTechLayer() == top_metal and wire.getDY() > wire.getDX():
                stripes.append((wire.xMin(), wire.xMax(), wire.yMin(), wire.yMax(), net.getName()))
under_stripe = []
for inst in block.getInsts():
    if inst.getMaster().getName() != "hiward_maj3_1":
        continue
    box = inst.getBBox()
    left = inst.getOrient() in ("R0", "MX")
    crossing = box.xMin() + round(0.24 * units) if left else box.xMax() - round(0.24 * units)
    for x0, x1, y0, y1, name in stripes:
        if x0 < crossing < x1 and y0 <= box.yMin() and box.yMax() <= y1:
            under_stripe.append({"instance": inst.getName(), "status": inst.getPlacementStatus(),
                                 "crossing_um": crossing / units, "stripe_um": [x0 / units, x1 / units],
                                 "net": name})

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
    "under_stripe": under_stripe,
}))
