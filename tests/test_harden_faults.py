# Planted layout faults, drawn

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CELL = "hiward_maj3_1"


def planted_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("hiward", "cells", "rules", "decks", "bin"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"applying {patch} to a copy in {copy}")
        subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True, text=True)
    return copy


def build_and_harden(copy):
    gds = copy / "build" / "gds" / f"{CELL}.gds"
    drawn = subprocess.run([sys.executable, "-m", "hiward.layout", CELL, "--out", str(gds)],
                           cwd=copy, capture_output=True, text=True)
    print(drawn.stdout, drawn.stderr)
    assert drawn.returncode == 0
    done = subprocess.run([str(copy / "bin" / "hiward"), "harden", str(gds), "--quiet",
                           "--out-dir", str(copy / "build" / "harden")],
                          cwd=copy, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    report = json.loads((copy / "build" / "harden" / f"{CELL}.json").read_text())
    return done, report, gds


def test_tap_fault_leaves_the_ring_closed_and_contacted(tmp_path):
    done, report, gds = build_and_harden(planted_copy(tmp_path, "hw_tap_contacts.patch"))
    device = next(d for d in report["devices"] if d["kind"] == "nmos" and math.isclose(d["x"], 3.36))
    assert device["tap"]["value"] > 2.0
    assert device["ring"]["closed"] and device["ring"]["contacts"] >= 2
    print(f"NMOS at x = 3.36: HW.TAP {device['tap']['value']} um, ring closed with "
          f"{device['ring']['contacts']} contacts")

    # Check the drawn tie contacts directly: none is left within 2.02 um of the device's diffusions.
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(6, 0)))
    ties = [c.bbox() for c in contacts.each() if c.bbox().center().y == 0]
    nodes = [(n["x0"], n["x1"]) for n in device["cnt"]["nodes"]]
    left, right = min(x0 for x0, _ in nodes), max(x1 for _, x1 in nodes)
    bottom = 0.48
    distances = []
    for tie in ties:
        dx = max(left - tie.right * layout.dbu, 0, tie.left * layout.dbu - right)
        dy = bottom - tie.top * layout.dbu
        distances.append(math.hypot(dx, dy))
    print(f"lower tie contacts left: {len(ties)}, nearest {min(distances):.3f} um from the device")
    assert len(ties) >= 2
    assert min(distances) > 2.02


def test_markers_open_with_one_item_per_finding(tmp_path):
    import klayout.rdb as rdb

    copy = planted_copy(tmp_path, "hw_tap_contacts.patch")
    done, report, _ = build_and_harden(copy)
    database = rdb.ReportDatabase("")
    database.load(str(copy / "build" / "harden" / f"{CELL}.lyrdb"))
    items = list(database.each_item())
    categories = {database.category_by_id(item.category_id()).name() for item in items}
    print(f"marker database: {len(items)} items in {sorted(categories)}")
    assert len(items) == len(report["findings"]) > 0
    assert categories == {"HW.TAP"}
    edges = [value for item in items for value in item.each_value() if value.is_edge()]
    assert len(edges) == len(items)


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_every_fault_patch_applies_without_fuzz(patch):
    # signoff applies them with patch, which takes a shifted context that git would refuse
    done = subprocess.run(["git", "apply", "--check", str(FAULTS / patch)], cwd=FAULTS.parent.parent,
                          capture_output=True, text=True)
    print(f"{patch}: {done.stderr.strip() or 'applies'}")
    assert done.returncode == 0
