# Plan rows against the library

import re
import tomllib
from pathlib import Path

import pytest

from hiward import library

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hiward.toml"
PENDING = ROOT / "signoff" / "pending"
CASES = ROOT / "tests" / "cases"

# cells of the plan's Cells table
PLAN_CELLS = [
    "hiward_maj3_1",
    "hiward_tgg_1",
    "hiward_filter1_1",
    "hiward_tmrdfrq_1",
    "hiward_maj3_4",
    "hiward_filter2_1",
    "hiward_filter3_1",
    "hiward_tmredfrq_1",
    "hiward_tiehi_1",
    "hiward_tielo_1",
    "hiward_tap_1",
    "hiward_dlatq_dice_1",
    "hiward_tmrsdfrq_1",
]

KEY = re.compile(r"[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+)+")
MIN_REASON_WORDS = 3


class PendingError(Exception):
    pass


def read_pending(path):
    """Read the pending list into (key, reason, line number) rows."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PendingError(f"{path}: cannot be read ({error.strerror or error})") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.fullmatch(parts[0]):
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {line.strip()!r}")
        rows.append((parts[0], parts[1].strip(), number))
    if not rows:
        raise PendingError(f"{path}: holds no rows")
    return rows


def plan_row_problems(plan_cells, cells, rows):
    """List every plan cell that is both built and pending or neither, and every short reason."""
    problems = []
    pending = {key.split(":", 2)[2]: number for key, _, number in rows if key.startswith("plan:cell:")}
    for cell in plan_cells:
        if cell in cells and cell in pending:
            problems.append(f"{cell} is in the library and on the plan row of line {pending[cell]}")
        elif cell not in cells and cell not in pending:
            problems.append(f"{cell} is neither in the library nor on a plan:cell row")
    for cell, number in pending.items():
        if cell not in plan_cells:
            problems.append(f"line {number}: plan:cell:{cell} names no cell of the plan")
    for key, reason, number in rows:
        if len(reason.split()) < MIN_REASON_WORDS:
            problems.append(f"line {number}: {key} has a reason of fewer than {MIN_REASON_WORDS} words")
    return problems


def check(config, pending):
    print(f"checking {Path(pending).name} against {Path(config).name}")
    problems = plan_row_problems(PLAN_CELLS, set(library.cells(config)), read_pending(pending))
    for problem in problems:
        print(problem)
    return problems


def test_project_plan_rows_match_the_library():
    assert check(CONFIG, PENDING) == []


# faults of the plan: Decks and Netlist QA
PLAN_FAULTS = ["hw_tap", "hw_cnt", "hw_ring", "hw_nwell", "qa_vote"]


def test_every_plan_fault_is_an_entry_or_a_plan_row():
    entries = {fault["name"] for fault in tomllib.loads(CONFIG.read_text()).get("fault", [])}
    rows = {key.split(":", 2)[2] for key, _, _ in read_pending(PENDING) if key.startswith("plan:fault:")}
    print(f"[[fault]] entries {sorted(entries)}, plan:fault rows {sorted(rows)}")
    for fault in PLAN_FAULTS:
        assert (fault in entries) != (fault in rows), fault
    assert rows <= set(PLAN_FAULTS)


def test_project_reasons_have_three_words():
    for key, reason, _ in read_pending(PENDING):
        assert len(reason.split()) >= MIN_REASON_WORDS, key


def test_complete_case_passes():
    assert check(CASES / "plan_rows_library.toml", CASES / "plan_rows_complete.pending") == []


@pytest.mark.parametrize("config, pending, words", [
    ("plan_rows_both.toml", "plan_rows_complete.pending",
     "hiward_tgg_1 is in the library and on the plan row of line 1"),
    ("plan_rows_extra_cell.toml", "plan_rows_complete.pending",
     "hiward_tgg_1 is in the library and on the plan row of line 1"),
    ("plan_rows_library.toml", "plan_rows_neither.pending",
     "hiward_filter1_1 is neither in the library nor on a plan:cell row"),
    ("plan_rows_library.toml", "plan_rows_short_reason.pending",
     "line 10: plan:cell:hiward_tap_1 has a reason of fewer than 3 words"),
    ("plan_rows_library.toml", "plan_rows_unknown_cell.pending",
     "line 14: plan:cell:hiward_nand9_1 names no cell of the plan"),
])
def test_broken_cases_fail(config, pending, words):
    problems = check(CASES / config, CASES / pending)
    assert words in problems


@pytest.mark.parametrize("pending, line", [
    ("plan_rows_garbled.pending", 4),
    ("plan_rows_no_key.pending", 4),
])
def test_garbled_row_fails_the_reader(pending, line):
    with pytest.raises(PendingError, match=rf"{pending}:{line}: not a row") as caught:
        read_pending(CASES / pending)
    print(caught.value)


def test_missing_pending_fails_naming_the_file(tmp_path):
    with pytest.raises(PendingError, match="nothing.pending"):
        read_pending(tmp_path / "nothing.pending")


def test_empty_pending_fails(tmp_path):
    path = tmp_path / "empty.pending"
    path.write_text("\n")
    with pytest.raises(PendingError, match="empty.pending: holds no rows"):
        read_pending(path)


def test_every_miss_row_names_a_test_and_back():
    named = set()
    for path in (ROOT / "tests").glob("test_*.py"):
        named |= set(re.findall(r"miss:([A-Za-z0-9_]+)", path.read_text()))
    listed = {key.split(":", 1)[1] for key, _, _ in read_pending(PENDING) if key.startswith("miss:")}
    print(f"misses named in tests: {sorted(named)}, listed: {sorted(listed)}")
    assert named == listed
