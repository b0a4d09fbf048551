# Liberty function strings

import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")
LIBERTY_OPERATORS = {"and": "*", "or": "+", "xor": "^"}
VERILOG_OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


class FunctionError(Exception):
    pass


class Function:
    """A parsed function: a tree of (kind, operands), with pin and const leaves."""

    def __init__(self, text, where, tree, error):
        self.text = text
        self.where = where
        self.tree = tree
        self.error = error

    def variables(self, node=None):
        kind, body = node or self.tree
        if kind == "pin":
            return {body}
        if kind == "const":
            return set()
        return set().union(*(self.variables(operand) for operand in body))

    def value(self, values, node=None):
        """Evaluate for a dict of 0 and 1 values of every variable."""
        kind, body = node or self.tree
        if kind == "pin":
            if body not in values:
                raise self.error(f"{self.where}: '{self.text}' names {body}, which has no value")
            return int(bool(values[body]))
        if kind == "const":
            return int(body)
        results = [self.value(values, operand) for operand in body]
        if kind == "not":
            return 1 - results[0]
        if kind == "and":
            return int(all(results))
        if kind == "or":
            return int(any(results))
        return sum(results) % 2

    def liberty(self, node=None):
        """Write the function back as Liberty text, each operation in parentheses."""
        kind, body = node or self.tree
        if kind in ("pin", "const"):
            return body
        if kind == "not":
            return "!" + self.liberty(body[0])
        return "(" + LIBERTY_OPERATORS[kind].join(self.liberty(operand) for operand in body) + ")"

    def condition(self, node=None):
        """Write the function as a Verilog expression."""
        kind, body = node or self.tree
        if kind == "pin":
            return body
        if kind == "const":
            return f"1'b{body}"
        if kind == "not":
            return f"!{self.condition(body[0])}"
        return "(" + VERILOG_OPERATORS[kind].join(self.condition(operand) for operand in body) + ")"

    def gates(self, output, wires, node=None):
        """Return Verilog gate primitives that drive output; inner wires are added to wires."""
        kind, body = node or self.tree
        if kind == "pin":
            return [f"buf ({output}, {body});"]
        if kind == "const":
            return [f"buf ({output}, 1'b{body});"]
        lines = []
        inputs = []
        for operand in body:
            if operand[0] == "pin":
                inputs.append(operand[1])
            elif operand[0] == "const":
                inputs.append(f"1'b{operand[1]}")
            else:
                wire = f"{output}_{len(wires) + 1}"
                wires.append(wire)
                lines += self.gates(wire, wires, operand)
                inputs.append(wire)
        lines.append(f"{kind} ({output}, {', '.join(inputs)});")
        return lines


# Reader

class _Reader:
    def __init__(self, text, where, error):
        self.text = text
        self.where = where
        self.error = error
        self.tokens = self.split()
        self.position = 0

    def fail(self, message):
        raise self.error(f"{self.where}: {message}")

    def split(self):
        if not isinstance(self.text, str):
            self.fail(f"function is {self.text!r}, not text")
        tokens = []
        position = 0
        while self.text[position:].strip():
            match = TOKEN.match(self.text, position)
            if not match:
                self.fail(f"cannot read '{self.text}' at '{self.text[position:].strip()}'")
            tokens.append(match.group(1))
            position = match.end()
        if not tokens:
            self.fail("empty expression")
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail(f"'{self.text}' ends early")
        self.position += 1
        return token

    def starts_operand(self, token):
        return token is not None and (token in ("(", "!", "0", "1") or NAME.fullmatch(token) is not None)

    def whole(self):
        tree = self.any_or()
        if self.peek() is not None:
            self.fail(f"cannot read '{self.text}' at '{self.peek()}'")
        return tree

    def chain(self, kind, terms):
        return terms[0] if len(terms) == 1 else (kind, terms)

    def any_or(self):
        terms = [self.all_and()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.all_and())
        return self.chain("or", terms)

    # Two operands side by side, "A B", are an AND as in the kit's Liberty.
    def all_and(self):
        terms = [self.exclusive_or()]
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif not self.starts_operand(self.peek()):
                break
            terms.append(self.exclusive_or())
        return self.chain("and", terms)

    def exclusive_or(self):
        terms = [self.unary()]
        while self.peek() == "^":
            self.take()
            terms.append(self.unary())
        return self.chain("xor", terms)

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
            if self.peek() != ")":
                self.fail(f"'{self.text}' has an unclosed parenthesis")
            self.take()
            return node
        if token in ("0", "1"):
            return ("const", token)
        if NAME.fullmatch(token):
            return ("pin", token)
        self.fail(f"cannot read '{self.text}' at '{token}'")


def read_function(text, where="function", error=FunctionError):
    """Parse a Liberty function string; a failure raises error with where in front.

    Inversion (! before, ' after) binds first, then ^, then AND (& * or a space), then OR (| +).
    """
    return Function(text, where, _Reader(text, where, error).whole(), error)
