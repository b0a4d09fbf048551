# Liberty function reader

import itertools
import tomllib
from pathlib import Path

import pytest

from hiward.function import FunctionError, read_function
from hiward.verilog import VerilogError

GARBLED_FUNCTIONS = Path(__file__).resolve().parent / "cases" / "function_garbled.toml"


def truth_table(function, names):
    return [function.value(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def expected_table(rule, names):
    return [int(bool(rule(*bits))) for bits in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, rule", [
    ("!A", lambda a, b: not a),
    ("A'", lambda a, b: not a),
    ("A&B", lambda a, b: a and b),
    ("A*B", lambda a, b: a and b),
    ("A B", lambda a, b: a and b),
    ("A|B", lambda a, b: a or b),
    ("A+B", lambda a, b: a or b),
    ("A^B", lambda a, b: a != b),
    ("(A)&(B)", lambda a, b: a and b),
    ("A&1", lambda a, b: a),
    ("A|0", lambda a, b: a),
    ("1 B", lambda a, b: b),
])
def test_reader_takes_each_operator(text, rule):
    function = read_function(text, "case")
    found = truth_table(function, "AB")
    print(f"{text}: {found}, back as {function.liberty()} and {function.condition()}")
    assert found == expected_table(rule, "AB")
    assert truth_table(read_function(function.liberty(), "liberty"), "AB") == found
    assert function.variables() <= {"A", "B"}


@pytest.mark.parametrize("text, rule", [
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A+B C", lambda a, b, c: a or (b and c)),
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("A^B C", lambda a, b, c: (a != b) and c),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("!A&B", lambda a, b, c: (not a) and b),
    ("A'B+C", lambda a, b, c: ((not a) and b) or c),
    ("!A^B", lambda a, b, c: (not a) != b),
    ("!(A|B)&C", lambda a, b, c: (not (a or b)) and c),
    ("(A&B)|(B&C)|(C&A)", lambda a, b, c: a + b + c >= 2),
])
def test_reader_precedence(text, rule):
    function = read_function(text, "case")
    print(f"{text} reads as {function.liberty()}")
    assert truth_table(function, "ABC") == expected_table(rule, "ABC")


def test_reader_gives_variables_and_verilog():
    function = read_function("((A1*A2)+B1)", "case")
    assert function.variables() == {"A1", "A2", "B1"}
    assert function.condition() == "((A1 & A2) | B1)"
    wires = []
    assert function.gates("X", wires) == ["and (X_1, A1, A2);", "or (X, X_1, B1);"]
    assert wires == ["X_1"]
    assert read_function("!B1", "case").condition() == "!B1"
    assert read_function("A' ^ B", "case").liberty() == "(!A^B)"


def test_garbled_functions_fail_naming_where():
    cases = tomllib.loads(GARBLED_FUNCTIONS.read_text())["case"]
    print(f"{len(cases)} garbled functions in {GARBLED_FUNCTIONS.name}")
    for number, case in enumerate(cases, 1):
        where = f"{GARBLED_FUNCTIONS}: case {number}"
        with pytest.raises(FunctionError) as caught:
            read_function(case["text"], where)
        print(f"  {caught.value}")
        assert str(caught.value).startswith(f"{where}: ")
        assert case["fails"] in str(caught.value)


def test_reader_raises_the_callers_error():
    with pytest.raises(VerilogError, match=r"case: '\(A' has an unclosed parenthesis"):
        read_function("(A", "case", VerilogError)
    with pytest.raises(VerilogError, match="case: function is None, not text"):
        read_function(None, "case", VerilogError)
    with pytest.raises(FunctionError, match="case: 'A&B' names B, which has no value"):
        read_function("A&B", "case").value({"A": 1})
