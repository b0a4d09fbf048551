# Netlist QA on written cases, on the kit's CDL and on hiward_maj3_1

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hiward import library, qa, qa_report
from hiward.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
HIWARD = ROOT / "bin" / "hiward"
CASES = ROOT / "tests" / "cases"
RULES = load_rules(ROOT / "rules" / "hardening.toml")
PROJECT_CELL = "hiward_maj3_1"


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit cannot be found"
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


KIT_CDL = ("cdl", "sg13g2_stdcell.cdl")
KIT_SPICE = ("spice", "sg13g2_stdcell.spice")
KIT_LIBERTY = ("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def run_qa(netlist, *options, out=None):
    command = [sys.executable, str(HIWARD), "qa", str(netlist), *map(str, options)]
    if out is not None:
        command += ["--out", str(out)]
    print(f"qa test: {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout[-1500:], done.stderr[-800:], sep="\n")
    return done


def check(netlist, top=None, inputs=None):
    """Return the result of one cell of a netlist, read and checked in this process."""
    cells = qa.read_netlist(netlist)
    cell = cells[top] if top else next(iter(cells.values()))
    return qa.check_cell(cell, qa.cell_inputs(cell, inputs), RULES)


def findings(done):
    return [line for line in done.stdout.splitlines() if line.startswith("HW.STACK ")]


# Series stacks

def test_four_high_nmos_stack_is_flagged():
    done = run_qa(CASES / "qa_nmos_stack4.spice")
    assert done.returncode == 1
    assert findings(done) == ["HW.STACK nand4 NMOS MN4 MN3 MN2 MN1: 4 in series from VSS to Y, "
                              "limit at most 3 MOS"]


def test_three_high_nmos_stack_is_clean():
    done = run_qa(CASES / "qa_nmos_stack3.spice")
    assert done.returncode == 0
    assert findings(done) == []
    assert "deepest stack NMOS 3 and PMOS 1" in done.stdout


def test_four_high_pmos_stack_is_flagged():
    done = run_qa(CASES / "qa_pmos_stack4.spice")
    assert done.returncode == 1
    assert findings(done) == ["HW.STACK nor4 PMOS xpmos_a xpmos_b xpmos_c xpmos_d: 4 in series from VDD to Y, "
                              "limit at most 3 MOS"]


@pytest.mark.parametrize("order", ["short_first", "deep_first"])
def test_deeper_branch_of_one_stack_is_reported(order):
    done = run_qa(CASES / f"qa_branches_{order}.spice")
    assert done.returncode == 1
    assert findings(done) == ["HW.STACK branches NMOS MD MC MB MZ: 4 in series from VSS to Y, "
                              "limit at most 3 MOS"]


@pytest.mark.parametrize("order", ["four_first", "five_first"])
def test_deeper_of_two_gates_is_the_cells_deepest(order):
    result = check(CASES / f"qa_two_gates_{order}.spice")
    assert result["deepest"]["nmos"]["depth"] == 5
    assert result["deepest"]["nmos"]["devices"] == ["MG5", "MG4", "MG3", "MG2", "MG1"]
    assert [(f["depth"], f["to"]) for f in result["findings"]] == [(5, "Y5"), (4, "Y4")]


def test_stack_limit_comes_from_the_rule_table(tmp_path):
    table = (ROOT / "rules" / "hardening.toml").read_text()
    marker = 'unit = "MOS"\nsense = "max"'
    assert table.count(marker) == 1
    rules = tmp_path / "rules.toml"
    rules.write_text(table.replace('limit = 3\n' + marker, 'limit = 4\n' + marker))
    assert run_qa(CASES / "qa_nmos_stack4.spice", "--rules", rules).returncode == 0


# Storage loops

@pytest.mark.parametrize("case", ["qa_latch_clocked_inverter", "qa_latch_tg_feedback"])
def test_clocked_feedback_latch_loop_is_found(case):
    done = run_qa(CASES / f"{case}.spice")
    assert done.returncode == 0
    result = check(CASES / f"{case}.spice")
    assert [loop["nets"] for loop in result["loops"]] == [["s", "sb"]]
    assert "storage loop through s, sb" in done.stdout


def test_merging_stops_at_cell_inputs():
    cells = qa.read_netlist(CASES / "qa_latches_shared_d.spice")
    cell = cells["latches_shared_d"]
    inputs = qa.cell_inputs(cell)
    gates = qa.reduce_to_gates(cell, inputs, qa.supplies_of(cell))
    for gate in gates:
        latches = {device.name[2] for device in gate["devices"]}
        assert len(latches) == 1, f"gate {gate['outputs']} joins both latches"
    result = qa.check_cell(cell, inputs, RULES)
    assert [loop["nets"] for loop in result["loops"]] == [["s1", "sb1"], ["s2", "sb2"]]


def test_a_diode_connected_mos_closes_no_loop():
    result = check(kit_file(*KIT_CDL), "sg13g2_tiehi")
    assert result["loops"] == []


# Errors

def test_garbled_netlist_exits_2():
    done = run_qa(CASES / "qa_garbled.spice")
    assert done.returncode == 2
    assert "qa_garbled.spice:5: MN2 has 2 terminals" in done.stderr


def test_missing_netlist_exits_2(tmp_path):
    done = run_qa(tmp_path / "absent.spice")
    assert done.returncode == 2
    assert "absent.spice: no such file" in done.stderr


def test_missing_top_cell_exits_2():
    done = run_qa(CASES / "qa_nmos_stack3.spice", "--top", "nand5")
    assert done.returncode == 2
    assert "qa_nmos_stack3.spice: no subcircuit nand5" in done.stderr


def test_unreadable_rule_table_exits_2():
    done = run_qa(CASES / "qa_nmos_stack3.spice", "--rules", CASES / "rules_garbled.toml")
    assert done.returncode == 2
    assert "rules_garbled.toml" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("qa_no_directions", "nand2_bare: no port directions"),
    ("qa_hierarchical", "X1 is an instance of inv, which is no MOS of the kit"),
    ("qa_no_mos", "no MOS in decap, so nothing was checked"),
    ("qa_device_twice", "MN1 is given twice in nand2_twice"),
])
def test_unusable_netlist_exits_2(case, message):
    done = run_qa(CASES / f"{case}.spice")
    assert done.returncode == 2
    assert f"{case}.spice" in done.stderr and message in done.stderr


def test_inputs_option_replaces_pininfo():
    done = run_qa(CASES / "qa_no_directions.spice", "--top", "nand2_bare", "--inputs", "A,B")
    assert done.returncode == 0


# Kit cells

def test_kit_nand4_is_flagged_and_nand3_is_not(tmp_path):
    out = tmp_path / "kit.json"
    done = run_qa(kit_file(*KIT_CDL), "--quiet", out=out)
    assert done.returncode == 1
    cells = {cell["name"]: cell for cell in json.loads(out.read_text())["cells"]}
    nand4 = cells["sg13g2_nand4_1"]["findings"]
    assert [(f["kind"], f["depth"], f["devices"]) for f in nand4] == [("nmos", 4, ["MN3", "MN2", "MN1", "MN0"])]
    assert cells["sg13g2_nand3_1"]["findings"] == []
    assert cells["sg13g2_nand3_1"]["deepest"]["nmos"]["depth"] == 3


def test_kit_flip_flop_loops_are_its_latches():
    # Master and slave nets of sg13g2_dfrbp_1, labelled by reading each MOS record of its CDL: the master
    # holds net6 (after the D transmission gate MN4/MP4) and net4 (inverter MN8/MP8), the slave holds net5
    # (after the transmission gate MN9/MP9) and net2 (NAND MN12/MP12 with RESET_B).
    master = ["net4", "net6"]
    slave = ["net2", "net5"]
    result = check(kit_file(*KIT_CDL), "sg13g2_dfrbp_1")
    assert sorted(loop["nets"] for loop in result["loops"]) == sorted([master, slave])


def without_element_letter(value):
    """Drop the M or X of device names, the only difference between the kit's two netlists."""
    if isinstance(value, dict):
        return {key: without_element_letter(item) for key, item in value.items()}
    if isinstance(value, list):
        return [without_element_letter(item) for item in value]
    if isinstance(value, str) and value[:1] in ("M", "X") and value[1:2] in ("N", "P"):
        return value[1:]
    return value


def test_kit_spice_and_cdl_agree():
    cdl = qa.read_netlist(kit_file(*KIT_CDL))
    spice = qa.read_netlist(kit_file(*KIT_SPICE))
    assert sorted(cdl) == sorted(spice)
    for name, cell in cdl.items():
        if not cell.devices:
            continue
        inputs = qa.cell_inputs(cell)
        first = qa.check_cell(cell, inputs, RULES)
        second = qa.check_cell(spice[name], inputs, RULES)
        for key in ("devices", "gates", "loops", "deepest"):
            assert without_element_letter(first[key]) == without_element_letter(second[key]), f"{name}: {key} differs between the CDL and the SPICE netlist"


def test_kit_loops_only_in_sequential_cells_and_the_keeper():
    # sg13g2_sighold is a bus keeper, two cross-coupled inverters on SH and net1 (labelled by reading its
    # CDL), and its Liberty has no state group.
    keepers = {"sg13g2_sighold": [["SH", "net1"]]}
    groups = qa_report.state_groups(kit_file(*KIT_LIBERTY))
    cells = qa.read_netlist(kit_file(*KIT_CDL))
    expected = {"ff": 2, "latch": 1, "statetable": 1}
    for name, cell in cells.items():
        if not cell.devices:
            continue
        loops = qa.check_cell(cell, qa.cell_inputs(cell), RULES)["loops"]
        if name in keepers:
            assert [loop["nets"] for loop in loops] == keepers[name]
            continue
        wanted = sum(expected[group] for group in groups[name])
        assert len(loops) == wanted, f"{name}: {len(loops)} loops, its Liberty groups {groups[name]} give {wanted}"


# Report

def test_report_of_kit_run(tmp_path):
    out = tmp_path / "kit.json"
    assert run_qa(kit_file(*KIT_CDL), "--quiet", out=out).returncode == 1
    text = qa_report.render(qa_report.read_qa(out), qa_report.state_groups(kit_file(*KIT_LIBERTY)),
                            kit_file(*KIT_LIBERTY), "a test run")
    assert "| sg13g2_nand4_1 | NMOS | 4 | MN3 MN2 MN1 MN0 | VSS to Y |" in text
    assert "| sg13g2_dfrbp_1 | ff | 2 | net2, net5; net4, net6 |" in text
    assert "Loops were found in cells without a state group: sg13g2_sighold." in text
    assert "sg13g2_nand3_1" not in text


def test_report_names_a_loop_outside_sequential_cells(tmp_path):
    report = {"netlist": "x.cdl", "limits": {"HW.STACK": 3}, "findings": [], "seconds": 0.1, "cores": 1,
              "cells": [{"name": "comb", "devices": 2, "deepest": {"nmos": None, "pmos": None},
                         "loops": [{"nets": ["a", "b"], "gates": 2}], "findings": []},
                        {"name": "seq", "devices": 2, "deepest": {"nmos": None, "pmos": None},
                         "loops": [], "findings": []}]}
    text = qa_report.render(report, {"comb": [], "seq": ["ff"]}, "x.lib", "a test run")
    assert "Loops were found in cells without a state group: comb." in text
    assert "No loop was found in these sequential cells: seq." in text


@pytest.mark.parametrize("text, liberty, message", [
    ("{", None, "not valid JSON"),
    ('{"cells": []}', None, "section 'netlist'"),
    (None, None, "qa.json: cannot be read"),
    ('{"netlist": "x", "limits": {}, "cells": [], "findings": [], "seconds": 0, "cores": 1}', "absent.lib",
     "absent.lib: cannot be read"),
])
def test_report_of_garbled_or_missing_input_exits_2(tmp_path, text, liberty, message, capsys):
    path = tmp_path / "qa.json"
    if text is not None:
        path.write_text(text)
    liberty = tmp_path / liberty if liberty else kit_file(*KIT_LIBERTY)
    status = qa_report.main(["--report", str(path), "--liberty", str(liberty),
                             "--run-name", "a test run", "--out", str(tmp_path / "qa.md")])
    assert status == 2
    assert message in capsys.readouterr().err


# Library cells

def test_project_schematic_is_clean():
    done = run_qa(library.view("schematic", PROJECT_CELL), "--top", PROJECT_CELL)
    assert done.returncode == 0
    assert "0 storage loop(s)" in done.stdout


def test_project_extracted_netlist_is_clean():
    extracted = ROOT / "build" / "extracted" / f"{PROJECT_CELL}.spice"
    assert extracted.is_file(), f"{extracted.relative_to(ROOT)} is missing: run make {extracted.relative_to(ROOT)}"
    done = run_qa(extracted, "--top", PROJECT_CELL)
    assert done.returncode == 0
    result = check(extracted, PROJECT_CELL)
    assert result["gates"] == 2 and result["loops"] == []
