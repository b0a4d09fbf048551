# Flop characterisation: its description and decks

from pathlib import Path

import pytest

from hiward import sequential
from hiward.sequential import Flop, SequentialError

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


def test_constraints_are_tables_and_pulse_widths_take_the_fastest_edges():
    found = {check.name: (related, constrained) for check, related, constrained in sequential.checks(FLOP)}
    grid = (sequential.CONSTRAINT_SLEWS, sequential.CONSTRAINT_SLEWS)
    assert [name for name in found] == ["setup_rise", "hold_rise", "setup_fall", "hold_fall", "recovery_rise",
                                        "removal_rise", "clock_high_rise", "clock_low_fall", "clear_low_fall"]
    assert all(found[name] == grid for name in list(found)[:6])
    assert all(found[name] == ((sequential.SLEWS[0],), (sequential.SLEWS[0],)) for name in list(found)[6:])


def test_constraint_grid_reaches_the_max_transition():
    assert sequential.MAX_TRANSITION == sequential.CONSTRAINT_SLEWS[-1]
    assert sequential.CONSTRAINT_SLEWS == tuple(sorted(set(sequential.CONSTRAINT_SLEWS)))
    assert sequential.CONSTRAINT_SLEWS[0] == sequential.SLEWS[0]


def test_held_states_of_a_flop():
    states = sequential.leakage_states(FLOP)
    print(states)
    assert len(states) == 12
    assert all(stored == 0 for clear, _, _, stored in states if not clear)


def test_pwl_steps_are_centred_and_skip_repeats():
    text = sequential.pwl("d", 1.2, 0, [(1.0, 1), (2.0, 1), (3.0, 0)], 0.2)
    assert text == "vd d 0 pwl(0 0 9e-10 0 1.1e-09 1.2 2.9e-09 1.2 3.1e-09 0)"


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
