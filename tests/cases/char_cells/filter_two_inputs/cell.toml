name = "filter_two_inputs"
about = "filter with two inputs"
inputs = ["A", "B"]
outputs = ["X"]
function = "A&B"
ports = ["A", "B", "X", "VDD", "VSS"]

[filter]
deck = "benches/filter1.sp"
bench = "filter1"
