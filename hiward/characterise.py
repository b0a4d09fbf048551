# Cell characterisation

import argparse
import multiprocessing
import os
import shutil
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from hiward import bench, liberty, library, sequential, spice
from hiward.edges import HIGH_SHARE, LOW_SHARE, MEASURES, edge_figures, edge_measures, ramp_of, swing_error
from hiward.function import read_function
from hiward.spice import SimulationError

# table grid inside the kit's X1 range, 20-80 input slew in ns and load in pF
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)


# Transient timing in ns. Each edge gets a window that grows with the load,
# and an output that has not settled by its end stops the run.
START = 0.1
SETTLE = 5.0
SETTLE_PER_PF = 60.0
MAX_STEP = 0.02
TAIL = 0.1
SETTLED_SHARE = 0.01

# The default charge tolerance of 10 fC lets ngspice step across a whole
# femtofarad edge, so it is lowered and the truncation error tightened.
OPTIONS = ".option chgtol=1e-18 trtol=1 reltol=1e-4"

# held states of a state cell settle through leakage, in seconds
LEAKAGE_STOP = 1e-3

PRBOUNDARY = (189, 4)
SUPPLIES = ("VDD", "VSS")
MAX_LEAKAGE_INPUTS = 8


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    function: object
    netlist: Path
    ports: tuple
    area: float
    state: tuple = ()
    filter: tuple = ()
    flop: object = None


@dataclass(frozen=True)
class Job:
    cell: str
    kind: str
    pin: str
    state: tuple
    slew: int
    folder: Path
    deck: str
    names: tuple


# logic functions

class Function:
    """Function of cell.toml over the cell's inputs, in the syntax of Liberty."""

    def __init__(self, text, inputs, where="function", state=None):
        self.text = text
        self.where = where
        self.inputs = tuple(inputs)
        self.parsed = read_function(text, where, CharacteriseError)
        known = set(self.inputs) | ({state} if state else set())
        unknown = sorted(self.parsed.variables() - known)
        if unknown:
            raise CharacteriseError(f"{where}: '{text}' reads {', '.join(unknown)}, which is not an input")

    def value(self, state):
        return self.parsed.value(state)

    def liberty(self):
        return self.parsed.liberty()


def side_states(function, pin):
    """Return the states of the other inputs that let pin switch the output, and the sense."""
    others = [name for name in function.inputs if name != pin]
    states = []
    senses = set()
    for values in product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = function.value({**state, pin: 0})
        high = function.value({**state, pin: 1})
        if low != high:
            states.append(tuple(zip(others, values)))
            senses.add("positive_unate" if high else "negative_unate")
    if not states:
        raise CharacteriseError(f"{function.where}: '{function.text}' does not depend on {pin}")
    if len(senses) > 1:
        raise CharacteriseError(f"{function.where}: '{function.text}' is not unate in {pin}")
    return states, senses.pop()


# state cells

def stable(cell, vector, stored):
    name, next_state = cell.state
    return next_state.value({**vector, name: stored}) == stored


def forcing_vector(cell, stored, pin=None, level=None):
    """Return the first input vector, with pin at level if one is named, that sets the state to stored."""
    name, next_state = cell.state
    others = [other for other in cell.inputs if other != pin]
    fixed = {pin: level} if pin else {}
    for values in product((0, 1), repeat=len(others)):
        vector = {**dict(zip(others, values)), **fixed}
        if all(next_state.value({**vector, name: old}) == stored for old in (0, 1)):
            return vector
    with_pin = f" with {pin}={level}" if pin else ""
    raise CharacteriseError(f"{next_state.where}: no input vector{with_pin} sets {name} to {stored}")


def state_arcs(cell, pin):
    """Return the edges of pin that change a state cell's output, and the sense.

    Each arc is (input edge, output edge, side state, stored value, forcing vector): the state holds with
    pin at its old level and the side state, and changes when pin alone moves.
    """
    name, next_state = cell.state
    output = cell.function
    others = [other for other in cell.inputs if other != pin]
    arcs = []
    senses = set()
    for values in product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        for stored in (0, 1):
            for old in (0, 1):
                if not stable(cell, {**side, pin: old}, stored):
                    continue
                new = next_state.value({**side, pin: 1 - old, name: stored})
                before, after = output.value({name: stored}), output.value({name: new})
                if new == stored or before == after:
                    continue
                in_edge, out_edge = ("rise" if old == 0 else "fall"), ("rise" if after else "fall")
                senses.add("positive_unate" if in_edge == out_edge else "negative_unate")
                arcs.append((in_edge, out_edge, tuple(side.items()), stored,
                             forcing_vector(cell, stored, pin, old)))
    if not arcs:
        raise CharacteriseError(f"{next_state.where}: no edge of {pin} changes {name}")
    if len(senses) > 1:
        raise CharacteriseError(f"{next_state.where}: {pin} both raises and lowers the output")
    return arcs, senses.pop()


def statetable_rows(cell):
    """Return the Liberty statetable rows of a state cell, one per input vector."""
    name, next_state = cell.state
    rows = []
    for values in product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, values))
        low, high = next_state.value({**vector, name: 0}), next_state.value({**vector, name: 1})
        if low == high:
            result = "H" if low else "L"
        elif (low, high) == (0, 1):
            result = "N"
        else:
            raise CharacteriseError(f"{next_state.where}: {name} toggles at {when_text(cell.inputs, values)}")
        rows.append(" ".join("H" if value else "L" for value in values) + f" : - : {result}")
    return rows


def slowest(samples):
    """Return the sample with the largest delay; the first one wins a tie.

    Each sample is a tuple (state, delay, slew, ...).
    """
    if not samples:
        raise CharacteriseError("no side state to choose from")
    best = samples[0]
    for sample in samples[1:]:
        if sample[1] > best[1]:
            best = sample
    return best


def state_text(state):
    return " ".join(f"{name}={value}" for name, value in state) or "alone"


def when_text(names, values):
    return "&".join(name if value else "!" + name for name, value in zip(names, values))


# inputs of the characteriser

def read_toml(path):
    return library.read_toml(path, CharacteriseError)


def load_corner(limits, name):
    """Read one corner of the locked limits."""
    path = Path(limits)
    data = read_toml(path)
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"))
            except KeyError as error:
                raise CharacteriseError(f"{path}: corner {name} has no {error.args[0]}") from None
    known = ", ".join(entry.get("name", "?") for entry in data.get("corner", []))
    raise CharacteriseError(f"{path}: no corner named {name} (corners: {known or 'none'})")


def cell_area(gds, name):
    """Return the area of the cell's prBoundary in um2."""
    import klayout.db as db

    from hiward.gds import open_cell

    path = Path(gds)
    layout, cell = open_cell(path, name, CharacteriseError)
    layer = layout.find_layer(*PRBOUNDARY)
    region = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        raise CharacteriseError(f"{path}: {name} has no prBoundary on {PRBOUNDARY[0]}/{PRBOUNDARY[1]}")
    return round(region.merged().area() * layout.dbu ** 2, 6)


def load_cell(name, cells, netlist_pattern, gds_pattern):
    """Read a cell's description, its extracted netlist's ports and its area."""
    path = Path(cells) / name / "cell.toml"
    data = read_toml(path)
    for key in ("inputs", "outputs", "function"):
        if key not in data:
            raise CharacteriseError(f"{path}: no {key}")
    inputs = tuple(data["inputs"])
    outputs = tuple(data["outputs"])
    if len(outputs) != 1:
        raise CharacteriseError(f"{path}: one output is supported, found {len(outputs)}")
    if len(inputs) > MAX_LEAKAGE_INPUTS:
        raise CharacteriseError(f"{path}: {len(inputs)} inputs, at most {MAX_LEAKAGE_INPUTS}")

    # a state cell names its state and the state's next value
    state = ()
    if "state" in data:
        table = data["state"]
        if not isinstance(table, dict) or not isinstance(table.get("name"), str) or \
                not isinstance(table.get("next"), str):
            raise CharacteriseError(f"{path}: [state] needs a name and a next function")
        if table["name"] in inputs + outputs:
            raise CharacteriseError(f"{path}: state {table['name']} is named as a pin")
        state = (table["name"], Function(table["next"], inputs, f"{path}: state next", table["name"]))
    # a flop names its clock, data and clear, and its output is the stored state
    flop = None
    if "flop" in data:
        if state:
            raise CharacteriseError(f"{path}: a cell has a [state] or a [flop], not both")
        try:
            flop = sequential.read_flop(data["flop"], inputs, str(path))
        except sequential.SequentialError as error:
            raise CharacteriseError(str(error)) from None
        if data["function"] != "IQ":
            raise CharacteriseError(f"{path}: the function of a flop is its state IQ, not '{data['function']}'")
    stored = state[0] if state else "IQ" if flop else None
    function = Function(data["function"], inputs, f"{path}: function", stored)

    # a filter names the deck that finds its pulse thresholds and the bench name its figures carry
    filter_bench = ()
    if "filter" in data:
        table = data["filter"]
        if not isinstance(table, dict) or not isinstance(table.get("deck"), str) or \
                not isinstance(table.get("bench"), str):
            raise CharacteriseError(f"{path}: [filter] needs a deck and a bench name")
        if len(inputs) != 1 or state:
            raise CharacteriseError(f"{path}: a filter has one input and no state")
        if not Path(table["deck"]).is_file():
            raise CharacteriseError(f"{path}: filter deck {table['deck']} is missing")
        filter_bench = (Path(table["deck"]), table["bench"])

    netlist = Path(netlist_pattern.format(cell=name))
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: extracted netlist is missing")
    ports = tuple(port.upper() for port in spice.subckt_ports(netlist.read_text(), name))
    for port in ports:
        if port not in inputs + outputs and port not in SUPPLIES:
            raise CharacteriseError(f"{netlist}: port {port} of {name} is no input, output or supply")
    for pin in inputs + outputs:
        if pin not in ports:
            raise CharacteriseError(f"{netlist}: {name} has no port {pin}")

    area = cell_area(gds_pattern.format(cell=name), name)
    return Cell(name, inputs, outputs, function, netlist, ports, area, state, filter_bench, flop)


# decks

def header(cell, corner, title):
    netlist_text = cell.netlist.read_text()
    lines = [f"* {title}"]
    lines += spice.model_lines(netlist_text, corner.process, corner.res, corner.cap)
    lines += [f'.include "{cell.netlist.resolve()}"', f".temp {corner.temp:g}", OPTIONS]
    return lines


def control(lines):
    return [".control"] + spice.osdi_lines() + ["set num_threads=1"] + lines + [".endc", ".end", ""]


def edge_times(slew, load):
    """Return the ramp and the start of the rising edge, the falling edge and the stop, in ns."""
    ramp = ramp_of(slew)
    settle = SETTLE + SETTLE_PER_PF * load
    fall = START + ramp + settle
    return ramp, START, fall, fall + ramp + settle


def timing_deck(cell, corner, output, pin, state, slew, sense):
    vdd = corner.vdd
    title = f"{cell.name} {pin} to {output}, {state_text(state)}, slew {slew:g} ns, {corner.name}"
    lines = header(cell, corner, title)

    # sources and load
    ramp, start, fall, _ = edge_times(slew, LOADS[0])
    lines.append(f".param load={LOADS[0] * 1e-12:.6g} fall={fall * 1e-9:.9g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {start * 1e-9:.9g} 0 {(start + ramp) * 1e-9:.9g} {vdd:g} "
                 f"{{fall}} {vdd:g} {{fall+{ramp * 1e-9:.9g}}} 0)")
    for name, value in state:
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines.append("xdut " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}")
    lines.append(f"cload {output.lower()} 0 {{load}}")

    # one transient per load, both input edges
    source = f"i(v{pin.lower()})"
    out = f"v({output.lower()})"
    inp = f"v({pin.lower()})"
    low, middle, high = LOW_SHARE * vdd, 0.5 * vdd, HIGH_SHARE * vdd
    out_rise = "rise" if sense == "positive_unate" else "fall"
    out_fall = "fall" if sense == "positive_unate" else "rise"
    steps = []
    names = []
    for index, load in enumerate(LOADS):
        ramp, start, fall, stop = edge_times(slew, load)
        if index:
            steps += [f"alterparam load={load * 1e-12:.6g}", f"alterparam fall={fall * 1e-9:.9g}", "reset"]
        steps.append(f"tran 1e-12 {(stop + TAIL) * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}")
        edges = (("r", "rise", out_rise, start, fall), ("f", "fall", out_fall, fall, stop))
        for tag, in_edge, out_edge, begin, end in edges:
            key = f"{tag}{index}"
            steps += edge_measures(key, inp, out, source, in_edge, out_edge, (low, middle, high), begin, end)
            names += [f"{prefix}{key}" for prefix in MEASURES]
    return "\n".join(lines + control(steps)), tuple(names)


def level_source(name, vdd, first, second, start, ramp):
    return (f"v{name.lower()} {name.lower()} 0 pwl(0 {vdd * first:g} {start * 1e-9:.9g} {vdd * first:g} "
            f"{(start + ramp) * 1e-9:.9g} {vdd * second:g})")


def state_deck(cell, corner, output, pin, arc, slew):
    """Return the deck of one edge of a state cell: force the state, set the side inputs, move pin."""
    in_edge, out_edge, side, stored, forcing = arc
    vdd = corner.vdd
    name = cell.state[0]
    title = (f"{cell.name} {pin} {in_edge} to {output} {out_edge}, {state_text(side)} {name}={stored}, "
             f"slew {slew:g} ns, {corner.name}")
    lines = header(cell, corner, title)

    # The side inputs leave the forcing vector at START, and pin moves once the cell has settled.
    ramp = ramp_of(slew)
    settle = SETTLE + SETTLE_PER_PF * LOADS[0]
    edge = START + ramp + settle
    old = 0 if in_edge == "rise" else 1
    lines.append(f".param load={LOADS[0] * 1e-12:.6g} edge={edge * 1e-9:.9g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {vdd * old:g} {{edge}} {vdd * old:g} "
                 f"{{edge+{ramp * 1e-9:.9g}}} {vdd * (1 - old):g})")
    for other, value in side:
        lines.append(level_source(other, vdd, forcing[other], value, START, ramp))
    lines.append("xdut " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}")
    lines.append(f"cload {output.lower()} 0 {{load}}")

    # one transient per load
    source, out, inp = f"i(v{pin.lower()})", f"v({output.lower()})", f"v({pin.lower()})"
    levels = (LOW_SHARE * vdd, 0.5 * vdd, HIGH_SHARE * vdd)
    steps, names = [], []
    for index, load in enumerate(LOADS):
        settle = SETTLE + SETTLE_PER_PF * load
        begin = START + ramp + settle
        end = begin + ramp + settle
        if index:
            steps += [f"alterparam load={load * 1e-12:.6g}", f"alterparam edge={begin * 1e-9:.9g}", "reset"]
        steps.append(f"tran 1e-12 {(end + TAIL) * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}")
        key = f"e{index}"
        steps += edge_measures(key, inp, out, source, in_edge, out_edge, levels, begin, end)
        names += [f"{prefix}{key}" for prefix in MEASURES]
    return "\n".join(lines + control(steps)), tuple(names)


def state_point(values, index, corner, slew, load, in_edge, out_edge):
    """Turn one load's measurements of a state cell's edge into delay, slew, energy and pin charge."""
    vdd = corner.vdd
    ramp = ramp_of(slew)
    length = (ramp + SETTLE + SETTLE_PER_PF * load) * 1e-9
    key = f"e{index}"
    error = swing_error(values, key, vdd, out_edge == "rise", SETTLED_SHARE)
    if error:
        raise CharacteriseError(error)
    return edge_figures(values, key, vdd, load, length, out_edge == "rise", in_edge == "rise")


def state_leakage_deck(cell, corner):
    """Return the deck of every stable state of a state cell, each held by its own instance.

    Each instance is set by a forcing vector and then moved to its state. The transient runs for a
    millisecond, because the floating stack nodes of a held state charge through leakage alone, and an
    operating point cannot tell the two solutions of a held state apart.
    """
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} leakage per stable state, {corner.name}")
    ramp = ramp_of(SLEWS[0])
    steps = [f"tran {LEAKAGE_STOP / 1000:.6g} {LEAKAGE_STOP:.6g} 0 {LEAKAGE_STOP / 100:.6g}"]
    window = f"from={LEAKAGE_STOP * 0.99:.6g} to={LEAKAGE_STOP:.6g}"
    names = []
    for index, (vector, stored) in enumerate(leakage_states(cell)):
        forcing = forcing_vector(cell, stored)
        sources = []
        for port in cell.ports:
            if port in cell.outputs:
                continue
            node = f"{port.lower()}_{index}"
            if port in vector:
                lines.append(level_source(node, vdd, forcing[port], vector[port], START, ramp))
            else:
                lines.append(f"v{node} {node} 0 {vdd if port == 'VDD' else 0.0:g}")
            sources.append(node)
        lines.append(f"x{index} " + " ".join(f"{port.lower()}_{index}" for port in cell.ports) + f" {cell.name}")
        total = " + ".join(f"v({node})*i(v{node})" for node in sources)
        output = cell.outputs[0].lower()
        steps += [f"let power{index} = -({total})",
                  f"meas tran leak{index} avg power{index} {window}",
                  f"meas tran out{index} find v({output}_{index}) at={LEAKAGE_STOP * 0.99:.6g}"]
        names += [f"leak{index}", f"out{index}"]
    return "\n".join(lines + control(steps)), tuple(names)


def leakage_states(cell):
    """Return every input vector with each stored value that holds under it."""
    states = []
    for values in product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, values))
        for stored in (0, 1):
            if stable(cell, vector, stored):
                states.append((vector, stored))
    return states


def leakage_deck(cell, corner):
    vdd = corner.vdd
    lines = header(cell, corner, f"{cell.name} leakage per input state, {corner.name}")
    steps = ["op"]
    names = []

    # Every instance has sources of its own, inputs included, because the gate
    # current that an input source gives is leakage of this cell too.
    for index, values in enumerate(product((0, 1), repeat=len(cell.inputs))):
        level = dict(zip(cell.inputs, values))
        sources = [(port, vdd * level[port] if port in level else vdd if port == "VDD" else 0.0)
                   for port in cell.ports if port not in cell.outputs]
        lines.append(f"x{index} " + " ".join(f"{port.lower()}_{index}" for port in cell.ports) + f" {cell.name}")
        lines += [f"v{port.lower()}_{index} {port.lower()}_{index} 0 {value:g}" for port, value in sources]
        total = " + ".join(f"v({port.lower()}_{index})*i(v{port.lower()}_{index})" for port, _ in sources)
        steps.append(f"let leak{index} = -({total})")
        steps.append(f"print leak{index}")
        names.append(f"leak{index}")
    return "\n".join(lines + control(steps)), tuple(names)


def pulse_figures(cell):
    name = cell.filter[1]
    return (f"{name}.threshold_high_ps", f"{name}.threshold_low_ps")


def pulse_deck(cell, corner):
    """Return the filter's threshold bench, set up as signoff sets up a bench, at one corner."""
    return bench.prepare(cell.filter[0], cell.netlist.read_text(), [cell.netlist], corner.process, corner.vdd,
                         corner.temp, corner.res, corner.cap)


def arc_key(arc, name):
    in_edge, _, side, stored, _ = arc
    return side + ((name, stored), ("edge", in_edge))


def jobs_for(cell, corner, work):
    jobs = []
    output = cell.outputs[0]
    if cell.flop:
        def job(kind, pin, state, slew, folder, deck, names):
            return Job(cell.name, kind, pin, state, slew, folder, deck, names)
        return sequential.jobs(cell, cell.flop, corner, work, header, control, job)
    if cell.state:
        for pin in cell.inputs:
            arcs, _ = state_arcs(cell, pin)
            for arc in arcs:
                key = arc_key(arc, cell.state[0])
                for slew_index, slew in enumerate(SLEWS):
                    label = "".join(str(value)[0] for _, value in key)
                    folder = work / cell.name / f"{pin}_{label}_s{slew_index}"
                    deck, names = state_deck(cell, corner, output, pin, arc, slew)
                    jobs.append(Job(cell.name, "timing", pin, key, slew_index, folder, deck, names))
        deck, names = state_leakage_deck(cell, corner)
        jobs.append(Job(cell.name, "leakage", "", (), -1, work / cell.name / "leakage", deck, names))
        return jobs
    for pin in cell.inputs:
        states, sense = side_states(cell.function, pin)
        for state in states:
            for slew_index, slew in enumerate(SLEWS):
                folder = work / cell.name / f"{pin}_{''.join(str(value) for _, value in state)}_s{slew_index}"
                deck, names = timing_deck(cell, corner, output, pin, state, slew, sense)
                jobs.append(Job(cell.name, "timing", pin, state, slew_index, folder, deck, names))
    deck, names = leakage_deck(cell, corner)
    jobs.append(Job(cell.name, "leakage", "", (), -1, work / cell.name / "leakage", deck, names))
    if cell.filter:
        jobs.append(Job(cell.name, "pulse", cell.inputs[0], (), -1, work / cell.name / "pulse",
                        pulse_deck(cell, corner), pulse_figures(cell)))
    return jobs


def run_job(job):
    if job.kind == "pulse":
        return job, bench.run(job.deck, job.folder, job.names)
    return job, spice.run(job.deck, job.folder, job.names)


def pulse_width(cell, results):
    """Return the high and low pulse thresholds of a filter in ns, each printed once by its bench."""
    folder, found = results[(cell.name, "pulse", cell.inputs[0], (), -1)]
    widths = []
    for name in pulse_figures(cell):
        values = found[name]
        if len(values) != 1 or not values[0] > 0:
            raise CharacteriseError(f"{folder}: {name} is {values}, not one width above zero")
        widths.append(values[0] / 1000)
    return tuple(widths)


# results to Liberty

def timing_point(values, index, corner, slew, load, sense):
    """Turn one load's measurements into delays and slews in ns, energies in pJ and pin charge in pF."""
    vdd = corner.vdd
    ramp, start, fall, stop = edge_times(slew, load)
    point = {}
    for tag, begin, end in (("r", start, fall), ("f", fall, stop)):
        key = f"{tag}{index}"
        length = (end - begin) * 1e-9
        out_rises = (tag == "r") == (sense == "positive_unate")
        last = values[f"ve{key}"]
        target = vdd if out_rises else 0.0
        if abs(last - target) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"output at {last:.4g} V, not settled to {target:g} V "
                                    f"at the end of edge {key}")

        delay, transition, energy, charge = edge_figures(values, key, vdd, load, length, out_rises, tag == "r")
        point["rise" if out_rises else "fall"] = (delay, transition, energy)
        point["in_rise" if tag == "r" else "in_fall"] = charge
    return point


def build_state_cell(cell, corner, results):
    output = cell.outputs[0]
    name = cell.state[0]
    arcs = []
    capacitances = {}
    for pin in cell.inputs:
        pin_arcs, sense = state_arcs(cell, pin)
        charges = {"rise": [], "fall": []}
        for arc in pin_arcs:
            in_edge, out_edge, side, stored, _ = arc
            tables = {f"cell_{out_edge}": [], f"{out_edge}_transition": [], f"{out_edge}_power": []}
            for slew_index, slew in enumerate(SLEWS):
                folder, values = results[(cell.name, "timing", pin, arc_key(arc, name), slew_index)]
                rows = {table: [] for table in tables}
                for load_index, load in enumerate(LOADS):
                    try:
                        delay, transition, energy, charge = state_point(values, load_index, corner, slew, load,
                                                                        in_edge, out_edge)
                    except CharacteriseError as error:
                        raise CharacteriseError(f"{folder}: {error}") from None
                    rows[f"cell_{out_edge}"].append(delay)
                    rows[f"{out_edge}_transition"].append(transition)
                    rows[f"{out_edge}_power"].append(energy)
                    charges[in_edge].append(charge)
                for table, row in rows.items():
                    tables[table].append(row)
            arcs.append(liberty.Arc(pin, sense, tables, when=when_text(*zip(*side)) if side else ""))
        if not charges["rise"] or not charges["fall"]:
            raise CharacteriseError(f"{cell.name}: {pin} changes the output on one edge only, so its "
                                    f"capacitance is measured on one edge")
        capacitances[pin] = {edge: (sum(values) / len(values), min(values), max(values))
                             for edge, values in charges.items()}

    # leakage per stable state, with the output that holds it
    folder, values = results[(cell.name, "leakage", "", (), -1)]
    leakage = []
    for index, (vector, stored) in enumerate(leakage_states(cell)):
        level = cell.function.value({name: stored})
        if abs(values[f"out{index}"] - corner.vdd * level) > SETTLED_SHARE * corner.vdd:
            raise CharacteriseError(f"{folder}: output at {values[f'out{index}']:.4g} V does not hold {level} "
                                    f"at {when_text(cell.inputs, [vector[pin] for pin in cell.inputs])}")
        when = when_text(cell.inputs + cell.outputs, [vector[pin] for pin in cell.inputs] + [level])
        leakage.append((when, values[f"leak{index}"] * 1e12))

    pins = [liberty.Pin(output, "output", state_function=cell.function.liberty(), arcs=arcs,
                        min_capacitance=LOADS[0], max_capacitance=LOADS[-1])]
    pins += [liberty.Pin(pin, "input", capacitance=capacitances[pin], max_transition=SLEWS[-1])
             for pin in cell.inputs]
    return liberty.Cell(cell.name, cell.area, leakage, pins, statetable=(cell.inputs, name, statetable_rows(cell)))


def build_cell(cell, corner, results):
    if cell.flop:
        try:
            return sequential.build_cell(cell, cell.flop, corner, results)
        except sequential.SequentialError as error:
            raise CharacteriseError(str(error)) from None
    if cell.state:
        return build_state_cell(cell, corner, results)
    output = cell.outputs[0]
    arcs = []
    capacitances = {}
    for pin in cell.inputs:
        states, sense = side_states(cell.function, pin)
        tables = {name: [[0.0] * len(LOADS) for _ in SLEWS] for name in liberty.TABLES}
        charges = {"rise": [], "fall": []}
        for slew_index, slew in enumerate(SLEWS):
            for load_index, load in enumerate(LOADS):
                samples = {"rise": [], "fall": []}
                for state in states:
                    folder, values = results[(cell.name, "timing", pin, state, slew_index)]
                    try:
                        point = timing_point(values, load_index, corner, slew, load, sense)
                    except CharacteriseError as error:
                        raise CharacteriseError(f"{folder}: {error}") from None
                    for edge in ("rise", "fall"):
                        samples[edge].append((state,) + point[edge])
                        charges[edge].append(point["in_" + edge])

                # Take each edge from its slowest side state, slew and energy included.
                for edge in ("rise", "fall"):
                    _, delay, transition, energy = slowest(samples[edge])
                    tables[f"cell_{edge}"][slew_index][load_index] = delay
                    tables[f"{edge}_transition"][slew_index][load_index] = transition
                    tables[f"{edge}_power"][slew_index][load_index] = energy
        arcs.append(liberty.Arc(pin, sense, tables))
        capacitances[pin] = {edge: (sum(values) / len(values), min(values), max(values))
                             for edge, values in charges.items()}

    # leakage per input state
    _, values = results[(cell.name, "leakage", "", (), -1)]
    leakage = [(when_text(cell.inputs, state), values[f"leak{index}"] * 1e12)
               for index, state in enumerate(product((0, 1), repeat=len(cell.inputs)))]

    pins = [liberty.Pin(output, "output", function=cell.function.liberty(), arcs=arcs,
                        min_capacitance=LOADS[0], max_capacitance=LOADS[-1])]
    widths = pulse_width(cell, results) if cell.filter else ()
    pins += [liberty.Pin(pin, "input", capacitance=capacitances[pin], max_transition=SLEWS[-1], pulse_width=widths)
             for pin in cell.inputs]
    return liberty.Cell(cell.name, cell.area, leakage, pins)


# command line

def characterise(args):
    # Remove an older library first, so a failed run leaves none that looks current.
    out = Path(args.out)
    out.unlink(missing_ok=True)

    corner = load_corner(args.limits, args.corner)
    cells = [load_cell(name, args.cells, args.netlist, args.gds) for name in args.cell]
    work = Path(args.work) / corner.name
    for cell in cells:
        shutil.rmtree(work / cell.name, ignore_errors=True)
    jobs = [job for cell in cells for job in jobs_for(cell, corner, work)]

    # Start the constraint searches first, since each runs some hundred transients and would otherwise
    # finish alone at the end.
    jobs.sort(key=lambda job: job.kind != "table")

    # run every deck, each in its own folder
    print(f"{corner.name}: {len(jobs)} ngspice runs for {', '.join(args.cell)} on {args.jobs} workers",
          flush=True)
    for cell in cells:
        print(f"  {cell.name}: {sum(job.cell == cell.name for job in jobs)} runs", flush=True)
    start = time.monotonic()
    results = {}
    with multiprocessing.Pool(args.jobs) as pool:
        for done, (job, values) in enumerate(pool.imap_unordered(run_job, jobs), 1):
            results[(job.cell, job.kind, job.pin, job.state, job.slew)] = (job.folder, values)
            if job.kind in ("leakage", "pulse", "power"):
                what = job.kind
            elif job.kind == "table":
                what = f"{' '.join(job.state)} of {job.pin}, {values['transients']:g} transients"
            elif job.kind in ("clock", "clear"):
                what = f"{job.kind} arc of {job.pin}, slew {sequential.SLEWS[job.slew]:g} ns"
            else:
                what = f"{job.pin} with {state_text(job.state)}, slew {SLEWS[job.slew]:g} ns"
            print(f"  [{done}/{len(jobs)}] {job.cell} {what}", flush=True)
    seconds = time.monotonic() - start

    searched = sum(values["transients"] for key, (_, values) in results.items() if key[1] == "table")

    # write the whole library or nothing
    flops = any(cell.flop for cell in cells)
    library = liberty.Library(
        name=f"hiward_{corner.name}", vdd=corner.vdd, temp=corner.temp, slews=SLEWS, loads=LOADS,
        cells=[build_cell(cell, corner, results) for cell in cells],
        sequential=(sequential.SLEWS, sequential.LOADS) if flops else (),
        constraint_grid=(sequential.CONSTRAINT_SLEWS, sequential.CONSTRAINT_SLEWS) if flops else ())
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(liberty.write(library))
    os.replace(temporary, out)
    print(f"{corner.name}: {len(jobs)} ngspice runs, {searched:g} transients in the constraint searches, "
          f"{seconds:.1f} s wall time, wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hiward.characterise",
                                     description="Characterise cells with ngspice and write Liberty.")
    parser.add_argument("cell", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--limits", default="signoff/hiward.limits.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--work", default="build/char")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        characterise(args)
    except (CharacteriseError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
