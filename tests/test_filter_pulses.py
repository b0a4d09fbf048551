# Filter thresholds against pulses of fixed width

from pathlib import Path

import pytest

from hiward import bench
from hiward.characterise import load_corner
from hiward.liberty import read_liberty
from hiward.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/filter1_pulses.sp"
EXTRACTED = ROOT / "build/extracted/hiward_filter1_1.spice"
LIMITS = ROOT / "signoff/hiward.limits.toml"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SHARE = 0.05


def thresholds(corner):
    """Return the high and low pulse thresholds of the committed Liberty, in ps."""
    library = read_liberty(ROOT / f"lib/hiward_{corner}.lib")
    (timing,) = library.cells["hiward_filter1_1"].pins["A"].pulse_widths
    return tuple(timing.tables[name].values[0][0] * library.time_ns * 1000
                 for name in ("rise_constraint", "fall_constraint"))


def pulses(netlist, corner, widths, folder):
    """Run the fixed-width deck and return what it printed, without the prefix."""
    setting = load_corner(LIMITS, corner)
    params = ".param " + " ".join(f"{name}={value:.3f}" for name, value in widths.items())
    deck = bench.prepare(DECK, Path(netlist).read_text(), [Path(netlist), params], setting.process,
                         setting.vdd, setting.temp, setting.res, setting.cap)
    found = bench.run(deck, folder, [f"pulses.{name}_ps" for name in widths])
    return {name.removeprefix("pulses."): values[0] for name, values in found.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_pulses_around_the_threshold(tmp_path, corner):
    high, low = thresholds(corner)
    widths = {"narrow_high": high * (1 - SHARE), "wide_high": high * (1 + SHARE),
              "narrow_low": low * (1 - SHARE), "wide_low": low * (1 + SHARE)}
    found = pulses(EXTRACTED, corner, widths, tmp_path / corner)
    for name, width in widths.items():
        print(f"filter pulses: {corner} {name} {found[name + '_ps']:.1f} ps")
        assert abs(found[name + "_ps"] - width) < 0.5
    print(f"filter pulses: {corner} X reaches {found['narrow_high_peak']:.2f} and {found['wide_high_peak']:.2f} "
          f"of the supply on the high pulses, {found['narrow_low_dip']:.2f} and {found['wide_low_dip']:.2f} "
          f"below it on the low pulses")

    # Check the bench's own criterion, half the supply. So close to the threshold the C-element resolves
    # slowly, and X neither stays at its rail nor makes a full pulse.
    assert found["narrow_high_peak"] < 0.5 and found["narrow_low_dip"] < 0.5
    assert found["wide_high_peak"] > 0.5 and found["wide_low_dip"] > 0.5
    assert found["wide_high_end"] < 0.1 and found["wide_low_end"] > 0.9


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulses(tmp_path / "absent.spice", CORNERS[0], {"narrow_high": 100.0}, tmp_path / "run")


def test_missing_width_fails(tmp_path):
    # the deck reads all four widths, so ngspice stops on the ones left out
    with pytest.raises(SimulationError):
        pulses(EXTRACTED, CORNERS[0], {"narrow_high": 100.0}, tmp_path / "run")
