name = "hiward_maj3_1"
about = "majority voter, X1"
inputs = ["A", "B", "C"]
outputs = ["X"]
function = "(A&B)|(B&C)|(C&A)"
ports = ["A", "B", "C", "X", "VDD", "VSS"]
