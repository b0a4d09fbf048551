# Rule table applied to deck reports, and the kit report

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hiward import library
from hiward.harden import HardenError, check, findings_of, read_report
from hiward.harden_report import merged, render, worst_by_rule
from hiward.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# The kit case holds three MOS of sg13g2_a21oi_1 as the deck reported them on the kit's GDS.
KIT_CASE = CASES / "harden_report_kit.json"


@pytest.fixture(scope="module")
def rules():
    return load_rules(ROOT / "rules" / "hardening.toml")


def device(tap=1.0, cnt=2, rail=0.60, closed=True, contacts=2):
    return {"cell": "case", "device": "M$1", "model": "sg13_lv_nmos",
            "tap": {"value": tap}, "cnt": {"value": cnt}, "rail": {"value": rail},
            "ring": {"closed": closed, "contacts": contacts}}


@pytest.mark.parametrize("values, rule", [
    ({"tap": 2.0}, None), ({"tap": 2.001}, "HW.TAP"), ({"tap": None}, "HW.TAP"),
    ({"cnt": 2}, None), ({"cnt": 1}, "HW.CNT"), ({"cnt": None}, None),
    ({"rail": 0.60}, None), ({"rail": 0.599}, "HW.RAIL"), ({"rail": None}, "HW.RAIL"),
    ({"contacts": 2}, None), ({"contacts": 1}, "HW.RING"), ({"closed": False}, "HW.RING"),
])
def test_limits_just_inside_and_past(rules, values, rule):
    found = [name for name, _, _ in findings_of(device(**values), rules)]
    print(f"{values}: {found}")
    assert found == ([rule] if rule else [])


def test_check_refuses_a_deck_that_disagrees(rules):
    report = read_report(KIT_CASE)
    findings = check(report, rules, KIT_CASE)
    print(f"{len(findings)} findings agree with the deck's")

    fewer = copy.deepcopy(report)
    fewer["findings"].pop()
    with pytest.raises(HardenError, match="differ"):
        check(fewer, rules, KIT_CASE)

    other = copy.deepcopy(report)
    other["limits"]["HW.TAP"] = 2.5
    with pytest.raises(HardenError, match="HW.TAP limit"):
        check(other, rules, KIT_CASE)


def test_missing_section_and_garbled_report_fail(tmp_path):
    with pytest.raises(HardenError, match="harden_report_no_devices.json: report section 'devices'"):
        read_report(CASES / "harden_report_no_devices.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"input": ')
    with pytest.raises(HardenError, match="garbled.json: not valid JSON"):
        read_report(garbled)
    with pytest.raises(HardenError, match="cannot be read"):
        read_report(tmp_path / "absent.json")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_both_orders(rules, reverse):
    report = read_report(KIT_CASE)
    by_name = {d["device"]: d for d in report["devices"]}
    by_name["M$1"]["rail"]["value"] = 0.30
    by_name["M$5"]["cnt"]["value"] = 0
    if reverse:
        report["devices"].reverse()
    summary = worst_by_rule(report, rules)
    worst = {rule: entry["worst"][4] for rule, entry in summary.items()}
    print(f"order reversed {reverse}: {worst}")
    assert worst["HW.TAP"] == "M$4"
    assert worst["HW.CNT"] == "M$5"
    assert worst["HW.RAIL"] == "M$1"
    assert summary["HW.TAP"]["devices"] == 2
    assert summary["HW.CNT"]["devices"] == 2


# Each pair: the worse MOS, then one just past the limit
@pytest.mark.parametrize("rule, worse, other, shown", [
    ("HW.RING", {"closed": False}, {"contacts": 1}, "open"),
    ("HW.TAP", {"tap": None}, {"tap": 2.001}, "none"),
    ("HW.RAIL", {"rail": None}, {"rail": 0.599}, "none"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_value_and_none_or_open_in_both_orders(rules, rule, worse, other, shown, reverse):
    devices = [dict(device(**worse), device="M$1"), dict(device(**other), device="M$2")]
    if reverse:
        devices.reverse()
    report = {"cells": [{"name": "case", "devices": 2}], "devices": devices, "findings": []}
    entry = worst_by_rule(report, rules)[rule]
    print(f"{rule}, order reversed {reverse}: worst {entry['worst'][1]!r} on {entry['worst'][4]}")
    assert entry["worst"][4] == "M$1"
    assert entry["devices"] == 2
    row = next(line for line in render("case", report, rules, None, [], "this test").splitlines()
               if line.startswith(f"| {rule} |"))
    assert f"| {shown} | case M$1 |" in row


def test_report_tool_fails_on_bad_inputs(tmp_path):
    base = [sys.executable, "-m", "hiward.harden_report", "--library", "case", "--run-name", "a test",
            "--out", str(tmp_path / "out.md")]
    for report, run, named in [
        (CASES / "harden_report_no_devices.json", CASES / "harden_run.json", "harden_report_no_devices.json"),
        (KIT_CASE, CASES / "harden_run_garbled.json", "harden_run_garbled.json"),
        (tmp_path / "absent.json", CASES / "harden_run.json", "absent.json"),
    ]:
        done = subprocess.run(base + ["--report", str(report), "--run", str(run)],
                              cwd=ROOT, capture_output=True, text=True)
        print(done.stderr.strip())
        assert done.returncode == 2
        assert named in done.stderr
    assert not (tmp_path / "out.md").exists()


def test_committed_kit_report_matches_a_fresh_run(tmp_path, rules):
    assert KIT_GDS.is_file(), f"{KIT_GDS}: the kit's GDS is missing"
    print(f"running the deck on {KIT_GDS.name}")
    done = subprocess.run([str(ROOT / "bin" / "hiward"), "harden", str(KIT_GDS), "--quiet",
                           "--out-dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-400:], done.stderr[-400:])
    assert done.returncode == 1
    report = read_report(tmp_path / "sg13g2_stdcell.json")
    run = json.loads((tmp_path / "sg13g2_stdcell.run.json").read_text())
    fresh = render("sg13g2_stdcell", report, rules, run, [], "this test")
    committed = (ROOT / "reports" / "harden_sg13g2_stdcell.md").read_text()
    assert fresh.split("## Run")[0] == committed.split("## Run")[0]


def test_committed_library_report_matches_the_build(rules):
    reports = []
    for cell in library.cells():
        built = ROOT / "build" / "harden" / f"{cell}.json"
        assert built.is_file(), f"{built} is missing; run make harden first"
        reports.append(read_report(built))
    report = merged(reports)
    assert report["findings"] == []
    fresh = render("hiward", report, rules, None, [], "this test", kit=False, per_cell=True)
    committed = (ROOT / "reports" / "harden_hiward.md").read_text()
    print(fresh.split("## Run")[0])
    assert fresh.split("## Run")[0] == committed.split("## Run")[0]
