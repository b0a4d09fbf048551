# Liberty to Verilog models

import argparse
import re
import sys
from pathlib import Path

from hiward.liberty_read import LibertyError, read_liberty

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
UNMODELLED_GROUPS = ("ff", "latch", "statetable", "bus", "bundle", "test_cell")
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


class VerilogError(Exception):
    pass


# Liberty function strings

class _Expression:
    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = self._split(text)
        self.index = 0

    def _split(self, text):
        tokens = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = EXPRESSION_TOKEN.match(text, position)
            if not match:
                raise VerilogError(f"{self.where}: cannot read '{text}' at '{text[position:].strip()}'")
            tokens.append(match.group(match.lastindex))
            position = match.end()
        return tokens

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise VerilogError(f"{self.where}: empty expression")
        node = self.any_or()
        if self.peek() is not None:
            raise VerilogError(f"{self.where}: cannot read '{self.text}' at '{self.peek()}'")
        return node

    def any_or(self):
        terms = [self.all_and()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.all_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def all_and(self):
        terms = [self.exclusive_or()]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                break
            terms.append(self.exclusive_or())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def exclusive_or(self):
        terms = [self.unary()]
        while self.peek() == "^":
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", [self.unary()])
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = ("not", [node])
        return node

    def primary(self):
        token = self.take()
        if token == "(":
            node = self.any_or()
            if self.take() != ")":
                raise VerilogError(f"{self.where}: unbalanced parentheses in '{self.text}'")
            return node
        if token in ("0", "1"):
            return ("const", token)
        if token is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            return ("pin", token)
        raise VerilogError(f"{self.where}: cannot read '{self.text}' at '{token}'")


def parse_function(text, where="function"):
    """Parse a Liberty boolean function into a tree of (operator, operands)."""
    return _Expression(text, where).parse()


def variables(node):
    kind, value = node
    if kind == "pin":
        return {value}
    if kind == "const":
        return set()
    return set().union(*(variables(operand) for operand in value))


def condition(node):
    """Write a function tree as a Verilog expression."""
    kind, value = node
    if kind == "pin":
        return value
    if kind == "const":
        return f"1'b{value}"
    if kind == "not":
        return f"!{condition(value[0])}"
    joiner = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    return "(" + joiner.join(condition(operand) for operand in value) + ")"


def gates(node, output, wires):
    """Return gate primitive lines that drive output from a function tree."""
    kind, value = node
    if kind == "pin":
        return [f"buf ({output}, {value});"]
    if kind == "const":
        return [f"buf ({output}, 1'b{value});"]
    lines = []
    inputs = []
    for operand in value:
        if operand[0] == "pin":
            inputs.append(operand[1])
        elif operand[0] == "const":
            inputs.append(f"1'b{operand[1]}")
        else:
            wire = f"{output}_{len(wires) + 1}"
            wires.append(wire)
            lines += gates(operand, wire, wires)
            inputs.append(wire)
    lines.append(f"{kind} ({output}, {', '.join(inputs)});")
    return lines


# Delays at the middle of each table

def middle(index):
    return len(index) // 2


def table_point(table, library, where):
    template = library.templates.get(table.template)
    if template is None or template["variable_1"] != SLEW_VARIABLE or template["variable_2"] != LOAD_VARIABLE:
        raise VerilogError(f"{where}: {table.name} template '{table.template}' is not indexed by "
                           f"{SLEW_VARIABLE}, then {LOAD_VARIABLE}")
    if not table.index_1 or not table.index_2:
        raise VerilogError(f"{where}: {table.name} has no index_1 or index_2")
    row = middle(table.index_1)
    column = middle(table.index_2)
    delay = table.values[row][column] * library.time_ns
    if delay < 0:
        raise VerilogError(f"{where}: {table.name} is negative ({delay} ns) at the middle entry")
    slew = table.index_1[row] * library.time_ns
    load = table.index_2[column] * library.capacitance_pf
    return delay, (slew, load)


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


# One cell

def cell_model(cell, library):
    """Return the Verilog lines of one cell and the table points its delays use."""
    path = library.path
    where = f"{path}:{cell.line}: cell {cell.name}"
    for kind in UNMODELLED_GROUPS:
        if cell.group.children(kind):
            raise VerilogError(f"{where}: {kind} groups are not modelled")

    # ports
    directions = {"output": [], "input": [], "inout": []}
    for pin in cell.pins.values():
        if pin.direction not in directions:
            raise VerilogError(f"{path}:{pin.line}: pin {cell.name}/{pin.name} has direction {pin.direction}")
        directions[pin.direction].append(pin.name)
    drivers = set(directions["input"]) | set(directions["inout"])
    ports = directions["output"] + directions["input"] + directions["inout"]

    # function and paths of each output
    body = []
    paths = []
    points = set()
    wires = []
    for name in directions["output"] + directions["inout"]:
        pin = cell.pins[name]
        if pin.function is None:
            if pin.direction == "inout":
                continue
            raise VerilogError(f"{path}:{pin.line}: output {cell.name}/{name} has no function")
        tree = parse_function(pin.function, f"{path}:{pin.line}: function of {cell.name}/{name}")
        unknown = sorted(variables(tree) - drivers)
        if unknown:
            raise VerilogError(f"{path}:{pin.line}: function of {cell.name}/{name} reads {', '.join(unknown)}, "
                               f"which are not inputs")
        body += gates(tree, name, wires)
        taken = sorted(set(wires) & set(cell.pins))
        if taken:
            raise VerilogError(f"{where}: inner wire {taken[0]} has the name of a pin")

        arcs = {}
        for timing in pin.timing:
            arc_where = f"{path}:{timing.line}: cell {cell.name}, arc {' '.join(timing.related_pins)} to {name}"
            if timing.timing_type not in (None, "combinational"):
                raise VerilogError(f"{arc_where}: timing_type {timing.timing_type} is not modelled")
            rise, fall, arc_points = arc_delays(timing, library, arc_where)
            points |= arc_points
            when = None
            if timing.when is not None:
                when = condition(parse_function(timing.when, f"{arc_where}: when"))
            for related in timing.related_pins:
                if related not in drivers:
                    raise VerilogError(f"{arc_where}: {related} is not an input")
                arcs.setdefault(related, []).append((when, rise, fall, arc_where))

        for related in sorted(variables(tree)):
            if related not in arcs:
                raise VerilogError(f"{path}:{pin.line}: cell {cell.name} has no arc from {related} to {name}")
        for related, entries in arcs.items():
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

    # module text
    lines = ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    for direction, names in directions.items():
        if names:
            lines.append(f"\t{direction} {', '.join(names)};")
    if wires:
        lines += ["", f"\twire {', '.join(wires)};"]
    if body:
        lines += [""] + [f"\t{line}" for line in body]
    if paths:
        lines.append("")
        lines += [f"\t// delays at {describe(point)}" for point in sorted(points)]
        lines += ["\tspecify"] + [f"\t\t{line}" for line in paths] + ["\tendspecify"]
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
        f"and cell_fall at the middle entry of index_1 (input slew) and of index_2 (load).",
        "// Of an even number of entries the upper of the two middle ones is taken.",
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
