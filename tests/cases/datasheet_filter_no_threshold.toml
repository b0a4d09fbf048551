name = "hiward_filter1_1"
about = "delay filter, class 1, X1"
inputs = ["A"]
outputs = ["X"]
function = "A"
ports = ["A", "X", "VDD", "VSS"]

[filter]
deck = "tests/cases/datasheet_filter_no_threshold.sp"
bench = "filter1"
conditions = "They hold on the bench of this case."
