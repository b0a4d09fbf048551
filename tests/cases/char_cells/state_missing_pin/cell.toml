name = "state_missing_pin"
about = "C-element whose next state reads a pin that the cell does not have"
inputs = ["A", "B"]
outputs = ["X"]
function = "IQ"
ports = ["A", "B", "X", "VDD", "VSS"]

[state]
name = "IQ"
next = "(A&B)|(IQ&(A|C))"
