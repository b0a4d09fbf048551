# Register bank report

from pathlib import Path

import pytest

from hiward import block_report, library
from hiward.block_report import BlockReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "block" / "flow"


def flow_case():
    return {"setup_ns": 6.75036, "hold_ns": 0.554929, "utilisation": 0.344615,
            "core_area_um2": 9434.88, "instances": 101, "wire_length_um": 2965, "violations": 0}


def own_case():
    return block_report.parse_measure((CASES / "block_measure.txt").read_text())


def slacks_case():
    return block_report.parse_slacks((CASES / "block_timing.txt").read_text())


def parse_case(name):
    path = CASES / name
    print(f"reading {path.name}")
    return block_report.parse_slacks(path.read_text(), source=str(path))


# timing output
def test_least_slack_of_groups_in_either_order():
    slacks = slacks_case()
    assert slacks[("typ", "setup")] == 7.2261
    assert slacks[("typ", "hold")] == 0.5549
    assert slacks[("slow", "setup")] == 6.7504
    assert slacks[("slow", "hold")] == 0.8968


def test_missing_corner_check_fails():
    with pytest.raises(BlockReportError, match="block_timing_no_slow_hold.txt: no hold slack at corner slow"):
        parse_case("block_timing_no_slow_hold.txt")


def test_garbled_slack_fails():
    with pytest.raises(BlockReportError, match=r"block_timing_garbled.txt line \d+: cannot read"):
        parse_case("block_timing_garbled.txt")


def test_heading_given_twice_fails():
    with pytest.raises(BlockReportError) as caught:
        parse_case("block_timing_twice.txt")
    print(caught.value)
    assert "block_timing_twice.txt line 19: hiward: typ hold reported twice" in str(caught.value)


def test_empty_timing_fails():
    with pytest.raises(BlockReportError, match="no setup slack"):
        block_report.parse_slacks("")


# flow metrics and logs
def test_metrics_read():
    figures = {
        "final": block_report.read_json(CASES / "block_6_report.json"),
        "route": block_report.read_json(CASES / "block_5_2_route.json"),
    }
    assert block_report.metric(figures["final"], "finish__timing__setup__ws", "x") == 6.75036
    assert block_report.metric(figures["route"], "detailedroute__route__drc_errors", "x") == 0


def test_garbled_metrics_fail():
    with pytest.raises(BlockReportError, match="not JSON"):
        block_report.read_json(CASES / "block_6_report_garbled.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(BlockReportError, match="cannot read"):
        block_report.flow_figures(tmp_path)


def test_missing_metric_fails():
    with pytest.raises(BlockReportError, match="no number for finish__design__core__area"):
        block_report.metric({"finish__design__core__area": "9434.88"}, "finish__design__core__area", "x")


def test_route_log_takes_last_count():
    assert block_report.parse_route_log((CASES / "block_route_log.txt").read_text(), "x") == 0
    assert block_report.parse_route_log("Number of violations = 0.\nNumber of violations = 3.\n", "x") == 3


def test_route_log_without_count_fails():
    with pytest.raises(BlockReportError, match="no violation count"):
        block_report.parse_route_log("[INFO DRT-0198] Complete detail routing.\n", "x")


def test_measure_needs_one_result_line():
    with pytest.raises(BlockReportError, match="0 result lines"):
        block_report.parse_measure("OpenROAD 26Q2\n")
    with pytest.raises(BlockReportError, match="no wire_length_um"):
        block_report.parse_measure('hiward: {"cells": {}, "fill": {}, "neighbours": {}, "cell_area_um2": 1, "core_area_um2": 2, "core_um": [1, 2]}')


def test_measure_without_the_voter_under_a_stripe_fails():
    text = (CASES / "block_measure.txt").read_text()
    start = text.index(', "under_stripe"')
    with pytest.raises(BlockReportError, match="no under_stripe"):
        block_report.parse_measure(text[:start] + text[text.index("}]", start) + 2:])


def test_flow_time_garbled_fails(tmp_path):
    path = tmp_path / "flow_time.txt"
    path.write_text("seconds 62\n")
    with pytest.raises(BlockReportError, match="expected"):
        block_report.read_flow_time(path)
    path.write_text("seconds 62\ncores 2\n")
    assert block_report.read_flow_time(path) == (62, 2)


def test_two_clocks_fail(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text("create_clock -name clk -period 10.0000 [get_ports {clk}]\n"
                    "create_clock -name clk2 -period 5.0000 [get_ports {clk2}]\n")
    with pytest.raises(BlockReportError, match="2 clocks"):
        block_report.read_clock_period(path)


# second measures
def test_cross_check_passes_on_the_cases():
    utilisation = block_report.cross_check(flow_case(), own_case(), slacks_case(), 0)
    assert utilisation == pytest.approx(3251.4048 / 9434.88)


# 1 ps allowed, either side of the second measure
@pytest.mark.parametrize("check, key, least", [("setup", "setup_ns", 6.7504), ("hold", "hold_ns", 0.5549)])
@pytest.mark.parametrize("gap, fails", [(0.0009, False), (0.0011, True), (-0.0009, False), (-0.0011, True)])
def test_slack_limit(check, key, least, gap, fails):
    flow = flow_case()
    flow[key] = least + gap
    print(f"{check}: the flow {flow[key]:.4f} ns against {least} ns")
    if fails:
        with pytest.raises(BlockReportError, match=f"worst {check} slack"):
            block_report.cross_check(flow, own_case(), slacks_case(), 0)
    else:
        block_report.cross_check(flow, own_case(), slacks_case(), 0)


def test_setup_slack_compared_with_the_least_corner():
    slacks = slacks_case()
    slacks[("typ", "setup")], slacks[("slow", "setup")] = 6.7504, 7.2261
    with pytest.raises(BlockReportError, match="slow corner is not below"):
        block_report.cross_check(flow_case(), own_case(), slacks, 0)
    flow = flow_case()
    flow["setup_ns"] = 7.2261
    with pytest.raises(BlockReportError, match="worst setup slack"):
        block_report.cross_check(flow, own_case(), slacks_case(), 0)


@pytest.mark.parametrize("gap, fails", [(0.0009, False), (0.0011, True)])
def test_utilisation_limit(gap, fails):
    flow = flow_case()
    flow["utilisation"] = 3251.4048 / 9434.88 - gap
    if fails:
        with pytest.raises(BlockReportError, match="utilisation"):
            block_report.cross_check(flow, own_case(), slacks_case(), 0)
    else:
        block_report.cross_check(flow, own_case(), slacks_case(), 0)


@pytest.mark.parametrize("ratio, fails", [(1.049, False), (1.051, True), (0.951, False), (0.949, True)])
def test_wire_length_limit(ratio, fails):
    own = own_case()
    own["wire_length_um"] = 2965 * ratio
    if fails:
        with pytest.raises(BlockReportError, match="wire length"):
            block_report.cross_check(flow_case(), own, slacks_case(), 0)
    else:
        block_report.cross_check(flow_case(), own, slacks_case(), 0)


def test_instance_and_violation_counts_must_agree():
    flow = flow_case()
    flow["instances"] = 102
    with pytest.raises(BlockReportError, match="instances"):
        block_report.cross_check(flow, own_case(), slacks_case(), 0)
    with pytest.raises(BlockReportError, match="router violations"):
        block_report.cross_check(flow_case(), own_case(), slacks_case(), 1)


def test_hiward_neighbours_come_in_fours():
    own = own_case()
    own["neighbours"]["hiward_maj3_1"] = 34
    with pytest.raises(BlockReportError, match="not a multiple of four"):
        block_report.cross_check(flow_case(), own, slacks_case(), 0)


# the bank as built by make block
def test_built_bank_uses_every_cell():
    own = block_report.measure(BUILT / "results/ihp-sg13g2/hiward_bank/base/6_final.odb")
    for cell in library.cells():
        print(f"{cell}: {own['cells'].get(cell, 0)} instances in the routed bank")
        assert own["cells"].get(cell, 0) >= 1, f"the routed bank does not use {cell}"

    # kit flip-flops and multiplexers of the eight-bit TMR lane
    bits, copies = 8, 3
    assert own["cells"]["sg13g2_dfrbp_1"] == bits * copies
    assert own["cells"]["sg13g2_mux2_1"] == bits * copies

    # one voter fixed with its crossing under a TopMetal1 stripe
    print(f"voters under a stripe: {own['under_stripe']}")
    fixed = [voter for voter in own["under_stripe"] if voter["status"] == "FIRM"]
    assert [voter["net"] for voter in fixed] == ["VDD"]

    # Core of block/config.mk, from 20.16 um and 22.68 um, snapped to 0.48 um sites and 3.78 um rows
    assert own["core_um"] == pytest.approx([218 * 0.48, 27 * 3.78])
    assert own["core_area_um2"] == pytest.approx(218 * 0.48 * 27 * 3.78)


def test_measure_of_a_missing_database_fails(tmp_path):
    with pytest.raises(BlockReportError, match="measure"):
        block_report.measure(tmp_path / "6_final.odb")


def test_report_of_a_missing_run_fails(tmp_path, capsys):
    assert block_report.main(["--flow", str(tmp_path), "--flow-time", str(tmp_path / "t.txt"),
                              "--out", str(tmp_path / "block.md")]) == 2
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "block.md").exists()
