# library that also holds a cell still on a plan row
[library]
cells = ["hiward_maj3_1", "hiward_tgg_1"]
