# Flip-flop constraint searches

from dataclasses import dataclass

from hiward.edges import ramp_of

# A check holds where Q reaches its value within this share more than its clock-to-Q delay with
# ample margin, and stays there.
PUSH_OUT = 0.10
AMPLE = 2.0

# Margins are searched on a lattice of whole picoseconds, so a table does not depend on where its
# search started: the result is the least lattice point that holds.
RESOLUTION_PS = 1

# bracket of the first entry of a table in ps, from the failing side to the holding side
FIRST_BRACKETS = {
    "setup": (-200, 600),
    "hold": (-500, 500),
    "recovery": (-300, 1500),
    "removal": (-1500, 300),
    "clock_high": (40, 1000),
    "clock_low": (40, 1000),
    "clear_low": (40, 1000),
}

# half widths in ps of the bracket around a prediction: from one neighbour, from a line through two,
# and from a plane through three
NEAR_ONE = 48
NEAR_LINE = 8
NEAR_PLANE = 4

# Each miss of a bracket doubles its width, at most this many times.
WIDENINGS = 6

# The searches need margins to a picosecond, not the charge of the delay decks' edges, so they run
# with a looser relative tolerance, which takes less than half the time and moved a margin by at most
# one step either way in the comparison of reports/constraint_grid.md.
OPTIONS = ".option chgtol=1e-16 trtol=1 reltol=1e-3"

# transient timing in ns
FAST_RAMP = ramp_of(0.0186)
RELEASE = 0.1
PRELOAD = 1.5
PRELOAD_HIGH = 0.6
PRELOAD_SETTLE = 1.8
SETTLE_AFTER = 0.3
TAIL = 0.5
REFERENCE_TAIL = 3.0
STAY_TAIL = 2.5
MAX_STEP = 0.1


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    kind: str
    edge: str
    timing_type: str
    pin: str
    related: str

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"


def constraint_checks(flop):
    """Return the setup, hold, recovery and removal checks of a flop, each a table over both slews."""
    found = []
    for edge in ("rise", "fall"):
        found.append(Check("setup", edge, "setup_rising", flop.data, flop.clock))
        found.append(Check("hold", edge, "hold_rising", flop.data, flop.clock))
    found.append(Check("recovery", "rise", "recovery_rising", flop.clear, flop.clock))
    found.append(Check("removal", "rise", "removal_rising", flop.clear, flop.clock))
    return found


def width_checks(flop):
    """Return the pulse widths of a flop: CLK high and low, and the clear input low."""
    return [Check("clock_high", "rise", "min_pulse_width", flop.clock, flop.clock),
            Check("clock_low", "fall", "min_pulse_width", flop.clock, flop.clock),
            Check("clear_low", "fall", "min_pulse_width", flop.clear, flop.clear)]


# sources

@dataclass(frozen=True)
class Timeline:
    event: float
    value: int
    judge: str
    data: tuple
    clock: tuple
    clear: tuple


def timeline(check, most_ramp):
    """Return when a check's event comes, the value Q must take and each input's steps.

    A step is (time, level, ramp), where a time or a ramp may be a parameter expression in ns: gap is
    the searched margin in ps, rc the clock ramp and rp the constrained pin's ramp. The run starts in
    reset, which the operating point settles, so only the checks that load a 0 preload a 1 first.
    """
    half = most_ramp / 2
    gap = "gap*1e-3"
    fast = FAST_RAMP
    release = [(RELEASE, 1, fast)]
    preload = [(PRELOAD, 1, fast), (PRELOAD + PRELOAD_HIGH, 0, fast)]
    after_preload = PRELOAD + PRELOAD_HIGH
    kind, edge = check.kind, check.edge
    if kind == "setup" and edge == "rise":
        event = RELEASE + SETTLE_AFTER + AMPLE + half
        return Timeline(event, 1, "reach", ((f"{event}-{gap}", 1, "rp"),),
                        ((event, 1, "rc"),), release)
    if kind == "setup":
        event = max(PRELOAD + SETTLE_AFTER + AMPLE + half, after_preload + SETTLE_AFTER + half)
        return Timeline(event, 0, "reach", ((0.0, 1, fast), (f"{event}-{gap}", 0, "rp")),
                        preload + [(event, 1, "rc")], release)
    if kind == "hold" and edge == "rise":
        event = max(PRELOAD + SETTLE_AFTER + AMPLE, after_preload + SETTLE_AFTER + half)
        return Timeline(event, 0, "reach",
                        ((0.0, 1, fast), (PRELOAD + SETTLE_AFTER, 0, fast), (f"{event}+{gap}", 1, "rp")),
                        preload + [(event, 1, "rc")], release)
    if kind == "hold":
        event = max(2 * RELEASE + AMPLE, RELEASE + PRELOAD + half)
        return Timeline(event, 1, "reach", ((2 * RELEASE, 1, fast), (f"{event}+{gap}", 0, "rp")),
                        ((event, 1, "rc"),), release)
    if kind == "recovery":
        event = SETTLE_AFTER + AMPLE + half
        return Timeline(event, 1, "reach", ((2 * RELEASE, 1, fast),), ((event, 1, "rc"),),
                        ((f"{event}-{gap}", 1, "rp"),))
    if kind == "removal":
        event = RELEASE + PRELOAD + half
        return Timeline(event, 0, "stay", ((2 * RELEASE, 1, fast),), ((event, 1, "rc"),),
                        ((f"{event}+{gap}", 1, "rp"),))
    if kind == "clock_high":
        event = RELEASE + PRELOAD
        return Timeline(event, 1, "reach", ((2 * RELEASE, 1, fast),),
                        ((event, 1, "rc"), (f"{event}+{gap}", 0, "rc")), release)
    if kind == "clock_low":
        first = RELEASE + PRELOAD
        event = first + SETTLE_AFTER + AMPLE
        return Timeline(event, 1, "reach", ((first + SETTLE_AFTER, 1, fast),),
                        ((first, 1, fast), (f"{event}-{gap}", 0, "rc"), (event, 1, "rc")), release)
    if kind == "clear_low":
        event = PRELOAD + PRELOAD_SETTLE
        return Timeline(event, 0, "reach", ((0.0, 1, fast),), tuple(preload),
                        (release[0], (event, 0, "rp"), (f"{event}+{gap}", 1, "rp")))
    raise ConstraintError(f"unknown check {kind}")


def source(name, vdd, steps):
    """Return a PWL source that takes each (time, level, ramp) step as a straight ramp; a step at 0 sets the start."""
    level = 0
    if steps and steps[0][0] == 0.0:
        level = steps[0][1]
        steps = steps[1:]
    points = [f"0 {vdd * level:g}"]
    for time, new, ramp in steps:
        if new == level:
            continue
        points += [f"{{(({time})-({ramp})/2)*1e-9}} {vdd * level:g}",
                   f"{{(({time})+({ramp})/2)*1e-9}} {vdd * new:g}"]
        level = new
    return f"v{name.lower()} {name.lower()} 0 pwl({' '.join(points)})"


# the search of one table

def predictions(related, constrained):
    """Return for each entry (i, j) in search order its predicted margin and bracket half width.

    A prediction is a control expression of the entries found before it: the entry beside it, a line
    through two entries of its row or column, or a plane through three.
    """
    found = []
    for i in range(len(related)):
        for j in range(len(constrained)):
            if i == 0 and j == 0:
                found.append(((i, j), None, None))
            elif i == 0 or j == 0:
                axis = constrained if i == 0 else related
                step = j if i == 0 else i
                before = (lambda k: f"$m_{i}_{k}") if i == 0 else (lambda k: f"$m_{k}_{j}")
                if step == 1:
                    found.append(((i, j), before(0), NEAR_ONE))
                else:
                    ratio = (axis[step] - axis[step - 1]) / (axis[step - 1] - axis[step - 2])
                    found.append(((i, j), f"{before(step - 1)} + ({before(step - 1)} - {before(step - 2)}) * "
                                          f"{ratio:.6g}", NEAR_LINE))
            else:
                found.append(((i, j), f"$m_{i - 1}_{j} + $m_{i}_{j - 1} - $m_{i - 1}_{j - 1}", NEAR_PLANE))
    return found


def probe_lines(judge, value, half, out):
    """Return control lines that run one transient at gap = $probe and set passed to 1 or 0."""
    lines = ["alterparam gap = $probe", "reset", f"tran 1e-12 $stop 0 {MAX_STEP * 1e-9:.6g}",
             "let transients = transients + 1"]
    return lines + judge_lines(judge, value, half, out)


def judge_lines(judge, value, half, out):
    """Return control lines that set passed to 1 or 0 from the transient just run."""
    lines = []
    if judge == "reach":
        lines += [f"meas tran qcheck find {out} at=$check",
                  f"meas tran qlow min {out} from=$check to=$stop",
                  f"meas tran qtop max {out} from=$check to=$stop"]
        test = (f"qcheck > {half:.6g} & qlow > {half:.6g}" if value
                else f"qcheck < {half:.6g} & qtop < {half:.6g}")
    else:
        lines += [f"meas tran qtop max {out} from=$watch to=$stop",
                  f"meas tran qlow min {out} from=$watch to=$stop"]
        test = f"qtop < {half:.6g}" if value == 0 else f"qlow > {half:.6g}"
    return lines + ["set passed = 0", f"if {test}", "  set passed = 1", "end"]


def search_lines(key, probe):
    """Return control lines that find the least lattice margin that holds, from the bracket $fail, $held.

    Neither end has been run. A bisection leaves the least holding point if the bracket was right;
    an end that no probe reached is then run, and a bracket that missed is widened outwards.
    """
    lines = ["set held_run = 0", "set fail_run = 0", "set rounds = 0", "set searching = 1",
             "while $searching = 1",
             "  let width = $held - $fail",
             f"  while width > {RESOLUTION_PS}",
             "    let middle = floor(($fail + $held) / 2)",
             '    set probe = "$&middle"']
    lines += ["    " + line for line in probe]
    lines += ["    if $passed = 1", "      set held = $probe", "      set held_run = 1",
              "    else", "      set fail = $probe", "      set fail_run = 1", "    end",
              "    let width = $held - $fail",
              "  end",
              "  set searching = 0",
              "  let spread = (2 ^ $rounds) * $reach * 2",
              '  set spread = "$&spread"',
              # the upper end was never run, so every probe failed
              "  if $held_run = 0",
              "    set probe = $held"]
    lines += ["    " + line for line in probe]
    lines += ["    if $passed = 1", "      set held_run = 1",
              "    else", "      let wider = $held + $spread", "      set fail = $held", "      set fail_run = 1",
              '      set held = "$&wider"', "      set searching = 1", "    end",
              "  end",
              # the lower end was never run, so every probe held
              "  if $fail_run = 0",
              "    set probe = $fail"]
    lines += ["    " + line for line in probe]
    lines += ["    if $passed = 1", "      let wider = $fail - $spread", "      set held = $fail",
              '      set fail = "$&wider"', "      set searching = 1",
              "    else", "      set fail_run = 1", "    end",
              "  end",
              "  let next = $rounds + 1",
              '  set rounds = "$&next"',
              "  if $searching = 1",
              f"    if $rounds > {WIDENINGS}",
              "      set searching = 0",
              "      set held_run = 0",
              "    end",
              "  end",
              "end",
              "if $held_run = 1",
              "  if $fail_run = 1",
              f'    set {key} = $held',
              f'    echo "{key} = $held"',
              f'    echo "{key}_fail = $fail"',
              "  end",
              "end"]
    return lines


def table_deck(header, control, cell, flop, corner, check, related, constrained, load):
    """Return the deck that searches one check over every related and constrained slew, and its names.

    Each related slew first runs a reference transient with ample margin, which gives the delay that
    the check time allows. Entries are searched row by row, each from a prediction of those before.
    """
    vdd = corner.vdd
    half = vdd / 2
    out = f"v({cell.outputs[0].lower()})"
    ramps = [ramp_of(slew) for slew in related] + [ramp_of(slew) for slew in constrained]
    plan = timeline(check, max(ramps))
    title = f"{cell.name} {check.kind} {check.edge} of {check.pin}, {corner.name}"
    lines = [OPTIONS if line.startswith(".option") else line for line in header(cell, corner, title)]
    lines.append(f".param gap={AMPLE * 1000:g} rc={ramp_of(related[0]):.6g} rp={ramp_of(constrained[0]):.6g} "
                 f"load={load * 1e-12:.6g}")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              source(flop.data, vdd, plan.data), source(flop.clock, vdd, plan.clock),
              source(flop.clear, vdd, plan.clear),
              "xdut " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}",
              f"cload {cell.outputs[0].lower()} 0 {{load}}"]

    event = plan.event * 1e-9
    cross = "rise" if plan.value else "fall"
    probe = probe_lines(plan.judge, plan.value, half, out)
    steps = ["let transients = 0"]
    names = []
    for i, slew in enumerate(related):
        ramp = ramp_of(slew)
        edge_start = (plan.event - ramp / 2) * 1e-9

        # reference with ample margin
        steps += [f"alterparam rc = {ramp:.6g}", f"alterparam rp = {ramp_of(constrained[0]):.6g}",
                  f"alterparam gap = {AMPLE * 1000:g}", "reset",
                  f"tran 1e-12 {event + (ramp / 2 + REFERENCE_TAIL) * 1e-9:.9g} 0 {MAX_STEP * 1e-9:.6g}",
                  "let transients = transients + 1"]
        if plan.judge == "reach":
            steps += [f"meas tran tq{i} when {out}={half:.6g} {cross}=1 td={edge_start:.9g}",
                      f"let check = {event:.9g} + {1 + PUSH_OUT:g} * (tq{i} - {event:.9g})",
                      f"let stop = check + {TAIL * 1e-9:.6g}",
                      'set check = "$&check"', 'set stop = "$&stop"',
                      f"let delay = tq{i} - {event:.9g}",
                      f'echo "delay_{i} = $&delay"']
            names.append(f"delay_{i}")
        else:
            steps += [f"set watch = {edge_start:.9g}",
                      f"set stop = {event + (ramp / 2 + STAY_TAIL) * 1e-9:.9g}"]
        steps += judge_lines(plan.judge, plan.value, half, out)
        steps += ["if $passed = 0", f'  echo "{check.name}: the reference run with a margin of {AMPLE:g} ns '
                                    f'fails at {slew:g} ns"', "  quit", "end"]

        # entries of this row
        for (row, column), guess, reach in predictions(related, constrained):
            if row != i:
                continue
            key = f"m_{row}_{column}"
            steps.append(f"alterparam rp = {ramp_of(constrained[column]):.6g}")
            if guess is None:
                low, high = FIRST_BRACKETS[check.kind]
                steps += [f"set fail = {low}", f"set held = {high}", f"set reach = {(high - low) // 2}"]
            else:
                steps += [f"let centre = floor({guess} + 0.5)", f"let low = centre - {reach}",
                          f"let high = centre + {reach}", 'set fail = "$&low"', 'set held = "$&high"',
                          f"set reach = {reach}"]
            steps += search_lines(key, probe)
            names += [key, f"{key}_fail"]
    steps.append('echo "transients = $&transients"')
    names.append("transients")
    return "\n".join(lines + control(steps)), tuple(names)


def read_table(check, values, related, constrained, folder):
    """Return the searched margins in ns as rows over the related slew.

    Each entry must hold one lattice step above where it fails, and below the reference's ample margin.
    """
    rows = []
    for i in range(len(related)):
        row = []
        for j in range(len(constrained)):
            key = f"m_{i}_{j}"
            if key not in values or f"{key}_fail" not in values:
                raise ConstraintError(f"{folder}: {check.name} has no {key} at {related[i]:g} and "
                                      f"{constrained[j]:g} ns")
            held, failed = values[key], values[f"{key}_fail"]
            where = f"{folder}: {check.name} at {related[i]:g} and {constrained[j]:g} ns"
            if held - failed != RESOLUTION_PS:
                raise ConstraintError(f"{where} holds at {held:g} ps and fails at {failed:g} ps, not one step apart")
            if held >= AMPLE * 1000:
                raise ConstraintError(f"{where} holds only at {held:g} ps, beyond the reference's {AMPLE:g} ns")
            row.append(held / 1000)
        rows.append(row)
    return rows
