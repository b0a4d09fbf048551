# Characteriser and Liberty writer

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hiward import characterise, liberty, spice
from hiward.characterise import CharacteriseError, Function, side_states, slowest, timing_point
from hiward.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "hiward_maj3_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
STANDIN = CASES / "char_maj3_standin.spice"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
TYPICAL = "typ_1p20V_25C"

# table point of the plain deck and the allowed difference
SLEW_INDEX = 1
LOAD_INDEX = 1
TOLERANCE = 0.03


def netlist():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make views first"
    return EXTRACTED


def write_gds(path, name, width, height, boundary=True):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = layout.layer(189, 4) if boundary else layout.layer(8, 0)
    cell.shapes(layer).insert(db.Box(0, 0, round(width * 1000), round(height * 1000)))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    if LAYOUT.is_file():
        print(f"area from {LAYOUT.relative_to(ROOT)}")
        return LAYOUT
    path = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"
    print(f"area from a stand-in prBoundary in {path}")
    return write_gds(path, CELL, 7.2, 7.56)


def run_characterise(tmp_path, layout, *options, cell=CELL):
    command = [sys.executable, "-m", "hiward.characterise", "--work", str(tmp_path / "char"),
               "--gds", str(layout), *options, cell]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    return result


@pytest.fixture(scope="module")
def typical(tmp_path_factory, layout):
    folder = tmp_path_factory.mktemp("typical")
    out = folder / f"hiward_{TYPICAL}.lib"
    print(f"characterising {CELL} from {netlist()}")
    result = run_characterise(folder, layout, "--corner", TYPICAL, "--out", str(out),
                              "--netlist", str(netlist()))
    assert result.returncode == 0, result.stderr
    assert "ngspice runs" in result.stdout
    return out.read_text()


def lib_table(text, group, related_pin, name):
    """Return one table of a timing or internal_power group as rows of floats."""
    groups = text.split(f"{group} () {{")[1:]
    for body in groups:
        if f'related_pin : "{related_pin}";' in body.split("}")[0]:
            block = body.split(f"{name} (", 1)[1].split("}", 1)[0]
            values = block.split("values (", 1)[1]
            return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]
    raise AssertionError(f"no {group} table {name} for {related_pin}")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """Run the plain deck on the netlist in use and return its measurements in ns."""
    tmp_path = tmp_path_factory.mktemp("plain")
    ports = spice.subckt_ports(netlist().read_text(), CELL)
    assert [port.upper() for port in ports] == ["A", "B", "C", "X", "VDD", "VSS"], ports
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(CASES / "char_maj3_delay.sp", tmp_path / "deck.sp")
    shutil.copy(netlist(), tmp_path / "netlist.spice")
    (tmp_path / "models.inc").write_text(f'.lib "{models / "models" / "cornerMOSlv.lib"}" mos_tt\n')
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {models / 'osdi' / 'psp103.osdi'}\n"
        f"osdi {models / 'osdi' / 'psp103_nqs.osdi'}\n")
    print("running ngspice on tests/cases/char_maj3_delay.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)\s", result.stdout, re.MULTILINE))
    measured = {}
    for side in ("bc", "cb"):
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew"):
                key = f"{side}_{kind}_{edge}"
                assert key in values, f"plain deck measured no {key}"
                measured[key] = float(values[key]) * 1e9
    return measured


def relative(first, second):
    return abs(first - second) / abs(second)


# measurements against a plain deck

def test_delay_and_slew_match_plain_deck(typical, plain):
    measured = plain
    for edge in ("rise", "fall"):
        delay = lib_table(typical, "timing", "A", f"cell_{edge}")[SLEW_INDEX][LOAD_INDEX]
        slew = lib_table(typical, "timing", "A", f"{edge}_transition")[SLEW_INDEX][LOAD_INDEX]
        side = max(("bc", "cb"), key=lambda name: measured[f"{name}_delay_{edge}"])
        print(f"A to X {edge}: Liberty {delay:.5f} ns and {slew:.5f} ns, "
              f"plain deck {measured[f'{side}_delay_{edge}']:.5f} ns and {measured[f'{side}_slew_{edge}']:.5f} ns")
        assert relative(delay, measured[f"{side}_delay_{edge}"]) <= TOLERANCE
        assert relative(slew, measured[f"{side}_slew_{edge}"]) <= TOLERANCE


def test_rise_and_fall_are_not_swapped(typical, plain):
    measured = plain
    rise_delay = max(measured["bc_delay_rise"], measured["cb_delay_rise"])
    fall_delay = max(measured["bc_delay_fall"], measured["cb_delay_fall"])
    table_rise = lib_table(typical, "timing", "A", "cell_rise")[SLEW_INDEX][LOAD_INDEX]
    table_fall = lib_table(typical, "timing", "A", "cell_fall")[SLEW_INDEX][LOAD_INDEX]
    print(f"swapped: {table_rise:.5f} against {fall_delay:.5f}, {table_fall:.5f} against {rise_delay:.5f}")
    assert relative(table_rise, fall_delay) > TOLERANCE
    assert relative(table_fall, rise_delay) > TOLERANCE


def test_liberty_follows_the_kit(typical):
    kit = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    for key in ("capacitive_load_unit", "leakage_power_unit", "time_unit", "voltage_unit", "current_unit",
                "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "nom_voltage",
                "nom_temperature"):
        line = re.search(rf"^\s*{key}\b.*$", kit, re.MULTILINE).group(0).strip()
        print(f"kit: {line}")
        assert re.search(rf"^\s*{re.escape(line)}$", typical, re.MULTILINE), line
    assert typical.splitlines()[0] == "/* generated by hiward.characterise from the extracted netlists; do not edit */"
    assert "library (hiward_typ_1p20V_25C)" in typical
    assert "date" not in typical
    assert len(re.findall(r"leakage_power \(\)", typical)) == 8
    assert len(re.findall(r"timing \(\)", typical)) == 3


def test_opensta_and_yosys_read_it(typical, tmp_path):
    path = tmp_path / "hiward.lib"
    path.write_text(typical)
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\nexit\n")
    print("reading with OpenSTA and Yosys")
    sta = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "read.tcl")],
                         capture_output=True, text=True)
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert sta.returncode == 0 and yosys.returncode == 0, sta.stderr + yosys.stderr
    for output in (sta.stdout + sta.stderr, yosys.stdout + yosys.stderr):
        assert "warning" not in output.lower() and "error" not in output.lower(), output


# runs that must fail and leave no Liberty

@pytest.mark.parametrize("case, expected", [
    ("char_maj3_nomodel.spice", "sg13_nokit_nmos"),
    ("char_maj3_stuck.spice", "measurement failed: dr0"),
])
def test_failed_run_writes_no_liberty(tmp_path, layout, case, expected):
    out = tmp_path / "hiward_typ.lib"
    out.write_text("older library\n")
    result = run_characterise(tmp_path, layout, "--corner", TYPICAL, "--out", str(out),
                              "--netlist", str(CASES / case), "--jobs", "2")
    assert result.returncode != 0
    assert expected in result.stderr
    assert str(tmp_path / "char" / TYPICAL / CELL) in result.stderr
    assert not out.exists()
    assert not list(tmp_path.glob("*.tmp"))


def test_unknown_corner_is_named(tmp_path, layout):
    out = tmp_path / "hiward.lib"
    result = run_characterise(tmp_path, layout, "--corner", "nokit_1p20V_25C", "--out", str(out),
                              "--netlist", str(STANDIN))
    assert result.returncode != 0
    assert "nokit_1p20V_25C" in result.stderr and "signoff/hiward.limits.toml" in result.stderr
    assert not out.exists()


def test_missing_netlist_is_named(tmp_path, layout):
    out = tmp_path / "hiward.lib"
    missing = CASES / "char_absent_{cell}.spice"
    result = run_characterise(tmp_path, layout, "--corner", TYPICAL, "--out", str(out),
                              "--netlist", str(missing))
    assert result.returncode != 0
    assert str(CASES / f"char_absent_{CELL}.spice") in result.stderr
    assert not out.exists()


# side states, settling and the logic function

def test_slowest_side_state_in_both_orders():
    quick = ((("B", 0), ("C", 1)), 0.20, 0.05, 0.001)
    slow = ((("B", 1), ("C", 0)), 0.30, 0.07, 0.002)
    assert slowest([quick, slow]) == slow
    assert slowest([slow, quick]) == slow


def test_slowest_keeps_the_first_of_equal_delays():
    first = ((("B", 0), ("C", 1)), 0.25, 0.05, 0.001)
    second = ((("B", 1), ("C", 0)), 0.25, 0.07, 0.002)
    assert slowest([first, second]) == first
    with pytest.raises(CharacteriseError):
        slowest([])


def measured_point(rise_end, fall_end):
    values = {}
    for tag, begin, end in (("r", 0.0, rise_end), ("f", 1.2, fall_end)):
        values.update({f"d{tag}0": 1e-10, f"s{tag}0": 5e-11, f"qi{tag}0": -5e-15 if tag == "r" else 5e-15,
                       f"qs{tag}0": -1e-14, f"ii{tag}0": 0.0, f"is{tag}0": 0.0,
                       f"vb{tag}0": begin, f"ve{tag}0": end})
    return values


@pytest.mark.parametrize("rise_end, fall_end, settled", [
    (1.2 * 0.9901, 0.0, True),
    (1.2 * 0.9899, 0.0, False),
    (1.2, 1.2 * 0.0099, True),
    (1.2, 1.2 * 0.0101, False),
])
def test_output_must_settle_within_one_percent(rise_end, fall_end, settled):
    corner = characterise.Corner(TYPICAL, "tt", 1.2, 25, "typ", "typ")
    values = measured_point(rise_end, fall_end)
    if settled:
        point = timing_point(values, 0, corner, 0.0186, 0.001, "positive_unate")
        assert point["in_rise"] == pytest.approx(5e-15 / 1.2 * 1e12)
        assert point["in_fall"] == pytest.approx(5e-15 / 1.2 * 1e12)
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            timing_point(values, 0, corner, 0.0186, 0.001, "positive_unate")


def test_rise_energy_leaves_out_the_load():
    corner = characterise.Corner(TYPICAL, "tt", 1.2, 25, "typ", "typ")
    values = measured_point(1.2, 0.0)
    values["qsr0"] = -(1e-13 * 1.2 + 2e-15)
    point = timing_point(values, 0, corner, 0.0186, 0.1, "positive_unate")
    assert point["rise"][2] == pytest.approx(1.2 * 2e-15 * 1e12)
    assert point["fall"][2] == pytest.approx(1.2 * 1e-14 * 1e12)


def test_majority_side_states():
    function = Function("(A&B)|(B&C)|(C&A)", ["A", "B", "C"])
    states, sense = side_states(function, "A")
    assert states == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert sense == "positive_unate"
    assert function.liberty() == "((A*B)+(B*C)+(C*A))"


@pytest.mark.parametrize("text, inputs", [
    ("(A&B)|(B&C|(C&A)", ["A", "B", "C"]),
    ("A&D", ["A", "B"]),
    ("A&&B", ["A", "B"]),
    ("A$B", ["A", "B"]),
])
def test_garbled_function_fails(text, inputs):
    with pytest.raises(CharacteriseError):
        Function(text, inputs)


def test_binate_input_fails():
    with pytest.raises(CharacteriseError, match="not unate"):
        side_states(Function("A^B", ["A", "B"]), "A")


# inputs of the characteriser

def test_corners_of_the_locked_limits():
    corner = characterise.load_corner(ROOT / "signoff" / "hiward.limits.toml", "slow_1p08V_125C")
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("ss", 1.08, 125, "wcs", "wcs")


@pytest.mark.parametrize("case, message", [
    ("char_garbled_limits.toml", "not TOML"),
    ("char_no_vdd_limits.toml", "no vdd"),
    ("char_absent_limits.toml", "cannot read"),
])
def test_garbled_limits_fail(case, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        characterise.load_corner(CASES / case, TYPICAL)
    assert case in str(error.value)


def test_inputs_limited_for_the_leakage_deck():
    cells = CASES / "char_cells"
    with pytest.raises(CharacteriseError, match="9 inputs"):
        characterise.load_cell("wide_9", cells, str(STANDIN), "absent.gds")
    with pytest.raises(CharacteriseError, match="extracted netlist is missing"):
        characterise.load_cell("wide_8", cells, str(CASES / "char_absent.spice"), "absent.gds")


def test_garbled_cell_function_fails():
    with pytest.raises(CharacteriseError, match="function"):
        characterise.load_cell("garbled", CASES / "char_cells", str(STANDIN), "absent.gds")


def test_area_from_prboundary(tmp_path):
    path = write_gds(tmp_path / "cell.gds", "sized", 2.4, 3.78)
    assert characterise.cell_area(path, "sized") == pytest.approx(9.072)
    bare = write_gds(tmp_path / "bare.gds", "bare", 2.4, 3.78, boundary=False)
    with pytest.raises(CharacteriseError, match="no prBoundary"):
        characterise.cell_area(bare, "bare")
    with pytest.raises(CharacteriseError, match="layout is missing"):
        characterise.cell_area(tmp_path / "absent.gds", "sized")


def test_leakage_sums_supplies_and_input_sources():
    function = Function("(A&B)|(B&C)|(C&A)", ["A", "B", "C"])
    cell = characterise.Cell(CELL, ("A", "B", "C"), ("X",), function, STANDIN,
                             ("A", "B", "C", "X", "VDD", "VSS"), 54.432)
    corner = characterise.Corner(TYPICAL, "tt", 1.2, 25, "typ", "typ")
    deck, names = characterise.leakage_deck(cell, corner)
    assert names == tuple(f"leak{index}" for index in range(8))
    assert "va_6 a_6 0 1.2" in deck and "vc_6 c_6 0 0" in deck and "vvdd_6 vdd_6 0 1.2" in deck
    assert ("let leak6 = -(v(a_6)*i(va_6) + v(b_6)*i(vb_6) + v(c_6)*i(vc_6) + "
            "v(vdd_6)*i(vvdd_6) + v(vss_6)*i(vvss_6))") in deck
    assert "i(vx_6)" not in deck


# SPICE helpers

def test_model_sections_follow_the_corner():
    text = STANDIN.read_text()
    assert spice.model_lines(text, "ss")[0].endswith("cornerMOSlv.lib\" mos_ss")
    lines = spice.model_lines(text + "XR1 A B VSS rsil w=0.5u l=1u\n", "tt", res="wcs")
    assert lines[1].endswith("cornerRES.lib\" res_wcs")
    with pytest.raises(SimulationError, match="unknown process"):
        spice.model_lines(text, "nokit")
    with pytest.raises(SimulationError, match="no device of the kit"):
        spice.model_lines("R1 A B 1k\n", "tt")


def test_failed_and_missing_measurements_are_named():
    good = "dr0                 =  2.472866e-10 targ=  1.3e-09 trig=  1.08e-09\n"
    assert spice.parse_output(good, ("dr0",), "run") == {"dr0": pytest.approx(2.472866e-10)}
    failed = good + "Error: measure  sr0  trig(TARG) : out of interval\n meas tran sr0 trig v(x) failed!\n"
    with pytest.raises(SimulationError, match="measurement failed: sr0"):
        spice.parse_output(failed, ("dr0", "sr0"), "run")
    with pytest.raises(SimulationError, match="measurement missing: sr0"):
        spice.parse_output(good, ("dr0", "sr0"), "run")
    with pytest.raises(SimulationError, match="measurement missing: dr0"):
        spice.parse_output("dr0 = nan\n", ("dr0",), "run")


def test_subckt_ports_read_continuation_lines():
    text = ".subckt cell A B\n+ X VDD VSS\nM1 X A VSS VSS n\n.ends\n"
    assert spice.subckt_ports(text, "cell") == ["A", "B", "X", "VDD", "VSS"]
    with pytest.raises(SimulationError, match="no .subckt other"):
        spice.subckt_ports(text, "other")


def test_liberty_text_is_the_same_each_time():
    tables = {name: [[0.1 * (row + 1) + 0.01 * column for column in range(5)] for row in range(5)]
              for name in liberty.TABLES}
    pins = [liberty.Pin("X", "output", function="A", arcs=[liberty.Arc("A", "positive_unate", tables)],
                        min_capacitance=0.001, max_capacitance=0.3),
            liberty.Pin("A", "input", capacitance={"rise": (0.004, 0.0039, 0.0041),
                                                   "fall": (0.002, 0.0019, 0.0021)}, max_transition=2.5074)]
    library = liberty.Library("hiward_" + TYPICAL, 1.2, 25, characterise.SLEWS, characterise.LOADS,
                              [liberty.Cell("buffer", 9.072, [("!A", 100.0), ("A", 300.0)], pins)])
    text = liberty.write(library)
    assert text == liberty.write(library)
    assert "cell_leakage_power : 200;" in text
    assert "capacitance : 0.003;" in text
    assert liberty.number(-0.0) == "0"
