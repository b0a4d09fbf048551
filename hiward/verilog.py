# Liberty to Verilog models

import argparse
import sys
from itertools import product
from pathlib import Path

from hiward.function import read_function
from hiward.liberty import CONSTRAINT_TABLES, EVEN_AXIS, TABLE_POINT, LibertyError, middle_entry, read_liberty

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
UNMODELLED_GROUPS = ("ff", "latch", "bus", "bundle", "test_cell")
LEVELS = {"L": "0", "H": "1"}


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


# Pulse rejection

def pulse_limit(pin, cell, library):
    """Return the narrower of a pin's high and low min_pulse_width in ns."""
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
        if table is None:
            raise VerilogError(f"{where}: has no {name}")
        if table.index_1 or table.index_2:
            raise VerilogError(f"{path}:{table.line}: cell {cell.name}, {name} of {pin.name} is indexed; "
                               f"only a scalar is modelled")
        width = table.values[0][0] * library.time_ns
        if width < 0:
            raise VerilogError(f"{path}:{table.line}: cell {cell.name}, {name} of {pin.name} is negative "
                               f"({width} ns)")
        widths.append(width)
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
        body += function.gates(name, wires)
        taken = sorted(set(wires) & set(cell.pins))
        if taken:
            raise VerilogError(f"{where}: inner wire {taken[0]} has the name of a pin")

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

    # The model rejects on both edges at the narrower width, so no pulse the cell passes is lost.
    pulses = []
    for pin in cell.pins.values():
        if not pin.pulse_widths:
            continue
        width = pulse_limit(pin, cell, library)
        outputs = [output for related, output in sources if related == pin.name]
        if not outputs:
            raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has a min_pulse_width on {pin.name}, "
                               f"which has no path to an output")
        for output in outputs:
            pulses.append(f"specparam PATHPULSE${pin.name}${output} = ({number(width)}, {number(width)});")

    # module text, after the state's primitive
    lines = udp(f"{cell.name}_state", table[0], state, table[2]) if table else []
    lines += ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    for direction, names in directions.items():
        if names:
            lines.append(f"\t{direction} {', '.join(names)};")
    if table:
        wires = [state] + wires
        body = [f"{cell.name}_state state ({state}, {', '.join(table[0])});"] + body
    if wires:
        lines += ["", f"\twire {', '.join(wires)};"]
    if body:
        lines += [""] + [f"\t{line}" for line in body]
    if paths:
        lines.append("")
        lines += [f"\t// delays at {describe(point)}" for point in sorted(points)]
        lines += ["\tspecify"] + [f"\t\t{line}" for line in paths + pulses] + ["\tendspecify"]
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
