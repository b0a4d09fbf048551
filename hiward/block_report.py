# Register bank report

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from hiward.runs import RunError, run_name, write_report

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "hiward_bank"
CORNERS = ("typ", "slow")
KIT_LIB = "{flow_home}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_{corner}.lib"
HIWARD_LIB = ROOT / "lib" / "hiward_{corner}.lib"
CORNER_LIBS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}

# Agreement asked of each figure and its second measure
SLACK_TOLERANCE_NS = 0.001
UTILISATION_TOLERANCE = 0.001
WIRE_TOLERANCE = 0.05


class BlockReportError(Exception):
    pass


def flow_paths(work_home):
    """Return the flow's results and logs folders of the bank."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work_home) / "results" / tail, Path(work_home) / "logs" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockReportError(f"{path}: cannot read: {error.strerror}")


def read_json(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BlockReportError(f"{path}: not JSON: {error}")
    if not isinstance(data, dict):
        raise BlockReportError(f"{path}: not a JSON object")
    return data


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BlockReportError(f"{path}: no number for {key}")
    return value


def parse_slacks(text, corners=CORNERS, source="timing"):
    """Return the least slack of every path group, by corner and check; source names the text in errors."""
    slacks = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        heading = re.fullmatch(r"hiward: (\w+) (setup|hold)", line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in slacks:
                raise BlockReportError(f"{source} line {number}: {line} reported twice")
            slacks[current] = None
            continue
        if current is None or not line or line.startswith(("Group", "---")):
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?)", line)
        if not row:
            raise BlockReportError(f"{source} line {number}: cannot read '{line}'")
        value = float(row.group(2))
        if slacks[current] is None or value < slacks[current]:
            slacks[current] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if slacks.get((corner, check)) is None:
                raise BlockReportError(f"{source}: no {check} slack at corner {corner}")
    return slacks


def parse_measure(text):
    """Return the figures that block/measure.py printed."""
    lines = [line for line in text.splitlines() if line.startswith("hiward: ")]
    if len(lines) != 1:
        raise BlockReportError(f"measure: {len(lines)} result lines, expected one")
    try:
        figures = json.loads(lines[0][len("hiward: "):])
    except json.JSONDecodeError as error:
        raise BlockReportError(f"measure: not JSON: {error}")
    for key in ("cells", "fill", "neighbours", "cell_area_um2", "core_area_um2", "core_um", "wire_length_um",
                "under_stripe"):
        if key not in figures:
            raise BlockReportError(f"measure: no {key}")
    return figures


def parse_route_log(text, path):
    """Return the violation count of the router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise BlockReportError(f"{path}: no violation count of the detailed router")
    return int(counts[-1])


def run_tool(command, what, env=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise BlockReportError(f"{what}: {command[0]} is not on PATH")
    if done.returncode != 0:
        raise BlockReportError(f"{what}: {command[0]} exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def measure(odb):
    print(f"block_report: measuring {odb}", flush=True)
    text = run_tool(["openroad", "-python", "-exit", "-no_init", str(ROOT / "block" / "measure.py"), str(odb)], "measure")
    return parse_measure(text)


def timing(results, flow_home):
    print("block_report: timing the routed netlist at each corner", flush=True)
    env = dict(os.environ, BLOCK_RESULTS=str(results), BLOCK_CORNERS=" ".join(CORNERS))
    for corner in CORNERS:
        libs = [KIT_LIB.format(flow_home=flow_home, corner=CORNER_LIBS[corner]),
                str(HIWARD_LIB).format(corner=CORNER_LIBS[corner])]
        for lib in libs:
            if not Path(lib).is_file():
                raise BlockReportError(f"timing: no Liberty {lib}")
        env[f"BLOCK_LIBS_{corner}"] = " ".join(libs)
    text = run_tool(["sta", "-no_init", "-exit", str(ROOT / "block" / "timing.tcl")], "timing", env)
    return parse_slacks(text, source="timing of block/timing.tcl")


def compare(name, first, second, tolerance, relative=False):
    """Fail where a figure and its second measure disagree."""
    gap = abs(first - second)
    allowed = tolerance * abs(first) if relative else tolerance
    if gap > allowed:
        raise BlockReportError(f"{name}: the flow gives {first}, the second measure {second}")
    return gap


def cross_check(flow, own, slacks, route_count):
    """Compare each reported figure with its second measure."""
    worst_setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    worst_hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    compare("worst setup slack", flow["setup_ns"], worst_setup, SLACK_TOLERANCE_NS)
    compare("worst hold slack", flow["hold_ns"], worst_hold, SLACK_TOLERANCE_NS)
    utilisation = own["cell_area_um2"] / own["core_area_um2"]
    compare("utilisation", flow["utilisation"], utilisation, UTILISATION_TOLERANCE)
    compare("wire length", flow["wire_length_um"], own["wire_length_um"], WIRE_TOLERANCE, relative=True)
    cells = sum(own["cells"].values())
    if cells != flow["instances"]:
        raise BlockReportError(f"instances: the flow gives {flow['instances']}, the database holds {cells}")
    if route_count != flow["violations"]:
        raise BlockReportError(f"router violations: the metrics give {flow['violations']}, the log {route_count}")
    # Each pair of hiward cells side by side is seen from both cells in both half rows
    pairs = sum(count for cell, count in own["neighbours"].items() if cell.startswith("hiward_"))
    if pairs % 4:
        raise BlockReportError(f"neighbours: {pairs} hiward sides touch hiward cells, not a multiple of four")
    if slacks[("slow", "setup")] >= slacks[("typ", "setup")]:
        raise BlockReportError("setup slack at the slow corner is not below the typical one")
    return utilisation


def flow_figures(logs):
    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    final_metrics = read_json(final)
    route_metrics = read_json(route)
    return {
        "setup_ns": metric(final_metrics, "finish__timing__setup__ws", final),
        "hold_ns": metric(final_metrics, "finish__timing__hold__ws", final),
        "utilisation": metric(final_metrics, "finish__design__instance__utilization", final),
        "core_area_um2": metric(final_metrics, "finish__design__core__area", final),
        "instances": metric(final_metrics, "finish__design__instance__count__stdcell", final),
        "wire_length_um": metric(route_metrics, "detailedroute__route__wirelength", route),
        "violations": metric(route_metrics, "detailedroute__route__drc_errors", route),
    }


def read_clock_period(path):
    """Return the clock period that the flow's final constraints give."""
    text = read_text(path)
    periods = re.findall(r"^create_clock .*-period (\d+(?:\.\d+)?)", text, re.MULTILINE)
    if len(periods) != 1:
        raise BlockReportError(f"{path}: {len(periods)} clocks, expected one")
    return float(periods[0])


def read_flow_time(path):
    text = read_text(path)
    match = re.fullmatch(r"seconds (\d+)\ncores (\d+)\n", text)
    if not match:
        raise BlockReportError(f"{path}: expected 'seconds N' and 'cores N'")
    return int(match.group(1)), int(match.group(2))


def render(flow, own, slacks, utilisation, period, seconds, cores, run_name):
    lines = [
        "# hiward register bank",
        "",
        "Generated by `python -m hiward.block_report` from the run below. The bank is hiward_bank of "
        "block/hiward_bank.v, placed and routed by ORFS on the ihp-sg13g2 platform with block/config.mk, "
        "and signoff's routed check runs the kit's DRC and LVS on its GDS.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Run | `make block` on {run_name} |",
        f"| Cores available to the flow | {cores} |",
        f"| Flow time, synthesis to GDS | {seconds // 60} min {seconds % 60:02d} s |",
        "",
        "The flow time is a benchmark figure of this run, not a timed test. The budget for the "
        "block's place and route is 10 minutes on two cores.",
        "",
        "## Instances",
        "",
        "| Cell | Count |",
        "|---|---|",
    ]
    for cell, count in own["cells"].items():
        lines.append(f"| {cell} | {count} |")
    fill = sum(own["fill"].values())
    lines += [
        f"| filler ({', '.join(own['fill'])}) | {fill} |",
        "",
        "## Neighbours of the hiward cells",
        "",
        "Each cell that touches a side of a hiward cell is counted once for each half row in which it touches, "
        "so two hiward cells side by side count four times.",
        "",
        "| Cell | Count |",
        "|---|---|",
    ]
    for cell, count in own["neighbours"].items():
        lines.append(f"| {cell} | {count} |")
    lines += [
        "",
        "## Crossing under the power grid",
        "",
        "block/place_under_stripe.tcl fixes one hiward_maj3_1 so that its poly crossing of the middle rail lies "
        "under a VDD stripe of TopMetal1, where the grid drops a Metal1-to-TopMetal1 via stack onto that rail. "
        "The table lists every voter of the routed database whose crossing lies under a stripe of either net.",
        "",
        "| Instance | Placement | Crossing at x | Stripe |",
        "|---|---|---|---|",
    ]
    for voter in own["under_stripe"]:
        lines.append(f"| {voter['instance']} | {voter['status']} | {voter['crossing_um']:.2f} um "
                     f"| {voter['net']}, {voter['stripe_um'][0]:.2f} to {voter['stripe_um'][1]:.2f} um |")
    lines += [
        "",
        "## Floorplan and routing",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| core | {own['core_um'][0]:.2f} um by {own['core_um'][1]:.2f} um, {flow['core_area_um2']:.1f} um2 |",
        f"| cell area without filler | {own['cell_area_um2']:.1f} um2 |",
        f"| utilisation | {flow['utilisation'] * 100:.1f}% |",
        f"| wire length, detailed route | {flow['wire_length_um']:.0f} um |",
        f"| violations after detailed route | {flow['violations']} |",
        "",
        "## Timing",
        "",
        "Worst slack over all path groups, from OpenSTA on the routed netlist with the flow's parasitics, "
        f"at the clock period of {period:g} ns that block/hiward_bank.sdc sets.",
        "",
        "| Corner | Setup slack | Hold slack |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} ({CORNER_LIBS[corner]}) | {slacks[(corner, 'setup')]:.3f} ns "
                     f"| {slacks[(corner, 'hold')]:.3f} ns |")
    lines += [
        "",
        "## Second measures",
        "",
        "Each figure of the flow is measured a second way in the same run, and the report is not written "
        "where the two differ by more than the stated amount.",
        "",
        "| Figure | Flow | Second measure | Allowed difference |",
        "|---|---|---|---|",
        f"| worst setup slack | {flow['setup_ns']:.4f} ns | {min(slacks[(c, 'setup')] for c in CORNERS):.4f} ns, "
        f"least of both corners in OpenSTA | {SLACK_TOLERANCE_NS * 1000:.0f} ps |",
        f"| worst hold slack | {flow['hold_ns']:.4f} ns | {min(slacks[(c, 'hold')] for c in CORNERS):.4f} ns, "
        f"least of both corners in OpenSTA | {SLACK_TOLERANCE_NS * 1000:.0f} ps |",
        f"| utilisation | {flow['utilisation'] * 100:.2f}% | {utilisation * 100:.2f}%, cell area over core area "
        f"in the database | {UTILISATION_TOLERANCE * 100:.1f} points |",
        f"| wire length | {flow['wire_length_um']:.0f} um | {own['wire_length_um']:.0f} um, sum of the "
        f"database's signal and clock wires | {WIRE_TOLERANCE * 100:.0f}% |",
        f"| instances | {flow['instances']} | {sum(own['cells'].values())} in the database | none |",
        f"| router violations | {flow['violations']} | the router log's last count | none |",
        "",
        "The setup slack at the slow corner must also lie below the typical one.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.block_report")
    parser.add_argument("--flow", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--flow-time", required=True, help="file with the flow's seconds and cores")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise BlockReportError("FLOW_HOME is not set")
        results, logs = flow_paths(args.flow)
        flow = flow_figures(logs)
        route_log = logs / "5_2_route.log"
        route_count = parse_route_log(read_text(route_log), route_log)
        own = measure(results / "6_final.odb")
        slacks = timing(results, flow_home)
        utilisation = cross_check(flow, own, slacks, route_count)
        period = read_clock_period(results / "6_final.sdc")
        seconds, cores = read_flow_time(args.flow_time)
        text = render(flow, own, slacks, utilisation, period, seconds, cores, run_name())
    except (BlockReportError, RunError) as error:
        print(f"hiward.block_report: error: {error}", file=sys.stderr)
        return 2
    write_report(args.out, text, "block_report")
    return 0


if __name__ == "__main__":
    sys.exit(main())
