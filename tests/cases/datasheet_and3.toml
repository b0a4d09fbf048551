name = "hiward_maj3_1"
about = "three-input AND, used to show a page without the kit voter"
inputs = ["A", "B", "C"]
outputs = ["X"]
function = "A&B&C"
ports = ["A", "B", "C", "X", "VDD", "VSS"]
