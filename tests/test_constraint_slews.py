# TMR flop constraints away from their table points

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hiward import bench
from hiward.characterise import load_corner
from hiward.liberty import LibertyError, read_liberty
from hiward.spice import SimulationError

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


def test_hold_and_setup_off_the_table_point(tmp_path):
    library = read_liberty(ROOT / f"lib/hiward_{TYPICAL}.lib")
    hold = lookup(library, "D", "hold_rising", "fall_constraint", 0.6, 0.3294) * 1000
    setup = lookup(library, "D", "setup_rising", "rise_constraint", 0.0966, 0.3294) * 1000
    print(f"constraint cases: {TYPICAL}, Liberty hold of D falling {hold:.2f} ps at a 0.6 ns clock (beyond CLK's "
          f"max_transition, so STA extends the table), setup of D rising {setup:.2f} ps at a 0.0966 ns clock")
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


# The Liberty against the limit at slews between its entries, by a second simulation: at the Liberty's
# value plus the tolerance the cell must work, and at the value less the tolerance it must not, so the
# limit lies within the tolerance of what STA reads.

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SHARE = 0.05
FLOOR_PS = 2.0
PUSH_OUT = 0.10
EVENT = 6.0
STOP = EVENT + 4.0
AMPLE = 2.0
FAST = 0.0186

# checks as (pin, timing type, table, Q's value after the event, judge)
CHECKS = {
    "setup_rise": ("D", "setup_rising", "rise_constraint", 1, "reach"),
    "setup_fall": ("D", "setup_rising", "fall_constraint", 0, "reach"),
    "hold_rise": ("D", "hold_rising", "rise_constraint", 0, "reach"),
    "hold_fall": ("D", "hold_rising", "fall_constraint", 1, "reach"),
    "recovery": ("RESET_B", "recovery_rising", "rise_constraint", 1, "reach"),
    "removal": ("RESET_B", "removal_rising", "rise_constraint", 0, "stay"),
}
WIDTHS = {
    "clock_high": ("CLK", "rise_constraint", 1),
    "clock_low": ("CLK", "fall_constraint", 1),
    "clear_low": ("RESET_B", "fall_constraint", 0),
}

# slews of the clock and of the pin at each corner, each between two entries of the tables
POINTS = {"typ_1p20V_25C": (0.0576, 0.2906), "slow_1p08V_125C": (0.2134, 0.1353)}


def wave(name, steps, start=0):
    """Return a PWL source through (middle time in ns, level, ramp in ns) steps."""
    points = [(0.0, start)]
    level = start
    for time, new, ramp in steps:
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6f}n {{{value}*vdd}}" for t, value in points) + ")"


def stimulus(check, margin, clock_ramp, pin_ramp):
    """Return the D, CLK and RESET_B steps of one instance and the level D starts at."""
    fast = FAST / 0.6
    preload = [(1.5, 1, fast), (2.5, 0, fast)]
    clock = [(EVENT, 1, clock_ramp)]
    reset = [(0.5, 1, fast)]
    if check == "setup_rise":
        return [(EVENT - margin, 1, pin_ramp)], clock, reset, 0
    if check == "setup_fall":
        return [(EVENT - margin, 0, pin_ramp)], preload + clock, reset, 1
    if check == "hold_rise":
        return [(3.0, 0, fast), (EVENT + margin, 1, pin_ramp)], preload + clock, reset, 1
    if check == "hold_fall":
        return [(1.0, 1, fast), (EVENT + margin, 0, pin_ramp)], clock, reset, 0
    if check == "recovery":
        return [], clock, [(EVENT - margin, 1, pin_ramp)], 1
    if check == "removal":
        return [], clock, [(EVENT + margin, 1, pin_ramp)], 1
    if check == "clock_high":
        return [], [(EVENT, 1, clock_ramp), (EVENT + margin, 0, clock_ramp)], reset, 1
    if check == "clock_low":
        return [(3.0, 1, fast)], [(2.0, 1, fast), (EVENT - margin, 0, clock_ramp), (EVENT, 1, clock_ramp)], reset, 0
    return [], preload, [(0.5, 1, fast), (EVENT, 0, pin_ramp), (EVENT + margin, 1, pin_ramp)], 1


def probe_deck(check, value, judge, margins, clock_ramp, pin_ramp):
    """Return a deck of three instances, the reference with ample margin and two probes, and its figures."""
    lines = [f"* hiward_tmrdfrq_1 {check} at {margins['high']:.1f} and {margins['low']:.1f} ps", "",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for tag, margin in (("ref", AMPLE * 1000), ("high", margins["high"]), ("low", margins["low"])):
        data, clock, reset, start = stimulus(check, margin / 1000, clock_ramp, pin_ramp)
        lines += [wave(f"d_{tag}", data, start), wave(f"clk_{tag}", clock), wave(f"rst_{tag}", reset),
                  f"x{tag} d_{tag} clk_{tag} rst_{tag} q_{tag} vdd vss hiward_tmrdfrq_1",
                  f"c{tag} q_{tag} 0 64.8f"]
    lines += ["", ".control", "set num_threads=1", f"tran 1p {STOP}n 0 10p",
              "meas tran supply find v(vdd) at=0.1n", "let middle = supply / 2", 'set half = "$&middle"']
    names = []
    if judge == "reach":
        cross = "rise" if value else "fall"
        lines += [f"meas tran arrival when v(q_ref)=$half {cross}=1 td={EVENT - 1.0}n",
                  f"let check = {EVENT}n + {1 + PUSH_OUT} * (arrival - {EVENT}n)", 'set check = "$&check"',
                  f"let delay_ps = (arrival - {EVENT}n) * 1e12", 'echo "probe.delay_ps = $&delay_ps"']
        names.append("delay_ps")
        for tag in ("high", "low"):
            lines += [f"meas tran {tag}_at find v(q_{tag}) at=$check",
                      f"meas tran {tag}_least min v(q_{tag}) from=$check to={STOP - 0.1}n",
                      f"meas tran {tag}_most max v(q_{tag}) from=$check to={STOP - 0.1}n"]
            if value:
                lines.append(f"let {tag}_holds = {tag}_at gt $half and {tag}_least gt $half")
            else:
                lines.append(f"let {tag}_holds = {tag}_at lt $half and {tag}_most lt $half")
    else:
        for tag in ("ref", "high", "low"):
            lines += [f"meas tran {tag}_most max v(q_{tag}) from={EVENT - 1.0}n to={STOP - 0.1}n",
                      f"let {tag}_holds = {tag}_most lt $half"]
        lines.append('echo "probe.ref_holds = $&ref_holds"')
        names.append("ref_holds")
    for tag in ("high", "low"):
        lines.append(f'echo "probe.{tag}_holds = $&{tag}_holds"')
        names.append(f"{tag}_holds")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def run_probe(corner, check, value, judge, margins, clock_ramp, pin_ramp, folder):
    setting = load_corner(LIMITS, corner)
    text, names = probe_deck(check, value, judge, margins, clock_ramp, pin_ramp)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.sp").write_text(text)
    deck = bench.prepare(folder / "probe.sp", EXTRACTED.read_text(), [EXTRACTED], setting.process, setting.vdd,
                         setting.temp, setting.res, setting.cap)
    found = bench.run(deck, folder / "run", [f"probe.{name}" for name in names])
    return {name.removeprefix("probe."): values[0] for name, values in found.items()}


def tolerance(value_ps):
    return max(SHARE * abs(value_ps), FLOOR_PS)


def probe_plan(corner):
    """Return each probe of a corner as (check, Q's value, judge, Liberty value in ps, clock and pin ramp)."""
    library = read_liberty(ROOT / f"lib/hiward_{corner}.lib")
    plan = []
    clock, pin_slew = POINTS[corner]
    for check, (pin, timing_type, table, value, judge) in CHECKS.items():
        read = lookup(library, pin, timing_type, table, clock, pin_slew) * 1000
        plan.append((check, value, judge, read, clock / 0.6, pin_slew / 0.6))
    for check, (pin, table, value) in WIDTHS.items():
        (timing,) = library.cells[CELL].pins[pin].pulse_widths
        read = timing.tables[table].values[0][0] * library.time_ns * 1000
        plan.append((check, value, "reach", read, FAST / 0.6, FAST / 0.6))
    return plan


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    """Run every probe of both corners, as many at once as the machine has cores, and return what each found."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make views first"
    jobs = {}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for corner in CORNERS:
            for check, value, judge, read, clock_ramp, pin_ramp in probe_plan(corner):
                margin = tolerance(read)
                margins = {"high": read + margin, "low": read - margin}
                folder = tmp_path_factory.mktemp(f"{corner}_{check}")
                print(f"starting the {check} probe at {corner} in {folder}", flush=True)
                jobs[corner, check] = (read, margin, margins, pool.submit(
                    run_probe, corner, check, value, judge, margins, clock_ramp, pin_ramp, folder))
        return {key: (read, margin, margins, future.result()) for key, (read, margin, margins, future) in jobs.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("check", list(CHECKS) + list(WIDTHS))
def test_check_between_entries_is_within_its_tolerance(probes, corner, check):
    read, margin, margins, found = probes[corner, check]
    where = f"at a {POINTS[corner][0]} ns clock and a {POINTS[corner][1]} ns pin" if check in CHECKS else \
        "with the fastest edges"
    print(f"{corner} {check} {where}: Liberty {read:.2f} ps, probes at {margins['high']:.2f} and "
          f"{margins['low']:.2f} ps: {found}")
    if "ref_holds" in found:
        assert found["ref_holds"] == 1, "Q loads with the clear released long after the clock"
    assert found["high_holds"] == 1, f"the cell fails {margin:.2f} ps beyond the Liberty's value"
    assert found["low_holds"] == 0, f"the cell still works {margin:.2f} ps short of the Liberty's value"


def test_probe_deck_is_refused_without_its_figures(tmp_path):
    # the judge must print both verdicts, so a deck cut short of them fails
    text, names = probe_deck("setup_rise", 1, "reach", {"high": 60.0, "low": 40.0}, 0.2, 0.2)
    assert names == ["delay_ps", "high_holds", "low_holds"]
    cut = text.replace('echo "probe.low_holds = $&low_holds"\n', "")
    folder = tmp_path / "cut"
    folder.mkdir()
    (folder / "probe.sp").write_text(cut)
    setting = load_corner(LIMITS, TYPICAL)
    deck = bench.prepare(folder / "probe.sp", EXTRACTED.read_text(), [EXTRACTED], setting.process, setting.vdd,
                         setting.temp, setting.res, setting.cap)
    with pytest.raises(SimulationError, match="printed no probe.low_holds"):
        bench.run(deck, folder / "run", [f"probe.{name}" for name in names])


@pytest.mark.xfail(strict=True, reason="miss:tmrdfrq_1_pulse_width_slews in signoff/pending: the Liberty's CLK "
                                       "pulse widths are scalars found with the fastest edges")
def test_clock_pulse_with_slower_edges_loads(tmp_path):
    # 0.0966 ns edges take 161 ps, so a pulse of the Liberty's width and tolerance still reaches the rail
    library = read_liberty(ROOT / f"lib/hiward_{TYPICAL}.lib")
    (timing,) = library.cells[CELL].pins["CLK"].pulse_widths
    read = timing.tables["rise_constraint"].values[0][0] * library.time_ns * 1000
    width = read + tolerance(read)
    ramp = 0.0966 / 0.6
    assert width > ramp * 1000
    found = run_probe(TYPICAL, "clock_high", 1, "reach", {"high": width, "low": width}, ramp, ramp, tmp_path)
    print(f"{TYPICAL} CLK high pulse of {width:.2f} ps with 0.0966 ns edges, Liberty {read:.2f} ps: {found}")
    assert found["high_holds"] == 1, "Q does not load within 1.1 times its clock-to-Q"
