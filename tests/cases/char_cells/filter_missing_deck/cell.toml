name = "filter_missing_deck"
about = "filter whose deck is not there"
inputs = ["A"]
outputs = ["X"]
function = "A"
ports = ["A", "X", "VDD", "VSS"]

[filter]
deck = "benches/absent.sp"
bench = "filter1"
