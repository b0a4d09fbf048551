# library with one cell
[library]
cells = ["hiward_maj3_1"]
