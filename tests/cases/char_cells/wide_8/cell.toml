name = "wide_8"
about = "eight-input AND, at the limit of inputs for one leakage deck"
inputs = ["A", "B", "C", "D", "E", "F", "G", "H"]
outputs = ["X"]
function = "A&B&C&D&E&F&G&H"
ports = ["A", "B", "C", "D", "E", "F", "G", "H", "X", "VDD", "VSS"]
