# Cell datasheets

import argparse
import itertools
import math
import multiprocessing
import os
import re
import sys
import time
import tomllib
from bisect import bisect_right
from functools import partial
from pathlib import Path

from hiward import bench, spice
from hiward.function import read_function
from hiward.gds import open_cell
from hiward.library import read_toml
from hiward.liberty import EVEN_AXIS, TABLE_POINT, LibertyError, constraint_entry, middle, middle_entry, read_liberty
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

# TMR registers of three kit flip-flops and a voter
KIT_FLOP = "sg13g2_dfrbp_1"
KIT_FLOP_CLOCK = "CLK"
KIT_FLOP_OUTPUT = "Q"
VOTER_CELL = "hiward_maj3_1"
VOTER_LIB = "lib/hiward_{corner}.lib"
AREA_TARGET = 4.5
ORDINALS = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")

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

    time_ps, energy_fj = _scales(library)
    capacitance = _capacitance(library, cell, inputs)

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

    return {
        "capacitance_ff": capacitance,
        "delays": delays,
        "energy": energy,
        "leakage_pw": _leakage(library, cell),
    }


def _scales(library):
    """Return the factors from the library's time to ps and from its internal power to fJ."""
    volt = _unit(library, "voltage_unit", VOLTAGE_UNITS_V)
    return library.time_ns * 1000, library.capacitance_pf * volt * volt * 1000


def _capacitance(library, cell, inputs):
    capacitance = {}
    for pin in inputs:
        value = cell.pins[pin].capacitance
        if value is None:
            raise DatasheetError(f"{library.path}:{cell.pins[pin].line}: input {pin} of {cell.name} "
                                 f"has no capacitance")
        capacitance[pin] = value * library.capacitance_pf * 1000
    return capacitance


def _leakage(library, cell):
    """Return cell_leakage_power and the lowest and highest leakage_power state, in pW."""
    where = f"{library.path}:{cell.line}"
    unit = _unit(library, "leakage_power_unit", LEAKAGE_UNITS_PW)
    total = cell.group.attributes.get("cell_leakage_power")
    if total is None:
        raise DatasheetError(f"{where}: {cell.name} has no cell_leakage_power")
    states = [group.attributes.get("value") for group in cell.group.children("leakage_power")]
    if not states or None in states:
        raise DatasheetError(f"{where}: {cell.name} has no leakage_power per state")
    try:
        total = float(total) * unit
        states = [float(value) * unit for value in states]
    except ValueError:
        raise DatasheetError(f"{where}: leakage of {cell.name} is not a number") from None
    return {"cell": total, "lowest": min(states), "highest": max(states), "states": len(states)}


# Liberty figures of a flip-flop at one corner

def flop_pins(flop, inputs, where):
    """Return the clock, data and clear pins of a [flop] table, and the level of the clear pin that clears."""
    for key in ("clocked_on", "next_state", "clear"):
        if not isinstance(flop.get(key), str):
            raise DatasheetError(f"{where}: [flop] has no {key}")
    clock, data = flop["clocked_on"].strip(), flop["next_state"].strip()
    clear = read_function(flop["clear"], f"{where} clear", DatasheetError)
    names = sorted(clear.variables())
    if len(names) != 1:
        raise DatasheetError(f"{where}: clear '{flop['clear']}' names {len(names)} pins, not one")
    for name in (clock, data, names[0]):
        if name not in inputs:
            raise DatasheetError(f"{where}: {name} of [flop] is not one of the inputs {', '.join(inputs)}")
    level = clear.value({names[0]: 1})
    if level == clear.value({names[0]: 0}):
        raise DatasheetError(f"{where}: clear '{flop['clear']}' does not depend on {names[0]}")
    return {"clock": clock, "data": data, "clear": names[0], "clear_level": level}


def _scalar(table, what, where):
    if table.index_1 or table.index_2:
        raise DatasheetError(f"{where}:{table.line}: {what} is indexed, not a scalar")
    return table.values[0][0]


def _constraint(library, table, what, where):
    """Return a constraint table's middle entry in ns, the related and constrained pin slews there, and its
    least and greatest entries in ns."""
    if not table.index_1 or not table.index_2:
        raise DatasheetError(f"{where}:{table.line}: {what} is not indexed by the slew of both pins")
    try:
        value, related, constrained = constraint_entry(table, library.templates, where)
    except LibertyError as error:
        raise DatasheetError(f"{error} ({what})") from None
    entries = [entry for row in table.values for entry in row]
    unit = library.time_ns
    return value * unit, related * unit, constrained * unit, min(entries) * unit, max(entries) * unit


def flop_figures(library, cell_name, inputs, outputs, flop, toml_path):
    """Read a flip-flop's delays, constraints, pulse widths, energy, capacitance and leakage at the table point."""
    where = f"{library.path}"
    cell = library.cells.get(cell_name)
    if cell is None:
        raise DatasheetError(f"{where}: has no cell {cell_name}")
    for pin in inputs + outputs:
        if pin not in cell.pins:
            raise DatasheetError(f"{where}: cell {cell_name} has no pin {pin}")
    if len(outputs) != 1:
        raise DatasheetError(f"{toml_path}: a flip-flop has one output, not {len(outputs)}")
    output = outputs[0]
    pins = flop_pins(flop, inputs, toml_path)
    clock, data, clear = pins["clock"], pins["data"], pins["clear"]

    # ff group against cell.toml
    if cell.ff is None:
        raise DatasheetError(f"{where}:{cell.line}: {cell_name} has no ff group")
    for key in ("clocked_on", "next_state", "clear"):
        found, wanted = getattr(cell.ff, key) or "", flop[key]
        if found.replace(" ", "") != wanted.replace(" ", ""):
            raise DatasheetError(f"{where}:{cell.ff.line}: ff of {cell_name} has {key} '{found}', "
                                 f"and {toml_path} gives '{wanted}'")

    time_ps, energy_fj = _scales(library)
    capacitance = _capacitance(library, cell, inputs)

    # Q is cleared to 0, so the clear arc has only its falling edge.
    arcs = ((clock, "rising_edge", ("rise", "fall")), (clear, "clear", ("fall",)))
    delays = []
    for pin, timing_type, edges in arcs:
        groups = [timing for timing in cell.pins[output].timing
                  if pin in timing.related_pins and timing.timing_type == timing_type]
        if not groups:
            raise DatasheetError(f"{where}: {cell_name} has no {timing_type} arc from {pin} to {output}")
        figure = {"input": pin, "output": output, "type": timing_type, "rise": None, "fall": None}
        for edge in edges:
            name = f"cell_{edge}"
            points = [_at_middle(timing.tables[name], time_ps, f"{where}:{timing.tables[name].line}")
                      for timing in groups if name in timing.tables]
            if not points:
                raise DatasheetError(f"{where}:{groups[0].line}: {timing_type} arc from {pin} to {output} of "
                                     f"{cell_name} has no {name}")
            figure[edge], slew, load = max(points)
            figure["slew_ns"], figure["load_pf"] = slew * library.time_ns, load * library.capacitance_pf
        table = next(timing.tables[f"cell_{edges[0]}"] for timing in groups if f"cell_{edges[0]}" in timing.tables)
        figure["size"] = (len(table.index_1), len(table.index_2))
        delays.append(figure)

    # checks against the clock, the clear pin's at its release
    release = "fall" if pins["clear_level"] else "rise"
    checks = ((data, "setup", ("rise", "fall")), (data, "hold", ("rise", "fall")),
              (clear, "recovery", (release,)), (clear, "removal", (release,)))
    constraints = []
    for pin, check, edges in checks:
        timing_type = f"{check}_rising"
        groups = [timing for timing in cell.pins[pin].constraints
                  if timing.timing_type == timing_type and clock in timing.related_pins]
        if len(groups) != 1:
            raise DatasheetError(f"{where}:{cell.pins[pin].line}: {pin} of {cell_name} has {len(groups)} "
                                 f"{timing_type} groups against {clock}, not one")
        for edge in edges:
            name = f"{edge}_constraint"
            table = groups[0].tables.get(name)
            if table is None:
                raise DatasheetError(f"{where}:{groups[0].line}: {timing_type} of {pin} has no {name}")
            value, clock_slew, pin_slew, least, greatest = _constraint(library, table,
                                                                       f"{name} of {timing_type} of {pin}", where)
            constraints.append({"pin": pin, "check": check, "edge": edge, "value": value * 1000,
                                "clock_slew_ns": clock_slew, "pin_slew_ns": pin_slew, "least": least * 1000,
                                "greatest": greatest * 1000})

    # A high pulse starts on a rising edge, so it is the rise_constraint.
    pulse_widths = []
    for pin, needed in ((clock, ("rise", "fall")), (clear, ("fall" if pins["clear_level"] == 0 else "rise",))):
        groups = cell.pins[pin].pulse_widths
        if len(groups) != 1:
            raise DatasheetError(f"{where}:{cell.pins[pin].line}: {pin} of {cell_name} has {len(groups)} "
                                 f"min_pulse_width groups, not one")
        figure = {"pin": pin}
        for edge, level in (("rise", "high"), ("fall", "low")):
            table = groups[0].tables.get(f"{edge}_constraint")
            if table is None and edge in needed:
                raise DatasheetError(f"{where}:{groups[0].line}: min_pulse_width of {pin} has no {edge}_constraint")
            figure[level] = None if table is None else \
                _scalar(table, f"min_pulse_width of {pin}", where) * time_ps
        pulse_widths.append(figure)

    # internal energy of the two arcs
    templates = _power_templates(library)
    output_group = next(group for group in cell.group.children("pin") if output in group.args)
    energy = []
    for pin, timing_type, edges in arcs:
        groups = [group for group in output_group.children("internal_power")
                  if pin in group.attributes.get("related_pin", "").split()]
        if not groups:
            raise DatasheetError(f"{where}: {cell_name} has no internal_power from {pin} to {output}")
        figure = {"input": pin, "output": output, "rise": None, "fall": None}
        for edge in edges:
            name = f"{edge}_power"
            tables = [group.children(name)[0] for group in groups if group.children(name)]
            points = [_at_middle(PowerTable(table, templates, f"{where}:{table.line}"), energy_fj,
                                 f"{where}:{table.line}") for table in tables]
            if not points:
                raise DatasheetError(f"{where}:{groups[0].line}: internal_power from {pin} of {cell_name} "
                                     f"has no {name}")
            figure[edge], slew, load = max(points)
            figure["slew_ns"], figure["load_pf"] = slew * library.time_ns, load * library.capacitance_pf
        energy.append(figure)

    # energy of each input toggling alone
    toggles = []
    for pin in inputs:
        groups = [group for group in cell.pins[pin].power if not group.related_pins]
        if len(groups) != 1:
            raise DatasheetError(f"{where}:{cell.pins[pin].line}: input {pin} of {cell_name} has "
                                 f"{len(groups)} internal_power groups of its own, not one")
        figure = {"pin": pin}
        for edge in ("rise", "fall"):
            table = groups[0].tables.get(f"{edge}_power")
            if table is None:
                raise DatasheetError(f"{where}:{groups[0].line}: internal_power of {pin} has no {edge}_power")
            figure[edge] = _scalar(table, f"{edge}_power of {pin}", where) * energy_fj
        toggles.append(figure)

    # the slew that STA allows on each input
    max_transition = {}
    for group in cell.group.children("pin"):
        for pin in group.args:
            if pin in inputs:
                value = group.attributes.get("max_transition")
                found = _numbers(str(value), f"{where}:{group.line}") if value is not None else []
                if len(found) != 1:
                    raise DatasheetError(f"{where}:{group.line}: input {pin} of {cell_name} has no max_transition")
                max_transition[pin] = found[0] * library.time_ns

    return {
        "pins": pins,
        "capacitance_ff": capacitance,
        "max_transition_ns": max_transition,
        "delays": delays,
        "constraints": constraints,
        "pulse_widths": pulse_widths,
        "energy": energy,
        "toggles": toggles,
        "leakage_pw": _leakage(library, cell),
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


# TMR registers of kit flip-flops

def cell_area(library, cell_name):
    cell = library.cells.get(cell_name)
    if cell is None:
        raise DatasheetError(f"{library.path}: has no cell {cell_name}")
    area = cell.group.attributes.get("area")
    if area is None:
        raise DatasheetError(f"{library.path}:{cell.line}: {cell_name} has no area")
    return float(area)


def kit_flop_arc(library):
    """Return the one rising_edge timing group from CLK to Q of the kit flip-flop."""
    cell_area(library, KIT_FLOP)
    output = library.cells[KIT_FLOP].pins.get(KIT_FLOP_OUTPUT)
    groups = [] if output is None else [timing for timing in output.timing if KIT_FLOP_CLOCK in timing.related_pins
                                        and timing.timing_type == "rising_edge"]
    if len(groups) != 1:
        raise DatasheetError(f"{library.path}: {KIT_FLOP} has {len(groups)} rising_edge arcs from "
                             f"{KIT_FLOP_CLOCK} to {KIT_FLOP_OUTPUT}, not one")
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if name not in groups[0].tables:
            raise DatasheetError(f"{library.path}:{groups[0].line}: {KIT_FLOP} arc from {KIT_FLOP_CLOCK} has no {name}")
    return groups[0]


def kit_voter_slowest(library, pin, edge, slew_ns, load_pf):
    """Return the delay in ns from one kit voter input to X, the slowest over the side states."""
    others = [name for name in KIT_VOTER_INPUTS if name != pin]
    delays = [kit_voter_delay(library, pin, edge, slew_ns, load_pf, dict(zip(others, bits)))
              for bits in itertools.product((0, 1), repeat=len(others))]
    delays = [delay for delay in delays if delay is not None]
    if not delays:
        raise DatasheetError(f"{library.path}: no side state makes {pin} reach {KIT_VOTER_OUTPUT}")
    return max(delays)


def voter_cell_inputs(library, cell_name):
    """Return the input capacitance in pF of each input of a voter cell, in the order of its Liberty."""
    cell_area(library, cell_name)
    capacitance = {}
    for name, pin in library.cells[cell_name].pins.items():
        if pin.direction == "input":
            if pin.capacitance is None:
                raise DatasheetError(f"{library.path}:{pin.line}: input {name} of {cell_name} has no capacitance")
            capacitance[name] = pin.capacitance * library.capacitance_pf
    return capacitance


def voter_cell_delay(library, cell_name, pin, edge, slew_ns, load_pf):
    """Return the delay in ns from an input of a voter cell to its output, the slowest of its timing groups."""
    outputs = [output for output in library.cells[cell_name].pins.values() if output.direction == "output"]
    groups = [timing for output in outputs for timing in output.timing if pin in timing.related_pins]
    if not groups:
        raise DatasheetError(f"{library.path}: {cell_name} has no arc from {pin}")
    delays = []
    for timing in groups:
        where = f"{library.path}:{timing.line}"
        if timing.timing_sense != "positive_unate":
            raise DatasheetError(f"{where}: {cell_name} arc from {pin} is {timing.timing_sense}, "
                                 f"and only positive_unate arcs are followed")
        if f"cell_{edge}" not in timing.tables:
            raise DatasheetError(f"{where}: arc from {pin} of {cell_name} has no cell_{edge}")
        delays.append(interpolate(timing.tables[f"cell_{edge}"], slew_ns / library.time_ns,
                                  load_pf / library.capacitance_pf, where) * library.time_ns)
    return max(delays)


def register_walk(kit, voter_inputs, voter_delay, slew_ns, load_pf):
    """Return the slowest CLK to voted Q in ps of three kit flip-flops into a voter, for each edge.

    Each flip-flop sees the clock slew and drives the capacitance of one voter input, and the voter switches
    from that input at the flip-flop's output slew into the load. voter_delay(pin, edge, slew_ns, load_pf)
    gives the voter's delay in ns. The input of the largest sum is taken.
    """
    arc = kit_flop_arc(kit)
    where = f"{kit.path}:{arc.line}"
    figures = {}
    for edge in ("rise", "fall"):
        walks = []
        for pin, capacitance in voter_inputs.items():
            delay, out_slew = (interpolate(arc.tables[name], slew_ns / kit.time_ns, capacitance / kit.capacitance_pf,
                                           where) * kit.time_ns for name in (f"cell_{edge}", f"{edge}_transition"))
            voter = voter_delay(pin, edge, out_slew, load_pf)
            walks.append((delay + voter, pin, capacitance, delay, out_slew, voter))
        total, pin, capacitance, delay, out_slew, voter = max(walks)
        figures[edge] = {"input": pin, "load_pf": capacitance, "flop": delay * 1000, "slew_ns": out_slew,
                         "voter": voter * 1000, "total": total * 1000}
    return figures


def kit_registers(corners, cell_name, kit_dir, voter_libraries):
    """Return the area and CLK to voted Q of the kit register and of kit flip-flops with the voter cell."""
    found = {}
    for corner, data in corners.items():
        kit_path = expand(Path(kit_dir) / KIT_LIB_NAME.format(corner=corner))
        kit, _ = read_kit(kit_path)
        voter_path = voter_libraries.get(corner)
        if voter_path is None:
            raise DatasheetError(f"no Liberty of {VOTER_CELL} is given for {corner}")
        voter, _ = read_kit(voter_path)
        slew_ns, load_pf = table_point(data, cell_name, "register")
        flop_area = cell_area(kit, KIT_FLOP)
        capacitance = voter_cell_inputs(voter, VOTER_CELL)
        registers = {
            "kit": {"area": 3 * flop_area + kit_voter_area(kit),
                    **register_walk(kit, kit_input_capacitance(kit), partial(kit_voter_slowest, kit), slew_ns,
                                    load_pf)},
            "cell": {"area": 3 * flop_area + cell_area(voter, VOTER_CELL),
                     **register_walk(kit, capacitance, partial(voter_cell_delay, voter, VOTER_CELL), slew_ns,
                                     load_pf)},
        }

        # table point of the voter cell's own delay tables
        first = next(timing for pin in voter.cells[VOTER_CELL].pins.values() for timing in pin.timing
                     if "cell_rise" in timing.tables).tables["cell_rise"]
        _, voter_slew, voter_load = middle_entry(first)
        found[corner] = {"kit_path": shown(kit_path), "voter_path": shown(voter_path), "slew_ns": slew_ns,
                         "load_pf": load_pf, "flop_area": flop_area, "registers": registers,
                         "voter_point": (voter_slew * voter.time_ns, voter_load * voter.capacitance_pf,
                                         len(first.index_1), len(first.index_2))}
    return found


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


def page(cell_name, cell, corners, gds, width, height, kit, sources, run=None, filters=None, registers=None):
    behaviour = f"The output follows {' '.join(cell['outputs'])} = {cell['function']}"
    if registers:
        pins = next(iter(corners.values()))["figures"]["pins"]
        behaviour += (f", the state that takes {pins['data']} on each rising edge of {pins['clock']} and is "
                      f"cleared while {pins['clear']} is {'high' if pins['clear_level'] else 'low'}")
    lines = [
        f"<!-- generated by hiward.datasheet from {', '.join(sources)} -->",
        f"# {cell_name}",
        "",
        f"{cell['about'][0].upper()}{cell['about'][1:]}. {behaviour}.",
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
    if registers:
        lines += flop_sections(cell_name, corners, registers)
        lines += register_section(cell_name, corners, width * height, registers)
        return "\n".join(lines) + "\n"

    # delays
    lines += ["", "## Delays", "",
              f"Each delay is cell_rise or cell_fall read at {TABLE_POINT}, and each row gives that input "
              f"slew and load. {EVEN_AXIS} Where an arc has several timing groups, the slowest is given.", ""]
    rows = arc_rows(corners, "delays", 1)
    lines += table(("Corner", "Arc", "Input slew (ns)", "Load (pF)", "Rise (ps)", "Fall (ps)"), rows)

    # pulse thresholds of a filter
    if filters:
        pin, output = cell["inputs"][0], cell["outputs"][0]
        conditions = " ".join(cell["filter"]["conditions"].split())
        lines += ["", "## Pulse thresholds", "",
                  f"A pulse on {pin} narrower than its threshold never reaches {output}. The high and low pulse "
                  f"thresholds are the rise_constraint and fall_constraint of the min_pulse_width group of "
                  f"{pin}, and the skew is their difference over their mean. {conditions}", ""]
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

    lines += leakage_lines(corners)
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


def leakage_lines(corners):
    lines = ["", "## Leakage", ""]
    rows = []
    for name, data in corners.items():
        leakage = data["figures"]["leakage_pw"]
        rows.append((name, number(leakage["cell"]), number(leakage["lowest"]), number(leakage["highest"]),
                     leakage["states"]))
    return lines + table(("Corner", "cell_leakage_power (pW)", "Lowest state (pW)", "Highest state (pW)",
                          "States"), rows)


def blank(value, digits=1):
    return "" if value is None else number(value, digits)


def ordinal(index):
    return ORDINALS[index] if index < len(ORDINALS) else f"entry {index + 1}"


def point_sentence(cell_name, corners, registers):
    """Say which entry of the flip-flop's tables is read and whether the voter cell's table point is the same."""
    sizes = {figure["size"] for data in corners.values() for figure in data["figures"]["delays"]}
    if len(sizes) != 1:
        return ""
    rows, columns = sizes.pop()
    if rows == columns:
        where = f"the {ordinal(middle(rows))} entry of each index"
    else:
        where = f"the {ordinal(middle(rows))} entry of index_1 and the {ordinal(middle(columns))} of index_2"
    sentence = f" The tables of {cell_name} are {rows} by {columns}, so the point is {where}"
    same = all(math.isclose(data["voter_point"][0], data["slew_ns"]) and
               math.isclose(data["voter_point"][1], data["load_pf"]) for data in registers.values())
    sizes = {data["voter_point"][2:] for data in registers.values()}
    if same and len(sizes) == 1:
        voter_rows, voter_columns = sizes.pop()
        return sentence + (f", the same input slew and load as the middle entry of the {voter_rows} by "
                           f"{voter_columns} tables of {VOTER_CELL}.")
    return sentence + f", and the middle entry of the tables of {VOTER_CELL} lies at another input slew or load."


def flop_sections(cell_name, corners, registers):
    pins = next(iter(corners.values()))["figures"]["pins"]
    clock, clear = pins["clock"], pins["clear"]
    release = "falling" if pins["clear_level"] else "rising"

    # delays
    lines = ["", "## Delays", "",
             f"Each delay is cell_rise or cell_fall read at {TABLE_POINT}, and each row gives that input slew "
             f"and load. {EVEN_AXIS}" + point_sentence(cell_name, corners, registers) +
             f" The clear arc from {clear} only falls.", ""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["delays"]:
            rows.append((name, f"{figure['input']} to {figure['output']}", figure["type"],
                         number(figure["slew_ns"], 4), number(figure["load_pf"], 4), blank(figure["rise"]),
                         blank(figure["fall"])))
    lines += table(("Corner", "Arc", "Timing type", "Input slew (ns)", "Load (pF)", "Rise (ps)", "Fall (ps)"), rows)

    # constraints
    lines += ["", "## Constraints", "",
              f"Each check is the rise_constraint (the pin rising) or fall_constraint (the pin falling) of the "
              f"pin's timing group against the rising edge of {clock}, a table over the {clock} slew and the pin "
              f"slew. Each row gives the table's middle entry with its two slews, and the least and greatest "
              f"entries over the whole table. Recovery and removal are given for {clear} {release}, which ends "
              f"the clear.", ""]
    limits = {name: data["figures"]["max_transition_ns"] for name, data in corners.items()}
    inputs = (pins["data"], clock, clear)
    lines += ["The max_transition of each input bounds the slews at which STA reads these tables.", ""]
    lines += table(("Corner", *(f"{pin} max_transition (ns)" for pin in inputs)),
                   [(name, *(number(found[pin], 4) for pin in inputs)) for name, found in limits.items()]) + [""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["constraints"]:
            rows.append((name, figure["check"], figure["pin"], "rising" if figure["edge"] == "rise" else "falling",
                         number(figure["clock_slew_ns"], 4), number(figure["pin_slew_ns"], 4),
                         number(figure["value"]), number(figure["least"]), number(figure["greatest"])))
    lines += table(("Corner", "Check", "Pin", "Pin edge", f"{clock} slew (ns)", "Pin slew (ns)", "Value (ps)",
                    "Least (ps)", "Greatest (ps)"), rows)

    # pulse widths
    lines += ["", "## Minimum pulse widths", "",
              "Each width is the rise_constraint (high pulse) or fall_constraint (low pulse) of the pin's "
              "min_pulse_width group, and a blank has none.", ""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["pulse_widths"]:
            rows.append((name, figure["pin"], blank(figure["high"]), blank(figure["low"])))
    lines += table(("Corner", "Pin", "High pulse (ps)", "Low pulse (ps)"), rows)

    # energy of the arcs and of each input alone
    lines += ["", "## Internal energy", "",
              f"Each arc's energy is rise_power or fall_power of the output read at {TABLE_POINT}, as for the "
              "delays. Where an arc has several internal_power groups, the largest is given.", ""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["energy"]:
            rows.append((name, f"{figure['input']} to {figure['output']}", number(figure["slew_ns"], 4),
                         number(figure["load_pf"], 4), blank(figure["rise"], 2), blank(figure["fall"], 2)))
    lines += table(("Corner", "Arc", "Input slew (ns)", "Load (pF)", "Output rising (fJ)", "Output falling (fJ)"),
                   rows)
    lines += ["", "Each input's energy is the rise_power or fall_power of its own internal_power group, drawn "
              "when that input rises or falls alone and the output holds.", ""]
    rows = []
    for name, data in corners.items():
        for figure in data["figures"]["toggles"]:
            rows.append((name, figure["pin"], number(figure["rise"], 2), number(figure["fall"], 2)))
    lines += table(("Corner", "Pin", "Rising (fJ)", "Falling (fJ)"), rows)

    return lines + leakage_lines(corners)


def register_section(cell_name, corners, area, registers):
    shorts = {"kit": "(a)", "cell": "(b)"}
    labels = {"kit": f"(a) three {KIT_FLOP} and the kit voter", "cell": f"(b) three {KIT_FLOP} and {VOTER_CELL}"}
    lines = [
        "", "## Against TMR registers of kit cells", "",
        f"Each register is three {KIT_FLOP} whose {KIT_FLOP_OUTPUT} outputs drive the three inputs of one "
        "voter, either (a) the kit voter, sg13g2_or2_1 and sg13g2_and2_1 on A and B, whose outputs drive A1 and "
        f"B1 of sg13g2_a21o_1, with C on A2, or (b) {VOTER_CELL}. A register's area is the sum of its cells' "
        f"Liberty areas, and that of {cell_name} is its prBoundary. The area target is at most "
        f"{AREA_TARGET:g} times one {KIT_FLOP}, and the delay target at most that of (a).",
        "",
        "The delays are computed by hiward.datasheet from the kit's Liberty of the same corner, and for (b) from "
        f"the Liberty of {VOTER_CELL}, at the table point of {cell_name}. Each {KIT_FLOP} switches from "
        f"{KIT_FLOP_CLOCK} at the table point's input slew into the input capacitance of the voter pin that it "
        "drives, and the voter switches from that pin at the flip-flop's output slew into the table point's "
        "load. The kit voter is walked stage by stage, and of the voter inputs and the side states of the "
        "other two, the slowest sum is given for each edge. The walk switches one voter input at a time, so it "
        "leaves out the other copies switching at the same edge. The tables are interpolated bilinearly, and "
        f"the wiring and the load on {KIT_FLOP_OUTPUT}_N are left out.",
        "",
    ]
    rows = [(name, f"`{data['kit_path']}`", f"`{data['voter_path']}`", number(data["slew_ns"], 4),
             number(data["load_pf"], 4)) for name, data in registers.items()]
    lines += table(("Corner", "Kit Liberty", f"Liberty of {VOTER_CELL}", "Input slew (ns)", "Load (pF)"), rows)

    # area against one kit flip-flop
    lines += [""]
    first = next(iter(registers.values()))
    flop_area = first["flop_area"]
    rows = [(cell_name, number(area, 2), number(area / flop_area, 2))]
    rows += [(labels[kind], number(first["registers"][kind]["area"], 2),
              number(first["registers"][kind]["area"] / flop_area, 2)) for kind in labels]
    lines += table(("Register", "Area (um2)", f"Over one {KIT_FLOP}"), rows)

    # CLK to voted Q against (a)
    lines += [""]
    rows = []
    for name, data in registers.items():
        own = next(figure for figure in corners[name]["figures"]["delays"] if figure["type"] == "rising_edge")
        kit = data["registers"]["kit"]
        entries = [(cell_name, own["rise"], own["fall"])]
        entries += [(labels[kind], data["registers"][kind]["rise"]["total"], data["registers"][kind]["fall"]["total"])
                    for kind in labels]
        for label, rise, fall in entries:
            rows.append((name, label, number(rise), number(fall), number(rise / kit["rise"]["total"], 3),
                         number(fall / kit["fall"]["total"], 3)))
    lines += table(("Corner", "Register", f"{KIT_FLOP_CLOCK} to Q rise (ps)", f"{KIT_FLOP_CLOCK} to Q fall (ps)",
                    "Rise over (a)", "Fall over (a)"), rows)

    # the walk behind each register's delay
    lines += ["", "The slowest walk of each edge is broken down below.", ""]
    rows = []
    for name, data in registers.items():
        for kind in labels:
            for edge in ("rise", "fall"):
                walk = data["registers"][kind][edge]
                rows.append((name, shorts[kind], edge, walk["input"], number(walk["load_pf"] * 1000, 2),
                             number(walk["flop"]), number(walk["slew_ns"], 4), number(walk["voter"]),
                             number(walk["total"])))
    lines += table(("Corner", "Register", "Edge", "Voter input", f"{KIT_FLOP} load (fF)", f"{KIT_FLOP} delay (ps)",
                    f"{KIT_FLOP} output slew (ns)", "Voter delay (ps)", "Sum (ps)"), rows)
    return lines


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
          bench_dir=BENCH_DIR, voter_libraries=None):
    """Read every input and return the datasheet text."""
    cell = read_cell(cell_path)
    if cell["name"] != cell_name:
        raise DatasheetError(f"{cell_path}: names {cell['name']}, not {cell_name}")
    inputs, outputs = list(cell["inputs"]), list(cell["outputs"])
    is_flop = "flop" in cell
    if is_flop and not isinstance(cell["flop"], dict):
        raise DatasheetError(f"{cell_path}: flop is not a table")

    corners = {}
    for corner, path in libraries.items():
        library, header = read_library(path)
        figures = flop_figures(library, cell_name, inputs, outputs, cell["flop"], cell_path) if is_flop \
            else corner_figures(library, cell_name, inputs, outputs)
        corners[corner] = {"path": shown(path), "header": header, "library": library, "figures": figures}
    width, height = read_boundary(gds, cell_name)

    # registers of kit flip-flops beside a flip-flop
    if is_flop:
        voter_libraries = voter_libraries or {corner: VOTER_LIB.format(corner=corner) for corner in corners}
        registers = kit_registers(corners, cell_name, kit_dir, voter_libraries)
        sources = [data["path"] for data in corners.values()]
        sources += [data["voter_path"] for data in registers.values() if data["voter_path"] not in sources]
        sources += [shown(gds), shown(cell_path)]
        return page(cell_name, cell, corners, shown(gds), width, height, {}, sources, run, registers=registers)

    # thresholds of a filter, whose bench drives A and watches X
    is_filter = "filter" in cell
    if is_filter and (inputs, outputs) != (["A"], ["X"]):
        raise DatasheetError(f"{cell_path}: a filter has input A and output X, not {inputs} and {outputs}")
    conditions = cell["filter"].get("conditions") if is_filter and isinstance(cell["filter"], dict) else None
    if is_filter and (not isinstance(conditions, str) or not conditions.strip()):
        raise DatasheetError(f"{cell_path}: [filter] needs conditions, the sentences that say where the "
                             f"thresholds hold")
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
    parser.add_argument("--voter-lib", nargs=2, action="append", metavar=("CORNER", "PATH"),
                        help=f"Liberty of {VOTER_CELL} beside a flip-flop (default: lib/hiward_CORNER.lib)")
    parser.add_argument("--run-name", help="name of the run (default: the commit and today's date)")
    args = parser.parse_args(argv)

    libraries = dict(args.lib) if args.lib else {corner: f"lib/hiward_{corner}.lib" for corner in CORNERS}
    gds = args.gds or f"build/gds/{args.cell}.gds"
    cell_path = args.cell_toml or f"cells/{args.cell}/cell.toml"
    print(f"datasheet: {args.cell} from {', '.join(libraries.values())}, {gds} and {cell_path}")
    try:
        text = build(args.cell, libraries, gds, cell_path, args.kit_lib_dir, args.run_name or run_name(),
                     args.kit_spice, args.limits, args.bench_dir, dict(args.voter_lib) if args.voter_lib else None)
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
