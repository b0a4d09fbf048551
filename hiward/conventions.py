# Cell conventions

# All values in um, y from the cell origin (VSS rail centre of the lower row).

SITE_NAME = "hiward_dh"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
CELL_HEIGHT = 2 * ROW_HEIGHT

# Metal1 rails: (net, bottom, top) of the wide part and of the part near the sides
RAIL_SIDE_MARGIN = 0.18
RAILS_WIDE = [("VSS", -0.22, 0.38), ("VDD", 3.48, 4.08), ("VSS", 7.18, 7.78)]
RAILS_SIDE = [("VSS", -0.22, 0.22), ("VDD", 3.56, 4.00), ("VSS", 7.34, 7.78)]

# tie strips under the rails: (net, well, activ bottom, activ top)
TIES = [("VSS", "sub", -0.15, 0.15), ("VDD", "nwell", 3.63, 3.93), ("VSS", "sub", 7.41, 7.71)]
TIE_PSD = [(-0.18, 0.18), (7.38, 7.74)]
TIE_CONTACT_PITCH = 0.48
TIE_CONTACT_OFFSET = 0.24

# NWell band and PMOS implant at the side edges, as the kit's cells
NWELL_BOTTOM = 1.75
NWELL_TOP = CELL_HEIGHT - 1.75
NWELL_SIDE_OVERHANG = 0.24
PSD_EDGE = [(1.76, 3.60), (3.96, 5.80)]
PSD_EDGE_OVERHANG = 0.07
TIE_PSD_OVERHANG = 0.07

# signal pin grid: every pin holds a point on it
PIN_PITCH_X = 0.48
PIN_PITCH_Y = 0.42

# poly crossings of the middle rail: pad centre in the lower half row, mirrored in the upper
CROSSING_PAD_Y = 1.80

# Metal2 stays inside these bands, clear of the rails and their via stacks
METAL2_BANDS = [(0.59, 3.27), (4.29, 6.97)]

GRID = 0.005

# Copies' routes to the voter may differ by this much: at the kit's 0.1 fF/um it moves clock-to-Q by 0.03%.
ROUTE_MATCH_TOLERANCE = 0.20
