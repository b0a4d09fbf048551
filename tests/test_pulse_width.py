# Pulse width of the delay filters

import os
import re
import subprocess
from pathlib import Path

import pytest

from hiward import liberty
from hiward.liberty import read_liberty
from hiward.verilog import VerilogError, library_model

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "tests" / "cases" / "pulse_filter1.lib"
CELL = "hiward_filter1_1"

PULSE_GROUP = """\
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2345");
        }
        fall_constraint (scalar) {
          values ("0.2401");
        }
      }
"""


def buffer_library(pulse_width):
    tables = {name: [[0.3] * 2] * 2 for name in liberty.TABLES}
    pins = [
        liberty.Pin("X", "output", function="A", arcs=[liberty.Arc("A", "positive_unate", tables)]),
        liberty.Pin("A", "input", capacitance={"rise": (0.002, 0.002, 0.002), "fall": (0.002, 0.002, 0.002)},
                    pulse_width=pulse_width),
    ]
    cell = liberty.Cell(CELL, 18.144, [("!A", 1.0), ("A", 1.0)], pins)
    return liberty.Library("pulse_buffer", 1.2, 25, (0.01, 0.1), (0.001, 0.01), [cell])


def variant(tmp_path, name, old, new):
    text = FILTER.read_text()
    assert text.count(old) == 1, f"'{old}' is not once in {FILTER.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Liberty

def test_writer_puts_the_pulse_width_after_the_capacitance():
    text = liberty.write(buffer_library((0.2345, 0.2401)))
    print(text[text.index("pin (A)"):])
    assert 'fall_capacitance_range (0.002, 0.002);\n' + PULSE_GROUP + "    }\n" in text
    assert text.count("min_pulse_width") == 1


def test_writer_leaves_a_plain_input_alone():
    text = liberty.write(buffer_library(()))
    assert "min_pulse_width" not in text and "constraint" not in text


def test_pulse_width_reads_back(tmp_path):
    path = tmp_path / "pulse_buffer.lib"
    path.write_text(liberty.write(buffer_library((0.2345, 0.2401))))
    pins = read_liberty(path).cells[CELL].pins
    group = pins["A"].pulse_widths[0]
    print(f"{path.name}: {group}")
    assert len(pins["A"].pulse_widths) == 1 and pins["A"].timing == []
    assert (group.related_pins, group.timing_type) == (["A"], "min_pulse_width")
    assert {name: table.values for name, table in group.tables.items()} == \
        {"rise_constraint": [[0.2345]], "fall_constraint": [[0.2401]]}
    assert [timing.timing_type for timing in pins["X"].timing] == ["combinational"]
    assert pins["X"].pulse_widths == []


def test_kit_clock_pulse_width_is_read():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    library = read_liberty(kit / "sg13g2_stdcell_typ_1p20V_25C.lib")
    group = library.cells["sg13g2_dfrbp_1"].pins["CLK"].pulse_widths[0]
    print(f"sg13g2_dfrbp_1/CLK high {group.tables['rise_constraint'].values[0][0]} ns, "
          f"low {group.tables['fall_constraint'].values[0][0]} ns")
    assert group.related_pins == ["CLK"]
    assert len(group.tables["rise_constraint"].index_1) == 4


# Verilog

def test_model_rejects_below_the_narrower_width():
    text, cells, paths = library_model(FILTER)
    specify = text[text.index("\tspecify"):text.index("\tendspecify")]
    print(specify)
    assert specify.splitlines()[1:] == ["\t\t(A => X) = (0.331, 0.334);",
                                        "\t\tspecparam PATHPULSE$A$X = (0.23, 0.23);"]
    assert (cells, paths) == (1, 1)


def test_pulse_width_in_ps_is_converted_to_ns(tmp_path):
    path = variant(tmp_path, "pulse_ps.lib", 'time_unit : "1ns";', 'time_unit : "1ps";')
    text = library_model(path)[0]
    assert "specparam PATHPULSE$A$X = (0.00023, 0.00023);" in text


@pytest.mark.parametrize("name, old, new, words", [
    ("pulse_no_fall.lib", "fall_constraint (scalar)", "fall_limit (scalar)", "has no fall_constraint"),
    ("pulse_other_pin.lib", 'related_pin : "A";\n        timing_type : min_pulse_width;',
     'related_pin : "X";\n        timing_type : min_pulse_width;', "related_pin is X, not A"),
    ("pulse_garbled_value.lib", 'values ("0.24");', 'values ("0.2x4");', "values holds something that is not a number"),
    ("pulse_negative.lib", 'values ("0.24");', 'values ("-0.24");', "fall_constraint of A is negative"),
], ids=["no_fall", "other_pin", "garbled_value", "negative"])
def test_garbled_pulse_width_fails_naming_the_file(tmp_path, name, old, new, words):
    path = variant(tmp_path, name, old, new)
    with pytest.raises(VerilogError) as caught:
        library_model(path)
    print(caught.value)
    assert re.search(rf"{re.escape(name)}:\d+: ", str(caught.value))
    assert words in str(caught.value)


# Icarus

def passes(tmp_path, width, text=None):
    """Drive one high pulse of width ns into the model and return the values X takes."""
    model = tmp_path / "filter.v"
    model.write_text(text or library_model(FILTER)[0])
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg a; wire x;
  {CELL} dut (.X(x), .A(a));
  always @(x) $display("x %b at %0.3f", x, $realtime);
  initial begin
    a = 0; #2 a = 1; #{width:.4f} a = 0; #2 $finish;
  end
endmodule
""")
    simulation = tmp_path / "bench.vvp"
    print(f"pulse of {width:.4f} ns")
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(simulation), str(model), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, check=True)
    print(done.stdout)
    return [line.split()[1] for line in done.stdout.splitlines() if line.startswith("x ")]


def model_width(text=None):
    return float(re.search(r"PATHPULSE\$A\$X = \(([\d.]+),", text or library_model(FILTER)[0])[1])


def test_narrower_pulse_never_reaches_x(tmp_path):
    width = model_width()
    assert width == 0.23
    assert "1" not in passes(tmp_path, 0.95 * width)


ICARUS_MISS = ("miss:filter1_pathpulse_icarus in signoff/pending: Icarus 13.0 ignores PATHPULSE$ and swallows "
               "every pulse shorter than the path delay, as for an inertial delay")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=ICARUS_MISS)
def test_wider_pulse_reaches_x(tmp_path):
    width = model_width()
    assert passes(tmp_path, 1.05 * width) == ["0", "1", "0"]


# the committed model of hiward_filter1_1, whose PATHPULSE is the bench's threshold at the typical corner
def committed_model():
    return (ROOT / "verilog" / "hiward.v").read_text()


def test_committed_model_rejects_a_pulse_under_the_threshold(tmp_path):
    text = committed_model()
    assert "1" not in passes(tmp_path, 0.95 * model_width(text), text)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=ICARUS_MISS)
def test_committed_model_passes_a_pulse_over_the_threshold(tmp_path):
    text = committed_model()
    assert passes(tmp_path, 1.05 * model_width(text), text) == ["0", "1", "0"]
