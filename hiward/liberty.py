# Liberty writer and reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.lexer import LibertyLexer, PeekingIterator
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, WithUnit


# Writer

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
PULSE_WIDTH = "min_pulse_width"
DELAY_TEMPLATE = "hiward_delay_5x5"
POWER_TEMPLATE = "hiward_power_5x5"
SEQUENTIAL_DELAY_TEMPLATE = "hiward_delay_4x4"
SEQUENTIAL_POWER_TEMPLATE = "hiward_power_4x4"
CONSTRAINT_TYPES = tuple(f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal",
                                                         "non_seq_setup", "non_seq_hold")
                         for edge in ("rising", "falling"))


@dataclass
class Arc:
    related_pin: str
    sense: str
    tables: dict
    when: str = ""
    timing_type: str = "combinational"
    index: tuple = ()


@dataclass
class Constraint:
    """A check against a related pin: scalars, or rows over the related pin's slew when indexed."""
    related_pin: str
    timing_type: str
    rise: float | list | None
    fall: float | list | None
    index: tuple = ()


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    state_function: str = ""
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    max_transition: float = 0.0
    min_capacitance: float = 0.0
    max_capacitance: float = 0.0
    pulse_width: tuple = ()
    constraints: list = field(default_factory=list)
    clock: bool = False
    power: tuple = ()


@dataclass
class Cell:
    name: str
    area: float
    leakage: list
    pins: list
    statetable: tuple = ()
    ff: tuple = ()


@dataclass
class Library:
    name: str
    vdd: float
    temp: float
    slews: tuple
    loads: tuple
    cells: list
    sequential: tuple = ()
    constraint_grid: tuple = ()


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def table(writer, name, template, axes, values):
    writer.open(f"{name} ({template})")
    writer.line(f"index_1 ({numbers(axes[0])});")
    writer.line(f"index_2 ({numbers(axes[1])});")
    writer.line("values ( \\")
    rows = [numbers(row) for row in values]
    for index, row in enumerate(rows):
        writer.line("  " + row + (", \\" if index < len(rows) - 1 else " \\"))
    writer.line(");")
    writer.close()


def scalars(writer, names, values):
    for name, value in zip(names, values):
        if value is not None:
            writer.open(f"{name} (scalar)")
            writer.line(f'values ("{number(value)}");')
            writer.close()


def constraint_template(grid):
    related, constrained = grid
    return f"hiward_constraint_{len(related)}x{len(constrained)}"


def constraint_tables(writer, library, constraint):
    """Write a constraint's values, as scalars or as tables over the related and the constrained pin's slew."""
    if not constraint.index:
        scalars(writer, CONSTRAINT_TABLES, (constraint.rise, constraint.fall))
        return
    index = tuple(tuple(axis) for axis in constraint.index)
    if index != tuple(tuple(axis) for axis in library.constraint_grid):
        raise ValueError(f"{constraint.timing_type} to {constraint.related_pin} has an index that is not the "
                         f"library's constraint grid: {index}")
    for name, rows in zip(CONSTRAINT_TABLES, (constraint.rise, constraint.fall)):
        if rows is None:
            continue
        if len(rows) != len(index[0]) or any(len(row) != len(index[1]) for row in rows):
            raise ValueError(f"{constraint.timing_type} {name} to {constraint.related_pin} does not fill its "
                             f"{len(index[0])} by {len(index[1])} grid")
        table(writer, name, constraint_template(index), index, rows)


def arc_templates(library, arc):
    """Return the delay template, the power template and the (slews, loads) index of an arc's tables."""
    if not arc.index:
        return DELAY_TEMPLATE, POWER_TEMPLATE, (library.slews, library.loads)
    index = tuple(tuple(axis) for axis in arc.index)
    if library.sequential and index == tuple(tuple(axis) for axis in library.sequential):
        return SEQUENTIAL_DELAY_TEMPLATE, SEQUENTIAL_POWER_TEMPLATE, index
    raise ValueError(f"arc from {arc.related_pin} has an index that is not the library's sequential one: {index}")


def header(writer, library):
    writer.attribute("delay_model", "table_lookup")
    writer.line("capacitive_load_unit (1,pf);")
    writer.attribute("current_unit", '"1uA"')
    writer.attribute("leakage_power_unit", '"1pW"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    for edge in ("fall", "rise"):
        writer.attribute(f"input_threshold_pct_{edge}", 50)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(library.temp))
    writer.attribute("nom_voltage", number(library.vdd))
    for edge in ("fall", "rise"):
        writer.attribute(f"output_threshold_pct_{edge}", 50)
    writer.attribute("slew_derate_from_library", 1)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_lower_threshold_pct_{edge}", 20)
    for edge in ("fall", "rise"):
        writer.attribute(f"slew_upper_threshold_pct_{edge}", 80)

    # operating point and table templates
    writer.open(f"operating_conditions ({library.name})")
    writer.attribute("process", 1)
    writer.attribute("temperature", number(library.temp))
    writer.attribute("voltage", number(library.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", library.name)
    templates = [(DELAY_TEMPLATE, POWER_TEMPLATE, (library.slews, library.loads))]
    if library.sequential:
        if [len(axis) for axis in library.sequential] != [4, 4]:
            raise ValueError(f"sequential index is not 4 slews and 4 loads: {library.sequential}")
        templates.append((SEQUENTIAL_DELAY_TEMPLATE, SEQUENTIAL_POWER_TEMPLATE, library.sequential))
    for delay, power, (slews, loads) in templates:
        for kind, name, first in (("lu_table_template", delay, "input_net_transition"),
                                  ("power_lut_template", power, "input_transition_time")):
            writer.open(f"{kind} ({name})")
            writer.attribute("variable_1", first)
            writer.attribute("variable_2", "total_output_net_capacitance")
            writer.line(f"index_1 ({numbers(slews)});")
            writer.line(f"index_2 ({numbers(loads)});")
            writer.close()

    # constraints of a flop over the slew of the related and the constrained pin
    if library.constraint_grid:
        related, constrained = library.constraint_grid
        writer.open(f"lu_table_template ({constraint_template(library.constraint_grid)})")
        writer.attribute("variable_1", "related_pin_transition")
        writer.attribute("variable_2", "constrained_pin_transition")
        writer.line(f"index_1 ({numbers(related)});")
        writer.line(f"index_2 ({numbers(constrained)});")
        writer.close()


def output_pin(writer, library, pin):
    if pin.state_function:
        writer.attribute("state_function", f'"{pin.state_function}"')
    else:
        writer.attribute("function", f'"{pin.function}"')
    writer.attribute("min_capacitance", number(pin.min_capacitance))
    writer.attribute("max_capacitance", number(pin.max_capacitance))

    # An arc of a state cell holds only the edges that its when lets through.
    for arc in pin.arcs:
        delay, _, index = arc_templates(library, arc)
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{arc.related_pin}"')
        if arc.when:
            writer.attribute("when", f'"{arc.when}"')
        writer.attribute("timing_sense", arc.sense)
        writer.attribute("timing_type", arc.timing_type)
        for name in TABLES[:4]:
            if name in arc.tables:
                table(writer, name, delay, index, arc.tables[name])
        writer.close()
    for arc in pin.arcs:
        _, power, index = arc_templates(library, arc)
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{arc.related_pin}"')
        if arc.when:
            writer.attribute("when", f'"{arc.when}"')
        for name in TABLES[4:]:
            if name in arc.tables:
                table(writer, name, power, index, arc.tables[name])
        writer.close()


def input_pin(writer, library, pin):
    if pin.clock:
        writer.attribute("clock", "true")
    writer.attribute("max_transition", number(pin.max_transition))
    rise, fall = pin.capacitance["rise"], pin.capacitance["fall"]
    writer.attribute("capacitance", number((rise[0] + fall[0]) / 2))
    for edge, (mean, least, greatest) in (("rise", rise), ("fall", fall)):
        writer.attribute(f"{edge}_capacitance", number(mean))
        writer.line(f"{edge}_capacitance_range ({number(least)}, {number(greatest)});")

    # checks against the clock
    for constraint in pin.constraints:
        if constraint.timing_type not in CONSTRAINT_TYPES:
            raise ValueError(f"pin {pin.name}: timing_type {constraint.timing_type} is not a constraint")
        if constraint.rise is None and constraint.fall is None:
            raise ValueError(f"pin {pin.name}: {constraint.timing_type} to {constraint.related_pin} has no value")
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{constraint.related_pin}"')
        writer.attribute("timing_type", constraint.timing_type)
        constraint_tables(writer, library, constraint)
        writer.close()

    # A high pulse starts on a rising edge, so it is the rise_constraint.
    if pin.pulse_width:
        if all(value is None for value in pin.pulse_width):
            raise ValueError(f"pin {pin.name}: min_pulse_width has no value")
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{pin.name}"')
        writer.attribute("timing_type", PULSE_WIDTH)
        scalars(writer, CONSTRAINT_TABLES, pin.pulse_width)
        writer.close()

    # energy of the pin toggling alone
    if pin.power:
        writer.open("internal_power ()")
        scalars(writer, ("rise_power", "fall_power"), pin.power)
        writer.close()


def write(library):
    """Return the Liberty text of a library."""
    writer = Writer()
    writer.line("/* generated by hiward.characterise from the extracted netlists; do not edit */")
    writer.line("")
    writer.open(f"library ({library.name})")
    header(writer, library)
    for cell in library.cells:
        writer.open(f"cell ({cell.name})")
        writer.attribute("area", number(cell.area))
        leakage = [value for _, value in cell.leakage]
        writer.attribute("cell_leakage_power", number(sum(leakage) / len(leakage)))
        for when, value in cell.leakage:
            writer.open("leakage_power ()")
            writer.attribute("value", number(value))
            writer.attribute("when", f'"{when}"')
            writer.close()
        if cell.statetable:
            inputs, state, rows = cell.statetable
            writer.open(f'statetable ("{" ".join(inputs)}", "{state}")')
            rows = [f"{row}, \\" for row in rows[:-1]] + [f'{rows[-1]}";']
            writer.line('table : "' + rows[0])
            for row in rows[1:]:
                writer.line("  " + row)
            writer.close()
            writer.open(f"pin ({state})")
            writer.attribute("direction", '"internal"')
            writer.attribute("internal_node", f'"{state}"')
            writer.close()
        if cell.ff:
            state, inverted, clocked_on, next_state, clear = cell.ff
            writer.open(f'ff ("{state}", "{inverted}")')
            writer.attribute("clocked_on", f'"{clocked_on}"')
            writer.attribute("next_state", f'"{next_state}"')
            if clear:
                writer.attribute("clear", f'"{clear}"')
            writer.close()
        for pin in cell.pins:
            writer.open(f"pin ({pin.name})")
            writer.attribute("direction", f'"{pin.direction}"')
            if pin.direction == "output":
                output_pin(writer, library, pin)
            else:
                input_pin(writer, library, pin)
            writer.close()
        writer.close()
    writer.close()
    return "\n".join(writer.lines) + "\n"


# Reader

TIME_UNITS_NS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
CAPACITANCE_UNITS_PF = {"ff": 0.001, "pf": 1.0}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PUNCTUATION = ",{}()[];:"
NOT_IN_VALUES = ("{", "}", "(", ")", ":", ",")
NOT_IN_ARGUMENTS = ("{", "}", "(", ";")
QUOTES = "\"'"
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
ESCAPE = re.compile(r"\\(.)", re.DOTALL)

# Table point of the datasheet, the summary and the Verilog delays
TABLE_POINT = "the middle entry of index_1 (input slew) and of index_2 (load)"
EVEN_AXIS = "Of an even number of entries the upper of the two middle ones is taken."


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_args(self, name):
        """Return the arguments of the first complex attribute of this name, or None."""
        for attribute, args in self.complex:
            if attribute == name:
                return args
        return None


@dataclass
class Table:
    name: str
    template: str
    index_1: list
    index_2: list
    values: list
    line: int


@dataclass
class Timing:
    related_pins: list
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict
    line: int


@dataclass
class Power:
    related_pins: list
    when: str | None
    tables: dict
    line: int


@dataclass
class ParsedPin:
    name: str
    direction: str | None
    function: str | None
    capacitance: float | None
    timing: list
    line: int
    pulse_widths: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    power: list = field(default_factory=list)
    clock: bool = False


@dataclass
class Flop:
    state: str
    inverted: str
    clocked_on: str
    next_state: str
    clear: str | None
    preset: str | None
    line: int


@dataclass
class ParsedCell:
    name: str
    pins: dict
    group: Group
    line: int
    ff: Flop | None = None


@dataclass
class ParsedLibrary:
    name: str
    path: Path
    time_unit: str
    time_ns: float
    capacitance_unit: str
    capacitance_pf: float
    templates: dict
    cells: dict
    group: Group
    power_templates: dict = field(default_factory=dict)


# Statement check on the package's own lexer

class _Lines:
    def __init__(self, text):
        self.chars = iter(text)
        self.line = 1

    def __iter__(self):
        return self

    def __next__(self):
        char = next(self.chars)
        if char == "\n":
            self.line += 1
        return char


class _Token:
    def __init__(self, lines):
        self.lines = lines
        self.chars = []
        self.line = None

    def add(self, char):
        if not self.chars:
            self.line = self.lines.line
        self.chars.append(char)


def _tokens(text, path):
    """Return every token that liberty-parser's lexer finds, with the line it starts on."""
    lines = _Lines(text)
    chars = PeekingIterator(lines)
    lexer = LibertyLexer()
    tokens = []
    depth = 0
    while True:
        token = _Token(lines)
        lexer.consume_next_token(chars, token.add)
        if not token.chars:
            return tokens
        word = "".join(token.chars)

        # check strings and backslashes, which the package lets through
        if word[0] in QUOTES:
            if len(word) < 2 or word[-1] != word[0] or word[-2] == "\\":
                raise LibertyError(f"{path}:{token.line}: string is never closed")
        elif any(quote in word for quote in QUOTES):
            raise LibertyError(f"{path}:{token.line}: string is never closed before '{word}'")
        elif "\\" in word:
            raise LibertyError(f"{path}:{token.line}: backslash that does not end a line")
        tokens.append((word, token.line))

        # follow the package, which lets ':' into arguments
        if word == "(":
            if depth == 0:
                lexer.disable_terminal_char(":")
            depth += 1
        elif word == ")" and depth > 0:
            depth -= 1
            if depth == 0:
                lexer.enable_terminal_char(":")


def _group_lines(text, path):
    """Check every statement and return the kind and first line of each group in file order.

    liberty-parser accepts a missing ';' and keeps no line numbers. Its lexer is therefore run once
    more here, which holds the files to the stricter form and gives the lines for messages.
    """
    tokens = _tokens(text, path)
    stream = iter(tokens)
    last = tokens[-1][1] if tokens else 1

    def fail(line, message):
        raise LibertyError(f"{path}:{line}: {message}")

    def step():
        token = next(stream, None)
        if token is None:
            fail(last, "file ends inside a statement")
        return token

    groups = []
    opened = []
    top = []
    for name, line in stream:
        if name == "}":
            if not opened:
                fail(line, "'}' without an open group")
            opened.pop()
            continue
        if name in PUNCTUATION or name[0] in QUOTES:
            fail(line, f"expected an attribute or group name, found '{name}'")
        outside = not opened
        mark, at = step()

        # simple attribute, on one line up to its ';'
        if mark == ":":
            words = 0
            while True:
                word, at = step()
                if word == ";":
                    break
                if word in NOT_IN_VALUES:
                    fail(at, f"unexpected '{word}' in the value of {name}")
                if at != line and words:
                    fail(line, f"{name} has no ';'")
                words += 1
            if not words:
                fail(line, f"{name} has no value")
            if outside:
                top.append(None)

        # group or complex attribute
        elif mark == "(":
            while True:
                word, at = step()
                if word == ")":
                    break
                if word in NOT_IN_ARGUMENTS:
                    fail(at, f"unexpected '{word}' in {name} (...)")
            after, at = step()
            if after == "{":
                groups.append((name, line))
                opened.append((name, line))
            elif after != ";":
                fail(at, f"expected '{{' or ';' after {name} (...), found '{after}'")
            if outside:
                top.append(name if after == "{" else None)
        else:
            fail(at, f"expected ':' or '(' after {name}, found '{mark}'")

    if opened:
        kind, line = opened[-1]
        fail(last, f"{kind} group opened on line {line} is never closed")
    if top != ["library"]:
        fail(1, "must hold exactly one library group and nothing else")
    return groups


# Package tree to groups

def _number_text(value):
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return str(value)


# liberty-parser reads an unquoted word such as 0_1k as the number 1 with unit k, because Python
# floats accept underscores. Only the kit's wire_load_from_area arguments are written that way.
def _text(value):
    """Return a value of the package's tree as the text it stands for in the file."""
    if isinstance(value, EscapedString):
        return ESCAPE.sub(r"\1", CONTINUATION.sub("", value.value))
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, WithUnit):
        return _number_text(value.value) + value.unit
    return str(value)


def _group(source, lines, path):
    kind, line = next(lines, (None, None))
    if kind != source.group_name:
        raise LibertyError(f"{path}: liberty-parser finds a {source.group_name} group where the file "
                           f"opens {kind or 'none'}")
    group = Group(kind, [_text(arg) for arg in source.args], line)
    for attribute in source.attributes:
        if isinstance(attribute.value, list):
            group.complex.append((attribute.name, [_text(item) for item in attribute.value]))
        else:
            group.attributes[attribute.name] = _text(attribute.value)
    group.groups = [_group(child, lines, path) for child in source.groups]
    return group


def _parser_failure(error, path):
    cause = getattr(error, "e", error)
    if isinstance(cause, UnexpectedToken):
        expected = f"'{''.join(cause.expected)}'" if isinstance(cause.expected, list) else cause.expected
        actual = "".join(cause.actual) if isinstance(cause.actual, list) else cause.actual
        reason = f"expected {expected}, found {'the end of the file' if actual is None else repr(actual)}"
    else:
        reason = str(cause) or type(cause).__name__
    line = getattr(error, "line_num", None)
    where = f"{path}:{line + 1}" if line is not None else str(path)
    return LibertyError(f"{where}: liberty-parser cannot read it: {reason}")


# Table point

def middle(size):
    """Return the index of the table point on an axis of size entries."""
    return size // 2


def middle_entry(table):
    """Return the value, the index_1 entry and the index_2 entry at the table point."""
    row, column = middle(len(table.index_1)), middle(len(table.index_2))
    return table.values[row][column], table.index_1[row], table.index_2[column]


CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def constraint_entry(table, templates, where):
    """Return a constraint table's value at the table point and the related and the constrained pin's
    transition there, in the library's units; both transitions are None for a scalar.

    An indexed table's template must name both transitions, in either order.
    """
    if not table.index_1 and not table.index_2:
        return table.values[0][0], None, None
    template = templates.get(table.template) or {}
    variables = (template.get("variable_1"), template.get("variable_2"))
    if sorted(variables, key=str) != sorted(CONSTRAINT_VARIABLES) or not table.index_1 or not table.index_2:
        raise LibertyError(f"{where}:{table.line}: template '{table.template}' is not indexed by the related and "
                           f"the constrained pin's transition")
    value, first, second = middle_entry(table)
    if variables[0] == "constrained_pin_transition":
        first, second = second, first
    return value, first, second


# Library view

def _numbers(text, path, line, what):
    items = [item for item in re.split(r"[,\s]+", text.strip()) if item]
    try:
        return [float(item) for item in items]
    except ValueError:
        raise LibertyError(f"{path}:{line}: {what} holds something that is not a number: '{text}'") from None


def _float(group, name, path):
    text = group.attributes.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{path}:{group.line}: {name} of {group.kind} ({', '.join(group.args)}) "
                           f"is not a number: '{text}'") from None


def _index(group, name, path):
    args = group.complex_args(name)
    if args is None:
        return None
    return _numbers(",".join(args), path, group.line, name)


def _table(group, templates, path):
    template_name = group.args[0] if group.args else ""
    template = templates.get(template_name)
    if template_name != "scalar" and template is None:
        raise LibertyError(f"{path}:{group.line}: {group.kind} uses unknown template '{template_name}'")
    index_1 = _index(group, "index_1", path)
    index_2 = _index(group, "index_2", path)
    if template is not None:
        index_1 = index_1 if index_1 is not None else template["index_1"]
        index_2 = index_2 if index_2 is not None else template["index_2"]
    index_1 = index_1 or []
    index_2 = index_2 or []

    # values, one row per index_1 entry
    args = group.complex_args("values")
    if not args:
        raise LibertyError(f"{path}:{group.line}: {group.kind} has no values")
    rows = [_numbers(arg, path, group.line, "values") for arg in args]
    rows_wanted = len(index_1) if index_2 else 1
    columns_wanted = len(index_2) if index_2 else max(len(index_1), 1)
    if len(rows) != rows_wanted or any(len(row) != columns_wanted for row in rows):
        shape = " x ".join(str(len(index)) for index in (index_1, index_2) if index) or "1"
        raise LibertyError(f"{path}:{group.line}: {group.kind} values do not fill its {shape} index")
    return Table(group.kind, template_name, index_1, index_2, rows, group.line)


def _templates(library, path, kind="lu_table_template"):
    templates = {}
    for group in library.children(kind):
        if len(group.args) != 1:
            raise LibertyError(f"{path}:{group.line}: {kind} needs one name")
        templates[group.args[0]] = {
            "variable_1": group.attributes.get("variable_1"),
            "variable_2": group.attributes.get("variable_2"),
            "index_1": _index(group, "index_1", path),
            "index_2": _index(group, "index_2", path),
        }
    return templates


def _timing(group, templates, path):
    related = group.attributes.get("related_pin")
    if related is None:
        raise LibertyError(f"{path}:{group.line}: timing group has no related_pin")
    tables = {}
    kinds = TIMING_TABLES
    timing_type = group.attributes.get("timing_type")
    if timing_type == PULSE_WIDTH or timing_type in CONSTRAINT_TYPES:
        kinds += CONSTRAINT_TABLES
    for child in group.groups:
        if child.kind in kinds:
            tables[child.kind] = _table(child, templates, path)
    if timing_type in CONSTRAINT_TYPES and not tables:
        raise LibertyError(f"{path}:{group.line}: {timing_type} group has neither a rise_constraint "
                           f"nor a fall_constraint")
    return Timing(related.split(), group.attributes.get("timing_sense"), timing_type,
                  group.attributes.get("when"), tables, group.line)


def _input_power(group, power_templates, path):
    tables = {}
    for child in group.groups:
        if child.kind in ("rise_power", "fall_power"):
            tables[child.kind] = _table(child, power_templates, path)
    related = group.attributes.get("related_pin")
    return Power(related.split() if related else [], group.attributes.get("when"), tables, group.line)


def _pins(cell, templates, power_templates, path):
    pins = {}
    for group in cell.children("pin"):
        if not group.args:
            raise LibertyError(f"{path}:{group.line}: pin group has no name")
        timing = [_timing(child, templates, path) for child in group.children("timing")]

        # Keep pulse widths and constraints out of timing, which the summary and the models read as delay arcs.
        pulse_widths = [entry for entry in timing if entry.timing_type == PULSE_WIDTH]
        constraints = [entry for entry in timing if entry.timing_type in CONSTRAINT_TYPES]
        timing = [entry for entry in timing if entry.timing_type not in (PULSE_WIDTH,) + CONSTRAINT_TYPES]
        power = []
        if group.attributes.get("direction") == "input":
            power = [_input_power(child, power_templates, path) for child in group.children("internal_power")]
        clock = group.attributes.get("clock") == "true"
        for name in group.args:
            pins[name] = ParsedPin(name, group.attributes.get("direction"), group.attributes.get("function"),
                                   _float(group, "capacitance", path), timing, group.line, pulse_widths,
                                   constraints, power, clock)
    return pins


def _flop(cell, path):
    groups = cell.children("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{path}:{groups[1].line}: cell {cell.args[0]} has a second ff group")
    group = groups[0]
    attributes = group.attributes
    where = f"{path}:{group.line}: ff group of cell {cell.args[0]}"
    if len(group.args) != 2:
        raise LibertyError(f"{where} needs a state and an inverted state name")
    for name in ("clocked_on", "next_state"):
        if not attributes.get(name):
            raise LibertyError(f"{where} has no {name}")
    return Flop(group.args[0], group.args[1], attributes["clocked_on"], attributes["next_state"],
                attributes.get("clear"), attributes.get("preset"), group.line)


def read_liberty(path):
    """Read a Liberty file with liberty-parser into a library of cells, pins and timing tables."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: is not text ({error})") from error

    # parse, then give each group of the tree its line
    lines = iter(_group_lines(text, path))
    try:
        source = parse_liberty(text)
    except ParserError as error:
        raise _parser_failure(error, path) from error
    library = _group(source, lines, path)
    if next(lines, None) is not None:
        raise LibertyError(f"{path}: liberty-parser finds fewer groups than the file opens")
    if len(library.args) != 1:
        raise LibertyError(f"{path}:{library.line}: library needs one name")

    # units
    time_unit = library.attributes.get("time_unit")
    if time_unit not in TIME_UNITS_NS:
        raise LibertyError(f"{path}:{library.line}: time_unit is '{time_unit}', "
                           f"not one of {', '.join(TIME_UNITS_NS)}")
    load_unit = library.complex_args("capacitive_load_unit")
    if load_unit is None or len(load_unit) != 2 or load_unit[1].lower() not in CAPACITANCE_UNITS_PF:
        raise LibertyError(f"{path}:{library.line}: capacitive_load_unit is missing or not (number, pf or ff)")
    try:
        capacitance_pf = float(load_unit[0]) * CAPACITANCE_UNITS_PF[load_unit[1].lower()]
    except ValueError:
        raise LibertyError(f"{path}:{library.line}: capacitive_load_unit scale is not a number") from None

    # cells
    templates = _templates(library, path)
    power_templates = _templates(library, path, "power_lut_template")
    cells = {}
    for group in library.children("cell"):
        if len(group.args) != 1:
            raise LibertyError(f"{path}:{group.line}: cell needs one name")
        name = group.args[0]
        if name in cells:
            raise LibertyError(f"{path}:{group.line}: cell {name} is given twice")
        cells[name] = ParsedCell(name, _pins(group, templates, power_templates, path), group, group.line,
                                 _flop(group, path))

    return ParsedLibrary(library.args[0], path, time_unit, TIME_UNITS_NS[time_unit], "".join(load_unit),
                         capacitance_pf, templates, cells, library, power_templates)
