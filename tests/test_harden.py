# Hardening deck on drawn cases and on hiward_maj3_1

import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from hiward import conventions as cv
from hiward import library
from hiward.harden import deck_variables
from hiward.layout import RULE
from hiward.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
HIWARD = ROOT / "bin" / "hiward"
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "decks" / "hardening.lvs"
TABLE = ROOT / "rules" / "hardening.toml"
GARBLED = CASES / "rules_garbled.toml"
PROJECT_CELL = "hiward_maj3_1"
PROJECT_GDS = library.view("layout", PROJECT_CELL)
PROJECT_STICK = ROOT / "cells" / PROJECT_CELL / "stick.py"
MISSING_PROJECT = f"{PROJECT_GDS.relative_to(ROOT)} is missing: run make {PROJECT_GDS.relative_to(ROOT)}"
TOLERANCE = 0.002
LIMITS = {"HW.TAP": 2.0, "HW.CNT": 2, "HW.RAIL": 0.60, "HW.RING": 2}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load("harden_draw", CASES / "harden_draw.py")
HALF = draw.CONTACT / 2
TIE_TOP = draw.TIE_Y + HALF


@dataclass
class Run:
    status: int
    stdout: str
    stderr: str
    report: dict | None

    @property
    def summary(self):
        return next(line for line in reversed(self.stdout.splitlines()) if " finding(s) on " in line)

    def findings(self, cell=None):
        lines = [line for line in self.stdout.splitlines() if line.startswith("HW.")]
        return [line for line in lines if cell is None or line.split()[1] == cell]

    def devices(self, cell):
        return sorted((d for d in self.report["devices"] if d["cell"] == cell), key=lambda d: (d["x"], d["y"]))

    def device_at(self, cell, x):
        found = [d for d in self.devices(cell) if abs(d["x"] - x) < 0.003]
        assert len(found) == 1, f"{cell}: {len(found)} MOS at x = {x:.3f}"
        return found[0]

    def only_device(self, cell):
        found = self.devices(cell)
        assert len(found) == 1, f"{cell}: {len(found)} MOS, one drawn"
        return found[0]


def harden(gds, out_dir, *options):
    command = [sys.executable, str(HIWARD), "harden", str(gds), "--out-dir", str(out_dir), *options]
    print("running hiward harden", " ".join(command[3:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    run = Run(result.returncode, result.stdout, result.stderr, None)
    tops = [value for option, value in zip(options, options[1:]) if option == "--top"]
    stem = tops[0] if len(tops) == 1 else Path(gds).stem
    if run.status in (0, 1):
        run.report = json.loads((Path(out_dir) / f"{stem}.json").read_text())
        print(f"  exit {run.status}: {run.summary}")
    else:
        print(f"  exit {run.status}: {run.stderr.strip()}")
    return run


def strip_right(left, gates=1):
    return left + 2 * draw.END + gates * draw.GATE_LENGTH + (gates - 1) * draw.INNER


def gate_x(left, index=0):
    return left + draw.END + draw.GATE_LENGTH / 2 + index * (draw.GATE_LENGTH + draw.INNER)


def close(measured, hand):
    return measured is not None and abs(measured - hand) <= TOLERANCE


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harden")
    return folder, draw.write(folder / "gds")


@pytest.fixture(scope="module")
def runs(drawn):
    folder, paths = drawn
    return {group: harden(path, folder / "out") for group, path in paths.items()}


# rules fired per file
def test_clean_cases_fire_nothing(runs):
    run = runs["clean"]
    names = {case.__name__ for case in draw.GROUPS["clean"]}
    print(f"clean cases {', '.join(sorted(names))}: {run.summary}")
    assert run.status == 0, run.stdout + run.stderr
    assert run.summary.endswith("rules: none.")
    assert run.findings() == [] and run.report["findings"] == []
    assert {c["name"] for c in run.report["cells"]} == names
    assert all(c["devices"] > 0 for c in run.report["cells"])


@pytest.mark.parametrize("group, rule", [("tap", "HW.TAP"), ("cnt", "HW.CNT"), ("rail", "HW.RAIL"), ("ring", "HW.RING")])
def test_past_cases_fire_one_rule(runs, group, rule):
    run = runs[group]
    print(f"{group} cases: {run.summary}")
    assert run.status == 1, run.stdout + run.stderr
    assert run.summary.endswith(f"rules: {rule}.")
    for case in draw.GROUPS[group]:
        lines = run.findings(case.__name__)
        print(f"  {case.__name__}: {lines}")
        assert lines, f"{case.__name__} fires nothing"
        assert all(line.startswith(f"{rule} ") for line in lines)
    assert {f["rule"] for f in run.report["findings"]} == {rule}


# HW.TAP
@pytest.mark.parametrize("cell, group, bottom", [
    ("tap_inside", "clean", draw.TAP_BOTTOM_INSIDE),
    ("tap_past", "tap", draw.TAP_BOTTOM_PAST),
    ("pmos_tap_inside", "clean", draw.TAP_BOTTOM_INSIDE),
    ("pmos_tap_past", "tap", draw.TAP_BOTTOM_PAST),
])
def test_tap_at_the_limit(runs, cell, group, bottom):
    run = runs[group]
    device = run.only_device(cell)
    top = bottom + draw.WIDTH
    right = strip_right(draw.LEFT)

    # outer top corners, each over the near side of its tie contact
    hand = math.hypot(draw.TIES[0] - HALF - draw.LEFT, top - TIE_TOP)
    assert math.isclose(hand, math.hypot(right - draw.TIES[1] - HALF, top - TIE_TOP))
    past = hand > LIMITS["HW.TAP"]
    print(f"{cell} {device['device']} {device['model']}: HW.TAP {device['tap']['value']}, "
          f"hand {hand:.4f} at a top corner")
    assert past == (group == "tap")
    assert close(device["tap"]["value"], hand)
    point = device["tap"]["point"]
    assert abs(point[1] - top) < 0.001 and min(abs(point[0] - draw.LEFT), abs(point[0] - right)) < 0.001

    expected = [f"HW.TAP {cell} {device['device']} {device['model']}: measured {hand:.3f}, limit at most 2 um"]
    assert run.findings(cell) == (expected if past else [])


@pytest.mark.parametrize("cell, tie_y", [("pmos_substrate_tie", draw.SUBSTRATE_TIE_Y),
                                         ("pmos_other_well", draw.OTHER_WELL_TIE_Y)])
def test_tap_counts_only_ties_of_its_own_well(runs, cell, tie_y):
    device = runs["clean"].only_device(cell)
    top = draw.TAP_BOTTOM_INSIDE + draw.WIDTH

    # own tie row below as in tap_inside; the foreign row above is nearer to the top corners
    hand = math.hypot(draw.TIES[0] - HALF - draw.LEFT, top - TIE_TOP)
    foreign = math.hypot(draw.TIES[0] - HALF - draw.LEFT, tie_y - HALF - top)
    print(f"{cell}: HW.TAP {device['tap']['value']} to contact {device['tap']['contact']}, "
          f"hand {hand:.4f} to its own ties, {foreign:.4f} from a top corner to the foreign ones")
    assert foreign < hand - 0.1
    assert close(device["tap"]["value"], hand)
    assert abs(device["tap"]["contact"][1] - draw.TIE_Y) < 0.001
    assert close(device["rail"]["value"], draw.RAIL_TOP - draw.RAIL_BOTTOM)
    assert runs["clean"].findings(cell) == []


@pytest.mark.parametrize("cell, mirrored", [("tap_near_first", False), ("tap_far_first", True)])
def test_tap_nearest_contact_in_both_orders(runs, cell, mirrored):
    device = runs["clean"].only_device(cell)
    top = draw.BOTTOM + draw.WIDTH
    right = strip_right(draw.LEFT)

    # far corner from the near contact; the far contact would give past the limit
    hand = math.hypot(right - (draw.NEAR + HALF), top - TIE_TOP)
    wrong = math.hypot(draw.FAR - HALF - draw.LEFT, top - TIE_TOP)
    print(f"{cell}: HW.TAP {device['tap']['value']} to contact {device['tap']['contact']}, "
          f"hand {hand:.4f} to the near contact, {wrong:.4f} to the far one")
    assert wrong > LIMITS["HW.TAP"] > hand
    assert close(device["tap"]["value"], hand)

    # contact and point in the cell's own coordinates
    def placed(x):
        return draw.ORDER_RING_RIGHT - x if mirrored else x

    contact, point = device["tap"]["contact"], device["tap"]["point"]
    assert abs(contact[0] - placed(draw.NEAR)) < 0.001 and abs(contact[1] - draw.TIE_Y) < 0.001
    assert abs(point[0] - placed(right)) < 0.001 and abs(point[1] - top) < 0.001


@pytest.mark.parametrize("cell, mirrored", [("worst_last", False), ("worst_first", True)])
def test_worst_device_in_both_orders(runs, cell, mirrored):
    run = runs["tap"]
    top = draw.BOTTOM + draw.WIDTH

    def placed(x):
        return draw.WORST_RING_RIGHT - x if mirrored else x

    better = run.device_at(cell, placed(gate_x(draw.LEFT)))
    worse = run.device_at(cell, placed(gate_x(draw.WORSE_LEFT)))
    better_hand = math.hypot(draw.TIES[0] - HALF - draw.LEFT, top - TIE_TOP)
    worse_hand = math.hypot(strip_right(draw.WORSE_LEFT) - (draw.TIES[1] + HALF), top - TIE_TOP)
    print(f"{cell}: {better['device']} HW.TAP {better['tap']['value']} (hand {better_hand:.4f}), "
          f"{worse['device']} HW.TAP {worse['tap']['value']} (hand {worse_hand:.4f})")
    assert better_hand < LIMITS["HW.TAP"] < worse_hand
    assert close(better["tap"]["value"], better_hand)
    assert close(worse["tap"]["value"], worse_hand)
    assert run.findings(cell) == [f"HW.TAP {cell} {worse['device']} {worse['model']}: "
                                  f"measured {worse_hand:.3f}, limit at most 2 um"]


# HW.CNT
@pytest.mark.parametrize("cell, group, contacts", [("cnt_two", "clean", [2, 2]), ("cnt_one", "cnt", [2, 1]),
                                                   ("cnt_one_left", "cnt", [1, 2]), ("cnt_none", "cnt", [2, 0])])
def test_cnt_on_source_and_drain(runs, cell, group, contacts):
    run = runs[group]
    device = run.only_device(cell)
    nodes = sorted(device["cnt"]["nodes"], key=lambda n: n["x0"])
    print(f"{cell}: HW.CNT {device['cnt']['value']}, nodes {[(n['x0'], n['x1'], n['contacts']) for n in nodes]}")
    assert [n["contacts"] for n in nodes] == contacts
    right = strip_right(draw.LEFT)
    edges = [edge for n in nodes for edge in (n["x0"], n["x1"])]
    assert edges == pytest.approx([draw.LEFT, draw.LEFT + draw.END, right - draw.END, right], abs=0.001)
    assert not any(n["internal"] for n in nodes)
    assert device["cnt"]["value"] == min(contacts)
    expected = [f"HW.CNT {cell} {device['device']} {device['model']}: measured {min(contacts)}, "
                f"limit at least 2 contacts"]
    assert run.findings(cell) == (expected if min(contacts) < LIMITS["HW.CNT"] else [])


def test_cnt_stack_inner_nodes_are_internal(runs):
    run = runs["clean"]
    devices = run.devices("cnt_stack")
    assert [d["x"] for d in devices] == pytest.approx([gate_x(draw.LEFT, k) for k in range(draw.STACK_GATES)], abs=0.001)

    # outer MOS keep their contacted end, the middle one has only shared diffusions
    expected = [(2, 1, [2, 0]), (None, 2, [0, 0]), (2, 1, [0, 2])]
    for device, (value, internal, contacts) in zip(devices, expected):
        nodes = sorted(device["cnt"]["nodes"], key=lambda n: n["x0"])
        print(f"cnt_stack {device['device']} at x = {device['x']}: HW.CNT {device['cnt']['value']}, "
              f"internal {device['cnt']['internal']}, nodes {[(n['contacts'], n['internal']) for n in nodes]}")
        assert device["cnt"]["value"] == value
        assert device["cnt"]["internal"] == internal
        assert [n["contacts"] for n in nodes] == contacts
        assert [n["internal"] for n in nodes] == [c == 0 for c in contacts]
    middle = devices[1]["device"]
    assert any(line.split()[:2] == ["cnt_stack", middle] and "CNT internal" in line for line in run.stdout.splitlines())
    assert run.findings("cnt_stack") == []


# HW.RAIL
def metal1_tops(path, cell, xs):
    """Top of the drawn Metal1 over the tie row at each x, read back from the GDS."""
    layout = db.Layout()
    layout.read(str(path))
    metal1 = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*draw.LAYERS["Metal1"]))).merged()
    tops = []
    for x in xs:
        column = metal1 & db.Region(db.Box(round(x / draw.DBU) - 1, round(draw.RAIL_BOTTOM / draw.DBU),
                                           round(x / draw.DBU) + 1, round(draw.BOTTOM / draw.DBU)))
        tops.append(column.bbox().top * draw.DBU)
    return tops


@pytest.mark.parametrize("cell, group, tops, step", [
    ("rail_wide", "clean", [draw.RAIL_TOP], None),
    ("rail_narrow", "rail", [draw.RAIL_TOP_NARROW], None),
    ("rail_step", "rail", [draw.RAIL_TOP, draw.RAIL_TOP_NARROW], draw.RAIL_STEP_X),
    ("rail_step_narrow_first", "rail", [draw.RAIL_TOP_NARROW, draw.RAIL_TOP], draw.RING_RIGHT - draw.RAIL_STEP_X),
])
def test_rail_over_the_device(drawn, runs, cell, group, tops, step):
    run = runs[group]
    device = run.only_device(cell)

    # the drawn rail steps inside the device's span, in the order given from left to right
    if step is not None:
        assert draw.LEFT < step < strip_right(draw.LEFT)
        drawn_tops = metal1_tops(drawn[1][group], cell, [(draw.LEFT + step) / 2, (step + strip_right(draw.LEFT)) / 2])
        print(f"{cell}: Metal1 top {drawn_tops[0]:.3f} left and {drawn_tops[1]:.3f} right of x = {step:.3f}")
        assert drawn_tops == pytest.approx(tops, abs=0.001)
    hand = min(tops) - draw.RAIL_BOTTOM
    rail = device["rail"]
    print(f"{cell}: HW.RAIL {rail['value']} over x {rail['x0']} to {rail['x1']} at y {rail['y']}, hand {hand:.3f}")
    assert close(rail["value"], hand)
    assert rail["y"] == pytest.approx(draw.TIE_Y, abs=0.001)
    assert (rail["x0"], rail["x1"]) == pytest.approx((draw.LEFT, strip_right(draw.LEFT)), abs=0.001)
    expected = [f"HW.RAIL {cell} {device['device']} {device['model']}: measured {hand:.3f}, limit at least 0.6 um"]
    assert run.findings(cell) == (expected if hand < LIMITS["HW.RAIL"] else [])


@pytest.mark.parametrize("cell, group, near_top, far_height, above", [
    ("near_rail_narrow_below", "rail", draw.RAIL_TOP_NARROW, 2 * draw.BAR, False),
    ("near_rail_narrow_above", "rail", draw.RAIL_TOP_NARROW, 2 * draw.BAR, True),
    ("near_rail_wide_below", "clean", draw.RAIL_TOP, draw.RAIL_TOP_NARROW - draw.RAIL_BOTTOM, False),
    ("near_rail_wide_above", "clean", draw.RAIL_TOP, draw.RAIL_TOP_NARROW - draw.RAIL_BOTTOM, True),
])
def test_nearest_rail_of_two_in_both_orders(runs, cell, group, near_top, far_height, above):
    run = runs[group]
    device = run.only_device(cell)
    middle = draw.BOTTOM + draw.WIDTH / 2

    # rail centres in the cell's own coordinates, flipped about the device's middle when the near rail is above
    def placed(y):
        return 2 * draw.NEAR_FLIP_Y - y if above else y

    near_y, far_y = placed(draw.TIE_Y), placed(draw.FAR_RAIL_Y - draw.BAR + far_height / 2)
    near_height = near_top - draw.RAIL_BOTTOM
    print(f"{cell}: HW.RAIL {device['rail']['value']} at y {device['rail']['y']}; hand {near_height:.3f} "
          f"for the rail at y {near_y:.3f}, {abs(near_y - middle):.3f} from the device, "
          f"not {far_height:.3f} at y {far_y:.3f}, {abs(far_y - middle):.3f} away")
    assert device["y"] == pytest.approx(middle, abs=0.001)
    assert (near_y > middle) == above
    assert abs(near_y - middle) < abs(far_y - middle) - 0.3
    assert min(near_height, far_height) < LIMITS["HW.RAIL"] <= max(near_height, far_height)
    assert close(device["rail"]["value"], near_height)
    assert device["rail"]["y"] == pytest.approx(near_y, abs=0.001)
    expected = [f"HW.RAIL {cell} {device['device']} {device['model']}: measured {near_height:.3f}, "
                f"limit at least 0.6 um"]
    assert run.findings(cell) == (expected if near_height < LIMITS["HW.RAIL"] else [])


# HW.RING
@pytest.mark.parametrize("cell, group, closed, contacts", [
    ("ring_closed", "clean", True, 2),
    ("ring_one_contact", "ring", True, 1),
    ("ring_gap", "ring", False, 0),
])
def test_ring_around_the_device(runs, cell, group, closed, contacts):
    run = runs[group]
    device = run.only_device(cell)
    ring = device["ring"]
    print(f"{cell}: HW.RING closed {ring['closed']}, {ring['contacts']} contact(s), box {ring.get('box')}")
    assert ring["closed"] == closed
    assert ring["contacts"] == contacts
    if closed:
        assert ring["box"] == pytest.approx([0, draw.TIE_Y - draw.BAR / 2, draw.RING_RIGHT,
                                             draw.RING_TOP + draw.BAR], abs=0.001)

    # the tie contacts stay where the gap is cut
    if cell == "ring_gap":
        top = draw.BOTTOM + draw.WIDTH
        assert close(device["tap"]["value"], math.hypot(draw.TIES[0] - HALF - draw.LEFT, top - TIE_TOP))
    value = "open" if not closed else str(contacts)
    expected = [f"HW.RING {cell} {device['device']} {device['model']}: measured {value}, "
                f"limit closed, at least 2 contacts"]
    assert run.findings(cell) == (expected if group == "ring" else [])


@pytest.mark.parametrize("cell, tied", [("nested_tied_outer", "outer"), ("nested_tied_inner", "inner")])
def test_nested_rings_count_the_tied_one(runs, cell, tied):
    run = runs["clean"]
    device = run.only_device(cell)
    ring = device["ring"]
    x0, y0, x1, y1 = draw.NEST_INNER
    boxes = {"outer": [0, draw.TIE_Y - draw.BAR / 2, draw.NEST_RIGHT, draw.NEST_TOP + draw.BAR],
             "inner": [x0, y0, x1, y1]}

    # The deck reports the ring with the most tied contacts of the two around the device, so an
    # untied ring inside or outside the tied one changes nothing.
    row_y = draw.TIE_Y if tied == "outer" else y0 + draw.BAR / 2
    top = draw.NEST_BOTTOM + draw.WIDTH
    right = strip_right(draw.NEST_LEFT)
    hand = max(math.hypot(draw.NEST_TIES[0] - HALF - draw.NEST_LEFT, top - row_y - HALF),
               math.hypot(right - draw.NEST_TIES[-1] - HALF, top - row_y - HALF))
    print(f"{cell}: HW.RING closed {ring['closed']} in {ring['rings']} ring(s), {ring['contacts']} contact(s), "
          f"box {ring['box']}; HW.TAP {device['tap']['value']}, hand {hand:.4f} to the {tied} ring's ties")
    assert ring["closed"] and ring["rings"] == 2
    assert ring["contacts"] == len(draw.NEST_TIES) == LIMITS["HW.RING"]
    assert ring["box"] == pytest.approx(boxes[tied], abs=0.001)
    assert close(device["tap"]["value"], hand)
    assert run.findings(cell) == []


# limits from the rule table
def table_with_tap_limit(folder, limit):
    text = TABLE.read_text()
    changed, count = re.subn(r'(name = "HW\.TAP"\n(?:[^\[].*\n)*?limit = )[0-9.]+', rf"\g<1>{limit}", text)
    assert count == 1, f"{TABLE}: no HW.TAP limit to change"
    path = folder / "hardening.toml"
    path.write_text(changed)
    given, moved = load_rules(TABLE), load_rules(path)
    assert moved["HW.TAP"].limit == limit
    assert all(moved[name] == rule for name, rule in given.items() if name != "HW.TAP")
    return path


@pytest.mark.parametrize("cell, group, limit", [("tap_inside", "clean", 1.98), ("tap_past", "tap", 2.02)])
def test_tap_limit_comes_from_the_table(drawn, runs, tmp_path, cell, group, limit):
    table = table_with_tap_limit(tmp_path, limit)
    moved = harden(drawn[1][group], tmp_path / "out", "--rules", str(table), "--top", cell)
    device = moved.only_device(cell)
    before = runs[group].only_device(cell)["tap"]["value"]
    print(f"{cell}: HW.TAP {device['tap']['value']} (at limit 2.0: {before}); limit {limit}: {moved.summary}")
    assert device["tap"]["value"] == before
    assert moved.report["limits"]["HW.TAP"] == limit
    fires = device["tap"]["value"] > limit
    assert fires == (group == "clean")
    assert moved.status == (1 if fires else 0)
    expected = [f"HW.TAP {cell} {device['device']} {device['model']}: measured {before:.3f}, limit at most {limit:g} um"]
    assert moved.findings(cell) == (expected if fires else [])
    assert (runs[group].findings(cell) != []) == (not fires)


# errors
def test_missing_gds_exits_2(tmp_path):
    gds = tmp_path / "nokit_missing.gds"
    run = harden(gds, tmp_path / "out")
    assert run.status == 2
    assert str(gds) in run.stderr


def test_missing_top_cell_exits_2(drawn, tmp_path):
    _, paths = drawn
    run = harden(paths["cnt"], tmp_path / "out", "--top", "nokit_cell")
    assert run.status == 2
    assert str(paths["cnt"]) in run.stderr and "nokit_cell" in run.stderr


def test_garbled_rule_table_exits_2(drawn, tmp_path):
    _, paths = drawn
    run = harden(paths["cnt"], tmp_path / "out", "--rules", str(GARBLED))
    assert run.status == 2
    assert str(GARBLED) in run.stderr


def test_out_dir_that_is_a_file_exits_2(tmp_path):
    blocker = tmp_path / "taken"
    blocker.write_text("")
    run = harden(PROJECT_GDS, blocker)
    assert run.status == 2
    assert str(blocker) in run.stderr


# ties and rails that the deck must not take for the supply's
def test_side_strap_keeps_the_rail(runs):
    device = runs["clean"].only_device("side_strap")
    print(f"side_strap: RAIL {device['rail']['value']}, ring contacts {device['ring']['contacts']}")
    assert close(device["rail"]["value"], draw.RAIL_TOP - draw.RAIL_BOTTOM)
    assert device["ring"]["contacts"] == len(draw.TIES) + len(draw.SIDE_CONTACTS)


def test_floating_ring_is_no_tie(runs):
    run = runs["floating"]
    device = run.only_device("floating_ring")
    right = strip_right(draw.LEFT)
    top = draw.FLOAT_BOTTOM + draw.WIDTH

    # farthest corner to the nearest contact of the tie strip under the rail
    hand = max(math.hypot(max(draw.TIES[0] - HALF - draw.LEFT, 0), top - TIE_TOP),
               math.hypot(max(right - (draw.TIES[-1] + HALF), 0), top - TIE_TOP))
    print(f"floating_ring: HW.TAP {device['tap']['value']} (hand {hand:.4f}), ring {device['ring']}")
    assert run.status == 1
    assert run.summary.endswith("rules: HW.RING, HW.TAP.")
    assert close(device["tap"]["value"], hand)
    assert device["ring"]["closed"] and device["ring"]["contacts"] == 0
    assert close(device["rail"]["value"], draw.RAIL_TOP - draw.RAIL_BOTTOM)


def test_unlabelled_rail_is_no_rail(runs):
    run = runs["unlabelled"]
    device = run.only_device("unlabelled_rail")
    print(f"unlabelled_rail: {run.summary}")
    assert run.status == 1
    assert run.summary.endswith("rules: HW.RAIL, HW.RING, HW.TAP.")
    assert device["rail"]["value"] is None and device["tap"]["value"] is None


def test_gate_of_no_known_mos_exits_2(runs):
    run = runs["unclaimed"]
    assert run.status == 2
    assert "harden_unclaimed.gds" in run.stderr and "pmos_without_well" in run.stderr


@pytest.mark.parametrize("group, cell, missed, gates", [("undeviced", "gate_without_diffusion", 1, 1),
                                                        ("one_sided", "gate_at_diffusion_end", 1, 2)])
def test_gate_that_gives_no_mos_exits_2(drawn, runs, group, cell, missed, gates):
    layout = db.Layout()
    layout.read(str(drawn[1][group]))
    names = sorted(c.name for c in layout.top_cells())
    run = runs[group]
    print(f"{group}: top cells {names}, exit {run.status}: {run.stderr.strip()}")
    assert names == sorted(case.__name__ for case in draw.GROUPS[group])
    assert run.status == 2
    assert f"harden_{group}.gds" in run.stderr
    assert f"{cell}: no MOS was extracted for {missed} of its {gates} gate(s)" in run.stderr


def deck_command(gds, out_dir):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    rules = load_rules(TABLE)
    variables = {"input": gds, "report": out_dir / "deck.json", "table": out_dir / "deck.csv",
                 "markers": out_dir / "deck.lyrdb", "netlist": out_dir / "deck.spice", **deck_variables(rules)}
    command = [klayout, "-b", "-r", str(DECK)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    return command, [variables[key] for key in ("report", "table", "markers", "netlist")]


@pytest.mark.parametrize("kind", ["garbage", "truncated"])
def test_deck_refuses_an_unreadable_gds(drawn, tmp_path, kind):
    gds = tmp_path / f"unreadable_{kind}.gds"
    if kind == "garbage":
        gds.write_bytes(bytes(range(256)) * 8)
    else:
        gds.write_bytes(drawn[1]["clean"].read_bytes()[:2000])
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    command, outputs = deck_command(gds, out_dir)
    print(f"running klayout -b -r {DECK.relative_to(ROOT)} on {gds.name} ({gds.stat().st_size} bytes)")
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    said = (done.stdout + done.stderr).strip().splitlines()
    print(f"  exit {done.returncode}: {said[0] if said else ''}")
    assert done.returncode != 0
    assert f"{gds}: cannot be read as a layout" in done.stdout + done.stderr
    assert [path for path in outputs if path.exists()] == []
    assert list(out_dir.iterdir()) == []


# the project's cell
@pytest.fixture(scope="module")
def project(tmp_path_factory):
    if not PROJECT_GDS.is_file():
        return None
    return harden(PROJECT_GDS, tmp_path_factory.mktemp("project"))


@pytest.fixture(scope="module")
def project_layers():
    if not PROJECT_GDS.is_file():
        return None
    layout = db.Layout()
    layout.read(str(PROJECT_GDS))
    top = layout.cell(PROJECT_CELL)

    def region(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ, gatpoly, psd, nwell = region(1).merged(), region(5).merged(), region(14).merged(), region(31).merged()
    gates = gatpoly & activ
    contacts = [db.Region(shape) for shape in region(6).each()]
    diffusions = {"sg13_lv_nmos": (activ - psd - nwell) - gatpoly, "sg13_lv_pmos": (activ & psd & nwell) - gatpoly}
    boundary = region(189, 4).bbox()
    return {"gates": gates, "contacts": contacts, "diffusions": diffusions, "width": boundary.width() * layout.dbu,
            "dbu": layout.dbu}


def device_diffusions(layers, device):
    """Source and drain polygons of one MOS, found from its gate under the device point."""
    dbu = layers["dbu"]
    point = db.Point(round(device["x"] / dbu), round(device["y"] / dbu))
    gate = [p for p in layers["gates"].each() if p.inside(point)]
    assert len(gate) == 1, f"{device['device']}: {len(gate)} gates under ({device['x']}, {device['y']})"
    return list(layers["diffusions"][device["model"]].interacting(db.Region(gate[0])).each())


def test_project_cell_is_clean(project):
    assert project is not None, MISSING_PROJECT
    print(f"{PROJECT_CELL}: {project.summary}")
    assert project.status == 0, project.stdout + project.stderr
    assert project.summary.startswith("harden: 0 finding(s) on ")
    assert project.summary.endswith("rules: none.")
    assert project.findings() == [] and project.report["findings"] == []
    assert project.report["devices"]


def test_project_tap_by_hand(project, project_layers):
    assert project is not None, MISSING_PROJECT
    device = next(d for d in project.devices(PROJECT_CELL) if d["model"] == "sg13_lv_nmos")

    # tie contacts of the substrate row nearest the device, as the conventions place them
    rows = [(y0 + y1) / 2 for _, well, y0, y1 in cv.TIES if well == "sub"]
    row = min(rows, key=lambda y: abs(y - device["y"]))
    width = project_layers["width"]
    count = round((width - 2 * cv.TIE_CONTACT_OFFSET) / cv.TIE_CONTACT_PITCH) + 1
    ties = [cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(count)]
    half = RULE["Cnt.a"] / 2
    dbu = project_layers["dbu"]

    # check the drawn row holds just these contacts
    placed = sorted(c.bbox().center().x * dbu for c in project_layers["contacts"]
                   if abs(c.bbox().center().y * dbu - row) < 0.001)
    assert placed == pytest.approx(ties, abs=0.001)
    assert all(abs(c.bbox().width() * dbu - 2 * half) < 0.001 for c in project_layers["contacts"])

    def distance(x, y):
        return min(math.hypot(max(abs(x - t) - half, 0), max(abs(y - row) - half, 0)) for t in ties)

    # farthest point: a corner or a point between two contacts, on a diffusion edge
    hand, where = 0.0, None
    for polygon in device_diffusions(project_layers, device):
        assert polygon.is_box(), f"{device['device']}: diffusion {polygon} is not a box"
        box = polygon.bbox()
        x0, x1, y0, y1 = box.left * dbu, box.right * dbu, box.bottom * dbu, box.top * dbu
        xs = [x0, x1] + [(a + b) / 2 for a, b in zip(ties, ties[1:]) if x0 < (a + b) / 2 < x1]
        for x in xs:
            for y in (y0, y1):
                if distance(x, y) > hand:
                    hand, where = distance(x, y), (x, y)
    print(f"{PROJECT_CELL} {device['device']} at x = {device['x']}: HW.TAP {device['tap']['value']} "
          f"at {device['tap']['point']}, hand {hand:.4f} at ({where[0]:.3f}, {where[1]:.3f}) "
          f"from {count} tie contacts at y = {row}")
    assert close(device["tap"]["value"], hand)


def lower_pmos_strip(stick):
    return next(s for s in stick.strips if s.kind == "pmos" and s.half == "lower")


@pytest.mark.parametrize("index", range(len(lower_pmos_strip(load("stick", PROJECT_STICK).CELL).gates)))
def test_project_pmos_tap_by_hand(project, project_layers, index):
    assert project is not None, MISSING_PROJECT
    stick = load("stick", PROJECT_STICK).CELL
    strip = lower_pmos_strip(stick)
    gates, half_gate = strip.gates, strip.length / 2

    # the strip's source and drain boxes, from the stick and the PMOS row under the edge implant
    top = cv.PSD_EDGE[0][1] - RULE["pSD.i"]
    bottom = top - strip.width
    edges = [gates[0] - half_gate - strip.end] + [x for g in gates for x in (g - half_gate, g + half_gate)] \
        + [gates[-1] + half_gate + strip.end]
    spans = list(zip(edges[::2], edges[1::2]))
    boxes = spans[index:index + 2]
    device = next(d for d in project.devices(PROJECT_CELL)
                  if d["model"] == "sg13_lv_pmos" and abs(d["x"] - gates[index]) < 0.001 and d["y"] < cv.ROW_HEIGHT)
    dbu = project_layers["dbu"]
    drawn_boxes = sorted((p.bbox().left * dbu, p.bbox().right * dbu, p.bbox().bottom * dbu, p.bbox().top * dbu)
                         for p in device_diffusions(project_layers, device))
    hand_boxes = [(x0, x1, bottom, top) for x0, x1 in boxes]
    assert [v for box in drawn_boxes for v in box] == pytest.approx([v for box in hand_boxes for v in box], abs=0.001)

    # the NWell tie row and its contacts, as the conventions place them outside the stick's tie gaps
    row = next((y0 + y1) / 2 for _, well, y0, y1 in cv.TIES if well == "nwell")
    width = stick.sites * cv.SITE_WIDTH
    assert width == pytest.approx(project_layers["width"], abs=0.001)
    count = round((width - 2 * cv.TIE_CONTACT_OFFSET) / cv.TIE_CONTACT_PITCH) + 1
    half = RULE["Cnt.a"] / 2
    clear = half + RULE["Cnt.c"]
    ties = [x for x in (cv.TIE_CONTACT_OFFSET + k * cv.TIE_CONTACT_PITCH for k in range(count))
            if all(x + clear <= g0 + 0.001 or x - clear >= g1 - 0.001 for g0, g1 in stick.tie_gaps)]
    count = len(ties)
    placed = sorted(c.bbox().center().x * dbu for c in project_layers["contacts"]
                    if abs(c.bbox().center().y * dbu - row) < 0.001)
    assert placed == pytest.approx(ties, abs=0.001)

    def distance(x, y):
        return min(math.hypot(max(abs(x - t) - half, 0), max(abs(y - row) - half, 0)) for t in ties)

    # farthest point: on the bottom edge, away from the row, at a corner or between two contacts
    hand, where = 0.0, None
    for x0, x1 in boxes:
        for x in [x0, x1] + [(a + b) / 2 for a, b in zip(ties, ties[1:]) if x0 < (a + b) / 2 < x1]:
            if distance(x, bottom) > hand:
                hand, where = distance(x, bottom), (x, bottom)
    print(f"{PROJECT_CELL} {device['device']} PMOS at x = {device['x']}: HW.TAP {device['tap']['value']} "
          f"at {device['tap']['point']}, hand {hand:.4f} at ({where[0]:.3f}, {where[1]:.3f}) "
          f"from {count} NWell tie contacts at y = {row:.3f}")
    assert close(device["tap"]["value"], hand)
    assert device["tap"]["point"][1] == pytest.approx(bottom, abs=0.001)


def test_project_cnt_by_count(project, project_layers):
    assert project is not None, MISSING_PROJECT
    dbu = project_layers["dbu"]
    checked = 0
    for device in project.devices(PROJECT_CELL):
        diffusions = device_diffusions(project_layers, device)
        counts = []
        for node in device["cnt"]["nodes"]:
            match = [p for p in diffusions if abs(p.bbox().left * dbu - node["x0"]) < 0.001
                     and abs(p.bbox().right * dbu - node["x1"]) < 0.001]
            assert len(match) == 1, f"{device['device']}: node {node['x0']} to {node['x1']} matches {len(match)} diffusions"

            # count the Cont squares wholly inside the diffusion
            inside = sum(1 for contact in project_layers["contacts"] if (contact - db.Region(match[0])).is_empty())
            assert node["contacts"] == inside, f"{device['device']}: node at x {node['x0']} to {node['x1']}"
            if not node["internal"]:
                counts.append(inside)
                checked += 1
        print(f"{PROJECT_CELL} {device['device']} {device['model']}: HW.CNT {device['cnt']['value']}, "
              f"Cont per contacted node {counts}")
        assert len(device["cnt"]["nodes"]) == len(diffusions)
        assert device["cnt"]["value"] == (min(counts) if counts else None)
    assert checked > 0
