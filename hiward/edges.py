# Edge measurements of the characteriser's decks

MEASURES = ("d", "s", "qi", "qs", "ii", "is", "vb", "ve")

# The 20-80 part of a straight 0-100 ramp is 0.6 of its length.
SLEW_SHARE = 0.6
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def ramp_of(slew):
    """Return the length of a straight 0-100 ramp whose 20-80 part is slew."""
    return slew / SLEW_SHARE


def edge_measures(key, inp, out, source, in_edge, out_edge, levels, begin, end, after=False):
    """Return the meas lines of one input edge: delay, output slew, pin and supply charge, end currents, levels.

    With after, the delay and slew take the first crossings after the window begins, for decks with several
    edges of one pin.
    """
    low, middle, high = levels
    first_level, second_level = (low, high) if out_edge == "rise" else (high, low)
    span = f"from={begin * 1e-9:.9g} to={end * 1e-9:.9g}"
    delay = f" td={begin * 1e-9:.9g}" if after else ""
    return [
        f"meas tran d{key} trig {inp} val={middle:.6g} {in_edge}=1{delay} "
        f"targ {out} val={middle:.6g} {out_edge}=1{delay}",
        f"meas tran s{key} trig {out} val={first_level:.6g} {out_edge}=1{delay} "
        f"targ {out} val={second_level:.6g} {out_edge}=1{delay}",
        f"meas tran qi{key} integ {source} {span}",
        f"meas tran qs{key} integ i(vvdd) {span}",
        f"meas tran ii{key} find {source} at={end * 1e-9:.9g}",
        f"meas tran is{key} find i(vvdd) at={end * 1e-9:.9g}",
        f"meas tran vb{key} find {out} at={begin * 1e-9:.9g}",
        f"meas tran ve{key} find {out} at={end * 1e-9:.9g}",
    ]


def edge_figures(values, key, vdd, load, length, out_rises, in_rises):
    """Return delay and slew in ns, internal energy in pJ and pin charge over swing in pF of one edge."""
    first, last = values[f"vb{key}"], values[f"ve{key}"]

    # Internal energy is the charge drawn from VDD times VDD, less VDD's
    # current after the edge taken over the whole window as leakage, and
    # less the charge that VDD puts on the load where the output rises.
    energy = vdd * (-values[f"qs{key}"] + values[f"is{key}"] * length)
    if out_rises:
        energy -= load * 1e-12 * vdd * (last - first)

    charge = pin_charge(values, key, vdd, length, in_rises)
    return values[f"d{key}"] * 1e9, values[f"s{key}"] * 1e9, energy * 1e12, charge


def pin_charge(values, key, vdd, length, in_rises):
    """Return the charge over swing in pF that an input's own source gives on one edge.

    Its gate leakage is taken off the same way as the supply's, since that leakage is a sizeable share at 125 C.
    """
    charge = -values[f"qi{key}"] + values[f"ii{key}"] * length
    if not in_rises:
        charge = -charge
    return charge / vdd * 1e12


def swing_error(values, key, vdd, out_rises, share):
    """Return why an edge's output did not go from one rail to the other within share of the supply, or None."""
    first, last = values[f"vb{key}"], values[f"ve{key}"]
    target = vdd if out_rises else 0.0
    if abs(last - target) > share * vdd or abs(first - (vdd - target)) > share * vdd:
        return f"output from {first:.4g} V to {last:.4g} V, not from the other rail to {target:g} V in edge {key}"
    return None
