# library with one more cell given by a cell table
[library]
cells = ["hiward_maj3_1"]

[[cell]]
name = "hiward_tgg_1"
