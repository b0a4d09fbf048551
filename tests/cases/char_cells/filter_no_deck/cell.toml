name = "filter_no_deck"
about = "filter whose [filter] names a bench but no deck"
inputs = ["A"]
outputs = ["X"]
function = "A"
ports = ["A", "X", "VDD", "VSS"]

[filter]
bench = "filter1"
