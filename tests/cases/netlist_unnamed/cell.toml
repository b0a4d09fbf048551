name = "netlist_unnamed"
ports = ["A", "X", "VDD", "VSS"]
