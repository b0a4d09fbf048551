# hiward_filter1_1 schematic

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType

Nmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.44 * µ, l=0.13 * µ)
Pmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.72 * µ, l=0.13 * µ)

# delay line PMOS, narrow so that a high and a low pulse need about the same width to pass
LinePmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.45 * µ, l=0.13 * µ)

# weak keeper, as in the transition guard gate
KeeperNmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.30 * µ, l=1.00 * µ)
KeeperPmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.30 * µ, l=0.50 * µ)


@h.module
class hiward_filter1_1:
    A = h.Input()
    X = h.Output()
    VDD, VSS = h.Inouts(2)
    Ab, Ad = h.Signals(2)
    Yb, Q = h.Signals(2)
    n1, n2, p1, p2 = h.Signals(4)

    # Two inverters delay A into Ad. The second pulls Ad down through two NMOS fingers, because Ad falls
    # into the C-element's PMOS gates, which the low pulse must turn on.
    nmos_line_a = Nmos(s=VSS, g=A, d=Ab, b=VSS)
    pmos_line_a = LinePmos(s=VDD, g=A, d=Ab, b=VDD)
    nmos_line_b1 = Nmos(s=VSS, g=Ab, d=Ad, b=VSS)
    nmos_line_b2 = Nmos(s=VSS, g=Ab, d=Ad, b=VSS)
    pmos_line_b = LinePmos(s=VDD, g=Ab, d=Ad, b=VDD)

    # C-element on A and Ad, two two-high stacks each way with Ad at Yb
    nmos_a1 = Nmos(s=VSS, g=A, d=n1, b=VSS)
    nmos_d1 = Nmos(s=n1, g=Ad, d=Yb, b=VSS)
    nmos_a2 = Nmos(s=VSS, g=A, d=n2, b=VSS)
    nmos_d2 = Nmos(s=n2, g=Ad, d=Yb, b=VSS)
    pmos_a1 = Pmos(s=VDD, g=A, d=p1, b=VDD)
    pmos_d1 = Pmos(s=p1, g=Ad, d=Yb, b=VDD)
    pmos_a2 = Pmos(s=VDD, g=A, d=p2, b=VDD)
    pmos_d2 = Pmos(s=p2, g=Ad, d=Yb, b=VDD)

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
