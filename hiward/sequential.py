# Flip-flop characterisation

from dataclasses import dataclass
from itertools import product

from hiward import constraints, edges, liberty
from hiward.edges import HIGH_SHARE, LOW_SHARE, MEASURES, ramp_of

# 4 by 4 grid, whose upper middle entries are the table point of the 5 by 5 cells
SLEWS = (0.0186, 0.0966, 0.3294, 1.263)
LOADS = (0.001, 0.0234, 0.0648, 0.18)
TABLE_POINT = (2, 2)

# Setup, hold, recovery and removal are tables over the clock's and the pin's slew up to the inputs'
# max_transition. The limits bend with both slews, so the grid is dense enough that a table read
# between its entries stays within 5% or 2 ps of the limit (reports/constraint_grid.md).
CONSTRAINT_SLEWS = (0.0186, 0.0966, 0.174, 0.2517, 0.3294)
MAX_TRANSITION = CONSTRAINT_SLEWS[-1]

SETTLE = 2.5
SETTLE_PER_PF = 30.0
MAX_STEP = 0.02
SETTLED_SHARE = 0.01

LEAKAGE_STOP = 1e-3


class SequentialError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    clear: str


def read_flop(table, inputs, where):
    """Read [flop] of cell.toml: a rising-edge flop on one data pin, cleared while an input is low."""
    if not isinstance(table, dict):
        raise SequentialError(f"{where}: [flop] is not a table")
    clock, data, clear = table.get("clocked_on"), table.get("next_state"), table.get("clear")
    for name, value in (("clocked_on", clock), ("next_state", data), ("clear", clear)):
        if not isinstance(value, str):
            raise SequentialError(f"{where}: [flop] has no {name}")
    if not clear.startswith("!"):
        raise SequentialError(f"{where}: [flop] clear '{clear}' is not an active-low input such as !RESET_B")
    clear = clear[1:]
    for name, pin in (("clocked_on", clock), ("next_state", data), ("clear", clear)):
        if pin not in inputs:
            raise SequentialError(f"{where}: [flop] {name} names {pin}, which is not an input")
    if len({clock, data, clear}) != 3 or len(inputs) != 3:
        raise SequentialError(f"{where}: a flop has a clock, a data and a clear input, and no other")
    return Flop(clock, data, clear)


# sources

def settle_of(load):
    return SETTLE + SETTLE_PER_PF * load


def pwl(name, vdd, start, events, ramp):
    """Return a PWL source from a start level through (middle time, level) steps, each a straight ramp."""
    points = [(0.0, start)]
    level = start
    for time, new in events:
        if new == level:
            continue
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    text = " ".join(f"{t * 1e-9:.9g} {vdd * value:g}" for t, value in points)
    return f"v{name.lower()} {name.lower()} 0 pwl({text})"


def param_pwl(name, vdd, start, events, ramp):
    """Return a PWL source whose step times are parameter expressions in ns; a step may give its own ramp."""
    points = [("0", start)]
    level = start
    for time, new, *own in events:
        if new == level:
            continue
        step = own[0] if own else ramp
        points += [(f"({time})-{step / 2:.6g}", level), (f"({time})+{step / 2:.6g}", new)]
        level = new
    text = " ".join(f"{{({t})*1e-9}} {vdd * value:g}" for t, value in points)
    return f"v{name.lower()} {name.lower()} 0 pwl({text})"


# timing decks

def clock_deck(header, control, cell, flop, corner, slew):
    """Return the deck of the clock-to-Q arc at one clock slew: Q rises on one edge and falls on the next."""
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} {flop.clock} to {cell.outputs[0]}, slew {slew:g} ns, {corner.name}")
    ramp = ramp_of(slew)
    steps, names = [], []
    windows = []
    for index, load in enumerate(LOADS):
        settle = settle_of(load)
        first = 2.0
        fall = first + ramp + settle
        data_fall = fall + ramp + 1.0
        second = data_fall + 1.0 + ramp
        stop = second + ramp + settle
        windows.append((first, fall, second, stop))
        if index:
            steps += [f"alterparam load={load * 1e-12:.6g}"]
            steps += [f"alterparam {name}={value:.6g}" for name, value in
                      (("first", first), ("fall", fall), ("data_fall", data_fall), ("second", second))]
            steps.append("reset")
        steps.append(f"tran 1e-12 {(stop + 0.1) * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}")
        out, clk = f"v({cell.outputs[0].lower()})", f"v({flop.clock.lower()})"
        source = f"i(v{flop.clock.lower()})"
        levels = (LOW_SHARE * vdd, 0.5 * vdd, HIGH_SHARE * vdd)
        for tag, begin, end, out_edge in (("r", first - ramp / 2, fall - ramp / 2, "rise"),
                                          ("f", second - ramp / 2, stop, "fall")):
            key = f"{tag}{index}"
            steps += edges.edge_measures(key, clk, out, source, "rise", out_edge, levels, begin, end, after=True)
            names += [f"{prefix}{key}" for prefix in MEASURES]

        # charge of the falling clock edge, which moves no output
        key = f"c{index}"
        span = f"from={(fall - ramp / 2) * 1e-9:.9g} to={(data_fall - 0.5) * 1e-9:.9g}"
        steps += [f"meas tran qi{key} integ {source} {span}",
                  f"meas tran ii{key} find {source} at={(data_fall - 0.5) * 1e-9:.9g}"]
        names += [f"qi{key}", f"ii{key}"]

    # sources of the first load; later loads move them by alterparam
    first, fall, second, stop = windows[0]
    lines.append(f".param load={LOADS[0] * 1e-12:.6g} first={first:.6g} fall={fall:.6g} "
                 f"data_fall={fall + ramp + 1.0:.6g} second={second:.6g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(param_pwl(flop.clear, vdd, 0, [("0.5", 1)], 0.05))
    lines.append(param_pwl(flop.data, vdd, 0, [("1.0", 1), ("data_fall", 0)], ramp_of(SLEWS[TABLE_POINT[0]])))
    lines.append(param_pwl(flop.clock, vdd, 0, [("first", 1), ("fall", 0), ("second", 1)], ramp))
    lines += instance(cell)
    return "\n".join(lines + control(steps)), tuple(names), tuple(windows)


def clear_deck(header, control, cell, flop, corner, slew):
    """Return the deck of the clear arc at one slew of the clear input: Q falls from 1."""
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} {flop.clear} to {cell.outputs[0]}, slew {slew:g} ns, {corner.name}")
    ramp = ramp_of(slew)
    steps, names, windows = [], [], []
    for index, load in enumerate(LOADS):
        settle = settle_of(load)
        # Q must settle from its load at 1.5 ns before the clear comes, as long as it takes after the clear
        edge = 4.0 + settle
        release = edge + ramp + settle
        stop = release + ramp + 1.0
        windows.append((edge, release, stop))
        if index:
            steps += [f"alterparam load={load * 1e-12:.6g}", f"alterparam edge={edge:.6g}",
                      f"alterparam release={release:.6g}", "reset"]
        steps.append(f"tran 1e-12 {(stop + 0.1) * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}")
        out, pin = f"v({cell.outputs[0].lower()})", f"v({flop.clear.lower()})"
        source = f"i(v{flop.clear.lower()})"
        levels = (LOW_SHARE * vdd, 0.5 * vdd, HIGH_SHARE * vdd)
        key = f"f{index}"
        steps += edges.edge_measures(key, pin, out, source, "fall", "fall", levels, edge - ramp / 2,
                                     release - ramp / 2, after=True)
        names += [f"{prefix}{key}" for prefix in MEASURES]

        # charge of the releasing edge, which moves no output
        key = f"c{index}"
        span = f"from={(release - ramp / 2) * 1e-9:.9g} to={stop * 1e-9:.9g}"
        steps += [f"meas tran qi{key} integ {source} {span}", f"meas tran ii{key} find {source} at={stop * 1e-9:.9g}"]
        names += [f"qi{key}", f"ii{key}"]
    edge, release, _ = windows[0]
    point = ramp_of(SLEWS[TABLE_POINT[0]])
    lines.append(f".param load={LOADS[0] * 1e-12:.6g} edge={edge:.6g} release={release:.6g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(param_pwl(flop.clear, vdd, 0, [("0.5", 1, 0.05), ("edge", 0), ("release", 1)], ramp))
    lines.append(pwl(flop.data, vdd, 0, [(1.0, 1)], point))
    lines.append(pwl(flop.clock, vdd, 0, [(1.5, 1), (3.0, 0)], point))
    lines += instance(cell)
    return "\n".join(lines + control(steps)), tuple(names), tuple(windows)


def instance(cell):
    return ["xdut " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}",
            f"cload {cell.outputs[0].lower()} 0 {{load}}"]


def edge_figures(values, key, vdd, load, length, out_rises, in_rises):
    """Return an edge's figures, as the other cells' edges, once its output went from rail to rail."""
    error = edges.swing_error(values, key, vdd, out_rises, SETTLED_SHARE)
    if error:
        raise SequentialError(error)
    return edges.edge_figures(values, key, vdd, load, length, out_rises, in_rises)


# input energy, leakage

POWER_WINDOW = 2.0


def power_deck(header, control, cell, flop, corner):
    """Return the deck of each input toggling alone: D with CLK low, CLK with D equal to Q, the clear with Q low."""
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} inputs toggling alone, {corner.name}")
    ramp = ramp_of(SLEWS[TABLE_POINT[0]])
    toggles = [(flop.data, "rise", 2.0), (flop.data, "fall", 4.0), (flop.clock, "rise", 6.0),
             (flop.clock, "fall", 8.0), (flop.clear, "fall", 10.0), (flop.clear, "rise", 12.0)]
    stop = 14.0
    lines.append(f".param load={LOADS[0] * 1e-12:.6g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(pwl(flop.clear, vdd, 0, [(0.5, 1), (10.0, 0), (12.0, 1)], ramp))
    lines.append(pwl(flop.data, vdd, 0, [(2.0, 1), (4.0, 0)], ramp))
    lines.append(pwl(flop.clock, vdd, 0, [(6.0, 1), (8.0, 0)], ramp))
    lines += instance(cell)
    steps = [f"tran 1e-12 {stop * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}"]
    names = []
    out = f"v({cell.outputs[0].lower()})"
    for pin, edge, time in toggles:
        key = f"{pin.lower()}_{edge}"
        begin, end = time - ramp / 2, time - ramp / 2 + POWER_WINDOW
        span = f"from={begin * 1e-9:.9g} to={end * 1e-9:.9g}"
        source = f"i(v{pin.lower()})"
        steps += [f"meas tran qs{key} integ i(vvdd) {span}", f"meas tran is{key} find i(vvdd) at={end * 1e-9:.9g}",
                  f"meas tran qi{key} integ {source} {span}", f"meas tran ii{key} find {source} at={end * 1e-9:.9g}",
                  f"meas tran ve{key} max {out} {span}"]
        names += [f"{prefix}{key}" for prefix in ("qs", "is", "qi", "ii", "ve")]
    return "\n".join(lines + control(steps)), tuple(names), tuple(toggles)


def leakage_states(flop):
    """Return every (clear, data, clock, stored) state that a flop holds."""
    states = []
    for clear, data, clock in product((0, 1), repeat=3):
        for stored in ((0,) if not clear else (0, 1)):
            states.append((clear, data, clock, stored))
    return states


def leakage_deck(header, control, cell, flop, corner):
    """Return the deck of every held state of a flop, each in its own instance, settled for a millisecond."""
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} leakage per held state, {corner.name}")
    ramp = ramp_of(SLEWS[0])
    stop = LEAKAGE_STOP
    steps = [f"tran {stop / 1000:.6g} {stop:.6g} 0 {stop / 100:.6g}"]
    window = f"from={stop * 0.99:.6g} to={stop:.6g}"
    names = []
    for index, (clear, data, clock, stored) in enumerate(leakage_states(flop)):
        # Load the stored value on an early edge, then move D and CLK to the state; a high CLK never falls.
        clock_events = [(1.5, 1)] if clock else [(1.5, 1), (2.5, 0)]
        waves = {
            flop.clear: [(0.5, 1)] if clear else [],
            flop.data: [(1.0, stored), (3.0, data)],
            flop.clock: clock_events,
        }
        sources = []
        for port in cell.ports:
            if port in cell.outputs:
                continue
            node = f"{port.lower()}_{index}"
            if port in waves:
                lines.append(pwl(node, vdd, 0, waves[port], ramp))
            else:
                lines.append(f"v{node} {node} 0 {vdd if port == 'VDD' else 0.0:g}")
            sources.append(node)
        lines.append(f"x{index} " + " ".join(f"{port.lower()}_{index}" for port in cell.ports) + f" {cell.name}")
        total = " + ".join(f"v({node})*i(v{node})" for node in sources)
        output = cell.outputs[0].lower()
        steps += [f"let power{index} = -({total})", f"meas tran leak{index} avg power{index} {window}",
                  f"meas tran out{index} find v({output}_{index}) at={stop * 0.99:.6g}"]
        names += [f"leak{index}", f"out{index}"]
    return "\n".join(lines + control(steps)), tuple(names)


# jobs and Liberty

def checks(flop):
    """Return each check of a flop with the related and constrained slews it is searched at.

    A pulse width is searched at the fastest slew alone, because a pulse cannot be narrower than its own
    edges, which take 0.55 ns at the table point's slew.
    """
    found = [(check, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS) for check in constraints.constraint_checks(flop)]
    found += [(check, SLEWS[:1], SLEWS[:1]) for check in constraints.width_checks(flop)]
    return found


def jobs(cell, flop, corner, work, header, control, job):
    """Return every ngspice run of a flop at one corner, built by job(kind, pin, state, slew, folder, deck, names)."""
    found = []
    for index, slew in enumerate(SLEWS):
        deck, names, _ = clock_deck(header, control, cell, flop, corner, slew)
        found.append(job("clock", flop.clock, (), index, work / cell.name / f"clock_s{index}", deck, names))
        deck, names, _ = clear_deck(header, control, cell, flop, corner, slew)
        found.append(job("clear", flop.clear, (), index, work / cell.name / f"clear_s{index}", deck, names))
    for check, related, constrained in checks(flop):
        deck, names = constraints.table_deck(header, control, cell, flop, corner, check, related, constrained,
                                             LOADS[TABLE_POINT[1]])
        found.append(job("table", check.pin, (check.kind, check.edge), -1, work / cell.name / check.name, deck,
                         names))
    deck, names, _ = power_deck(header, control, cell, flop, corner)
    found.append(job("power", "", (), -1, work / cell.name / "power", deck, names))
    deck, names = leakage_deck(header, control, cell, flop, corner)
    found.append(job("leakage", "", (), -1, work / cell.name / "leakage", deck, names))
    return found


def build_cell(cell, flop, corner, results):
    output = cell.outputs[0]
    vdd = corner.vdd
    index = (SLEWS, LOADS)

    # clock to Q, rising on one edge and falling on the next
    tables = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                    "rise_power", "fall_power")}
    clock_charges = {"rise": [], "fall": []}
    for slew_index, slew in enumerate(SLEWS):
        folder, values = results[(cell.name, "clock", flop.clock, (), slew_index)]
        _, _, windows = clock_deck(lambda *args: [], lambda steps: [], cell, flop, corner, slew)
        rows = {name: [] for name in tables}
        for load_index, (load, (first, fall, second, stop)) in enumerate(zip(LOADS, windows)):
            ramp = ramp_of(slew)
            try:
                for tag, length, edge in (("r", fall - first, "rise"), ("f", stop - second + ramp / 2, "fall")):
                    delay, transition, energy, charge = edge_figures(values, f"{tag}{load_index}", vdd, load,
                                                                     length * 1e-9, edge == "rise", True)
                    rows[f"cell_{edge}"].append(delay)
                    rows[f"{edge}_transition"].append(transition)
                    rows[f"{edge}_power"].append(energy)
                    clock_charges["rise"].append(charge)
            except SequentialError as error:
                raise SequentialError(f"{folder}: {error}") from None
            data_fall = fall + ramp + 1.0
            length = ((data_fall - 0.5) - (fall - ramp / 2)) * 1e-9
            clock_charges["fall"].append(edges.pin_charge(values, f"c{load_index}", vdd, length, False))
        for name, row in rows.items():
            tables[name].append(row)
    arcs = [liberty.Arc(flop.clock, "non_unate", tables, timing_type="rising_edge", index=index)]

    # clear to Q
    tables = {name: [] for name in ("cell_fall", "fall_transition", "fall_power")}
    clear_charges = {"rise": [], "fall": []}
    for slew_index, slew in enumerate(SLEWS):
        folder, values = results[(cell.name, "clear", flop.clear, (), slew_index)]
        _, _, windows = clear_deck(lambda *args: [], lambda steps: [], cell, flop, corner, slew)
        rows = {name: [] for name in tables}
        for load_index, (load, (edge, release, stop)) in enumerate(zip(LOADS, windows)):
            ramp = ramp_of(slew)
            try:
                delay, transition, energy, charge = edge_figures(values, f"f{load_index}", vdd, load,
                                                                 (release - edge) * 1e-9, False, False)
            except SequentialError as error:
                raise SequentialError(f"{folder}: {error}") from None
            rows["cell_fall"].append(delay)
            rows["fall_transition"].append(transition)
            rows["fall_power"].append(energy)
            clear_charges["fall"].append(charge)
            length = (stop - release + ramp / 2) * 1e-9
            clear_charges["rise"].append(edges.pin_charge(values, f"c{load_index}", vdd, length, True))
        for name, row in rows.items():
            tables[name].append(row)
    arcs.append(liberty.Arc(flop.clear, "positive_unate", tables, timing_type="clear", index=index))

    # constraint tables and pulse widths
    limits = {}
    for check, related, constrained in checks(flop):
        folder, values = results[(cell.name, "table", check.pin, (check.kind, check.edge), -1)]
        try:
            limits[check.kind, check.edge] = constraints.read_table(check, values, related, constrained, folder)
        except constraints.ConstraintError as error:
            raise SequentialError(str(error)) from None
    grid = (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
    checks_of = {
        flop.data: [liberty.Constraint(flop.clock, "setup_rising", limits["setup", "rise"], limits["setup", "fall"],
                                       grid),
                    liberty.Constraint(flop.clock, "hold_rising", limits["hold", "rise"], limits["hold", "fall"],
                                       grid)],
        flop.clear: [liberty.Constraint(flop.clock, "recovery_rising", limits["recovery", "rise"], None, grid),
                     liberty.Constraint(flop.clock, "removal_rising", limits["removal", "rise"], None, grid)],
        flop.clock: [],
    }
    widths = {flop.clock: (limits["clock_high", "rise"][0][0], limits["clock_low", "fall"][0][0]),
              flop.clear: (None, limits["clear_low", "fall"][0][0]), flop.data: ()}

    # input energy and the data pin's charge, each input toggling alone
    folder, values = results[(cell.name, "power", "", (), -1)]
    _, _, toggles = power_deck(lambda *args: [], lambda steps: [], cell, flop, corner)
    power = {pin: {} for pin in cell.inputs}
    data_charges = {"rise": [], "fall": []}
    length = POWER_WINDOW * 1e-9
    for pin, edge, _ in toggles:
        key = f"{pin.lower()}_{edge}"
        if values[f"ve{key}"] > SETTLED_SHARE * vdd:
            raise SequentialError(f"{folder}: {cell.outputs[0]} moved to {values[f've{key}']:.4g} V while {pin} "
                                  f"toggled alone")
        power[pin][edge] = vdd * (-values[f"qs{key}"] + values[f"is{key}"] * length) * 1e12
        if pin == flop.data:
            data_charges[edge].append(edges.pin_charge(values, key, vdd, length, edge == "rise"))

    # leakage per held state
    folder, values = results[(cell.name, "leakage", "", (), -1)]
    leakage = []
    for number, (clear, data, clock, stored) in enumerate(leakage_states(flop)):
        if abs(values[f"out{number}"] - vdd * stored) > SETTLED_SHARE * vdd:
            raise SequentialError(f"{folder}: {output} at {values[f'out{number}']:.4g} V does not hold {stored} "
                                  f"with {flop.clear}={clear} {flop.data}={data} {flop.clock}={clock}")
        levels = {flop.clear: clear, flop.data: data, flop.clock: clock}
        when = "&".join(name if levels[name] else "!" + name for name in cell.inputs)
        when += f"&{output}" if stored else f"&!{output}"
        leakage.append((when, values[f"leak{number}"] * 1e12))

    charges = {flop.clock: clock_charges, flop.clear: clear_charges, flop.data: data_charges}
    pins = [liberty.Pin(output, "output", function="IQ", arcs=arcs, min_capacitance=LOADS[0],
                        max_capacitance=LOADS[-1])]
    for pin in cell.inputs:
        capacitance = {edge: (sum(found) / len(found), min(found), max(found)) for edge, found in charges[pin].items()}
        pins.append(liberty.Pin(pin, "input", capacitance=capacitance, max_transition=MAX_TRANSITION,
                                constraints=checks_of[pin], clock=pin == flop.clock,
                                power=(power[pin]["rise"], power[pin]["fall"]), pulse_width=widths[pin]))
    return liberty.Cell(cell.name, cell.area, leakage, pins,
                        ff=("IQ", "IQN", flop.clock, flop.data, f"!{flop.clear}"))
