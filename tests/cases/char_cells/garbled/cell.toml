name = "garbled"
about = "majority voter whose function lacks a closing parenthesis"
inputs = ["A", "B", "C"]
outputs = ["X"]
function = "(A&B)|(B&C|(C&A)"
ports = ["A", "B", "C", "X", "VDD", "VSS"]
