# TMR flop constraints away from their table points

from pathlib import Path

import pytest

from hiward import bench
from hiward.characterise import load_corner
from hiward.liberty import LibertyError, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "hiward_tmrdfrq_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIMITS = ROOT / "signoff" / "hiward.limits.toml"
TYPICAL = "typ_1p20V_25C"

# Q must end within a tenth of the supply of its rail
RAIL_SHARE = 0.1


# constraint lookup as STA does it

def segment(axis, value):
    """Return the two neighbouring entries of an axis that value lies between, or the end pair beyond it."""
    if len(axis) < 2:
        raise ValueError(f"an axis of {len(axis)} entries has no segment")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, index + 1
    return len(axis) - 2, len(axis) - 1


def interpolate(axis, values, value):
    """Return values along one axis at value, linear between entries and beyond the ends."""
    if len(axis) == 1:
        return values[0]
    first, second = segment(axis, value)
    share = (value - axis[first]) / (axis[second] - axis[first])
    return values[first] + share * (values[second] - values[first])


def lookup(library, pin, timing_type, table_name, related_slew, constrained_slew):
    """Return a constraint of the library's TMR flop at two slews in ns, read from its table as STA reads it."""
    cell = library.cells[CELL]
    groups = [timing for timing in cell.pins[pin].constraints if timing.timing_type == timing_type]
    if len(groups) != 1:
        raise LibertyError(f"{library.path}: {len(groups)} {timing_type} groups on {pin}")
    tables = groups[0].tables
    if table_name not in tables:
        raise LibertyError(f"{library.path}: {timing_type} of {pin} has no {table_name}")
    table = tables[table_name]
    template = library.templates.get(table.template)
    if template is None:
        raise LibertyError(f"{library.path}: {table_name} of {pin} uses the unknown template {table.template}")
    slews = {"related_pin_transition": related_slew, "constrained_pin_transition": constrained_slew}
    if sorted((template["variable_1"], template["variable_2"])) != sorted(slews):
        raise LibertyError(f"{library.path}: template {table.template} is not over the related and the "
                           f"constrained pin's transition")
    first, second = slews[template["variable_1"]], slews[template["variable_2"]]
    rows = [interpolate(table.index_2, row, second) for row in table.values]
    return interpolate(table.index_1, rows, first) * library.time_ns


def test_lookup_inside_and_beyond_the_table():
    library = read_liberty(CASES / "constraint_tables.lib")
    assert lookup(library, "D", "setup_rising", "rise_constraint", 0.1, 0.1) == pytest.approx(0.1)
    assert lookup(library, "D", "setup_rising", "rise_constraint", 0.2, 0.1) == pytest.approx(0.15)
    assert lookup(library, "D", "setup_rising", "rise_constraint", 0.1, 0.2) == pytest.approx(0.12)
    assert lookup(library, "D", "setup_rising", "rise_constraint", 0.5, 0.3) == pytest.approx(0.46)
    assert lookup(library, "D", "setup_rising", "rise_constraint", 0.05, 0.05) == pytest.approx(0.06875)


def test_lookup_of_one_entry_holds_at_every_slew():
    library = read_liberty(CASES / "constraint_tables.lib")
    for slews in ((0.01, 0.01), (1.0, 0.3), (0.3, 1.0)):
        assert lookup(library, "D", "hold_rising", "fall_constraint", *slews) == pytest.approx(0.075)


def test_lookup_takes_the_axes_from_the_template():
    # the recovery table's template names the constrained pin first
    library = read_liberty(CASES / "constraint_tables.lib")
    assert lookup(library, "RESET_B", "recovery_rising", "rise_constraint", 0.1, 0.3) == pytest.approx(0.54)
    assert lookup(library, "RESET_B", "recovery_rising", "rise_constraint", 0.3, 0.1) == pytest.approx(0.52)


def test_lookup_of_a_missing_table_fails():
    library = read_liberty(CASES / "constraint_tables.lib")
    with pytest.raises(LibertyError):
        lookup(library, "D", "hold_rising", "rise_constraint", 0.1, 0.1)
    with pytest.raises(LibertyError):
        lookup(library, "RESET_B", "removal_rising", "rise_constraint", 0.1, 0.1)


# the cases of a hold and a setup at slews off the table point

def run_cases(corner, hold_ps, setup_ps, folder, netlist=EXTRACTED):
    setting = load_corner(LIMITS, corner)
    params = f".param hold_ps={hold_ps:.3f} setup_ps={setup_ps:.3f}"
    deck = bench.prepare(CASES / "tmr_constraint_cases.sp", Path(netlist).read_text(), [Path(netlist), params],
                         setting.process, setting.vdd, setting.temp, setting.res, setting.cap)
    names = [f"cases.{name}" for name in ("hold_margin_ps", "setup_margin_ps", "hold_delay_ps", "setup_delay_ps",
                                         "hold_end", "setup_end", "hold_at_check", "setup_at_check")]
    found = bench.run(deck, folder, names)
    return {name.removeprefix("cases."): values[0] for name, values in found.items()}


@pytest.mark.xfail(strict=True, reason="miss:tmrdfrq_1_constraint_slews in signoff/pending: the Liberty's hold "
                                       "and setup of D hold only at the table point's slews")
def test_hold_and_setup_off_the_table_point(tmp_path):
    library = read_liberty(ROOT / f"lib/hiward_{TYPICAL}.lib")
    hold = lookup(library, "D", "hold_rising", "fall_constraint", 0.6, 0.3294) * 1000
    setup = lookup(library, "D", "setup_rising", "rise_constraint", 0.0966, 0.3294) * 1000
    print(f"constraint cases: {TYPICAL}, Liberty hold of D falling {hold:.2f} ps at a 0.6 ns clock, "
          f"setup of D rising {setup:.2f} ps at a 0.0966 ns clock")
    found = run_cases(TYPICAL, hold, setup, tmp_path / "cases")
    for case in ("hold", "setup"):
        print(f"  {case}: D {found[case + '_margin_ps']:.2f} ps from the clock, reference clock-to-Q "
              f"{found[case + '_delay_ps']:.1f} ps, Q at {found[case + '_at_check']:.3f} of the supply at 1.1 "
              f"times that delay and {found[case + '_end']:.3f} at the end")
    assert found["hold_margin_ps"] == pytest.approx(hold, abs=0.5)
    assert found["setup_margin_ps"] == pytest.approx(setup, abs=0.5)
    assert found["hold_end"] > 1 - RAIL_SHARE, "Q took the new 0 instead of the loaded 1"
    assert found["setup_end"] > 1 - RAIL_SHARE, "Q never loaded the 1"


def test_cases_on_a_missing_netlist_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_cases(TYPICAL, 75.0, 50.0, tmp_path / "cases", netlist=tmp_path / "absent.spice")
