name = "hiward_filter1_1"
about = "delay filter, class 1, X1"
inputs = ["A"]
outputs = ["X"]
function = "A"
ports = ["A", "X", "VDD", "VSS"]

[filter]
deck = "benches/filter1.sp"
bench = "filter1"
conditions = "They hold on the bench of this case."
