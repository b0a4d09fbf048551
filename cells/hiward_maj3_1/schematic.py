# hiward_maj3_1 schematic

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType

Nmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.44 * µ, l=0.13 * µ)
Pmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.72 * µ, l=0.13 * µ)


@h.module
class hiward_maj3_1:
    A, B, C = h.Inputs(3)
    X = h.Output()
    VDD, VSS = h.Inouts(2)
    Y = h.Signal()
    n1, n2, n3 = h.Signals(3)
    p1, p2, p3 = h.Signals(3)

    # pull-down stacks AB, BC and CA
    nmos_ab_a = Nmos(s=VSS, g=A, d=n1, b=VSS)
    nmos_ab_b = Nmos(s=n1, g=B, d=Y, b=VSS)
    nmos_bc_b = Nmos(s=VSS, g=B, d=n2, b=VSS)
    nmos_bc_c = Nmos(s=n2, g=C, d=Y, b=VSS)
    nmos_ca_c = Nmos(s=VSS, g=C, d=n3, b=VSS)
    nmos_ca_a = Nmos(s=n3, g=A, d=Y, b=VSS)

    # pull-up stacks, the same order
    pmos_ab_a = Pmos(s=VDD, g=A, d=p1, b=VDD)
    pmos_ab_b = Pmos(s=p1, g=B, d=Y, b=VDD)
    pmos_bc_b = Pmos(s=VDD, g=B, d=p2, b=VDD)
    pmos_bc_c = Pmos(s=p2, g=C, d=Y, b=VDD)
    pmos_ca_c = Pmos(s=VDD, g=C, d=p3, b=VDD)
    pmos_ca_a = Pmos(s=p3, g=A, d=Y, b=VDD)

    # output inverter, two fingers each, NMOS 0.88 um and PMOS 1.44 um in all
    nmos_out_a = Nmos(s=VSS, g=Y, d=X, b=VSS)
    nmos_out_b = Nmos(s=VSS, g=Y, d=X, b=VSS)
    pmos_out_a = Pmos(s=VDD, g=Y, d=X, b=VDD)
    pmos_out_b = Pmos(s=VDD, g=Y, d=X, b=VDD)
