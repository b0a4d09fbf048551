# Input loads of the voter

from pathlib import Path

import pytest

from hiward.liberty import read_liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "hiward_maj3_1"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]

# largest difference of the input loads, in pF
LOAD_MATCH_PF = 0.0003


def input_loads(corner):
    cell = read_liberty(ROOT / "lib" / f"hiward_{corner}.lib").cells[CELL]
    return {name: cell.pins[name].capacitance for name in ("A", "B", "C")}


def spread(loads):
    return max(loads.values()) - min(loads.values())


def test_spread_in_both_orders():
    assert spread({"A": 0.0051, "B": 0.0050, "C": 0.0050}) == pytest.approx(0.0001)
    assert spread({"A": 0.0050, "B": 0.0050, "C": 0.0051}) == pytest.approx(0.0001)


def test_spread_just_past_the_limit():
    assert spread({"A": 0.0053, "B": 0.0050, "C": 0.0050}) <= LOAD_MATCH_PF + 1e-12
    assert spread({"A": 0.0050, "B": 0.00531, "C": 0.0050}) > LOAD_MATCH_PF


@pytest.mark.parametrize("corner", CORNERS)
def test_voter_inputs_load_alike(corner):
    loads = input_loads(corner)
    print(f"{corner}: " + ", ".join(f"{name} {1000 * value:.2f} fF" for name, value in loads.items()))
    assert spread(loads) <= LOAD_MATCH_PF
