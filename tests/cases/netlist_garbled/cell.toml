name = "netlist_garbled"
ports = ["A", "X", "VDD", "VSS"]
