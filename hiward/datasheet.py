# Cell datasheets

import argparse
import itertools
import multiprocessing
import os
import re
import sys
import time
import tomllib
from bisect import bisect_right
from pathlib import Path

from hiward import bench, spice
from hiward.function import read_function
from hiward.gds import open_cell
from hiward.library import read_toml
from hiward.liberty import EVEN_AXIS, TABLE_POINT, LibertyError, middle_entry, read_liberty
from hiward.runs import RunError, run_name
from hiward.spice import SimulationError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
BOUNDARY = (189, 4)
KIT_LIB_DIR = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIB_NAME = "sg13g2_stdcell_{corner}.lib"
KIT_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = "signoff/hiward.limits.toml"
BENCH_DIR = "build/datasheet"

VOLTAGE_UNITS_V = {"1V": 1.0, "1mV": 0.001}
LEAKAGE_UNITS_PW = {"1pW": 1.0, "1nW": 1000.0, "1uW": 1e6, "1mW": 1e9}

# voter of kit cells: instance, cell, pin to net, output net
KIT_VOTER = [
    ("or2", "sg13g2_or2_1", {"A": "A", "B": "B"}, "ab_or"),
    ("and2", "sg13g2_and2_1", {"A": "A", "B": "B"}, "ab_and"),
    ("a21o", "sg13g2_a21o_1", {"A1": "ab_or", "A2": "C", "B1": "ab_and"}, "X"),
]
KIT_VOTER_INPUTS = ("A", "B", "C")
EXTRACTED = "build/extracted/{cell}.spice"
KIT_VOTER_OUTPUT = "X"

# filter of kit cells: a delay gate from A into B of the voter, whose X is fed back to C
KIT_DELAY_GATES = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
KIT_FILTER_PORTS = ("A", "X", "VDD", "VSS")
BENCH_FIGURES = ("threshold_high_ps", "threshold_low_ps", "delay_rise_ps", "delay_fall_ps")


class DatasheetError(Exception):
    pass


# Boolean expressions of Liberty and cell.toml

def evaluate(text, values, where="expression"):
    """Evaluate a Liberty boolean expression for a dict of 0 and 1 values."""
    return read_function(text, where, DatasheetError).value(values)


def is_majority(function, inputs, where):
    if len(inputs) != 3:
        return False
    for bits in itertools.product((0, 1), repeat=3):
        if evaluate(function, dict(zip(inputs, bits)), where) != int(sum(bits) >= 2):
            return False
    return True


def is_c_element(state, inputs, where):
    """Tell whether a [state] table of cell.toml is the Muller C-element of two inputs."""
    if len(inputs) != 2 or not isinstance(state, dict) or not isinstance(state.get("next"), str):
        return False
    name = state.get("name")
    for bits in itertools.product((0, 1), repeat=3):
        values = dict(zip((*inputs, name), bits))
        if evaluate(state["next"], values, where) != int(sum(bits) >= 2):
            return False
    return True


# Tables

def interpolate(table, slew, load, where):
    """Interpolate a 2-D table bilinearly inside its index range."""
    index_1, index_2 = table.index_1, table.index_2
    for value, index, what in ((slew, index_1, "input slew"), (load, index_2, "load")):
        if len(index) < 2 or not index[0] <= value <= index[-1]:
            raise DatasheetError(f"{where}: {what} {value:g} is outside the table index "
                                 f"{index[0] if index else ''} to {index[-1] if index else ''}")

    def bracket(index, value):
        i = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
        share = (value - index[i]) / (index[i + 1] - index[i])
        return i, share

    i, u = bracket(index_1, slew)
    j, v = bracket(index_2, load)
    rows = table.values
    low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * v
    high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * v
    return low + (high - low) * u


def _numbers(text, where):
    try:
        return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' holds something that is not a number") from None


class PowerTable:
    def __init__(self, group, templates, where):
        template = templates.get(group.args[0] if group.args else "", {})
        index_1 = group.complex_args("index_1")
        index_2 = group.complex_args("index_2")
        self.index_1 = _numbers(",".join(index_1), where) if index_1 else template.get("index_1", [])
        self.index_2 = _numbers(",".join(index_2), where) if index_2 else template.get("index_2", [])
        values = group.complex_args("values")
        if not values:
            raise DatasheetError(f"{where}: {group.kind} has no values")
        self.values = [_numbers(row, where) for row in values]
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise DatasheetError(f"{where}: {group.kind} values do not fill its index")


def _power_templates(library):
    templates = {}
    for group in library.group.children("power_lut_template"):
        index_1 = group.complex_args("index_1")
        index_2 = group.complex_args("index_2")
        where = f"{library.path}:{group.line}"
        templates[group.args[0]] = {
            "index_1": _numbers(",".join(index_1), where) if index_1 else [],
            "index_2": _numbers(",".join(index_2), where) if index_2 else [],
        }
    return templates


# Liberty figures of one cell at one corner

def _unit(library, name, units):
    text = library.group.attributes.get(name)
    if text not in units:
        raise DatasheetError(f"{library.path}: {name} is '{text}', not one of {', '.join(units)}")
    return units[text]


def _at_middle(table, scale, where):
    if not table.index_1 or not table.index_2:
        raise DatasheetError(f"{where}: table has no index_1 and index_2")
    value, slew, load = middle_entry(table)
    return value * scale, slew, load


def corner_figures(library, cell_name, inputs, outputs):
    """Read pin capacitance, delays, energy and leakage of a cell at the middle table point."""
    where = f"{library.path}"
    cell = library.cells.get(cell_name)
    if cell is None:
        raise DatasheetError(f"{where}: has no cell {cell_name}")
    for pin in inputs + outputs:
        if pin not in cell.pins:
            raise DatasheetError(f"{where}: cell {cell_name} has no pin {pin}")

    time_ps = library.time_ns * 1000
    capacitance_ff = library.capacitance_pf * 1000
    volt = _unit(library, "voltage_unit", VOLTAGE_UNITS_V)
    energy_fj = library.capacitance_pf * volt * volt * 1000
    leakage_pw = _unit(library, "leakage_power_unit", LEAKAGE_UNITS_PW)

    # pin capacitance
    capacitance = {}
    for pin in inputs:
        value = cell.pins[pin].capacitance
        if value is None:
            raise DatasheetError(f"{where}:{cell.pins[pin].line}: input {pin} of {cell_name} has no capacitance")
        capacitance[pin] = value * capacitance_ff

    # delays, the slowest timing group of each input
    delays = []
    for output in outputs:
        for pin in inputs:
            groups = [timing for timing in cell.pins[output].timing if pin in timing.related_pins]
            if not groups:
                raise DatasheetError(f"{where}: {cell_name} has no arc from {pin} to {output}")
            figure = {"input": pin, "output": output, "groups": len(groups)}
            for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
                # A state cell's groups each hold the edges that their when lets through.
                points = [_at_middle(timing.tables[name], time_ps, f"{where}:{timing.tables[name].line}")
                          for timing in groups if name in timing.tables]
                if not points:
                    raise DatasheetError(f"{where}:{groups[0].line}: arc {pin} to {output} of "
                                         f"{cell_name} has no {name}")
                figure[edge], figure["slew_ns"], figure["load_pf"] = max(points)
                figure["slew_ns"] *= library.time_ns
                figure["load_pf"] *= library.capacitance_pf
            delays.append(figure)

    # internal energy, the largest group of each input
    templates = _power_templates(library)
    energy = []
    for output in outputs:
        output_group = next(group for group in cell.group.children("pin") if output in group.args)
        for pin in inputs:
            groups = [group for group in output_group.children("internal_power")
                      if pin in group.attributes.get("related_pin", "").split()]
            if not groups:
                raise DatasheetError(f"{where}: {cell_name} has no internal_power from {pin} to {output}")
            figure = {"input": pin, "output": output}
            for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
                points = []
                for group in groups:
                    tables = group.children(name)
                    if tables:
                        table = PowerTable(tables[0], templates, f"{where}:{tables[0].line}")
                        points.append(_at_middle(table, energy_fj, f"{where}:{tables[0].line}"))
                if not points:
                    raise DatasheetError(f"{where}:{groups[0].line}: internal_power from {pin} of "
                                         f"{cell_name} has no {name}")
                figure[edge], figure["slew_ns"], figure["load_pf"] = max(points)
                figure["slew_ns"] *= library.time_ns
                figure["load_pf"] *= library.capacitance_pf
            energy.append(figure)

    # leakage
    total = cell.group.attributes.get("cell_leakage_power")
    if total is None:
        raise DatasheetError(f"{where}:{cell.line}: {cell_name} has no cell_leakage_power")
    states = [group.attributes.get("value") for group in cell.group.children("leakage_power")]
    if not states or None in states:
        raise DatasheetError(f"{where}:{cell.line}: {cell_name} has no leakage_power per state")
    try:
        total = float(total) * leakage_pw
        states = [float(value) * leakage_pw for value in states]
    except ValueError:
        raise DatasheetError(f"{where}:{cell.line}: leakage of {cell_name} is not a number") from None

    return {
        "capacitance_ff": capacitance,
        "delays": delays,
        "energy": energy,
        "leakage_pw": {"cell": total, "lowest": min(states), "highest": max(states), "states": len(states)},
    }


# Voter of kit cells

KIT_FUNCTIONS = {
    "sg13g2_or2_1": lambda pins: pins["A"] | pins["B"],
    "sg13g2_and2_1": lambda pins: pins["A"] & pins["B"],
    "sg13g2_a21o_1": lambda pins: (pins["A1"] & pins["A2"]) | pins["B1"],
}


def _net_values(values):
    nets = dict(values)
    for _, cell_name, pins, output in KIT_VOTER:
        nets[output] = KIT_FUNCTIONS[cell_name]({pin: nets[net] for pin, net in pins.items()})
    return nets


def _kit_arc(library, cell_name, pin, state, where):
    """Pick the timing groups of an arc whose when holds in a pin state; fall back to the default."""
    output = library.cells[cell_name].pins["X"]
    groups = [timing for timing in output.timing if pin in timing.related_pins]
    conditional = [timing for timing in groups
                   if timing.when and evaluate(timing.when, state, f"{where} {cell_name}")]
    chosen = conditional or [timing for timing in groups if not timing.when]
    if not chosen:
        raise DatasheetError(f"{where}: {cell_name} has no arc from {pin} for state {state}")
    for timing in chosen:
        if timing.timing_sense != "positive_unate":
            raise DatasheetError(f"{where}: {cell_name} arc from {pin} is {timing.timing_sense}, "
                                 f"and only positive_unate arcs are followed")
    return chosen


def _kit_stage(library, cell_name, pin, state, edge, slew, load, where):
    """Return the delay and output slew in ns of one kit cell, the slowest of its chosen timing groups."""
    names = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    worst = None
    for timing in _kit_arc(library, cell_name, pin, state, where):
        stage = f"{where}:{timing.line}"
        for name in names:
            if name not in timing.tables:
                raise DatasheetError(f"{stage}: arc from {pin} of {cell_name} has no {name}")
        delay, out_slew = (interpolate(timing.tables[name], slew / library.time_ns, load / library.capacitance_pf,
                                       stage) * library.time_ns for name in names)
        if worst is None or delay > worst[0]:
            worst = (delay, out_slew)
    return worst


def _kit_energy(library, cell_name, pin, state, edge, slew, load, where):
    """Return the largest internal energy in fJ of a stage for one input whose when holds, or the default."""
    output = next(group for group in library.cells[cell_name].group.children("pin") if "X" in group.args)
    groups = [group for group in output.children("internal_power")
              if pin in group.attributes.get("related_pin", "").split()]
    conditional = [group for group in groups if group.attributes.get("when")
                   and evaluate(group.attributes["when"], state, f"{where} {cell_name}")]
    chosen = conditional or [group for group in groups if not group.attributes.get("when")]
    if not chosen:
        raise DatasheetError(f"{where}: {cell_name} has no internal_power from {pin} for state {state}")
    templates = _power_templates(library)
    volt = _unit(library, "voltage_unit", VOLTAGE_UNITS_V)
    energy_fj = library.capacitance_pf * volt * volt * 1000
    name = "rise_power" if edge == "rise" else "fall_power"
    energies = []
    for group in chosen:
        tables = group.children(name)
        if not tables:
            raise DatasheetError(f"{where}:{group.line}: internal_power from {pin} of {cell_name} has no {name}")
        table = PowerTable(tables[0], templates, f"{where}:{tables[0].line}")
        energies.append(interpolate(table, slew / library.time_ns, load / library.capacitance_pf,
                                    f"{where}:{tables[0].line}") * energy_fj)
    return max(energies)


def kit_input_capacitance(library):
    capacitance = {net: 0.0 for net in KIT_VOTER_INPUTS}
    for _, cell_name, pins, _ in KIT_VOTER:
        for pin, net in pins.items():
            if net in capacitance:
                capacitance[net] += library.cells[cell_name].pins[pin].capacitance * library.capacitance_pf
    return capacitance


def kit_voter_delay(library, pin, edge, slew_ns, load_pf, side):
    """Return the delay in ns from a voter input to X through the kit cells, for one side state."""
    walked = kit_voter_walk(library, pin, edge, slew_ns, load_pf, side)
    return None if walked is None else walked[0]


def kit_voter_walk(library, pin, edge, slew_ns, load_pf, side):
    """Return the delay in ns and the internal energy in fJ of the switching kit cells, for one side state.

    The energy is the sum over the switching stages, each at its own input slew and load.
    """
    where = str(library.path)
    for _, cell_name, _, _ in KIT_VOTER:
        if cell_name not in library.cells:
            raise DatasheetError(f"{where}: has no cell {cell_name}")
    before = _net_values({**side, pin: 0})
    after = _net_values({**side, pin: 1})
    if before[KIT_VOTER_OUTPUT] == after[KIT_VOTER_OUTPUT]:
        return None

    # load of each net: the pins it drives, or the stated load on X
    loads = {KIT_VOTER_OUTPUT: load_pf}
    for _, cell_name, pins, _ in KIT_VOTER:
        for cell_pin, net in pins.items():
            loads[net] = loads.get(net, 0.0) + library.cells[cell_name].pins[cell_pin].capacitance * library.capacitance_pf

    # follow the switching nets stage by stage
    arrival = {pin: (0.0, slew_ns)}
    energy = 0.0
    for _, cell_name, pins, output in KIT_VOTER:
        switching = [(cell_pin, net) for cell_pin, net in pins.items() if net in arrival]
        if before[output] == after[output] or not switching:
            continue
        if len(switching) != 1:
            raise DatasheetError(f"{where}: more than one input of {cell_name} switches")
        cell_pin, net = switching[0]
        state = {name: after[other] for name, other in pins.items()}
        start, slew = arrival[net]
        delay, out_slew = _kit_stage(library, cell_name, cell_pin, state, edge, slew, loads[output], where)
        arrival[output] = (start + delay, out_slew)
        energy += _kit_energy(library, cell_name, cell_pin, state, edge, slew, loads[output], where)
    return arrival[KIT_VOTER_OUTPUT][0], energy


def kit_voter_figures(library, slew_ns, load_pf):
    """Return the slowest rise and fall delay of each voter input, in ps, over its side states."""
    figures = {}
    for pin in KIT_VOTER_INPUTS:
        others = [name for name in KIT_VOTER_INPUTS if name != pin]
        figure = {}
        for edge in ("rise", "fall"):
            walks = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                walked = kit_voter_walk(library, pin, edge, slew_ns, load_pf, dict(zip(others, bits)))
                if walked is not None:
                    walks.append(walked)
            if not walks:
                raise DatasheetError(f"{library.path}: no side state makes {pin} reach X")
            figure[edge] = max(delay for delay, _ in walks) * 1000
            figure[f"{edge}_energy"] = max(energy for _, energy in walks)
        figures[pin] = figure
    return figures


def kit_c_element_figures(library, slew_ns, load_pf):
    """Return the kit voter's delays and energies with X fed back to C, the other input at the new value."""
    figures = {}
    for pin, other in (("A", "B"), ("B", "A")):
        figure = {}
        for edge, side in (("rise", {other: 1, "C": 0}), ("fall", {other: 0, "C": 1})):
            walked = kit_voter_walk(library, pin, edge, slew_ns, load_pf, side)
            if walked is None:
                raise DatasheetError(f"{library.path}: {pin} does not reach X with {side}")
            figure[edge], figure[f"{edge}_energy"] = walked[0] * 1000, walked[1]
        figures[pin] = figure
    return figures


def kit_voter_leakage(library):
    """Return the sum of the kit cells' cell_leakage_power, in pW."""
    unit = _unit(library, "leakage_power_unit", LEAKAGE_UNITS_PW)
    total = 0.0
    for _, cell_name, _, _ in KIT_VOTER:
        value = library.cells[cell_name].group.attributes.get("cell_leakage_power")
        if value is None:
            raise DatasheetError(f"{library.path}: {cell_name} has no cell_leakage_power")
        total += float(value) * unit
    return total


def kit_voter_area(library):
    total = 0.0
    for _, cell_name, _, _ in KIT_VOTER:
        area = library.cells[cell_name].group.attributes.get("area")
        if area is None:
            raise DatasheetError(f"{library.path}: {cell_name} has no area")
        total += float(area)
    return total


# Filter thresholds of the Liberty

def skew(high, low):
    return 200 * abs(high - low) / (high + low)


def filter_thresholds(library, cell_name, pin):
    """Return the high and low pulse thresholds of a filter input in ps, from its min_pulse_width, and their skew."""
    where = str(library.path)
    cell = library.cells.get(cell_name)
    if cell is None:
        raise DatasheetError(f"{where}: has no cell {cell_name}")
    if pin not in cell.pins:
        raise DatasheetError(f"{where}: cell {cell_name} has no pin {pin}")
    groups = cell.pins[pin].pulse_widths
    if len(groups) != 1:
        raise DatasheetError(f"{where}:{cell.pins[pin].line}: input {pin} of {cell_name} has "
                             f"{len(groups)} min_pulse_width groups, not one")

    # A high pulse starts on a rising edge, so its threshold is the rise_constraint.
    figure = {}
    for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        table = groups[0].tables.get(name)
        if table is None:
            raise DatasheetError(f"{where}:{groups[0].line}: min_pulse_width of {pin} has no {name}")
        if table.index_1 or table.index_2:
            raise DatasheetError(f"{where}:{table.line}: {name} of {pin} is indexed, not a scalar")
        figure[level] = table.values[0][0] * library.time_ns * 1000
        if figure[level] <= 0:
            raise DatasheetError(f"{where}:{table.line}: {name} of {pin} is {table.values[0][0]}, not positive")
    figure["skew"] = skew(figure["high"], figure["low"])
    return figure


# Filters of kit cells

def kit_filter_area(library, delay_gate):
    area = library.cells[delay_gate].group.attributes.get("area")
    if area is None:
        raise DatasheetError(f"{library.path}: {delay_gate} has no area")
    return float(area) + kit_voter_area(library)


def kit_filter_walk(library, delay_gate, slew_ns, load_pf):
    """Return the rise and fall delay in ps from A to X of a kit delay gate into B of the kit C-element.

    The delay gate drives the C-element's B input capacitance, and the C-element switches from B at the
    gate's output slew, with A already at the new value and X at the old.
    """
    where = str(library.path)
    for cell_name in (delay_gate, *(cell_name for _, cell_name, _, _ in KIT_VOTER)):
        if cell_name not in library.cells:
            raise DatasheetError(f"{where}: has no cell {cell_name}")
    line_load = kit_input_capacitance(library)["B"]
    figure = {}
    for edge, side in (("rise", {"A": 1, "C": 0}), ("fall", {"A": 0, "C": 1})):
        delay, slew = _kit_stage(library, delay_gate, "A", {}, edge, slew_ns, line_load, where)
        walked = kit_voter_walk(library, "B", edge, slew, load_pf, side)
        if walked is None:
            raise DatasheetError(f"{where}: B does not reach X with {side}")
        figure[edge] = (delay + walked[0]) * 1000
    return figure


def kit_filter_netlist(kit_text, kit_path, delay_gate, cell_name):
    """Return a subcircuit named after the filter cell, of the delay gate and the kit C-element."""
    stages = [("delay", delay_gate, {"A": "A"}, "B")]
    stages += [(instance, kit_cell, {pin: "X" if net == "C" else net for pin, net in pins.items()}, output)
               for instance, kit_cell, pins, output in KIT_VOTER]
    lines = [f".subckt {cell_name} {' '.join(KIT_FILTER_PORTS)}"]
    for instance, kit_cell, pins, output in stages:
        nets = {**pins, "X": output, "VDD": "VDD", "VSS": "VSS"}
        try:
            ports = spice.subckt_ports(kit_text, kit_cell)
        except SimulationError as error:
            raise DatasheetError(f"{kit_path}: {error}") from None
        if sorted(ports) != sorted(nets):
            raise DatasheetError(f"{kit_path}: {kit_cell} has ports {' '.join(ports)}, "
                                 f"not {' '.join(sorted(nets))}")
        lines.append(f"x{instance} {' '.join(nets[port] for port in ports)} {kit_cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_corners(path, names):
    """Return the process, supply, temperature and resistor and capacitor corner of each named corner."""
    entries = {entry.get("name"): entry for entry in read_toml(path, DatasheetError).get("corner", [])}
    corners = {}
    for name in names:
        entry = entries.get(name)
        if entry is None:
            raise DatasheetError(f"{path}: has no [[corner]] named {name}")
        try:
            corners[name] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                             "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        except KeyError as error:
            raise DatasheetError(f"{path}: corner {name} has no {error.args[0]}") from None
    return corners


def _bench_job(job):
    key, deck, folder, wanted, prefix = job
    start = time.monotonic()
    try:
        found = bench.run(deck, folder, wanted)
    except SimulationError as error:
        log = Path(folder) / "deck.log"
        said = [line.strip() for line in (log.read_text().splitlines() if log.is_file() else ())
                if line.strip().startswith(f"{prefix}: ")]
        return key, None, "; ".join([str(error), *said]), time.monotonic() - start
    return key, found, None, time.monotonic() - start


def kit_filter_benches(deck_path, prefix, conditions, kit_spice, folder, cell_name,
                       delay_gates=KIT_DELAY_GATES, own=None):
    """Run a filter's bench on each kit filter at each corner, in parallel, and return its figures.

    Every run must print the thresholds; a run that prints none stops the datasheet, naming it.
    """
    kit_path = expand(kit_spice)
    try:
        kit_text = kit_path.read_text()
    except OSError as error:
        raise DatasheetError(f"{kit_path}: cannot be read ({error.strerror or error})") from None
    wanted = [f"{prefix}.{name}" for name in BENCH_FIGURES]

    # one deck per delay gate and corner
    jobs = []
    for delay_gate in delay_gates:
        netlist = kit_filter_netlist(kit_text, shown(kit_path), delay_gate, cell_name)
        for corner, condition in conditions.items():
            try:
                deck = bench.prepare(deck_path, kit_text + netlist, [kit_path, netlist], condition["process"],
                                     condition["vdd"], condition["temp"], condition["res"], condition["cap"])
            except SimulationError as error:
                raise DatasheetError(str(error)) from None
            jobs.append(((delay_gate, corner), deck, str(Path(folder) / cell_name / f"{delay_gate}_{corner}"),
                         wanted, prefix))

    # the cell itself on its extracted netlist, for its bench delays
    if own is not None:
        try:
            own_text = Path(own).read_text()
        except OSError as error:
            raise DatasheetError(f"{own}: cannot be read ({error.strerror or error})") from None
        for corner, condition in conditions.items():
            try:
                deck = bench.prepare(deck_path, own_text, [Path(own)], condition["process"], condition["vdd"],
                                     condition["temp"], condition["res"], condition["cap"])
            except SimulationError as error:
                raise DatasheetError(str(error)) from None
            jobs.append(((cell_name, corner), deck, str(Path(folder) / cell_name / f"own_{corner}"), wanted, prefix))

    # run them, reporting each as it ends
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    print(f"datasheet: {len(jobs)} runs of {shown(deck_path)}, {workers} at a time", flush=True)
    results, failures = {}, {}
    with multiprocessing.Pool(workers) as pool:
        for key, found, error, seconds in pool.imap_unordered(_bench_job, jobs):
            name = f"{key[0]} at {key[1]}" if key[0] == cell_name else f"kit filter with {key[0]} at {key[1]}"
            if error is None:
                figure = {item: found[f"{prefix}.{item}"][0] for item in BENCH_FIGURES}
                bad = [item for item in BENCH_FIGURES if not figure[item] > 0]
                error = f"{prefix}.{bad[0]} is {figure[bad[0]]:g}, not positive" if bad else None
            if error is not None:
                print(f"datasheet: {name} failed after {seconds:.1f} s", flush=True)
                failures[key] = f"{name}: {error}"
                continue
            print(f"datasheet: {name}: high {figure['threshold_high_ps']:g} ps, "
                  f"low {figure['threshold_low_ps']:g} ps, delay {figure['delay_rise_ps']:.1f} and "
                  f"{figure['delay_fall_ps']:.1f} ps, {seconds:.1f} s", flush=True)
            results[key] = figure
    if failures:
        raise DatasheetError("\n".join(failures[job[0]] for job in jobs if job[0] in failures))
    return results


# Inputs

def shown(path):
    """Write a path relative to the project or to $PDK_ROOT."""
    path = Path(path)
    kit = os.environ.get("PDK_ROOT")
    if path.is_absolute():
        if kit and path.is_relative_to(Path(kit)):
            return "$PDK_ROOT/" + str(path.relative_to(kit))
        if path.is_relative_to(Path.cwd()):
            return str(path.relative_to(Path.cwd()))
    return str(path)


def expand(path):
    text = str(path)
    if "$PDK_ROOT" in text:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise DatasheetError(f"{text}: PDK_ROOT is not set")
        text = text.replace("$PDK_ROOT", kit)
    return Path(text)


def read_library(path):
    try:
        library = read_liberty(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from error
    first = Path(path).read_text().splitlines()[0].strip()
    if not (first.startswith("/*") and first.endswith("*/")) or not first[2:-2].strip():
        raise DatasheetError(f"{path}:1: has no comment on its first line to say where it comes from")
    return library, first[2:-2].strip()


def read_cell(path):
    try:
        cell = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from error
    for key in ("name", "about", "inputs", "outputs", "function", "ports"):
        if key not in cell:
            raise DatasheetError(f"{path}: has no {key}")
    return cell


def read_boundary(path, cell_name):
    layout, cell = open_cell(path, cell_name, DatasheetError)
    layer = layout.find_layer(*BOUNDARY)
    box = None if layer is None else cell.dbbox_per_layer(layer)
    if box is None or box.empty():
        raise DatasheetError(f"{path}: {cell_name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return box.width(), box.height()


# Page

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def number(value, digits=1):
    return f"{value:.{digits}f}"


def page(cell_name, cell, corners, gds, width, height, kit, sources, run=None, filters=None):
    lines = [
        f"<!-- generated by hiward.datasheet from {', '.join(sources)} -->",
        f"# {cell_name}",
        "",
        f"{cell['about'][0].upper()}{cell['about'][1:]}. The output follows "
        f"{' '.join(cell['outputs'])} = {cell['function']}.",
        "",
        "## Sources",
        "",
        "Every figure of a corner is read from that corner's Liberty, whose first line says how it "
        "was written. `make` writes each Liberty with `python -m hiward.characterise --corner CORNER`, "
        f"which runs ngspice on `build/extracted/{cell_name}.spice` from `signoff extract`, and "
        "reports/ci_time.md names the run that made the committed files. "
        f"The area is the prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) of `{gds}`."
        + (f" This page was written by `make datasheets` on {run}." if run else ""),
        "",
    ]
    rows = [(name, f"`{data['path']}`", data["header"]) for name, data in corners.items()]
    lines += table(("Corner", "Liberty", "First line of the Liberty"), rows)

    # pins
    lines += ["", "## Pins", ""]
    rows = []
    for port in cell["ports"]:
        if port in cell["inputs"]:
            direction = "input"
        elif port in cell["outputs"]:
            direction = "output"
        else:
            direction = "supply"
        values = [number(data["figures"]["capacitance_ff"][port], 2) if port in cell["inputs"] else ""
                  for data in corners.values()]
        rows.append((port, direction, *values))
    lines += table(("Pin", "Direction", *(f"Capacitance at {name} (fF)" for name in corners)), rows)

    # area
    lines += ["", "## Area", ""]
    lines += table(("Width (um)", "Height (um)", "Area (um2)"),
                   [(number(width, 2), number(height, 2), number(width * height, 2))])

    # delays
    lines += ["", "## Delays", "",
              f"Each delay is cell_rise or cell_fall read at {TABLE_POINT}, and each row gives that input "
              f"slew and load. {EVEN_AXIS} Where an arc has several timing groups, the slowest is given.", ""]
    rows = arc_rows(corners, "delays", 1)
    lines += table(("Corner", "Arc", "Input slew (ns)", "Load (pF)", "Rise (ps)", "Fall (ps)"), rows)

    # pulse thresholds of a filter
    if filters:
        pin, output = cell["inputs"][0], cell["outputs"][0]
        lines += ["", "## Pulse thresholds", "",
                  f"A pulse on {pin} narrower than its threshold never reaches {output}. The high and low pulse "
                  f"thresholds are the rise_constraint and fall_constraint of the min_pulse_width group of "
                  f"{pin}, and the skew is their difference over their mean.", ""]
        rows = [(name, number(data["thresholds"]["high"]), number(data["thresholds"]["low"]),
                 number(data["thresholds"]["skew"])) for name, data in corners.items()]
        lines += table(("Corner", "High pulse (ps)", "Low pulse (ps)", "Skew (%)"), rows)

    # energy
    lines += ["", "## Internal energy", "",
              f"Each energy is rise_power or fall_power of the output read at {TABLE_POINT}, as for the "
              "delays. Where an input has several internal_power groups, the largest is given.", ""]
    rows = arc_rows(corners, "energy", 2)
    lines += table(("Corner", "Arc", "Input slew (ns)", "Load (pF)",
                    "Output rising (fJ)", "Output falling (fJ)"), rows)

    # leakage
    lines += ["", "## Leakage", ""]
    rows = []
    for name, data in corners.items():
        leakage = data["figures"]["leakage_pw"]
        rows.append((name, number(leakage["cell"]), number(leakage["lowest"]), number(leakage["highest"]),
                     leakage["states"]))
    lines += table(("Corner", "cell_leakage_power (pW)", "Lowest state (pW)", "Highest state (pW)",
                    "States"), rows)

    if kit:
        lines += kit_section(cell, corners, width * height, kit)
    if filters:
        lines += filter_section(cell_name, corners, width * height, filters)
    return "\n".join(lines) + "\n"


def arc_rows(corners, kind, digits):
    rows = []
    for name, data in corners.items():
        for figure in data["figures"][kind]:
            rows.append((name, f"{figure['input']} to {figure['output']}", number(figure["slew_ns"], 4),
                         number(figure["load_pf"], 4), number(figure["rise"], digits),
                         number(figure["fall"], digits)))
    return rows


def kit_section(cell, corners, area, kit):
    c_element = any(data.get("c_element") for data in kit.values())
    heading = "## Against a C-element of kit cells" if c_element else "## Against a voter of kit cells"
    paths = ("The kit C-element is that voter with X fed back to C. A rising reaches X through the and2 "
             "with B high and X low, and A falling through the or2 with B low and X high, and B alike."
             if c_element else
             "For A and B the slower of the two paths is given, through the or2 with the other input low "
             "and C high, or through the and2 with the other input high and C low.")
    lines = [
        "", heading, "",
        "The kit voter is sg13g2_or2_1 and sg13g2_and2_1 on A and B, whose outputs drive A1 and B1 "
        "of sg13g2_a21o_1, with C on A2. Its delays are computed by hiward.datasheet from the kit's "
        "Liberty of the same corner, stage by stage, at the input slew and load of each row of the "
        "delay table below. The first stage is loaded by the input capacitance of the a21o pin that "
        "it drives, and the a21o sees the first stage's output slew and drives the row's load. The kit tables are interpolated bilinearly, and the wiring between the kit cells "
        f"is left out. {paths}",
        "",
    ]
    rows = [(name, f"`{data['path']}`") for name, data in kit.items()]
    lines += table(("Corner", "Kit Liberty"), rows)
    lines += [""]

    # delays side by side
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["delays"]:
            pin = cell["inputs"].index(figure["input"])
            kit_pin = KIT_VOTER_INPUTS[pin]
            kit_figure = kit[name]["delays"][kit_pin]
            rows.append((name, f"{figure['input']} to {figure['output']}", number(figure["slew_ns"], 4),
                         number(figure["load_pf"], 4), number(figure["rise"]), number(kit_figure["rise"]),
                         number(figure["fall"]), number(kit_figure["fall"])))
    lines += table(("Corner", "Arc", "Input slew (ns)", "Load (pF)", "Rise (ps)", "Kit rise (ps)",
                    "Fall (ps)", "Kit fall (ps)"), rows)

    # capacitance and area
    lines += [""]
    rows = []
    for name, data in corners.items():
        for index, pin in enumerate(cell["inputs"]):
            rows.append((name, pin, number(data["figures"]["capacitance_ff"][pin], 2),
                         number(kit[name]["capacitance_pf"][KIT_VOTER_INPUTS[index]] * 1000, 2)))
    lines += table(("Corner", "Pin", "Capacitance (fF)", "Kit capacitance (fF)"), rows)
    # internal energy and leakage side by side
    lines += ["", "The kit voter's internal energy is the sum over the kit cells that switch on the path of "
              "the delay table, each at its own input slew and load, and of the side states the largest is "
              "given. Its leakage is the sum of the three cells' cell_leakage_power.", ""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["energy"]:
            kit_figure = kit[name]["delays"][KIT_VOTER_INPUTS[cell["inputs"].index(figure["input"])]]
            rows.append((name, f"{figure['input']} to {figure['output']}", number(figure["rise"], 2),
                         number(kit_figure["rise_energy"], 2), number(figure["fall"], 2),
                         number(kit_figure["fall_energy"], 2)))
    lines += table(("Corner", "Arc", "Output rising (fJ)", "Kit output rising (fJ)", "Output falling (fJ)",
                    "Kit output falling (fJ)"), rows)
    lines += [""]
    rows = []
    for name, data in corners.items():
        own, theirs = data["figures"]["leakage_pw"]["cell"], kit[name]["leakage_pw"]
        rows.append((name, number(own), number(theirs), number(own / theirs, 2)))
    lines += table(("Corner", "Leakage (pW)", "Kit leakage (pW)", "Ratio"), rows)

    # slowest arc and area, as ratios
    lines += ["", "The slowest arc is the largest rise or fall delay of any input at the table point.", ""]
    rows = []
    for name, data in corners.items():
        own = max(max(figure["rise"], figure["fall"]) for figure in data["figures"]["delays"])
        theirs = max(max(figure["rise"], figure["fall"]) for figure in kit[name]["delays"].values())
        rows.append((name, number(own), number(theirs), number(own / theirs, 3)))
    lines += table(("Corner", "Slowest arc (ps)", "Kit slowest arc (ps)", "Ratio"), rows)
    lines += [""]
    kit_area = next(iter(kit.values()))["area"]
    lines += table(("Area (um2)", "Kit area (um2)", "Ratio"),
                   [(number(area, 2), number(kit_area, 2), number(area / kit_area, 2))])
    return lines


def filter_section(cell_name, corners, area, filters):
    gates = ", ".join(KIT_DELAY_GATES[:-1]) + f" or {KIT_DELAY_GATES[-1]}"
    lines = [
        "", "## Against filters of kit cells", "",
        f"Each kit filter is a kit delay gate, {gates}, from A into B of a kit C-element, whose A input "
        "takes A directly. The kit C-element is sg13g2_or2_1 and sg13g2_and2_1 on A and B, whose outputs drive "
        "A1 and B1 of sg13g2_a21o_1, with X fed back to A2. A kit filter's area is the sum of its four kit "
        "cells' Liberty areas.",
        "",
        "The delays are computed by hiward.datasheet from the kit's Liberty of the same corner at the input "
        f"slew and load of the table point of {cell_name}, given below. The delay gate sees that input slew "
        "and drives the input capacitance of B of the C-element. The C-element then switches from B, with A "
        "already at the new value and X at the old, at the delay gate's output slew and into that load. The "
        "kit tables are interpolated bilinearly, and the wiring between the kit cells is left out.",
        "",
        f"The thresholds and the bench delays come from `{filters['deck']}`, which ngspice ran on the kit's "
        f"schematic netlists in `{filters['spice']}` when this page was written, at the process, supply, "
        f"temperature and resistor and capacitor corner that `{filters['limits']}` gives each corner. The "
        "bench bisects each threshold to 1 ps between 32 and 1056 ps, and measures the delays with 30 ps "
        "ramps into 10 fF, so they differ from those at the table point. The kit netlists hold no wiring, "
        "so the wire capacitance is missing from every kit figure.",
        "",
        f"The {cell_name} rows give its delays at the table point and its thresholds from its Liberty, and "
        "its area from the prBoundary of its layout. Its bench delays come from the same bench run on "
        f"`{filters['extracted']}`. The Liberty walk leaves out the load that X puts on A2 of the kit "
        "C-element's a21o, which the bench includes.",
        "",
    ]
    rows = []
    for name, data in filters["corners"].items():
        condition = data["conditions"]
        rows.append((name, f"`{data['path']}`", number(data["slew_ns"], 4), number(data["load_pf"], 4),
                     f"{condition['process']}, {condition['vdd']:.2f} V, {condition['temp']:g} C, "
                     f"res {condition['res']}, cap {condition['cap']}"))
    lines += table(("Corner", "Kit Liberty", "Input slew (ns)", "Load (pF)", "Bench corner"), rows)
    lines += [""]

    # own row first, then one row per delay gate
    rows = []
    for name, data in filters["corners"].items():
        own = {figure["input"]: figure for figure in corners[name]["figures"]["delays"]}["A"]
        thresholds = corners[name]["thresholds"]
        rows.append((name, cell_name, number(area, 2), number(own["rise"]), number(own["fall"]),
                     number(data["bench"]["delay_rise_ps"]), number(data["bench"]["delay_fall_ps"]),
                     number(thresholds["high"]), number(thresholds["low"]), number(thresholds["skew"])))
        for delay_gate, figure in data["gates"].items():
            measured = figure["bench"]
            high, low = measured["threshold_high_ps"], measured["threshold_low_ps"]
            rows.append((name, f"kit with {delay_gate}", number(figure["area"], 2), number(figure["rise"]),
                         number(figure["fall"]), number(measured["delay_rise_ps"]),
                         number(measured["delay_fall_ps"]), number(high), number(low), number(skew(high, low))))
    lines += table(("Corner", "Filter", "Area (um2)", "Rise (ps)", "Fall (ps)", "Bench rise (ps)",
                    "Bench fall (ps)", "High pulse (ps)", "Low pulse (ps)", "Skew (%)"), rows)
    return lines


def table_point(data, cell_name, kind):
    """Return the one input slew and load of a corner's delay tables."""
    points = {(figure["slew_ns"], figure["load_pf"]) for figure in data["figures"]["delays"]}
    if len(points) != 1:
        raise DatasheetError(f"{data['path']}: the delay tables of {cell_name} do not share a "
                             f"middle point, so no kit {kind} can be put beside them")
    return points.pop()


def kit_filters(cell_name, cell, cell_path, corners, kit_dir, kit_spice, limits, bench_dir, extracted=None):
    """Return the kit filters' areas, Liberty delays and bench figures at each corner, and the cell's own."""
    extracted = Path(extracted or EXTRACTED.format(cell=cell_name))
    table = cell["filter"] if isinstance(cell["filter"], dict) else {}
    deck, prefix = table.get("deck"), table.get("bench")
    if not isinstance(deck, str) or not isinstance(prefix, str):
        raise DatasheetError(f"{cell_path}: [filter] needs a deck and a bench name")
    if not Path(deck).is_file():
        raise DatasheetError(f"{cell_path}: [filter] deck {deck} is not a file")
    conditions = read_corners(limits, corners)

    # Liberty walk of each delay gate
    found = {}
    for corner, data in corners.items():
        path = expand(Path(kit_dir) / KIT_LIB_NAME.format(corner=corner))
        library, _ = read_kit(path)
        slew_ns, load_pf = table_point(data, cell_name, "filter")
        gates = {gate: {"area": kit_filter_area(library, gate), **kit_filter_walk(library, gate, slew_ns, load_pf)}
                 for gate in KIT_DELAY_GATES}
        found[corner] = {"path": shown(path), "slew_ns": slew_ns, "load_pf": load_pf,
                         "conditions": conditions[corner], "gates": gates}

    # bench of each delay gate
    measured = kit_filter_benches(deck, prefix, conditions, kit_spice, bench_dir, cell_name, own=extracted)
    for (gate, corner), figure in measured.items():
        if gate == cell_name:
            found[corner]["bench"] = figure
        else:
            found[corner]["gates"][gate]["bench"] = figure
    return {"deck": shown(deck), "spice": shown(expand(kit_spice)), "limits": shown(limits),
            "extracted": shown(extracted), "corners": found}


def build(cell_name, libraries, gds, cell_path, kit_dir, run=None, kit_spice=KIT_SPICE, limits=LIMITS,
          bench_dir=BENCH_DIR):
    """Read every input and return the datasheet text."""
    cell = read_cell(cell_path)
    if cell["name"] != cell_name:
        raise DatasheetError(f"{cell_path}: names {cell['name']}, not {cell_name}")
    inputs, outputs = list(cell["inputs"]), list(cell["outputs"])

    corners = {}
    for corner, path in libraries.items():
        library, header = read_library(path)
        corners[corner] = {"path": shown(path), "header": header, "library": library,
                           "figures": corner_figures(library, cell_name, inputs, outputs)}
    width, height = read_boundary(gds, cell_name)

    # thresholds of a filter, whose bench drives A and watches X
    is_filter = "filter" in cell
    if is_filter and (inputs, outputs) != (["A"], ["X"]):
        raise DatasheetError(f"{cell_path}: a filter has input A and output X, not {inputs} and {outputs}")
    for data in corners.values() if is_filter else ():
        data["thresholds"] = filter_thresholds(data["library"], cell_name, "A")

    # kit voter at each corner for a majority voter, and the same voter fed back for a C-element
    kit = {}
    if len(outputs) == 1 and is_majority(cell["function"], inputs, str(cell_path)):
        kind, figures = "voter", kit_voter_figures
    elif len(outputs) == 1 and is_c_element(cell.get("state"), inputs, str(cell_path)):
        kind, figures = "C-element", kit_c_element_figures
    else:
        kind = None
    for corner, data in corners.items() if kind else ():
        path = expand(Path(kit_dir) / KIT_LIB_NAME.format(corner=corner))
        library, _ = read_kit(path)
        slew_ns, load_pf = table_point(data, cell_name, kind)
        kit[corner] = {"path": shown(path), "delays": figures(library, slew_ns, load_pf),
                       "capacitance_pf": kit_input_capacitance(library), "area": kit_voter_area(library),
                       "leakage_pw": kit_voter_leakage(library), "c_element": kind == "C-element"}

    # kit filters beside a filter
    filters = kit_filters(cell_name, cell, cell_path, corners, kit_dir, kit_spice, limits, bench_dir) \
        if is_filter else None

    sources = [data["path"] for data in corners.values()] + [shown(gds), shown(cell_path)]
    sources += [filters["deck"], filters["limits"]] if filters else []
    return page(cell_name, cell, corners, shown(gds), width, height, kit, sources, run, filters)


def read_kit(path):
    try:
        return read_liberty(path), None
    except LibertyError as error:
        raise DatasheetError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hiward.datasheet",
                                     description="Write one cell's datasheet from its Liberty and layout.")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--lib", nargs=2, action="append", metavar=("CORNER", "PATH"),
                        help="Liberty of a corner (default: lib/hiward_CORNER.lib for both corners)")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--cell-toml", help="default: cells/CELL/cell.toml")
    parser.add_argument("--kit-lib-dir", default=KIT_LIB_DIR)
    parser.add_argument("--kit-spice", default=KIT_SPICE, help="kit netlists that a filter's bench runs on")
    parser.add_argument("--limits", default=LIMITS, help="corners of a filter's bench")
    parser.add_argument("--bench-dir", default=BENCH_DIR, help="folder of a filter's bench runs")
    parser.add_argument("--run-name", help="name of the run (default: the commit and today's date)")
    args = parser.parse_args(argv)

    libraries = dict(args.lib) if args.lib else {corner: f"lib/hiward_{corner}.lib" for corner in CORNERS}
    gds = args.gds or f"build/gds/{args.cell}.gds"
    cell_path = args.cell_toml or f"cells/{args.cell}/cell.toml"
    print(f"datasheet: {args.cell} from {', '.join(libraries.values())}, {gds} and {cell_path}")
    try:
        text = build(args.cell, libraries, gds, cell_path, args.kit_lib_dir, args.run_name or run_name(),
                     args.kit_spice, args.limits, args.bench_dir)
    except (DatasheetError, RunError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".tmp")
    scratch.write_text(text)
    scratch.replace(out)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
