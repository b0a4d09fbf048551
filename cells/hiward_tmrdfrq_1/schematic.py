# hiward_tmrdfrq_1 schematic

import hdl21 as h
from hdl21.prefix import µ
from hdl21.primitives import MosFamily, MosType

Nmos = h.Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.44 * µ, l=0.13 * µ)
Pmos = h.Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=0.72 * µ, l=0.13 * µ)

COPIES = 3

hiward_tmrdfrq_1 = h.Module(name="hiward_tmrdfrq_1")
cell = hiward_tmrdfrq_1
cell.D = h.Input()
cell.CLK = h.Input()
cell.RESET_B = h.Input()
cell.Q = h.Output()
cell.VDD = h.Inout()
cell.VSS = h.Inout()


def signal(name):
    if not hasattr(cell, name):
        setattr(cell, name, h.Signal(name=name))
    return getattr(cell, name)


def inverter(name, source, drain):
    setattr(cell, f"nmos_{name}", Nmos(s=cell.VSS, g=source, d=drain, b=cell.VSS))
    setattr(cell, f"pmos_{name}", Pmos(s=cell.VDD, g=source, d=drain, b=cell.VDD))


def clocked_inverter(name, copy, source, drain, on, off):
    """Add an inverter that drives while on is high and off is low, its data device at the supply."""
    inner_n, inner_p = signal(f"{name}_n{copy}"), signal(f"{name}_p{copy}")
    name = f"{name}{copy}"
    setattr(cell, f"nmos_{name}_data", Nmos(s=cell.VSS, g=source, d=inner_n, b=cell.VSS))
    setattr(cell, f"nmos_{name}_clock", Nmos(s=inner_n, g=on, d=drain, b=cell.VSS))
    setattr(cell, f"pmos_{name}_data", Pmos(s=cell.VDD, g=source, d=inner_p, b=cell.VDD))
    setattr(cell, f"pmos_{name}_clock", Pmos(s=inner_p, g=off, d=drain, b=cell.VDD))


def nor(name, copy, first, reset, drain):
    """Add a two-input NOR whose reset input sits at VDD, so a reset does not wait for the stack."""
    inner = signal(f"{name}_p{copy}")
    name = f"{name}{copy}"
    setattr(cell, f"nmos_{name}_data", Nmos(s=cell.VSS, g=first, d=drain, b=cell.VSS))
    setattr(cell, f"nmos_{name}_reset", Nmos(s=cell.VSS, g=reset, d=drain, b=cell.VSS))
    setattr(cell, f"pmos_{name}_reset", Pmos(s=cell.VDD, g=reset, d=inner, b=cell.VDD))
    setattr(cell, f"pmos_{name}_data", Pmos(s=inner, g=first, d=drain, b=cell.VDD))


# Each copy buffers CLK and RESET_B itself, so a strike on a buffer upsets one copy only. The master is
# transparent while CLK is low and the slave while it is high. Only mb and cn pass between the copy's
# half rows, so the slave half makes its own clock phase cs from cn and has no reset input.
for copy in range(COPIES):
    clock_n, clock_p, clock_s, reset = signal(f"cn{copy}"), signal(f"cp{copy}"), signal(f"cs{copy}"), signal(f"r{copy}")
    master_a, master_b = signal(f"ma{copy}"), signal(f"mb{copy}")
    slave_a, slave_b = signal(f"sa{copy}"), signal(f"sb{copy}")

    # reset and clock buffers
    inverter(f"reset{copy}", cell.RESET_B, reset)
    inverter(f"clock_p{copy}", clock_n, clock_p)
    inverter(f"clock_s{copy}", clock_n, clock_s)

    # Gate the clock with the reset: cn stays low while RESET_B is low, which holds the slave transparent,
    # so the slave clears from the master's cleared mb.
    nor("clock_n", copy, cell.CLK, reset, clock_n)

    # master latch
    clocked_inverter("master_in", copy, cell.D, master_a, on=clock_n, off=clock_p)
    nor("master", copy, master_a, reset, master_b)
    clocked_inverter("master_keep", copy, master_b, master_a, on=clock_p, off=clock_n)

    # slave latch
    clocked_inverter("slave_in", copy, master_b, slave_a, on=clock_s, off=clock_n)
    inverter(f"slave{copy}", slave_a, slave_b)
    clocked_inverter("slave_keep", copy, slave_b, slave_a, on=clock_n, off=clock_s)

# Voter: the stacks AB, BC and CA pull Y to the minority, each copy driving the same gates, and the
# output inverter gives the majority at the kit's X1 drive, two fingers each.
copies = [signal(f"sb{copy}") for copy in range(COPIES)]
minority = signal("Y")
for index, (first, second) in enumerate(((0, 1), (1, 2), (2, 0))):
    inner_n, inner_p = signal(f"vn{index}"), signal(f"vp{index}")
    setattr(cell, f"nmos_vote{index}_a", Nmos(s=cell.VSS, g=copies[first], d=inner_n, b=cell.VSS))
    setattr(cell, f"nmos_vote{index}_b", Nmos(s=inner_n, g=copies[second], d=minority, b=cell.VSS))
    setattr(cell, f"pmos_vote{index}_a", Pmos(s=cell.VDD, g=copies[first], d=inner_p, b=cell.VDD))
    setattr(cell, f"pmos_vote{index}_b", Pmos(s=inner_p, g=copies[second], d=minority, b=cell.VDD))
for finger in ("a", "b"):
    inverter(f"out_{finger}", minority, cell.Q)
