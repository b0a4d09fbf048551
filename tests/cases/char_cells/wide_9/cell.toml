name = "wide_9"
about = "nine-input AND, one input past the limit"
inputs = ["A", "B", "C", "D", "E", "F", "G", "H", "I"]
outputs = ["X"]
function = "A&B&C&D&E&F&G&H&I"
ports = ["A", "B", "C", "D", "E", "F", "G", "H", "I", "X", "VDD", "VSS"]
