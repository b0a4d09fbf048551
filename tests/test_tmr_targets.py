# Area and delay targets of hiward_tmrdfrq_1 against TMR registers of kit cells

from pathlib import Path

import pytest

from hiward import datasheet
from hiward.liberty import middle_entry, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "hiward_tmrdfrq_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
AREA_TARGET = 4.5


def library(corner):
    return read_liberty(ROOT / "lib" / f"hiward_{corner}.lib")


@pytest.mark.xfail(strict=True, reason="miss:tmrdfrq_1_area in signoff/pending: 83 sites, 5.72 times "
                                       "sg13g2_dfrbp_1 against a target of 4.5")
def test_area_within_its_target():
    own = float(library(CORNERS[0]).cells[CELL].group.attributes["area"])
    kit = read_liberty(datasheet.expand(Path(datasheet.KIT_LIB_DIR) / datasheet.KIT_LIB_NAME.format(
        corner=CORNERS[0])))
    flop = float(kit.cells[datasheet.KIT_FLOP].group.attributes["area"])
    print(f"{CELL}: {own:.2f} um2, {own / flop:.2f} times {datasheet.KIT_FLOP} ({flop:.2f} um2), target {AREA_TARGET}")
    assert own / flop <= AREA_TARGET


@pytest.mark.xfail(strict=True, reason="miss:tmrdfrq_1_delay in signoff/pending: CLK to Q rises 1.14 times "
                                       "later than the kit register's CLK to voted Q at both corners")
@pytest.mark.parametrize("corner", CORNERS)
def test_clock_to_q_within_the_kit_register(corner):
    own = library(corner)
    arc = next(timing for timing in own.cells[CELL].pins["Q"].timing if timing.timing_type == "rising_edge")
    point = {}
    for edge in ("rise", "fall"):
        value, slew, load = middle_entry(arc.tables[f"cell_{edge}"])
        point[edge] = value * own.time_ns * 1000
    _, slew, load = middle_entry(arc.tables["cell_rise"])
    corners = {corner: {"path": str(own.path), "figures": {"delays": [{"slew_ns": slew, "load_pf": load}]}}}
    kit = datasheet.kit_registers(corners, CELL, datasheet.KIT_LIB_DIR,
                                  {corner: ROOT / "lib" / f"hiward_{corner}.lib"})[corner]["registers"]["kit"]
    ratios = {}
    for edge in ("rise", "fall"):
        ratios[edge] = point[edge] / kit[edge]["total"]
        print(f"{corner}: CLK to Q {edge} {point[edge]:.1f} ps at {slew} ns and {load} pF, kit register "
              f"{kit[edge]['total']:.1f} ps, ratio {ratios[edge]:.3f}")
    assert max(ratios.values()) <= 1
