name = "state_garbled"
about = "C-element whose next state lacks a closing parenthesis"
inputs = ["A", "B"]
outputs = ["X"]
function = "IQ"
ports = ["A", "B", "X", "VDD", "VSS"]

[state]
name = "IQ"
next = "(A&B)|(IQ&(A|B)"
