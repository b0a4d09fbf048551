# Liberty reader and Verilog models

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hiward.liberty import EVEN_AXIS, LibertyError, middle, read_liberty
from hiward.verilog import VerilogError, library_model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAJ3 = CASES / "verilog_maj3.lib"
MAJ3_4X4 = CASES / "verilog_maj3_4x4.lib"

# delays at the middle entry of the case's 5 x 5 tables, rise and fall
MIDDLE = {"A": (0.133, 0.233), "B": (0.333, 0.433), "C": (0.533, 0.633)}

# The 4 x 4 case drops the first row and column, so index 2 is the 5 x 5 case's index 3.
MIDDLE_4X4 = {"A": (0.144, 0.244), "B": (0.344, 0.444), "C": (0.544, 0.644)}


def kit_liberty():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def variant(tmp_path, name, old, new, count=1):
    text = MAJ3.read_text()
    assert text.count(old) >= count, f"'{old}' is not in {MAJ3.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def paths_of(text):
    return {match[0]: (float(match[1]), float(match[2]))
            for match in re.findall(r"^\s*\((\w+) => X\) = \(([\d.e-]+), ([\d.e-]+)\);", text, re.M)}


# Liberty reader

def test_reads_a_kit_liberty():
    path = kit_liberty()
    print(f"reading {path.name}")
    library = read_liberty(path)
    print(f"{len(library.cells)} cells, time_unit {library.time_unit}")
    assert library.time_unit == "1ns"
    assert library.capacitance_pf == 1.0
    assert len(library.cells) > 80

    cell = library.cells["sg13g2_a21o_1"]
    assert sorted(cell.pins) == ["A1", "A2", "B1", "X"]
    assert cell.pins["A1"].direction == "input"
    assert cell.pins["A1"].capacitance > 0
    output = cell.pins["X"]
    assert output.direction == "output"
    assert output.function == "((A1*A2)+B1)"
    first = output.timing[0]
    assert first.related_pins == ["A1"]
    assert first.timing_sense == "positive_unate"
    assert first.when == "!B1"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = first.tables[name]
        assert len(table.index_1) == 7 and len(table.index_2) == 7
        assert len(table.values) == 7 and all(len(row) == 7 for row in table.values)
    assert first.tables["cell_rise"].values[0][0] == 0.0807687
    assert first.tables["cell_rise"].values[0][1] == 0.15146
    assert first.tables["cell_rise"].values[6][6] == 1.27636


def test_reads_the_case_liberty():
    library = read_liberty(MAJ3)
    cell = library.cells["hiward_maj3_1"]
    assert list(cell.pins) == ["A", "B", "C", "X"]
    assert [pin.capacitance for pin in list(cell.pins.values())[:3]] == [0.0031, 0.0032, 0.0033]
    table = cell.pins["X"].timing[1].tables["cell_fall"]
    assert table.index_1 == [0.01, 0.02, 0.05, 0.1, 0.2]
    assert table.index_2 == [0.001, 0.002, 0.005, 0.01, 0.02]
    assert table.values[2][2] == 0.433


def test_garbled_liberty_fails_naming_the_line():
    with pytest.raises(LibertyError) as caught:
        read_liberty(CASES / "verilog_garbled.lib")
    print(caught.value)
    assert "verilog_garbled.lib:12: expected ':' or '(' after direction" in str(caught.value)


@pytest.mark.parametrize("name, old, new, words", [
    ("open_string.lib", '"(A&B)|(B&C)|(C&A)";', '"(A&B)|(B&C)|(C&A);', "string is never closed"),
    ("no_semicolon.lib", "direction : output;", "direction : output", ":50: direction has no ';'"),
    ("short_row.lib", '"0.131, 0.132, 0.133, 0.134, 0.135"', '"0.131, 0.132, 0.133, 0.134"',
     "cell_rise values do not fill its 5 x 5 index"),
    ("word_in_values.lib", "0.133", "0.1x3", "values holds something that is not a number"),
    ("no_template.lib", "cell_rise (delay_5x5)", "cell_rise (delay_7x7)", "unknown template 'delay_7x7'"),
    ("bad_unit.lib", 'time_unit : "1ns";', 'time_unit : "1us";', "time_unit is '1us'"),
    ("stray_backslash.lib", "area : 34.4736;", "area : 34\\4736;", "backslash that does not end a line"),
])
def test_broken_liberty_fails_naming_the_file(tmp_path, name, old, new, words):
    path = variant(tmp_path, name, old, new)
    with pytest.raises(LibertyError) as caught:
        read_liberty(path)
    print(caught.value)
    assert f"{name}:" in str(caught.value)
    assert words in str(caught.value)


def test_unclosed_group_names_its_first_line(tmp_path):
    path = tmp_path / "unclosed.lib"
    path.write_text(MAJ3.read_text().rstrip()[:-1])
    with pytest.raises(LibertyError, match=r"unclosed.lib:\d+: library group opened on line 1 is never closed"):
        read_liberty(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lib: cannot be read"):
        read_liberty(tmp_path / "nothing.lib")


def test_garbled_function_in_a_liberty_fails_naming_the_line(tmp_path):
    path = variant(tmp_path, "open_function.lib", '"(A&B)|(B&C)|(C&A)";', '"(A&B)|(B&C|(C&A)";')
    with pytest.raises(VerilogError) as caught:
        library_model(path)
    print(caught.value)
    assert re.search(r"open_function.lib:\d+: function of hiward_maj3_1/X: .* has an unclosed parenthesis",
                     str(caught.value))


# models

def test_header_states_the_point():
    text, cells, paths = library_model(MAJ3)
    first, second = text.splitlines()[:2]
    print(first)
    assert first.startswith(f"// Generated by hiward.verilog from {MAJ3.as_posix()}")
    assert "middle entry of index_1 (input slew) and of index_2 (load)" in first
    assert "upper of the two middle ones" in second
    assert "// delays at input slew 0.05 ns and load 0.005 pF" in text
    assert (cells, paths) == (1, 3)


def test_delays_come_from_the_middle_entry_rise_first():
    text, _, _ = library_model(MAJ3)
    found = paths_of(text)
    print(found)
    assert found == MIDDLE


def test_time_unit_is_converted_to_ns(tmp_path):
    path = variant(tmp_path, "ps.lib", 'time_unit : "1ns";', 'time_unit : "1ps";')
    text, _, _ = library_model(path)
    found = paths_of(text)
    assert found["A"] == pytest.approx((0.000133, 0.000233))
    assert "input slew 5e-05 ns" in text


def test_table_point_is_the_stated_index():
    print(EVEN_AXIS)
    assert "upper" in EVEN_AXIS
    assert (middle(4), middle(5)) == (2, 2)


@pytest.mark.parametrize("case, expected, point", [
    (MAJ3, MIDDLE, "input slew 0.05 ns and load 0.005 pF"),
    (MAJ3_4X4, MIDDLE_4X4, "input slew 0.1 ns and load 0.01 pF"),
])
def test_delays_of_odd_and_even_tables(case, expected, point):
    model = library_model(case)[0]
    found = paths_of(model)
    print(f"{case.name}: {found}")
    assert found == expected
    assert f"// delays at {point}" in model
    assert EVEN_AXIS in model.splitlines()[1]


def test_arc_with_no_table_fails(tmp_path):
    path = variant(tmp_path, "no_fall.lib", "cell_fall (delay_5x5)", "cell_fall_gone (delay_5x5)")
    with pytest.raises(VerilogError) as caught:
        library_model(path)
    print(caught.value)
    assert "no_fall.lib:" in str(caught.value)
    assert "arc A to X: arc has no cell_fall table" in str(caught.value)


def test_input_with_no_arc_fails(tmp_path):
    path = variant(tmp_path, "no_arc_c.lib", 'related_pin : "C";', 'related_pin : "B";')
    with pytest.raises(VerilogError, match="no_arc_c.lib:.* has no arc from C to X"):
        library_model(path)


def test_conditional_arcs_keep_an_ifnone(tmp_path):
    text = MAJ3.read_text()
    start = text.index("      timing () {")
    end = text.index("      timing () {", start + 1)
    conditional = text[start:end].replace("timing_type : combinational;",
                                          'timing_type : combinational;\n        when : "!C";')
    conditional = conditional.replace("0.133", "0.139")
    path = tmp_path / "when.lib"
    path.write_text(text[:start] + conditional + text[start:])
    model = library_model(path)[0]
    print(model)
    assert "if (!C) (A => X) = (0.139, 0.233);" in model
    assert "ifnone (A => X) = (0.133, 0.233);" in model


def test_only_conditional_arcs_fail(tmp_path):
    path = variant(tmp_path, "when_only.lib", "timing_type : combinational;",
                   'timing_type : combinational;\n        when : "!C";')
    with pytest.raises(VerilogError, match="when_only.lib:.*every arc has a when"):
        library_model(path)


def test_sequential_arc_fails(tmp_path):
    path = variant(tmp_path, "edge.lib", "timing_type : combinational;", "timing_type : rising_edge;")
    with pytest.raises(VerilogError, match="timing_type rising_edge is not modelled"):
        library_model(path)


def test_command_writes_the_model(tmp_path):
    out = tmp_path / "verilog" / "hiward.v"
    result = subprocess.run([sys.executable, "-m", "hiward.verilog", "tests/cases/verilog_maj3.lib",
                             str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert out.read_text() == library_model("tests/cases/verilog_maj3.lib")[0]


def test_command_fails_on_a_garbled_liberty(tmp_path):
    out = tmp_path / "hiward.v"
    result = subprocess.run([sys.executable, "-m", "hiward.verilog",
                             "tests/cases/verilog_garbled.lib", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 2
    assert "verilog_garbled.lib:12" in result.stderr
    assert not out.exists()


def test_model_takes_each_table_delay(tmp_path):
    model = tmp_path / "hiward.v"
    model.write_text(library_model(MAJ3)[0])
    simulation = tmp_path / "voter.vvp"
    compile_command = ["iverilog", "-g2012", "-gspecify", "-o", str(simulation), str(model),
                       str(CASES / "verilog_maj3_tb.v")]
    print("running", " ".join(compile_command))
    compiled = subprocess.run(compile_command, capture_output=True, text=True, timeout=60)
    print(compiled.stdout + compiled.stderr)
    assert compiled.returncode == 0
    result = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # a rise through B and a fall through A take their own table values
    rise = float(re.search(r"rise B to X ([\d.-]+) ns", result.stdout)[1])
    fall = float(re.search(r"fall A to X ([\d.-]+) ns", result.stdout)[1])
    assert rise == pytest.approx(MIDDLE["B"][0], abs=0.001)
    assert fall == pytest.approx(MIDDLE["A"][1], abs=0.001)


# state cells
CELEMENT = CASES / "verilog_celement.lib"


def celement_variant(tmp_path, old, new):
    text = CELEMENT.read_text()
    assert text.count(old) == 1, f"'{old}' is not once in {CELEMENT.name}"
    path = tmp_path / "celement.lib"
    path.write_text(text.replace(old, new))
    return path


def test_statetable_becomes_a_primitive_with_merged_edges():
    text, cells, paths = library_model(CELEMENT)
    print(text)
    assert (cells, paths) == (1, 2)
    assert "primitive hiward_tgg_1_state (IQ, A, B);" in text
    for row in ("0 0 : ? : 0;", "1 1 : ? : 1;"):
        assert row not in text
    for row in ("0 0 : x : 0;", "1 1 : x : 1;", "0 1 : 1 : 1;", "1 0 : 0 : 0;", "0 x : 0 : 0;", "x 1 : 1 : 1;"):
        assert row in text
    assert "0 1 : x" not in text and "x x : 0" not in text
    assert "hiward_tgg_1_state state (IQ, A, B);" in text and "buf (X, IQ);" in text

    # the rise comes from the arc when the other input is high, the fall from the one when it is low
    library = read_liberty(CELEMENT)
    pin = library.cells["hiward_tgg_1"].pins["X"]
    for related in ("A", "B"):
        rise = next(t for t in pin.timing if t.related_pins == [related] and "cell_rise" in t.tables)
        fall = next(t for t in pin.timing if t.related_pins == [related] and "cell_fall" in t.tables)
        assert (rise.when, fall.when) == ({"A": "B", "B": "A"}[related], {"A": "!B", "B": "!A"}[related])
        expected = (middle_value(rise.tables["cell_rise"]), middle_value(fall.tables["cell_fall"]))
        assert paths_of(text)[related] == pytest.approx(expected)


def middle_value(table):
    return table.values[middle(len(table.index_1))][middle(len(table.index_2))]


def test_c_element_model_holds_while_the_inputs_disagree(tmp_path):
    model = tmp_path / "celement.v"
    model.write_text(library_model(CELEMENT)[0])
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg a, b; wire x;
  hiward_tgg_1 dut (.X(x), .A(a), .B(b));
  initial begin
    a = 0; b = 0; #5 $display("step %b%b %b", a, b, x);
    b = 1; #5 $display("step %b%b %b", a, b, x);
    a = 1; #5 $display("step %b%b %b", a, b, x);
    b = 0; #5 $display("step %b%b %b", a, b, x);
    a = 0; #5 $display("step %b%b %b", a, b, x);
  end
endmodule
""")
    simulation = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(simulation), str(model), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, check=True)
    print(done.stdout)
    steps = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("step")]
    assert steps == [["00", "0"], ["01", "0"], ["11", "1"], ["10", "1"], ["00", "0"]]


@pytest.mark.parametrize("old, new, message", [
    ("L H : - : N", "L H : N", "cannot read statetable row"),
    ("L H : - : N", "H H : - : N", "gives H H twice"),
])
def test_garbled_statetable_fails(tmp_path, old, new, message):
    with pytest.raises(VerilogError, match=message):
        library_model(celement_variant(tmp_path, old, new))


def test_state_arc_without_a_fall_fails(tmp_path):
    text = CELEMENT.read_text()
    start = text.index('related_pin : "A";\n        when : "!B";')
    table = text.index("cell_fall (", start)
    end = text.index("}", text.index("values", table)) + 1
    path = tmp_path / "celement.lib"
    path.write_text(text[:table] + text[end:])
    with pytest.raises(VerilogError, match="no fall arc from A to X"):
        library_model(path)
