# Schematic with another module name

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType


@h.module
class some_other_cell:
    A = h.Input()
    X = h.Output()
    VDD, VSS = h.Inouts(2)

    nmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.44 * µ, l=0.13 * µ)(s=VSS, g=A, d=X, b=VSS)
    pmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.72 * µ, l=0.13 * µ)(s=VDD, g=A, d=X, b=VDD)
