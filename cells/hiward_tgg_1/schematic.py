# hiward_tgg_1 schematic

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType

Nmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.44 * µ, l=0.13 * µ)
Pmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.72 * µ, l=0.13 * µ)

# The keeper only holds the node while A and B disagree, so its channels are long and narrow, the NMOS
# longer, because the PMOS stack that overrides it is the weaker one.
KeeperNmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.30 * µ, l=1.00 * µ)
KeeperPmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.30 * µ, l=0.50 * µ)


@h.module
class hiward_tgg_1:
    A, B = h.Inputs(2)
    X = h.Output()
    VDD, VSS = h.Inouts(2)
    Yb = h.Signal()
    Q = h.Signal()
    n1, p1 = h.Signals(2)

    # two-high stacks, pulling Yb to the inverse of A and B once they agree
    nmos_a = Nmos(s=VSS, g=A, d=n1, b=VSS)
    nmos_b = Nmos(s=n1, g=B, d=Yb, b=VSS)
    pmos_a = Pmos(s=VDD, g=A, d=p1, b=VDD)
    pmos_b = Pmos(s=p1, g=B, d=Yb, b=VDD)

    # storage inverter and weak keeper
    nmos_q = Nmos(s=VSS, g=Yb, d=Q, b=VSS)
    pmos_q = Pmos(s=VDD, g=Yb, d=Q, b=VDD)
    nmos_keep = KeeperNmos(s=VSS, g=Q, d=Yb, b=VSS)
    pmos_keep = KeeperPmos(s=VDD, g=Q, d=Yb, b=VDD)

    # output inverter, two fingers each, NMOS 0.88 um and PMOS 1.44 um in all
    nmos_out_a = Nmos(s=VSS, g=Yb, d=X, b=VSS)
    nmos_out_b = Nmos(s=VSS, g=Yb, d=X, b=VSS)
    pmos_out_a = Pmos(s=VDD, g=Yb, d=X, b=VDD)
    pmos_out_b = Pmos(s=VDD, g=Yb, d=X, b=VDD)
