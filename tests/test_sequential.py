# Flop characterisation: its description, decks and searches

from pathlib import Path

import pytest

from hiward import characterise, sequential
from hiward.sequential import Flop, Search, SequentialError

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ("D", "CLK", "RESET_B")
FLOP = Flop("CLK", "D", "RESET_B")


def test_flop_of_the_cell_toml():
    table = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert sequential.read_flop(table, INPUTS, "cell.toml") == FLOP


@pytest.mark.parametrize("table, message", [
    ({"next_state": "D", "clear": "!RESET_B"}, "has no clocked_on"),
    ({"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"}, "is not an active-low input"),
    ({"clocked_on": "CK", "next_state": "D", "clear": "!RESET_B"}, "names CK, which is not an input"),
    ({"clocked_on": "CLK", "next_state": "CLK", "clear": "!RESET_B"}, "a clock, a data and a clear input"),
    ("CLK", "is not a table"),
])
def test_garbled_flop_fails_naming_the_file(table, message):
    with pytest.raises(SequentialError) as caught:
        sequential.read_flop(table, INPUTS, "cells/trial/cell.toml")
    print(caught.value)
    assert str(caught.value).startswith("cells/trial/cell.toml: ") and message in str(caught.value)


def test_every_constraint_and_pulse_is_searched():
    found = [(search.kind, search.edge, search.timing_type, search.pin, search.related)
             for search in sequential.searches(FLOP)]
    assert found == [
        ("setup", "rise", "setup_rising", "D", "CLK"), ("hold", "rise", "hold_rising", "D", "CLK"),
        ("setup", "fall", "setup_rising", "D", "CLK"), ("hold", "fall", "hold_rising", "D", "CLK"),
        ("recovery", "rise", "recovery_rising", "RESET_B", "CLK"),
        ("removal", "rise", "removal_rising", "RESET_B", "CLK"),
        ("clock_high", "rise", "min_pulse_width", "CLK", "CLK"),
        ("clock_low", "fall", "min_pulse_width", "CLK", "CLK"),
        ("clear_low", "fall", "min_pulse_width", "RESET_B", "RESET_B")]


def test_pulse_widths_are_searched_with_the_fastest_edges():
    for search in sequential.searches(FLOP):
        expected = sequential.SLEWS[0] if search.timing_type == "min_pulse_width" else sequential.SLEWS[2]
        assert sequential.search_slew(search) == expected


def test_held_states_of_a_flop():
    states = sequential.leakage_states(FLOP)
    print(states)
    assert len(states) == 12
    assert all(stored == 0 for clear, _, _, stored in states if not clear)


SETUP = Search("setup", "rise", "setup_rising", "D", "CLK")


@pytest.mark.parametrize("held, failed", [(0.125, 0.10625), (0.50 - 0.6 / 32, 0.50 - 0.6 / 16)])
def test_search_value_inside_the_bracket(held, failed):
    values = {"setup_rise": held, "setup_rise_fail": failed}
    assert sequential.search_value(SETUP, values, "run") == held


def test_search_that_never_held_inside_its_bracket_fails():
    values = {"setup_rise": 0.5, "setup_rise_fail": 0.48125}
    with pytest.raises(SequentialError, match="held only at the end of its bracket"):
        sequential.search_value(SETUP, values, "run")


def test_search_that_never_failed_fails():
    values = {"setup_rise": -0.1 + 0.6 / 32, "setup_rise_fail": -0.1}
    with pytest.raises(SequentialError, match="never failed"):
        sequential.search_value(SETUP, values, "run")


def test_pwl_steps_are_centred_and_skip_repeats():
    text = sequential.pwl("d", 1.2, 0, [(1.0, 1), (2.0, 1), (3.0, 0)], 0.2)
    assert text == "vd d 0 pwl(0 0 9e-10 0 1.1e-09 1.2 2.9e-09 1.2 3.1e-09 0)"


def test_search_deck_is_bounded_by_its_count():
    cell = characterise.Cell("hiward_tmrdfrq_1", INPUTS, ("Q",), None, Path("absent.spice"),
                             ("D", "CLK", "RESET_B", "Q", "VDD", "VSS"), 1.0, flop=FLOP)
    corner = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25, "typ", "typ")
    deck, names = sequential.search_deck(lambda *args: ["* title"], lambda steps: steps, cell, FLOP, corner, SETUP)
    print(deck)
    assert names == ("setup_rise", "setup_rise_fail")
    assert deck.count("tran 1e-12") == 2 and f"repeat {sequential.SEARCH_STEPS}" in deck
    assert sequential.SEARCH_STEPS + 1 <= 6


def edge_values(first, last):
    return {"dr0": 3e-10, "sr0": 1e-10, "qir0": -1e-15, "qsr0": -2e-14, "iir0": 0.0, "isr0": 0.0,
            "vbr0": first, "ver0": last}


def test_edge_figures_of_a_full_swing():
    delay, slew, energy, charge = sequential.edge_figures(edge_values(0.0, 1.2), "r0", 1.2, 0.001, 5e-9, True, True)
    print(delay, slew, energy, charge)
    assert (round(delay, 6), round(slew, 6)) == (0.3, 0.1)
    assert abs(energy - (1.2 * 2e-14 - 1e-15 * 1.2 * 1.2) * 1e12) < 1e-9


@pytest.mark.parametrize("first, last", [(0.02, 1.2), (0.0, 1.18), (1.2, 0.0)])
def test_edge_that_does_not_swing_rail_to_rail_fails(first, last):
    with pytest.raises(SequentialError, match="not from the other rail"):
        sequential.edge_figures(edge_values(first, last), "r0", 1.2, 0.001, 5e-9, True, True)
