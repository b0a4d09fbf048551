# Cell datasheets

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hiward import datasheet, summary
from hiward.datasheet import DatasheetError
from hiward.liberty import EVEN_AXIS, TABLE_POINT, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = CASES / "datasheet_typ.lib"
TYP_4X4 = CASES / "datasheet_typ_4x4.lib"
SLOW = CASES / "datasheet_slow.lib"
CELL = "hiward_maj3_1"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 3.36, 7.56))
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, gds, *options, libs=(("typ_1p20V_25C", TYP), ("slow_1p08V_125C", SLOW)),
        toml=CASES / "datasheet_maj3.toml", cell=CELL):
    out = tmp_path / "sheet" / f"{cell}.md"
    command = [sys.executable, "-m", "hiward.datasheet", cell, "--out", str(out),
               "--gds", str(gds), "--cell-toml", str(toml), *options]
    for corner, path in libs:
        command += ["--lib", corner, str(path)]
    print(" ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, out


def figures(path):
    library = read_liberty(path)
    return datasheet.corner_figures(library, CELL, ["A", "B", "C"], ["X"])


def test_delays_are_taken_at_the_middle_point():
    delays = {figure["input"]: figure for figure in figures(TYP)["delays"]}
    for pin, rise, fall in (("A", 122.0, 222.0), ("C", 522.0, 622.0)):
        print(f"{pin}: rise {delays[pin]['rise']:.1f} ps, fall {delays[pin]['fall']:.1f} ps")
        assert delays[pin]["rise"] == pytest.approx(rise)
        assert delays[pin]["fall"] == pytest.approx(fall)
        assert (delays[pin]["slew_ns"], delays[pin]["load_pf"]) == (0.1, 0.01)


# The 4 x 4 case drops the first row and column, so its index 2 is the 5 x 5 case's index 3.
@pytest.mark.parametrize("case, slew, load, rise, fall, energy", [
    (TYP, 0.1, 0.01, 122.0, 222.0, (1.22, 2.22)),
    (TYP_4X4, 0.2, 0.03, 133.0, 233.0, (1.33, 2.33)),
])
def test_odd_and_even_tables_give_the_stated_index(case, slew, load, rise, fall, energy):
    found = figures(case)
    delay = next(figure for figure in found["delays"] if figure["input"] == "A")
    power = next(figure for figure in found["energy"] if figure["input"] == "A")
    print(f"{case.name}: A to X {delay['rise']:.1f} ps and {delay['fall']:.1f} ps, "
          f"{power['rise']:.2f} fJ and {power['fall']:.2f} fJ at {delay['slew_ns']} ns and {delay['load_pf']} pF")
    assert (delay["slew_ns"], delay["load_pf"]) == (slew, load)
    assert (power["slew_ns"], power["load_pf"]) == (slew, load)
    assert (delay["rise"], delay["fall"]) == (pytest.approx(rise), pytest.approx(fall))
    assert (power["rise"], power["fall"]) == (pytest.approx(energy[0]), pytest.approx(energy[1]))


@pytest.mark.parametrize("case, line", [
    (TYP, "A -> X: rise 122.0 ps, fall 222.0 ps (slew 100 ps, load 10.0 fF)"),
    (TYP_4X4, "A -> X: rise 133.0 ps, fall 233.0 ps (slew 200 ps, load 30.0 fF)"),
])
def test_summary_takes_the_stated_index(case, line, capsys):
    assert summary.main([CELL, "--lib", str(case)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.splitlines()[0] == f"delays at {TABLE_POINT} of each table. {EVEN_AXIS}"
    assert f"typ_1p20V_25C    {line}" in out


def test_summary_of_a_missing_liberty_fails_naming_it(capsys):
    assert summary.main([CELL, "--lib", str(CASES / "datasheet_missing.lib")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "datasheet_missing.lib: cannot be read" in error


def test_slowest_timing_group_is_taken_for_each_edge():
    # B has two groups, one slower when rising and the other when falling
    delays = {figure["input"]: figure for figure in figures(TYP)["delays"]}
    assert delays["B"]["groups"] == 2
    assert delays["B"]["rise"] == pytest.approx(372.0)
    assert delays["B"]["fall"] == pytest.approx(472.0)


def test_energy_capacitance_and_leakage_at_both_corners():
    typ, slow = figures(TYP), figures(SLOW)
    energy = {figure["input"]: figure for figure in typ["energy"]}
    assert (energy["A"]["rise"], energy["A"]["fall"]) == (pytest.approx(1.22), pytest.approx(2.22))
    assert typ["capacitance_ff"] == pytest.approx({"A": 2.1, "B": 2.2, "C": 2.3})
    assert slow["capacitance_ff"] == pytest.approx({"A": 1.9, "B": 2.0, "C": 2.4})
    assert typ["leakage_pw"] == {"cell": 135.0, "lowest": 100.0, "highest": 170.0, "states": 8}
    assert slow["leakage_pw"]["cell"] == 270.0


def test_leakage_states_in_either_order():
    forward, reverse = figures(TYP)["leakage_pw"], figures(CASES / "datasheet_leakage_reversed.lib")["leakage_pw"]
    print(f"in order {forward}, reversed {reverse}")
    assert forward == reverse == {"cell": 135.0, "lowest": 100.0, "highest": 170.0, "states": 8}


# One group of A has the larger rise_power and the other the larger fall_power.
@pytest.mark.parametrize("case", ["datasheet_power_two.lib", "datasheet_power_two_reversed.lib"])
def test_largest_internal_power_group_in_either_order(case):
    energy = {figure["input"]: figure for figure in figures(CASES / case)["energy"]}
    print(f"{case}: A rise {energy['A']['rise']:.2f} fJ, fall {energy['A']['fall']:.2f} fJ")
    assert energy["A"]["rise"] == pytest.approx(1.52)
    assert energy["A"]["fall"] == pytest.approx(2.22)
    assert (energy["B"]["rise"], energy["B"]["fall"]) == (pytest.approx(3.22), pytest.approx(4.22))


def test_page_states_rise_and_fall_in_order(tmp_path, gds):
    result, out = run(tmp_path, gds)
    assert result.returncode == 0
    text = out.read_text()
    assert text.count(EVEN_AXIS) == 1
    assert f"read at {TABLE_POINT}" in text
    assert text.splitlines()[0].startswith("<!-- generated by hiward.datasheet from ")
    assert "| typ_1p20V_25C | A to X | 0.1000 | 0.0100 | 122.0 | 222.0 |" in text
    assert "| slow_1p08V_125C | C to X | 0.1000 | 0.0100 | 1022.0 | 1222.0 |" in text
    assert "| 3.36 | 7.56 | 25.40 |" in text
    assert "`tests/cases/datasheet_typ.lib`" in text
    assert "/work" not in text.replace(str(gds), "")


def test_kit_voter_takes_the_slower_path_in_both_orders():
    # the and2 path is slower when rising and the or2 path when falling
    library = read_liberty(CASES / "datasheet_kit" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    delays = datasheet.kit_voter_figures(library, 0.1, 0.01)
    print(delays)
    # A takes the and2 path's energy, which comes second over the side states, and B the or2 path's, which
    # comes first: or2 A 1 and 2 fJ, or2 B 11 and 12 fJ, and2 3 and 4 fJ (3.1 and 4.1 on B), a21o A1 5 and 6 fJ,
    # A2 7 and 8 fJ, B1 9 and 10 fJ, rising and falling
    assert delays["A"] == pytest.approx({"rise": 320.0, "fall": 460.0, "rise_energy": 12.0, "fall_energy": 14.0})
    assert delays["B"] == pytest.approx({"rise": 330.0, "fall": 470.0, "rise_energy": 16.0, "fall_energy": 18.0})
    assert delays["C"] == pytest.approx({"rise": 70.0, "fall": 80.0, "rise_energy": 7.0, "fall_energy": 8.0})
    assert datasheet.kit_voter_area(library) == 6.0
    assert datasheet.kit_voter_leakage(library) == 60.0
    assert datasheet.kit_input_capacitance(library) == pytest.approx({"A": 0.003, "B": 0.0034, "C": 0.004})


def test_kit_voter_from_the_kit_liberty():
    library = read_liberty(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib")
    assert datasheet.kit_voter_area(library) == pytest.approx(30.84, abs=0.01)

    # C reaches X through A2 of the a21o alone
    a21o = library.cells["sg13g2_a21o_1"].pins["X"]
    arc = next(timing for timing in a21o.timing if timing.related_pins == ["A2"] and timing.when == "!B1")
    delays = datasheet.kit_voter_figures(library, 0.1, 0.01)
    print(delays)
    assert delays["C"]["rise"] == pytest.approx(1000 * datasheet.interpolate(arc.tables["cell_rise"], 0.1, 0.01, "C"))
    assert delays["C"]["fall"] == pytest.approx(1000 * datasheet.interpolate(arc.tables["cell_fall"], 0.1, 0.01, "C"))
    assert delays["A"]["rise"] > delays["C"]["rise"]
    assert delays["A"]["fall"] > delays["C"]["fall"]


def test_kit_voter_energy_and_leakage_from_the_kit_tables():
    # C reaches X through A2 of the a21o alone, so its energy is that cell's table at the stated point
    from liberty.parser import parse_liberty
    path = KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
    library = read_liberty(path)
    tree = parse_liberty(path.read_text())
    cells = {str(cell.args[0]).strip('"'): cell for cell in tree.get_groups("cell")}
    leakage = sum(float(cells[name]["cell_leakage_power"]) for name in ("sg13g2_or2_1", "sg13g2_and2_1", "sg13g2_a21o_1"))
    print(f"kit voter leakage summed from the three cells: {leakage:.3f} pW")
    assert datasheet.kit_voter_leakage(library) == pytest.approx(leakage, rel=1e-9)

    output = next(pin for pin in cells["sg13g2_a21o_1"].get_groups("pin") if str(pin.args[0]).strip('"') == "X")
    groups = [group for group in output.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "A2"]
    chosen = [group for group in groups if str(group["when"]).strip('"') == "!B1"] or \
        [group for group in groups if group["when"] is None]
    assert len(chosen) == 1
    from_table = {}
    for edge in ("rise", "fall"):
        table = chosen[0].get_group(f"{edge}_power")
        slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
        values = table.get_array("values")
        assert (slews[0], loads[1]) == (0.0186, 0.0234)
        # one grid point, so no interpolation is needed
        from_table[edge] = values[0][1] * 1000
    figures = datasheet.kit_voter_figures(library, 0.0186, 0.0234)
    print(f"kit voter energy of C from the a21o table {from_table}, from the datasheet {figures['C']}")
    assert figures["C"]["rise_energy"] == pytest.approx(from_table["rise"], rel=1e-9)
    assert figures["C"]["fall_energy"] == pytest.approx(from_table["fall"], rel=1e-9)
    assert from_table["rise"] != pytest.approx(from_table["fall"], rel=0.01)


def test_interpolation_on_and_between_grid_points():
    table = read_liberty(TYP).cells[CELL].pins["X"].timing[0].tables["cell_rise"]
    assert datasheet.interpolate(table, 0.1, 0.01, "grid") == pytest.approx(0.122)
    assert datasheet.interpolate(table, 0.15, 0.02, "between") == pytest.approx((0.122 + 0.123 + 0.132 + 0.133) / 4)
    with pytest.raises(DatasheetError, match="load 0.2 is outside"):
        datasheet.interpolate(table, 0.1, 0.2, "outside")


def test_page_without_majority_has_no_kit_voter(tmp_path, gds):
    result, out = run(tmp_path, gds, toml=CASES / "datasheet_and3.toml")
    assert result.returncode == 0
    assert "kit cells" not in out.read_text()


def test_missing_liberty_fails_naming_the_file(tmp_path, gds):
    missing = CASES / "datasheet_missing.lib"
    result, out = run(tmp_path, gds, libs=(("typ_1p20V_25C", TYP), ("slow_1p08V_125C", missing)))
    assert result.returncode != 0
    assert "datasheet_missing.lib" in result.stderr
    assert not out.exists()


def test_missing_layout_fails_naming_the_file(tmp_path):
    result, out = run(tmp_path, tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "nothing.gds" in result.stderr
    assert not out.exists()


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(TYP.read_text().replace(f"cell ({CELL})", "cell (hiward_other_1)"))
    with pytest.raises(DatasheetError, match="other.lib: has no cell hiward_maj3_1"):
        figures(path)


def test_arc_without_a_table_fails(tmp_path):
    text = TYP.read_text()
    start = text.index("cell_fall (delay_5x5)")
    end = text.index("}", start) + 1
    path = tmp_path / "no_fall.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DatasheetError, match="no_fall.lib:.* has no cell_fall"):
        figures(path)


def test_liberty_without_a_first_line_comment_fails(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text("\n".join(TYP.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DatasheetError, match="bare.lib:1: has no comment"):
        datasheet.read_library(path)


@pytest.mark.parametrize("function, majority", [
    ("(A&B)|(B&C)|(C&A)", True),
    ("(A*B)+(B*C)+(A*C)", True),
    ("A B + B C + C A", True),
    ("(A&B)|(B&C)", False),
    ("A&B&C", False),
])
def test_majority_is_found_from_the_function(function, majority):
    assert datasheet.is_majority(function, ["A", "B", "C"], "case") is majority


def test_garbled_function_fails():
    with pytest.raises(DatasheetError, match=r"case: '\(A&B\|C' has an unclosed parenthesis"):
        datasheet.is_majority("(A&B|C", ["A", "B", "C"], "case")
    with pytest.raises(DatasheetError, match="case: 'A&D' names D, which has no value"):
        datasheet.evaluate("A&D", {"A": 1}, "case")


# the folded voter against the kit-built voter, at the table point of the committed Liberty
def against_the_kit(corner):
    library = read_liberty(ROOT / "lib" / f"hiward_{corner}.lib")
    kit = read_liberty(KIT_LIB / f"sg13g2_stdcell_{corner}.lib")
    figures = datasheet.corner_figures(library, CELL, ["A", "B", "C"], ["X"])
    points = {(figure["slew_ns"], figure["load_pf"]) for figure in figures["delays"] + figures["energy"]}
    assert len(points) == 1
    slew, load = points.pop()
    return figures, datasheet.kit_voter_figures(kit, slew, load), datasheet.kit_voter_leakage(kit)


@pytest.mark.parametrize("corner", CORNERS)
def test_voter_slowest_arc_within_ten_percent_of_the_kit_voter(corner):
    figures, kit, _ = against_the_kit(corner)
    own = max(max(figure["rise"], figure["fall"]) for figure in figures["delays"])
    theirs = max(max(figure["rise"], figure["fall"]) for figure in kit.values())
    print(f"{corner}: slowest arc {own:.1f} ps, kit voter {theirs:.1f} ps, ratio {own / theirs:.3f}")
    assert own <= 1.10 * theirs


@pytest.mark.parametrize("corner", CORNERS)
def test_voter_leaks_less_than_the_kit_voter(corner):
    figures, _, kit_leakage = against_the_kit(corner)
    own = figures["leakage_pw"]["cell"]
    print(f"{corner}: leakage {own:.1f} pW, kit voter {kit_leakage:.1f} pW")
    assert own < kit_leakage


@pytest.mark.xfail(strict=True, reason="miss:maj3_1_energy in signoff/pending: the output-falling internal "
                   "energy of the voter lies above the kit voter's")
@pytest.mark.parametrize("corner", CORNERS)
def test_voter_energy_below_the_kit_voter(corner):
    figures, kit, _ = against_the_kit(corner)
    above = []
    for figure in figures["energy"]:
        for edge in ("rise", "fall"):
            theirs = kit[figure["input"]][f"{edge}_energy"]
            print(f"{corner}: {figure['input']} output {edge} {figure[edge]:.2f} fJ, kit voter {theirs:.2f} fJ")
            if figure[edge] >= theirs:
                above.append(f"{figure['input']} {edge}")
    assert not above, f"above the kit voter: {', '.join(above)}"



# the guard gate against a C-element of kit cells
def test_kit_c_element_takes_the_and2_path_rising_and_the_or2_path_falling():
    library = read_liberty(CASES / "datasheet_kit" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    figures = datasheet.kit_c_element_figures(library, 0.1, 0.01)
    print(figures)
    # and2 then a21o B1 when rising, or2 then a21o A1 when falling, with the case's constant tables
    assert figures["A"] == pytest.approx({"rise": 320.0, "rise_energy": 12.0, "fall": 460.0, "fall_energy": 8.0})
    assert figures["B"] == pytest.approx({"rise": 330.0, "rise_energy": 12.1, "fall": 470.0, "fall_energy": 18.0})


@pytest.mark.parametrize("state, inputs, expected", [
    ({"name": "IQ", "next": "(A&B)|(IQ&(A|B))"}, ["A", "B"], True),
    ({"name": "IQ", "next": "(A&B)|(IQ&A)"}, ["A", "B"], False),
    ({"name": "IQ", "next": "(A&B)|(IQ&(A|B))"}, ["A", "B", "C"], False),
    (None, ["A", "B"], False),
])
def test_c_element_is_found_from_the_state(state, inputs, expected):
    assert datasheet.is_c_element(state, inputs, "case") is expected


# the delay filter against filters of kit cells
FILTER = "hiward_filter1_1"
FILTER_LIBS = (("typ_1p20V_25C", CASES / "datasheet_filter_typ.lib"),
               ("slow_1p08V_125C", CASES / "datasheet_filter_slow.lib"))
TYP_CONDITIONS = {"typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ"}}


@pytest.fixture
def filter_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(FILTER)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 3.84, 7.56))
    path = tmp_path / f"{FILTER}.gds"
    layout.write(str(path))
    return path


def test_kit_filter_delay_is_the_delay_gate_then_the_c_element_from_b():
    library = read_liberty(KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib")
    slew, load = 0.1, 0.01
    line_load = sum(library.cells[name].pins["B"].capacitance for name in ("sg13g2_or2_1", "sg13g2_and2_1"))
    arc = library.cells["sg13g2_dlygate4sd1_1"].pins["X"].timing[0]
    found = datasheet.kit_filter_walk(library, "sg13g2_dlygate4sd1_1", slew, load)
    for edge, side in (("rise", {"A": 1, "C": 0}), ("fall", {"A": 0, "C": 1})):
        gate = datasheet.interpolate(arc.tables[f"cell_{edge}"], slew, line_load, edge)
        gate_slew = datasheet.interpolate(arc.tables[f"{edge}_transition"], slew, line_load, edge)
        c_element = datasheet.kit_voter_walk(library, "B", edge, gate_slew, load, side)[0]
        print(f"{edge}: dlygate4sd1 {1000 * gate:.1f} ps, C-element from B {1000 * c_element:.1f} ps, "
              f"walk {found[edge]:.1f} ps")
        assert found[edge] == pytest.approx(1000 * (gate + c_element))


def test_kit_filter_netlist_follows_the_kit_port_order():
    kit = datasheet.expand(datasheet.KIT_SPICE).read_text()
    netlist = datasheet.kit_filter_netlist(kit, "kit", "sg13g2_dlygate4sd2_1", FILTER)
    print(netlist)
    assert netlist.splitlines() == [
        f".subckt {FILTER} A X VDD VSS",
        "xdelay B A VDD VSS sg13g2_dlygate4sd2_1",
        "xor2 ab_or A B VDD VSS sg13g2_or2_1",
        "xand2 ab_and A B VDD VSS sg13g2_and2_1",
        "xa21o X ab_or X ab_and VDD VSS sg13g2_a21o_1",
        ".ends",
    ]


@pytest.mark.parametrize("corner, high, low", [("typ_1p20V_25C", 234.5, 241.2), ("slow_1p08V_125C", 331.0, 315.0)])
def test_filter_thresholds_in_either_order(corner, high, low):
    path = dict(FILTER_LIBS)[corner]
    found = datasheet.filter_thresholds(read_liberty(path), FILTER, "A")
    print(f"{path.name}: {found}")
    assert found == pytest.approx({"high": high, "low": low, "skew": 200 * abs(high - low) / (high + low)})


def test_filter_without_a_pulse_width_fails(tmp_path):
    text = FILTER_LIBS[0][1].read_text()
    start = text.index("      timing () {\n        related_pin : \"A\";\n        timing_type : min_pulse_width;")
    end = text.index("    pin (X)")
    path = tmp_path / "no_pulse.lib"
    path.write_text(text[:start] + "    }\n" + text[end:])
    with pytest.raises(DatasheetError, match="no_pulse.lib:.*has 0 min_pulse_width groups"):
        datasheet.filter_thresholds(read_liberty(path), FILTER, "A")


def test_filter_page_gives_each_kit_filter_in_order(tmp_path, filter_gds, monkeypatch):
    # unequal thresholds both ways, handed back in the reverse of the page's order
    measured = {
        "sg13g2_dlygate4sd1_1": (204.0, 267.0, 288.1, 357.5),
        "sg13g2_dlygate4sd2_1": (330.0, 300.0, 339.8, 415.4),
        "sg13g2_dlygate4sd3_1": (439.0, 502.0, 523.1, 592.2),
        FILTER: (331.0, 315.0, 401.5, 410.5),
    }

    def benches(deck, prefix, conditions, kit_spice, folder, cell_name, own=None):
        print(f"bench {deck} at {', '.join(conditions)} on the kit filters and {own}, mocked")
        return {(gate, corner): dict(zip(datasheet.BENCH_FIGURES, figures))
                for gate, figures in reversed(measured.items()) for corner in conditions}

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "kit_filter_benches", benches)
    text = datasheet.build(FILTER, dict(FILTER_LIBS), filter_gds, CASES / "datasheet_filter1.toml",
                           datasheet.KIT_LIB_DIR, "the test run")
    print(text[text.index("## Pulse thresholds"):])

    assert "| typ_1p20V_25C | 234.5 | 241.2 | 2.8 |" in text
    assert "| slow_1p08V_125C | 331.0 | 315.0 | 5.0 |" in text
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith("| slow_1p08V_125C | ")
            and ("kit with" in line or FILTER in line)]
    assert [row[1] for row in rows] == [FILTER] + [f"kit with {gate}" for gate in datasheet.KIT_DELAY_GATES]
    assert rows[0][2:] == ["29.03", "451.0", "459.0", "401.5", "410.5", "331.0", "315.0", "5.0 |"]
    assert rows[1][5:] == ["288.1", "357.5", "204.0", "267.0", "26.8 |"]
    assert rows[2][7:] == ["330.0", "300.0", "9.5 |"]
    assert "`benches/filter1.sp`" in text and "on the kit's schematic netlists" in text
    assert "written by `make datasheets` on the test run." in text
    assert "difference over their mean. They hold on the bench of this case.\n" in text


@pytest.mark.parametrize("conditions", ["", 'conditions = "  "\n', "conditions = 30\n"])
def test_filter_without_its_conditions_stops_the_page(tmp_path, filter_gds, conditions):
    text = (CASES / "datasheet_filter1.toml").read_text()
    start = text.index("conditions = ")
    toml = tmp_path / "cell.toml"
    toml.write_text(text[:start] + conditions + text[text.index("\n", start) + 1:])
    with pytest.raises(DatasheetError, match="cell.toml: \\[filter\\] needs conditions"):
        datasheet.build(FILTER, dict(FILTER_LIBS), filter_gds, toml, datasheet.KIT_LIB_DIR, "the test run")


def test_bench_without_a_threshold_stops_the_page(tmp_path, filter_gds):
    result, out = run(tmp_path, filter_gds, "--bench-dir", str(tmp_path / "bench"), libs=FILTER_LIBS,
                      toml=CASES / "datasheet_filter_no_threshold.toml", cell=FILTER)
    assert result.returncode != 0
    assert not out.exists()
    for gate in datasheet.KIT_DELAY_GATES:
        for corner in CORNERS:
            assert f"kit filter with {gate} at {corner}: " in result.stderr
    assert "printed no filter1.threshold_high_ps" in result.stderr
    assert "filter1: the bracket of 32 to 1056 ps does not hold" in result.stderr


def test_kit_filter_bench_on_the_kit_netlists(tmp_path):
    found = datasheet.kit_filter_benches(ROOT / "benches" / "filter1.sp", "filter1", TYP_CONDITIONS, datasheet.KIT_SPICE,
                                         tmp_path, FILTER, ("sg13g2_dlygate4sd1_1",))
    figure = found["sg13g2_dlygate4sd1_1", "typ_1p20V_25C"]
    print(figure)
    assert 32 < figure["threshold_high_ps"] < figure["delay_rise_ps"]
    assert 32 < figure["threshold_low_ps"] < figure["delay_fall_ps"]


def test_missing_extracted_filter_stops_the_page(tmp_path):
    absent = tmp_path / "absent.spice"
    with pytest.raises(datasheet.DatasheetError, match="absent.spice: cannot be read"):
        datasheet.kit_filter_benches(ROOT / "benches" / "filter1.sp", "filter1", TYP_CONDITIONS, datasheet.KIT_SPICE,
                                     tmp_path, FILTER, (), own=absent)


# the TMR flip-flop against TMR registers of kit cells
FLOP = "hiward_tmrdfrq_1"
FLOP_TOML = CASES / "datasheet_tmr.toml"
FLOP_LIBS = {"typ_1p20V_25C": CASES / "datasheet_tmr_typ.lib", "slow_1p08V_125C": CASES / "datasheet_tmr_slow.lib"}
VOTER_LIBS = {corner: ROOT / "lib" / f"hiward_{corner}.lib" for corner in CORNERS}
SLEW, LOAD = 0.3294, 0.0648
LIBRARIES = {}


def cached_liberty(path):
    """Read each Liberty once, since the kit's takes seconds."""
    key = str(path)
    if key not in LIBRARIES:
        print(f"reading {Path(path).name}", flush=True)
        LIBRARIES[key] = read_liberty(path)
    return LIBRARIES[key]


def kit_library(corner):
    return cached_liberty(KIT_LIB / f"sg13g2_stdcell_{corner}.lib")


@pytest.fixture
def cached_kit(monkeypatch):
    monkeypatch.setattr(datasheet, "read_kit", lambda path: (cached_liberty(path), None))


@pytest.fixture
def flop_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(FLOP)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 31.68, 7.56))
    path = tmp_path / f"{FLOP}.gds"
    layout.write(str(path))
    return path


def flop_figures(path):
    cell = datasheet.read_cell(FLOP_TOML)
    return datasheet.flop_figures(read_liberty(path), FLOP, cell["inputs"], cell["outputs"], cell["flop"], FLOP_TOML)


def kit_flop_lookup(library, edge, load):
    arc = next(timing for timing in library.cells["sg13g2_dfrbp_1"].pins["Q"].timing
               if timing.related_pins == ["CLK"] and timing.timing_type == "rising_edge")
    delay = datasheet.interpolate(arc.tables[f"cell_{edge}"], SLEW, load, edge)
    slew = datasheet.interpolate(arc.tables[f"{edge}_transition"], SLEW, load, edge)
    return delay, slew


def test_kit_register_walk_is_the_flop_lookup_plus_the_slowest_voter():
    library = kit_library("typ_1p20V_25C")
    pins = {name: library.cells[name].pins for name in ("sg13g2_or2_1", "sg13g2_and2_1", "sg13g2_a21o_1")}
    loads = {"A": pins["sg13g2_or2_1"]["A"].capacitance + pins["sg13g2_and2_1"]["A"].capacitance,
             "B": pins["sg13g2_or2_1"]["B"].capacitance + pins["sg13g2_and2_1"]["B"].capacitance,
             "C": pins["sg13g2_a21o_1"]["A2"].capacitance}
    found = datasheet.register_walk(library, datasheet.kit_input_capacitance(library),
                                    lambda *args: datasheet.kit_voter_slowest(library, *args), SLEW, LOAD)
    for edge in ("rise", "fall"):
        sums = {}
        for pin, load in loads.items():
            delay, slew = kit_flop_lookup(library, edge, load)
            others = [other for other in "ABC" if other != pin]
            sides = [dict(zip(others, bits)) for bits in ((0, 0), (0, 1), (1, 0), (1, 1))]
            delays = [datasheet.kit_voter_delay(library, pin, edge, slew, LOAD, side) for side in sides]
            voter = max(delay for delay in delays if delay is not None)
            sums[pin] = 1000 * (delay + voter)
        slowest = max(sums, key=sums.get)
        print(f"{edge}: summed in the test {', '.join(f'{pin} {value:.1f} ps' for pin, value in sums.items())}; "
              f"walk {found[edge]['input']} {found[edge]['total']:.1f} ps")
        assert found[edge]["input"] == slowest
        assert found[edge]["total"] == pytest.approx(sums[slowest])
        assert found[edge]["flop"] + found[edge]["voter"] == pytest.approx(found[edge]["total"])


def test_kit_register_through_c_is_two_kit_table_lookups():
    # C reaches X through A2 of the a21o alone, with A1 high and B1 low whichever of A and B is high
    library = kit_library("typ_1p20V_25C")
    load = library.cells["sg13g2_a21o_1"].pins["A2"].capacitance
    a21o = next(timing for timing in library.cells["sg13g2_a21o_1"].pins["X"].timing
                if timing.related_pins == ["A2"] and timing.when == "!B1")
    found = datasheet.register_walk(library, {"C": load},
                                    lambda *args: datasheet.kit_voter_slowest(library, *args), SLEW, LOAD)
    for edge in ("rise", "fall"):
        delay, slew = kit_flop_lookup(library, edge, load)
        voter = datasheet.interpolate(a21o.tables[f"cell_{edge}"], slew, LOAD, edge)
        print(f"{edge}: dfrbp_1 {1000 * delay:.1f} ps at {1000 * load:.2f} fF, a21o {1000 * voter:.1f} ps "
              f"at {1000 * slew:.1f} ps, walk {found[edge]['total']:.1f} ps")
        assert found[edge]["total"] == pytest.approx(1000 * (delay + voter))


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_register_areas_and_delays(corner, cached_kit):
    corners = {corner: {"path": "case", "figures": {"delays": [{"slew_ns": SLEW, "load_pf": LOAD}]}}}
    found = datasheet.kit_registers(corners, FLOP, KIT_LIB, VOTER_LIBS)[corner]
    for kind, register in found["registers"].items():
        print(f"{corner} {kind}: {register['area']:.2f} um2, rise {register['rise']['total']:.1f} ps "
              f"from {register['rise']['input']}, fall {register['fall']['total']:.1f} ps "
              f"from {register['fall']['input']}")
    assert found["registers"]["kit"]["area"] == pytest.approx(188.7, abs=0.005)
    voter_area = float(cached_liberty(VOTER_LIBS[corner]).cells["hiward_maj3_1"].group.attributes["area"])
    assert found["registers"]["cell"]["area"] == pytest.approx(3 * found["flop_area"] + voter_area)
    assert found["voter_point"] == (SLEW, LOAD, 5, 5)


# The slowest voter alone is C when falling, yet A's larger flip-flop load makes its sum the slowest.
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_register_walk_takes_the_slowest_sum_in_both_orders(order):
    library = kit_library("typ_1p20V_25C")
    voter = {("A", "rise"): 100.0, ("B", "rise"): 100.0, ("C", "rise"): 130.0,
             ("A", "fall"): 100.0, ("B", "fall"): 98.0, ("C", "fall"): 102.0}
    inputs = list(datasheet.kit_input_capacitance(library).items())
    if order == "reversed":
        inputs.reverse()
    found = datasheet.register_walk(library, dict(inputs), lambda pin, edge, slew, load: voter[pin, edge] / 1000,
                                    SLEW, LOAD)
    print({edge: (walk["input"], round(walk["total"], 1)) for edge, walk in found.items()})
    assert (found["rise"]["input"], found["fall"]["input"]) == ("C", "A")
    for edge in ("rise", "fall"):
        walk = found[edge]
        delay, _ = kit_flop_lookup(library, edge, walk["load_pf"])
        assert walk["total"] == pytest.approx(1000 * delay + voter[walk["input"], edge])


def test_flop_page_holds_each_row(tmp_path, flop_gds, cached_kit, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "sheet" / f"{FLOP}.md"
    options = [FLOP, "--out", str(out), "--gds", str(flop_gds), "--cell-toml", str(FLOP_TOML),
               "--run-name", "the test run"]
    for corner in CORNERS:
        options += ["--lib", corner, str(FLOP_LIBS[corner]), "--voter-lib", corner, str(VOTER_LIBS[corner])]
    assert datasheet.main(options) == 0
    text = out.read_text()
    print(text[text.index("## Delays"):])

    assert "`tests/cases/datasheet_tmr_typ.lib` | written by hiward.characterise from the schematic netlist" in text
    assert "takes D on each rising edge of CLK and is cleared while RESET_B is low." in text
    assert "the point is the third entry of each index, the same input slew and load as the middle entry " \
           "of the 5 by 5 tables of hiward_maj3_1." in text
    rows = [
        "| D | input | 6.50 | 6.11 |",
        "| 31.68 | 7.56 | 239.50 |",
        "| typ_1p20V_25C | CLK to Q | rising_edge | 0.3294 | 0.0648 | 571.9 | 478.0 |",
        "| slow_1p08V_125C | RESET_B to Q | clear | 0.3294 | 0.0648 |  | 610.5 |",
        "| typ_1p20V_25C | setup | D | rising | 0.3294 | 0.3294 | 125.0 | 125.0 | 125.0 |",
        "| typ_1p20V_25C | setup | D | falling | 0.3294 | 0.3294 | 50.0 | 50.0 | 50.0 |",
        "| slow_1p08V_125C | hold | D | rising | 0.3294 | 0.3294 | -125.0 | -125.0 | -125.0 |",
        "| slow_1p08V_125C | hold | D | falling | 0.3294 | 0.3294 | 0.0 | 0.0 | 0.0 |",
        "| typ_1p20V_25C | recovery | RESET_B | rising | 0.3294 | 0.3294 | 50.0 | 50.0 | 50.0 |",
        "| typ_1p20V_25C | removal | RESET_B | rising | 0.3294 | 0.3294 | -25.0 | -25.0 | -25.0 |",
        "| Corner | D max_transition (ns) | CLK max_transition (ns) | RESET_B max_transition (ns) |",
        "| slow_1p08V_125C | 1.2630 | 1.2630 | 1.2630 |",
        "| slow_1p08V_125C | CLK | 206.2 | 182.5 |",
        "| typ_1p20V_25C | RESET_B |  | 111.2 |",
        "| typ_1p20V_25C | CLK to Q | 0.3294 | 0.0648 | 61.03 | 57.35 |",
        "| slow_1p08V_125C | RESET_B to Q | 0.3294 | 0.0648 |  | 59.87 |",
        "| typ_1p20V_25C | D | 20.81 | 30.25 |",
        "| slow_1p08V_125C | RESET_B | 4.82 | 11.34 |",
        "| typ_1p20V_25C | 1201.4 | 984.9 | 1356.6 | 12 |",
        "| slow_1p08V_125C | 5421.5 | 3450.5 | 7227.3 | 12 |",
        "| hiward_tmrdfrq_1 | 239.50 | 4.55 |",
        "| (a) three sg13g2_dfrbp_1 and the kit voter | 188.70 | 3.59 |",
        "| typ_1p20V_25C | hiward_tmrdfrq_1 | 571.9 | 478.0 |",
        "| slow_1p08V_125C | (a) three sg13g2_dfrbp_1 and the kit voter |",
        "| slow_1p08V_125C | (b) three sg13g2_dfrbp_1 and hiward_maj3_1 |",
        "| `lib/hiward_slow_1p08V_125C.lib` | 0.3294 | 0.0648 |",
    ]
    voter_area = float(cached_liberty(VOTER_LIBS[CORNERS[0]]).cells["hiward_maj3_1"].group.attributes["area"])
    flop_area = float(kit_library(CORNERS[0]).cells["sg13g2_dfrbp_1"].group.attributes["area"])
    rows.append(f"| (b) three sg13g2_dfrbp_1 and hiward_maj3_1 | {3 * flop_area + voter_area:.2f} | "
                f"{3 + voter_area / flop_area:.2f} |")
    missing = [row for row in rows if row not in text]
    assert not missing, f"rows not on the page: {missing}"
    for corner in CORNERS:
        assert f"| {corner} | (a) three sg13g2_dfrbp_1 and the kit voter |" in text
        assert text.count(f"| {corner} | (a) | ") == 2 and text.count(f"| {corner} | (b) | ") == 2
    assert "| 1.000 | 1.000 |" in text
    assert "/work" not in text.replace(str(flop_gds), "")


def test_flop_constraint_table_gives_its_middle_entry_and_range(tmp_path):
    # a 3 by 3 setup table whose template names the constrained pin first
    text = FLOP_LIBS[CORNERS[0]].read_text()
    template = '  lu_table_template (pin_first_3x3) {\n    variable_1 : constrained_pin_transition;\n' \
               '    variable_2 : related_pin_transition;\n    index_1 ("0.0186, 0.174, 0.3294");\n' \
               '    index_2 ("0.0186, 0.0966, 0.3294");\n  }\n'
    start = text.index("  cell (")
    text = text[:start] + template + text[start:]
    setup = text.index("timing_type : setup_rising;")
    opening = text.index("rise_constraint (", setup)
    text = drop_group(text, opening)
    table = '        rise_constraint (pin_first_3x3) {\n          values ( \\\n            "0.01, 0.02, 0.03", \\\n' \
            '            "0.04, 0.05, -0.06", \\\n            "0.07, 0.08, 0.09" \\\n          );\n        }\n'
    text = text[:opening] + table + text[opening:]
    path = tmp_path / "setup_table.lib"
    path.write_text(text)
    found = flop_figures(path)["constraints"][0]
    print(found)
    assert (found["check"], found["edge"]) == ("setup", "rise")
    assert found["value"] == pytest.approx(50.0) and (found["clock_slew_ns"], found["pin_slew_ns"]) == (0.0966, 0.174)
    assert (found["least"], found["greatest"]) == (pytest.approx(-60.0), pytest.approx(90.0))


def test_flop_constraint_table_without_both_transitions_fails(tmp_path):
    text = FLOP_LIBS[CORNERS[0]].read_text()
    line = "    variable_1 : related_pin_transition;\n"
    assert text.count(line) == 1
    path = tmp_path / "setup_template.lib"
    path.write_text(text.replace(line, "    variable_1 : input_net_transition;\n"))
    with pytest.raises(DatasheetError, match=r"setup_template.lib:\d+: template 'hiward_constraint_\w+' is not "
                                             r"indexed by the related and the constrained pin's transition"):
        flop_figures(path)


def test_flop_input_without_max_transition_fails(tmp_path):
    text = FLOP_LIBS["typ_1p20V_25C"].read_text()
    start = text.index("    pin (D) {")
    line = "      max_transition : 1.263;\n"
    cut = text.index(line, start)
    path = tmp_path / "no_max_transition.lib"
    path.write_text(text[:cut] + text[cut + len(line):])
    with pytest.raises(DatasheetError, match=r"no_max_transition.lib:\d+: input D of hiward_tmrdfrq_1 has no "
                                             r"max_transition") as failure:
        flop_figures(path)
    print(failure.value)


def drop_group(text, start):
    """Remove the group that opens at start, up to its closing brace and line end."""
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:start] + text[index + 2:]
        index += 1


@pytest.mark.parametrize("case, opening, message", [
    pytest.param("no_clear", '      timing () {\n        related_pin : "RESET_B";\n        timing_sense : '
                 'positive_unate;', "no_clear.lib: hiward_tmrdfrq_1 has no clear arc from RESET_B to Q", id="clear"),
    pytest.param("no_hold", '      timing () {\n        related_pin : "CLK";\n        timing_type : hold_rising;',
                 r"no_hold.lib:\d+: D of hiward_tmrdfrq_1 has 0 hold_rising groups against CLK, not one", id="hold"),
    pytest.param("no_recovery", '      timing () {\n        related_pin : "CLK";\n        timing_type : '
                 'recovery_rising;',
                 r"no_recovery.lib:\d+: RESET_B of hiward_tmrdfrq_1 has 0 recovery_rising groups against CLK",
                 id="recovery"),
    pytest.param("no_setup_fall", '        fall_constraint (hiward_constraint_1x1) {',
                 r"no_setup_fall.lib:\d+: setup_rising of D has no fall_constraint", id="setup_falling"),
])
def test_flop_liberty_without_a_part_fails_naming_the_file(tmp_path, case, opening, message):
    text = FLOP_LIBS["typ_1p20V_25C"].read_text()
    path = tmp_path / f"{case}.lib"
    path.write_text(drop_group(text, text.index(opening)))
    with pytest.raises(DatasheetError, match=message) as failure:
        flop_figures(path)
    print(failure.value)
