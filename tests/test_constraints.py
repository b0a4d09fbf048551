# Flop constraint searches: checks, sources, predictions and the lattice search

import math
import re
from pathlib import Path

import pytest

from hiward import characterise, constraints, spice
from hiward.constraints import Check, ConstraintError
from hiward.sequential import Flop

FLOP = Flop("CLK", "D", "RESET_B")
CELL = characterise.Cell("hiward_tmrdfrq_1", ("D", "CLK", "RESET_B"), ("Q",), None, Path("absent.spice"),
                         ("D", "CLK", "RESET_B", "Q", "VDD", "VSS"), 1.0, flop=FLOP)
CORNER = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25, "typ", "typ")
SLEWS = (0.0186, 0.0966, 0.174, 0.3294)


def test_every_constraint_and_pulse_width_of_a_flop():
    found = [(check.kind, check.edge, check.timing_type, check.pin, check.related)
             for check in constraints.constraint_checks(FLOP) + constraints.width_checks(FLOP)]
    assert found == [
        ("setup", "rise", "setup_rising", "D", "CLK"), ("hold", "rise", "hold_rising", "D", "CLK"),
        ("setup", "fall", "setup_rising", "D", "CLK"), ("hold", "fall", "hold_rising", "D", "CLK"),
        ("recovery", "rise", "recovery_rising", "RESET_B", "CLK"),
        ("removal", "rise", "removal_rising", "RESET_B", "CLK"),
        ("clock_high", "rise", "min_pulse_width", "CLK", "CLK"),
        ("clock_low", "fall", "min_pulse_width", "CLK", "CLK"),
        ("clear_low", "fall", "min_pulse_width", "RESET_B", "RESET_B")]


# sources

def pwl_times(line, gap, rc, rp):
    """Return the times in ns of a PWL source line at a margin in ps and the two ramps in ns."""
    times = []
    for expression in re.findall(r"\{(.*?)\}", line):
        times.append(eval(expression, {}, {"gap": gap, "rc": rc, "rp": rp}) * 1e9)
    return times


def all_checks():
    return constraints.constraint_checks(FLOP) + constraints.width_checks(FLOP)


@pytest.mark.parametrize("check", all_checks(), ids=lambda check: check.name)
def test_sources_rise_in_time_over_every_bracket(check):
    most = constraints.ramp_of(SLEWS[-1])
    plan = constraints.timeline(check, most)
    low, high = constraints.FIRST_BRACKETS[check.kind]
    widths = check.timing_type == "min_pulse_width"
    ramps = [constraints.ramp_of(SLEWS[0])] if widths else [constraints.ramp_of(slew) for slew in SLEWS]
    for steps in (plan.data, plan.clock, plan.clear):
        line = constraints.source("x", 1.2, steps)
        for gap in (low, high, constraints.AMPLE * 1000):
            for rc in ramps:
                for rp in ramps:
                    times = pwl_times(line, gap, rc, rp)
                    assert times == sorted(times) and (not times or times[0] > 0), (check.name, gap, rc, rp, line)
    print(f"{check.name}: event at {plan.event:g} ns, Q to {plan.value}, judged by {plan.judge}")


def test_source_step_at_zero_sets_the_start():
    line = constraints.source("D", 1.2, ((0.0, 1, 0.031), (2.0, 0, "rp")))
    assert line == "vd d 0 pwl(0 1.2 {((2.0)-(rp)/2)*1e-9} 1.2 {((2.0)+(rp)/2)*1e-9} 0)"


def test_unknown_check_fails():
    with pytest.raises(ConstraintError, match="unknown check"):
        constraints.timeline(Check("skew", "rise", "skew_rising", "D", "CLK"), 1.0)


# predictions

def test_predictions_follow_the_entries_found_before():
    related, constrained = (0.1, 0.2, 0.4), (0.1, 0.3, 0.4)
    found = {entry: (guess, reach) for entry, guess, reach in constraints.predictions(related, constrained)}
    assert list(found)[:4] == [(0, 0), (0, 1), (0, 2), (1, 0)]
    assert found[0, 0] == (None, None)
    assert found[0, 1] == ("$m_0_0", constraints.NEAR_ONE)
    assert found[1, 0] == ("$m_0_0", constraints.NEAR_ONE)

    # a line through the two before, by slew, along the row and along the column
    assert found[0, 2] == ("$m_0_1 + ($m_0_1 - $m_0_0) * 0.5", constraints.NEAR_LINE)
    assert found[2, 0] == ("$m_1_0 + ($m_1_0 - $m_0_0) * 2", constraints.NEAR_LINE)
    assert found[2, 1] == ("$m_1_1 + $m_2_0 - $m_1_0", constraints.NEAR_PLANE)


# the lattice search, run in ngspice on a stand-in judge

def search_deck(limit, fail, held, reach):
    probe = ["let tried = tried + 1", "set passed = 0", f"if $probe >= {limit}", "  set passed = 1", "end"]
    lines = ["* lattice search on a stand-in judge", "v1 a 0 1", "r1 a 0 1", ".control", "op", "let tried = 0",
             f"set fail = {fail}", f"set held = {held}", f"set reach = {reach}"]
    lines += constraints.search_lines("m", probe)
    lines += ['echo "tried = $&tried"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("limit, fail, held, reach", [
    (37, 0, 100, 50), (1, 0, 100, 50), (100, 0, 100, 50), (-13, -40, 8, 24), (-39, -40, 8, 24),
])
def test_search_inside_its_bracket(tmp_path, limit, fail, held, reach):
    values = spice.run(search_deck(limit, fail, held, reach), tmp_path, ("m", "m_fail", "tried"))
    print(f"limit {limit} in ({fail}, {held}]: {values}")
    assert (values["m"], values["m_fail"]) == (limit, limit - 1)
    assert values["tried"] <= math.ceil(math.log2(held - fail)) + 1


@pytest.mark.parametrize("limit, fail, held, reach", [
    (101, 0, 100, 50), (0, 0, 100, 50), (-200, 0, 100, 50), (500, -8, 8, 8),
])
def test_search_widens_a_bracket_that_missed(tmp_path, limit, fail, held, reach):
    values = spice.run(search_deck(limit, fail, held, reach), tmp_path, ("m", "m_fail", "tried"))
    print(f"limit {limit} outside ({fail}, {held}]: {values}")
    assert (values["m"], values["m_fail"]) == (limit, limit - 1)


def test_search_gives_up_after_its_widenings(tmp_path):
    # 8 ps doubled six times reaches 1 ns either way, short of this limit
    deck = search_deck(5000, -8, 8, 8)
    with pytest.raises(spice.SimulationError, match="measurement missing: m, m_fail"):
        spice.run(deck, tmp_path, ("m", "m_fail", "tried"))


# the deck of a table

def test_table_deck_searches_every_entry_once():
    check = constraints.constraint_checks(FLOP)[0]
    deck, names = constraints.table_deck(lambda *args: ["* title", ".option reltol=1e-4"], lambda steps: steps,
                                         CELL, FLOP, CORNER, check, SLEWS, SLEWS, 0.0648)
    print(deck[:600])
    assert constraints.OPTIONS in deck and "reltol=1e-4" not in deck
    assert names[-1] == "transients"
    assert sorted(name for name in names if re.fullmatch(r"m_\d_\d", name)) == [
        f"m_{i}_{j}" for i in range(4) for j in range(4)]
    assert [name for name in names if name.startswith("delay_")] == [f"delay_{i}" for i in range(4)]
    assert deck.count(f"if $rounds > {constraints.WIDENINGS}") == 16


def test_removal_deck_has_no_reference_delay():
    check = constraints.constraint_checks(FLOP)[5]
    deck, names = constraints.table_deck(lambda *args: ["* title"], lambda steps: steps, CELL, FLOP, CORNER, check,
                                         SLEWS[:2], SLEWS[:2], 0.0648)
    assert check.kind == "removal" and not any(name.startswith("delay_") for name in names)
    assert "set watch" in deck


# reading a table back

def table_values(rows):
    values = {}
    for i, row in enumerate(rows):
        for j, (held, failed) in enumerate(row):
            values[f"m_{i}_{j}"], values[f"m_{i}_{j}_fail"] = held, failed
    return values


def test_table_read_in_ns_over_the_related_slew():
    check = constraints.constraint_checks(FLOP)[0]
    values = table_values([[(52, 51), (-7, -8)], [(130, 129), (0, -1)]])
    rows = constraints.read_table(check, values, (0.1, 0.3), (0.1, 0.3), "run")
    assert rows == [[0.052, -0.007], [0.13, 0.0]]


@pytest.mark.parametrize("rows, message", [
    ([[(52, 50)]], "not one step apart"),
    ([[(52, 53)]], "not one step apart"),
])
def test_table_with_an_open_bracket_fails(rows, message):
    check = constraints.constraint_checks(FLOP)[0]
    with pytest.raises(ConstraintError, match=message):
        constraints.read_table(check, table_values(rows), (0.1,), (0.1,), "run")


def test_table_with_a_missing_entry_fails():
    check = constraints.constraint_checks(FLOP)[0]
    values = table_values([[(52, 51)]])
    with pytest.raises(ConstraintError, match="no m_0_1"):
        constraints.read_table(check, values, (0.1,), (0.1, 0.3), "run")


def test_margin_beyond_the_reference_fails():
    check = constraints.constraint_checks(FLOP)[0]
    values = table_values([[(2001, 2000)]])
    with pytest.raises(ConstraintError, match="beyond the reference"):
        constraints.read_table(check, values, (0.1,), (0.1,), "run")
