# Schematic with a syntax error

import hdl21 as h


@h.module
class netlist_garbled:
    A = h.Input(
    X = h.Output()
