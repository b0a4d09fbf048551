# Input loads of the voter

from pathlib import Path

import pytest

from hiward.liberty_read import read_liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "hiward_maj3_1"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]

# largest difference of the input loads, in pF
LOAD_MATCH_PF = 0.0001


def input_loads(corner):
    cell = read_liberty(ROOT / "lib" / f"hiward_{corner}.lib").cells[CELL]
    return {name: cell.pins[name].capacitance for name in ("A", "B", "C")}


def spread(loads):
    return max(loads.values()) - min(loads.values())


def test_spread_in_both_orders():
    assert spread({"A": 0.0051, "B": 0.0050, "C": 0.0050}) == pytest.approx(0.0001)
    assert spread({"A": 0.0050, "B": 0.0050, "C": 0.0051}) == pytest.approx(0.0001)


@pytest.mark.xfail(strict=True, reason="miss:maj3_1_input_loads in signoff/pending: "
                   "the drawn wiring loads A more than B and C")
@pytest.mark.parametrize("corner", CORNERS)
def test_voter_inputs_load_alike(corner):
    loads = input_loads(corner)
    print(f"{corner}: " + ", ".join(f"{name} {1000 * value:.2f} fF" for name, value in loads.items()))
    assert spread(loads) <= LOAD_MATCH_PF
