# Liberty reader

import re
from dataclasses import dataclass, field
from pathlib import Path

PUNCTUATION = "(){}:;,"
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
TIME_UNITS_NS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
CAPACITANCE_UNITS_PF = {"ff": 0.001, "pf": 1.0}
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Table point of the datasheet, the summary and the Verilog delays
TABLE_POINT = "the middle entry of index_1 (input slew) and of index_2 (load)"
EVEN_AXIS = "Of an even number of entries the upper of the two middle ones is taken."


class LibertyError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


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
        for attribute, args, _ in self.complex:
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
class Pin:
    name: str
    direction: str | None
    function: str | None
    capacitance: float | None
    timing: list
    line: int


@dataclass
class Cell:
    name: str
    pins: dict
    group: Group
    line: int


@dataclass
class Library:
    name: str
    path: Path
    time_unit: str
    time_ns: float
    capacitance_unit: str
    capacitance_pf: float
    templates: dict
    cells: dict
    group: Group


# Tokens

def _tokens(text, path):
    tokens = []
    position = 0
    line = 1
    length = len(text)
    while position < length:
        char = text[position]
        if char == "\n":
            line += 1
            position += 1
        elif char in " \t\r\f":
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif char == "\\":
            match = CONTINUATION.match(text, position)
            if not match:
                raise LibertyError(f"{path}:{line}: backslash that does not end a line")
            line += 1
            position = match.end()
        elif char == '"':
            start = line
            position += 1
            parts = []
            while True:
                if position >= length:
                    raise LibertyError(f"{path}:{start}: string is never closed")
                char = text[position]
                if char == '"':
                    position += 1
                    break
                if char == "\\":
                    match = CONTINUATION.match(text, position)
                    if match:
                        line += 1
                        position = match.end()
                        continue
                    parts.append(text[position + 1: position + 2])
                    position += 2
                    continue
                if char == "\n":
                    line += 1
                parts.append(char)
                position += 1
            tokens.append(Token("string", "".join(parts), start))
        elif char in PUNCTUATION:
            tokens.append(Token(char, char, line))
            position += 1
        else:
            start = position
            while position < length and text[position] not in PUNCTUATION + ' \t\r\n\f"\\':
                position += 1
            tokens.append(Token("word", text[start:position], line))
    return tokens


# Groups and attributes

class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def fail(self, message, token=None):
        if token is None:
            token = self.peek()
        line = token.line if token is not None else (self.tokens[-1].line if self.tokens else 1)
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("file ends inside a statement")
        self.index += 1
        return token

    def expect(self, kind, context):
        token = self.take()
        if token.kind != kind:
            self.fail(f"expected '{kind}' {context}, found '{token.text}'", token)
        return token

    def statements(self, group):
        while True:
            token = self.peek()
            if token is None:
                if group.kind != "":
                    self.fail(f"{group.kind} group opened on line {group.line} is never closed")
                return
            if token.kind == "}":
                if group.kind == "":
                    self.fail("'}' without an open group", token)
                self.index += 1
                return
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            self.fail(f"expected an attribute or group name, found '{name.text}'", name)
        mark = self.take()
        if mark.kind == ":":
            words = []
            while True:
                token = self.take()
                if token.kind == ";":
                    break
                if token.kind not in ("word", "string"):
                    self.fail(f"unexpected '{token.text}' in the value of {name.text}", token)
                if token.line != name.line and words:
                    self.fail(f"{name.text} has no ';'", name)
                words.append(token.text)
            if not words:
                self.fail(f"{name.text} has no value", name)
            group.attributes[name.text] = " ".join(words)
        elif mark.kind == "(":
            args = self.arguments(name)
            after = self.take()
            if after.kind == "{":
                child = Group(name.text, args, name.line)
                self.statements(child)
                group.groups.append(child)
            elif after.kind == ";":
                group.complex.append((name.text, args, name.line))
            else:
                self.fail(f"expected '{{' or ';' after {name.text} (...), found '{after.text}'", after)
        else:
            self.fail(f"expected ':' or '(' after {name.text}, found '{mark.text}'", mark)

    def arguments(self, name):
        args = []
        words = []
        while True:
            token = self.take()
            if token.kind == ")":
                if words:
                    args.append(" ".join(words))
                elif args:
                    self.fail(f"empty argument in {name.text} (...)", token)
                return args
            if token.kind == ",":
                if not words:
                    self.fail(f"empty argument in {name.text} (...)", token)
                args.append(" ".join(words))
                words = []
            elif token.kind in ("word", "string"):
                words.append(token.text)
            else:
                self.fail(f"unexpected '{token.text}' in {name.text} (...)", token)


def parse(text, path="liberty"):
    """Parse Liberty text into a tree of groups under a root group of kind ''."""
    root = Group("", [], 1)
    parser = _Parser(_tokens(text, path), path)
    parser.statements(root)
    return root


# Table point

def middle(size):
    """Return the index of the table point on an axis of size entries."""
    return size // 2


def middle_entry(table):
    """Return the value, the index_1 entry and the index_2 entry at the table point."""
    row, column = middle(len(table.index_1)), middle(len(table.index_2))
    return table.values[row][column], table.index_1[row], table.index_2[column]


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


def _line_of(group, name):
    for attribute, _, line in group.complex:
        if attribute == name:
            return line
    return group.line


def _index(group, name, path):
    args = group.complex_args(name)
    if args is None:
        return None
    return _numbers(",".join(args), path, _line_of(group, name), name)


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
    line = _line_of(group, "values")
    rows = [_numbers(arg, path, line, "values") for arg in args]
    rows_wanted = len(index_1) if index_2 else 1
    columns_wanted = len(index_2) if index_2 else max(len(index_1), 1)
    if len(rows) != rows_wanted or any(len(row) != columns_wanted for row in rows):
        shape = " x ".join(str(len(index)) for index in (index_1, index_2) if index) or "1"
        raise LibertyError(f"{path}:{line}: {group.kind} values do not fill its {shape} index")
    return Table(group.kind, template_name, index_1, index_2, rows, group.line)


def _templates(library, path):
    templates = {}
    for group in library.children("lu_table_template"):
        if len(group.args) != 1:
            raise LibertyError(f"{path}:{group.line}: lu_table_template needs one name")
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
    for child in group.groups:
        if child.kind in TABLE_NAMES:
            tables[child.kind] = _table(child, templates, path)
    return Timing(related.split(), group.attributes.get("timing_sense"),
                  group.attributes.get("timing_type"), group.attributes.get("when"), tables, group.line)


def _pins(cell, templates, path):
    pins = {}
    for group in cell.children("pin"):
        if not group.args:
            raise LibertyError(f"{path}:{group.line}: pin group has no name")
        timing = [_timing(child, templates, path) for child in group.children("timing")]
        for name in group.args:
            pins[name] = Pin(name, group.attributes.get("direction"), group.attributes.get("function"),
                             _float(group, "capacitance", path), timing, group.line)
    return pins


def read_liberty(path):
    """Read a Liberty file into a Library of cells, pins and timing tables."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: is not text ({error})") from error
    root = parse(text, path)

    libraries = root.children("library")
    if len(root.groups) != 1 or len(libraries) != 1 or root.attributes or root.complex:
        raise LibertyError(f"{path}:1: must hold exactly one library group and nothing else")
    library = libraries[0]
    if len(library.args) != 1:
        raise LibertyError(f"{path}:{library.line}: library needs one name")

    # units
    time_unit = library.attributes.get("time_unit")
    if time_unit not in TIME_UNITS_NS:
        raise LibertyError(f"{path}:{library.line}: time_unit is '{time_unit}', "
                           f"not one of {', '.join(TIME_UNITS_NS)}")
    load_unit = library.complex_args("capacitive_load_unit")
    if load_unit is None or len(load_unit) != 2 or load_unit[1].lower() not in CAPACITANCE_UNITS_PF:
        raise LibertyError(f"{path}:{_line_of(library, 'capacitive_load_unit')}: "
                           f"capacitive_load_unit is missing or not (number, pf or ff)")
    try:
        capacitance_pf = float(load_unit[0]) * CAPACITANCE_UNITS_PF[load_unit[1].lower()]
    except ValueError:
        raise LibertyError(f"{path}:{_line_of(library, 'capacitive_load_unit')}: "
                           f"capacitive_load_unit scale is not a number") from None

    # cells
    templates = _templates(library, path)
    cells = {}
    for group in library.children("cell"):
        if len(group.args) != 1:
            raise LibertyError(f"{path}:{group.line}: cell needs one name")
        name = group.args[0]
        if name in cells:
            raise LibertyError(f"{path}:{group.line}: cell {name} is given twice")
        cells[name] = Cell(name, _pins(group, templates, path), group, group.line)

    return Library(library.args[0], path, time_unit, TIME_UNITS_NS[time_unit],
                   "".join(load_unit), capacitance_pf, templates, cells, library)
