name = "netlist_ports"
ports = ["A", "X", "VDD", "VSS"]
