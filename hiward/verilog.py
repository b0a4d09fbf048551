# Liberty to Verilog models

import argparse
import sys
from itertools import product
from pathlib import Path

from hiward.function import read_function
from hiward.liberty import (CONSTRAINT_TABLES, EVEN_AXIS, TABLE_POINT, LibertyError, constraint_entry, middle_entry,
                            read_liberty)

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
UNMODELLED_GROUPS = ("latch", "bus", "bundle", "test_cell", "ff_bank")
LEVELS = {"L": "0", "H": "1"}
EDGES = {"rise": "posedge", "fall": "negedge"}

# Rows of a rising-edge flop: clock, data, then the active-low clear where the flop has one.
# The clear row is level-sensitive, so it outranks every edge row below, which need not exclude it.
CLEARED_FLOP_ROWS = (
    "? ? 0 : ? : 0;",
    "r 0 ? : ? : 0;",
    "r 1 1 : ? : 1;",
    "p 0 ? : 0 : 0;",
    "p 1 1 : 1 : 1;",
    "n ? ? : ? : -;",
    "? * ? : ? : -;",
    "? ? (?1) : ? : -;",
    "? ? (?x) : 0 : 0;",
)
FLOP_ROWS = (
    "r 0 : ? : 0;",
    "r 1 : ? : 1;",
    "p 0 : 0 : 0;",
    "p 1 : 1 : 1;",
    "n ? : ? : -;",
    "? * : ? : -;",
)
CHECKS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
          "removal_rising": "removal"}


class VerilogError(Exception):
    pass


# Delays at the table point

def table_point(table, library, where):
    template = library.templates.get(table.template)
    if template is None or template["variable_1"] != SLEW_VARIABLE or template["variable_2"] != LOAD_VARIABLE:
        raise VerilogError(f"{where}: {table.name} template '{table.template}' is not indexed by "
                           f"{SLEW_VARIABLE}, then {LOAD_VARIABLE}")
    if not table.index_1 or not table.index_2:
        raise VerilogError(f"{where}: {table.name} has no index_1 or index_2")
    value, slew, load = middle_entry(table)
    delay = value * library.time_ns
    if delay < 0:
        raise VerilogError(f"{where}: {table.name} is negative ({delay} ns) at the middle entry")
    return delay, (slew * library.time_ns, load * library.capacitance_pf)


def number(value):
    return f"{value:.10g}"


def arc_delays(timing, library, where):
    """Return (rise, fall) in ns and the (slew, load) point of one timing group."""
    delays = []
    points = set()
    for name in ("cell_rise", "cell_fall"):
        table = timing.tables.get(name)
        if table is None:
            raise VerilogError(f"{where}: arc has no {name} table")
        delay, point = table_point(table, library, where)
        delays.append(delay)
        points.add(point)
    return delays[0], delays[1], points


# Scalar limits

def scalar_time(table, what, cell, library):
    """Return a scalar or one-entry limit in ns, such as a pulse width, which cannot be negative."""
    where = f"{library.path}:{table.line}: cell {cell.name}, {what}"
    if len(table.index_1) > 1 or len(table.index_2) > 1:
        raise VerilogError(f"{where} is indexed; only a scalar or a single entry is modelled")
    value = table.values[0][0] * library.time_ns
    if value < 0:
        raise VerilogError(f"{where} is negative ({value} ns)")
    return value


def constraint_point(table, what, cell, library):
    """Return a setup, hold, recovery or removal in ns: a scalar, or a table's entry at its table point."""
    try:
        value, _, _ = constraint_entry(table, library.templates, library.path)
    except LibertyError as error:
        raise VerilogError(f"{error} (cell {cell.name}, {what})") from None
    return value * library.time_ns


def pulse_sides(pin, cell, library):
    """Return a pin's high and low min_pulse_width in ns, None for a side it lacks, and where it is."""
    path = library.path
    if len(pin.pulse_widths) > 1:
        raise VerilogError(f"{path}:{pin.pulse_widths[1].line}: cell {cell.name}, a second min_pulse_width "
                           f"on {pin.name}")
    timing = pin.pulse_widths[0]
    where = f"{path}:{timing.line}: cell {cell.name}, min_pulse_width of {pin.name}"
    if pin.direction == "output":
        raise VerilogError(f"{where}: a min_pulse_width on an output is not modelled")
    if timing.related_pins != [pin.name]:
        raise VerilogError(f"{where}: related_pin is {' '.join(timing.related_pins)}, not {pin.name}")

    # one scalar per edge
    widths = []
    for name in CONSTRAINT_TABLES:
        table = timing.tables.get(name)
        widths.append(None if table is None else scalar_time(table, f"{name} of {pin.name}", cell, library))
    return widths, where


def pulse_limit(pin, cell, library):
    """Return the narrower of a pin's high and low min_pulse_width in ns."""
    widths, where = pulse_sides(pin, cell, library)
    for name, width in zip(CONSTRAINT_TABLES, widths):
        if width is None:
            raise VerilogError(f"{where}: has no {name}")
    return min(widths)


# State cells

def statetable(cell, where):
    """Return the inputs, the state name and the next-state rows of a cell's statetable, or None."""
    groups = cell.group.children("statetable")
    if not groups:
        return None
    if len(groups) > 1 or len(groups[0].args) != 2:
        raise VerilogError(f"{where}: one statetable with inputs and a state is modelled")
    group = groups[0]
    inputs, state = groups[0].args[0].split(), groups[0].args[1]
    rows = {}
    for row in (group.attributes.get("table") or "").split(","):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or parts[1] != ["-"] or len(parts[2]) != 1 \
                or any(level not in LEVELS for level in parts[0]) or parts[2][0] not in ("L", "H", "N"):
            raise VerilogError(f"{where}: cannot read statetable row '{row.strip()}'")
        key = tuple(LEVELS[level] for level in parts[0])
        if key in rows:
            raise VerilogError(f"{where}: statetable gives {' '.join(parts[0])} twice")
        rows[key] = parts[2][0]
    if len(rows) != 2 ** len(inputs):
        raise VerilogError(f"{where}: statetable gives {len(rows)} of the {2 ** len(inputs)} input rows")
    return inputs, state, rows


def udp(name, inputs, state, rows):
    """Return a level-sensitive sequential UDP whose table also settles x inputs where the state decides."""
    def next_values(levels, stored):
        expanded = [()]
        for level in levels:
            expanded = [done + (value,) for done in expanded for value in (("0", "1") if level == "x" else (level,))]
        results = set()
        for key in expanded:
            for old in (("0", "1") if stored == "x" else (stored,)):
                result = rows[key]
                results.add(old if result == "N" else LEVELS[result])
        return results

    table = []
    for levels in product(("0", "1", "x"), repeat=len(inputs)):
        for stored in ("0", "1", "x"):
            results = next_values(levels, stored)
            if len(results) == 1:
                table.append(f"{' '.join(levels)} : {stored} : {results.pop()};")
    head = [f"primitive {name} ({state}, {', '.join(inputs)});", f"\toutput {state};", f"\treg {state};",
            f"\tinput {', '.join(inputs)};", "\ttable", f"\t// {' '.join(inputs)} : {state} : next"]
    return head + [f"\t{row}" for row in table] + ["\tendtable", "endprimitive", ""]


# Flip-flops

def flop_pins(cell, inputs, path):
    """Return the state, clock, data and clear pin of a flop cell, the clear None where it has none."""
    flop = cell.ff
    where = f"{path}:{flop.line}: cell {cell.name}, ff"
    if flop.preset is not None:
        raise VerilogError(f"{where}: a preset is not modelled")

    # plain input pins only; an enable or a scan mux comes as an expression
    pins = []
    for name, text, inverted in (("clocked_on", flop.clocked_on, False), ("next_state", flop.next_state, False),
                                 ("clear", flop.clear, True)):
        if text is None:
            pins.append(None)
            continue
        tree = read_function(text, f"{where} {name}", VerilogError).tree
        if inverted:
            tree = tree[1][0] if tree[0] == "not" else None
        if not tree or tree[0] != "pin" or tree[1] not in inputs:
            form = "the inverse of an input pin" if inverted else "an input pin"
            raise VerilogError(f"{where} {name} '{text}' is not {form}")
        pins.append(tree[1])
    return [flop.state] + pins


def flop_udp(name, state, inputs):
    """Return the edge-sensitive UDP of a rising-edge flop, whose third input, if any, is its active-low clear."""
    rows = CLEARED_FLOP_ROWS if len(inputs) == 3 else FLOP_ROWS
    head = [f"primitive {name} ({state}, {', '.join(inputs)});", f"\toutput {state};", f"\treg {state};",
            f"\tinput {', '.join(inputs)};", "\ttable", f"\t// {' '.join(inputs)} : {state} : next"]
    return head + [f"\t{row}" for row in rows] + ["\tendtable", "endprimitive", ""]


def flop_paths(cell, pin, pins, library, points):
    """Return the clock and clear paths of a flop output, delays at the table point."""
    path = library.path
    _, clock, data, clear = pins
    found = {}
    for timing in pin.timing:
        where = f"{path}:{timing.line}: cell {cell.name}, arc {' '.join(timing.related_pins)} to {pin.name}"
        source = {"rising_edge": clock, "clear": clear}.get(timing.timing_type)
        if source is None:
            raise VerilogError(f"{where}: timing_type {timing.timing_type} is not modelled")
        if timing.related_pins != [source]:
            raise VerilogError(f"{where}: a {timing.timing_type} arc comes from {source}")
        if timing.when is not None:
            raise VerilogError(f"{where}: a when on a flop arc is not modelled")
        if timing.timing_type in found:
            raise VerilogError(f"{where}: a second {timing.timing_type} arc")

        # A clear only ever takes Q low, so its arc holds a fall alone.
        if timing.timing_type == "rising_edge":
            rise, fall, arc_points = arc_delays(timing, library, where)
            points |= arc_points
            found["rising_edge"] = f"(posedge {clock} => ({pin.name} +: {data})) = ({number(rise)}, {number(fall)});"
            continue
        if "cell_rise" in timing.tables:
            raise VerilogError(f"{where}: a clear arc has a cell_rise")
        if "cell_fall" not in timing.tables:
            raise VerilogError(f"{where}: arc has no cell_fall table")
        fall, point = table_point(timing.tables["cell_fall"], library, where)
        points.add(point)
        found["clear"] = f"(negedge {clear} => ({pin.name} +: 1'b0)) = ({number(fall)}, {number(fall)});"

    wanted = ["rising_edge"] + (["clear"] if clear else [])
    missing = [kind for kind in wanted if kind not in found]
    if missing:
        raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has no {' or '.join(missing)} arc to {pin.name}")
    return [found[kind] for kind in wanted]


def flop_checks(cell, pins, library):
    """Return the setup, hold, recovery, removal and width checks of a flop."""
    path = library.path
    _, clock, data, clear = pins
    limits = {}
    for pin in cell.pins.values():
        for timing in pin.constraints:
            where = f"{path}:{timing.line}: cell {cell.name}, {timing.timing_type} of {pin.name}"
            check = CHECKS.get(timing.timing_type)
            owner = data if check in ("setup", "hold") else clear
            if check is None or pin.name != owner:
                raise VerilogError(f"{where}: is not modelled")
            if timing.related_pins != [clock]:
                raise VerilogError(f"{where}: related_pin is {' '.join(timing.related_pins)}, not {clock}")
            for edge, name in zip(EDGES, CONSTRAINT_TABLES):
                table = timing.tables.get(name)
                if table is None:
                    continue
                if owner == clear and edge == "fall":
                    raise VerilogError(f"{where}: has a {name}, but an active-low clear is released on a rise")
                if (check, edge) in limits:
                    raise VerilogError(f"{where}: a second {check} for {pin.name} on a {edge}")
                limits[check, edge] = constraint_point(table, f"{timing.timing_type} {name} of {pin.name}", cell,
                                                       library)

    # paired limits, each pair whole or absent
    lines = []
    pairs = [("setup", "hold", edge, f"$setuphold(posedge {clock}, {EDGES[edge]} {data}") for edge in EDGES]
    if clear:
        pairs.append(("recovery", "removal", "rise", f"$recrem(posedge {clear}, posedge {clock}"))
    for first, second, edge, head in pairs:
        pair = [limits.get((first, edge)), limits.get((second, edge))]
        if pair == [None, None]:
            continue
        if None in pair:
            given, lacking = (first, second) if pair[1] is None else (second, first)
            raise VerilogError(f"{path}:{cell.line}: cell {cell.name} has a {given} but no {lacking} "
                               f"on a {edge} of {data if first == 'setup' else clear}")
        lines.append(f"{head}, {number(pair[0])}, {number(pair[1])});")

    # one width check per side that has a min_pulse_width
    for pin in cell.pins.values():
        if not pin.pulse_widths:
            continue
        widths, where = pulse_sides(pin, cell, library)
        if widths == [None, None]:
            raise VerilogError(f"{where}: has neither a rise_constraint nor a fall_constraint")
        for edge, width in zip(EDGES.values(), widths):
            if width is not None:
                lines.append(f"$width({edge} {pin.name}, {number(width)});")
    return lines


# One cell

def cell_model(cell, library):
    """Return the Verilog lines of one cell and the table points its delays use."""
    path = library.path
    where = f"{path}:{cell.line}: cell {cell.name}"
    for kind in UNMODELLED_GROUPS:
        if cell.group.children(kind):
            raise VerilogError(f"{where}: {kind} groups are not modelled")
    table = statetable(cell, where)
    state = table[1] if table else None
    if cell.ff and table:
        raise VerilogError(f"{where}: a cell with both an ff and a statetable is not modelled")

    # ports
    directions = {"output": [], "input": [], "inout": []}
    for pin in cell.pins.values():
        if pin.direction == "internal" and pin.name == state:
            continue
        if pin.direction not in directions:
            raise VerilogError(f"{path}:{pin.line}: pin {cell.name}/{pin.name} has direction {pin.direction}")
        directions[pin.direction].append(pin.name)
    drivers = set(directions["input"]) | set(directions["inout"])
    ports = directions["output"] + directions["input"] + directions["inout"]
    if table:
        unknown = sorted(set(table[0]) - drivers)
        if unknown:
            raise VerilogError(f"{where}: statetable reads {', '.join(unknown)}, which are not inputs")
        drivers.add(state)
    flop = flop_pins(cell, directions["input"], path) if cell.ff else None
    if flop:
        state = flop[0]
        drivers.add(state)
    else:
        for pin in cell.pins.values():
            if pin.constraints:
                first = pin.constraints[0]
                raise VerilogError(f"{path}:{first.line}: cell {cell.name}, {first.timing_type} of {pin.name} "
                                   f"outside a flip-flop is not modelled")

    # function and paths of each output
    body = []
    paths = []
    sources = []
    points = set()
    wires = []
    for name in directions["output"] + directions["inout"]:
        pin = cell.pins[name]
        group = next(group for group in cell.group.children("pin") if name in group.args)
        text = pin.function
        if text is None and table:
            text = group.attributes.get("state_function")
        if text is None:
            if pin.direction == "inout":
                continue
            raise VerilogError(f"{path}:{pin.line}: output {cell.name}/{name} has no function")
        function = read_function(text, f"{path}:{pin.line}: function of {cell.name}/{name}", VerilogError)
        unknown = sorted(function.variables() - drivers)
        if unknown:
            raise VerilogError(f"{path}:{pin.line}: function of {cell.name}/{name} reads {', '.join(unknown)}, "
                               f"which are not inputs")
        if flop and text.strip() != state:
            raise VerilogError(f"{path}:{pin.line}: function of {cell.name}/{name} is '{text}'; only the flop's "
                               f"state {state} is modelled")
        body += function.gates(name, wires)
        taken = sorted(set(wires + ([state] if flop else [])) & set(cell.pins))
        if taken:
            raise VerilogError(f"{where}: inner wire {taken[0]} has the name of a pin")

        if flop:
            paths += flop_paths(cell, pin, flop, library, points)
            continue

        # A state cell's arcs each hold one edge, so each input's rise and fall come from two groups.
        if table:
            edges = {}
            for timing in pin.timing:
                arc_where = f"{path}:{timing.line}: cell {cell.name}, arc {' '.join(timing.related_pins)} to {name}"
                for edge in ("rise", "fall"):
                    if f"cell_{edge}" not in timing.tables:
                        continue
                    delay, point = table_point(timing.tables[f"cell_{edge}"], library, arc_where)
                    points.add(point)
                    for related in timing.related_pins:
                        if (related, edge) in edges:
                            raise VerilogError(f"{arc_where}: a second {edge} arc from {related}")
                        edges[related, edge] = delay
            for related in table[0]:
                missing = [edge for edge in ("rise", "fall") if (related, edge) not in edges]
                if missing:
                    raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has no {' or '.join(missing)} arc "
                                       f"from {related} to {name}")
                paths.append(f"({related} => {name}) = ({number(edges[related, 'rise'])}, "
                             f"{number(edges[related, 'fall'])});")
                sources.append((related, name))
            continue

        arcs = {}
        for timing in pin.timing:
            arc_where = f"{path}:{timing.line}: cell {cell.name}, arc {' '.join(timing.related_pins)} to {name}"
            if timing.timing_type not in (None, "combinational"):
                raise VerilogError(f"{arc_where}: timing_type {timing.timing_type} is not modelled")
            rise, fall, arc_points = arc_delays(timing, library, arc_where)
            points |= arc_points
            when = None
            if timing.when is not None:
                when = read_function(timing.when, f"{arc_where}: when", VerilogError).condition()
            for related in timing.related_pins:
                if related not in drivers:
                    raise VerilogError(f"{arc_where}: {related} is not an input")
                arcs.setdefault(related, []).append((when, rise, fall, arc_where))

        for related in sorted(function.variables()):
            if related not in arcs:
                raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has no arc from {related} to {name}")
        for related, entries in arcs.items():
            sources.append((related, name))
            plain = [entry for entry in entries if entry[0] is None]
            if len(plain) > 1:
                raise VerilogError(f"{plain[1][3]}: a second arc without a when")
            if not plain:
                raise VerilogError(f"{entries[0][3]}: every arc has a when, so some states have no delay")
            if len(entries) == 1:
                paths.append(f"({related} => {name}) = ({number(plain[0][1])}, {number(plain[0][2])});")
                continue
            for when, rise, fall, _ in entries:
                if when is not None:
                    paths.append(f"if ({when}) ({related} => {name}) = ({number(rise)}, {number(fall)});")
            paths.append(f"ifnone ({related} => {name}) = ({number(plain[0][1])}, {number(plain[0][2])});")

    # A flop's limits become timing checks; it rejects no pulses.
    checks = flop_checks(cell, flop, library) if flop else []

    # The model rejects on both edges at the narrower width, so no pulse the cell passes is lost.
    pulses = []
    for pin in cell.pins.values():
        if flop or not pin.pulse_widths:
            continue
        width = pulse_limit(pin, cell, library)
        outputs = [output for related, output in sources if related == pin.name]
        if not outputs:
            raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has a min_pulse_width on {pin.name}, "
                               f"which has no path to an output")
        for output in outputs:
            pulses.append(f"specparam PATHPULSE${pin.name}${output} = ({number(width)}, {number(width)});")

    # module text, after the state's primitive
    lines = []
    if table:
        inputs = table[0]
        lines = udp(f"{cell.name}_state", inputs, state, table[2])
    elif flop:
        inputs = [name for name in flop[1:] if name]
        lines = flop_udp(f"{cell.name}_state", state, inputs)
    lines += ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    for direction, names in directions.items():
        if names:
            lines.append(f"\t{direction} {', '.join(names)};")
    if table or flop:
        wires = [state] + wires
        body = [f"{cell.name}_state state ({state}, {', '.join(inputs)});"] + body
    if wires:
        lines += ["", f"\twire {', '.join(wires)};"]
    if body:
        lines += [""] + [f"\t{line}" for line in body]
    if paths:
        lines.append("")
        lines += [f"\t// delays at {describe(point)}" for point in sorted(points)]
        lines += ["\tspecify"] + [f"\t\t{line}" for line in paths + pulses + checks] + ["\tendspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return lines, points, len(paths)


def describe(point):
    slew, load = point
    return f"input slew {number(slew)} ns and load {number(load)} pF"


# Library

def library_model(lib_path, label=None):
    """Return the Verilog text for every cell of a Liberty file."""
    try:
        library = read_liberty(lib_path)
    except LibertyError as error:
        raise VerilogError(str(error)) from error
    if not library.cells:
        raise VerilogError(f"{lib_path}: holds no cells")
    label = label or Path(lib_path).as_posix()
    lines = [
        f"// Generated by hiward.verilog from {label}, with each specify delay read from cell_rise "
        f"and cell_fall at {TABLE_POINT}.",
        f"// {EVEN_AXIS}",
        "",
        "`timescale 1ns/1ps",
        "",
    ]
    count = 0
    for cell in library.cells.values():
        cell_lines, _, paths = cell_model(cell, library)
        lines += cell_lines
        count += paths
    return "\n".join(lines), len(library.cells), count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.verilog")
    parser.add_argument("lib")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    print(f"hiward.verilog: reading {args.lib}")
    try:
        text, cells, paths = library_model(args.lib)
    except VerilogError as error:
        print(f"hiward.verilog: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"hiward.verilog: wrote {out} (cells: {cells}, paths: {paths})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
