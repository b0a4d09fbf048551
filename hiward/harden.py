# Hardening deck driver

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from hiward.rules import RuleError, load_rules

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "hardening.lvs"
DECK_RULES = ("HW.TAP", "HW.CNT", "HW.RAIL", "HW.RING")
COPY_RULES = ("HW.BAND", "HW.NWELL", "HW.SEP")
DEVICE_KEYS = ("cell", "device", "model", "x", "y", "w", "l", "tap", "cnt", "rail", "ring")
OUTPUTS = {"report": "json", "table": "csv", "markers": "lyrdb", "netlist": "spice"}


class HardenError(Exception):
    pass


def deck_variables(rules):
    return {
        "tap_limit": rules["HW.TAP"].limit,
        "cnt_limit": rules["HW.CNT"].limit,
        "rail_limit": rules["HW.RAIL"].limit,
        "ring_contacts": rules["HW.RING"].limit,
    }


def run_deck(gds, tops, outputs, rules, deck=DECK):
    """Run the deck once on the named cells and return its wall time in seconds."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HardenError("klayout is not on PATH, so the deck cannot run")
    if not deck.is_file():
        raise HardenError(f"{deck}: deck not found")
    variables = {"input": str(gds), "top": ",".join(tops), **{k: str(v) for k, v in outputs.items()},
                 **deck_variables(rules)}
    command = [klayout, "-b", "-r", str(deck)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    for path in outputs.values():
        Path(path).unlink(missing_ok=True)

    # stream the deck's progress, keep its errors
    start = time.monotonic()
    errors = []
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        line = line.rstrip()
        if line.startswith("harden-deck:") and "error:" not in line:
            print(f"harden: {line[len('harden-deck:'):].strip()}", flush=True)
        elif line:
            errors.append(line)
    process.wait()
    seconds = time.monotonic() - start
    if process.returncode != 0:
        messages = [e.split("harden-deck: error: ", 1)[1] for e in errors if "harden-deck: error: " in e]
        detail = messages[0] if messages else "; ".join(errors[-3:]) or f"exit status {process.returncode}"
        raise HardenError(f"deck failed: {detail}")
    missing = [str(p) for p in outputs.values() if not Path(p).is_file()]
    if missing:
        raise HardenError(f"deck wrote no {', '.join(missing)}")
    return seconds


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise HardenError(f"{path}: cannot be read ({error.strerror or error})") from error
    except json.JSONDecodeError as error:
        raise HardenError(f"{path}: not valid JSON ({error})") from error


def read_report(path):
    """Read the deck's JSON report and check that every section is there."""
    report = read_json(path)
    if not isinstance(report, dict):
        raise HardenError(f"{path}: not a report")
    for section in ("input", "cells", "limits", "devices", "findings"):
        if section not in report:
            raise HardenError(f"{path}: report section '{section}' is missing")
    for index, device in enumerate(report["devices"]):
        missing = [key for key in DEVICE_KEYS if key not in device]
        if missing:
            raise HardenError(f"{path}: device {index + 1} lacks {', '.join(missing)}")
        if "value" not in device["tap"] or "value" not in device["cnt"] or "value" not in device["rail"] \
                or "closed" not in device["ring"] or "contacts" not in device["ring"]:
            raise HardenError(f"{path}: device {device['device']} of {device['cell']} lacks a measured value")
    return report


def findings_of(device, rules):
    """Apply the rule table to one measured MOS."""
    found = []
    tap = device["tap"]["value"]
    if tap is None or not rules["HW.TAP"].holds(tap):
        found.append(("HW.TAP", tap, device["tap"].get("reason")))

    # an uncontacted stack node has no count
    count = device["cnt"]["value"]
    if count is not None and not rules["HW.CNT"].holds(count):
        found.append(("HW.CNT", count, None))
    rail = device["rail"]["value"]
    if rail is None or not rules["HW.RAIL"].holds(rail):
        found.append(("HW.RAIL", rail, device["rail"].get("reason")))
    ring = device["ring"]
    if not rules["HW.RING"].ring_holds(ring["closed"], ring["contacts"]):
        found.append(("HW.RING", ring["contacts"] if ring["closed"] else "open", None))
    return found


def shown(value, digits=3):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


def limit_text(rule):
    if rule.sense == "closed":
        return f"closed, at least {rule.limit:g} {rule.unit}"
    bound = "at most" if rule.sense == "max" else "at least"
    return f"{bound} {rule.limit:g} {rule.unit}"


def device_row(device):
    cnt = device["cnt"]
    contacts = "internal" if cnt["value"] is None else str(cnt["value"])
    ring = device["ring"]
    ring_text = f"closed/{ring['contacts']}" if ring["closed"] else "open"
    return (f"  {device['cell']:18s} {device['device']:6s} {device['model']:13s} "
            f"({device['x']:7.3f},{device['y']:6.3f}) W {device['w']:.2f} "
            f"TAP {shown(device['tap']['value']):>6s} CNT {contacts:>8s} "
            f"RAIL {shown(device['rail']['value']):>5s} RING {ring_text}")


def check(report, rules, path):
    """Return the findings, after checking the deck applied the same limits."""
    for name in DECK_RULES:
        used = report["limits"].get(name)
        if not isinstance(used, (int, float)) or not math.isclose(used, rules[name].limit):
            raise HardenError(f"{path}: deck used {name} limit {used}, the rule table gives {rules[name].limit}")
    findings = []
    for device in report["devices"]:
        for rule, value, reason in findings_of(device, rules):
            findings.append({"rule": rule, "cell": device["cell"], "device": device["device"],
                             "model": device["model"], "value": value, "reason": reason})
    ours = sorted((f["rule"], f["cell"], f["device"]) for f in findings)
    theirs = sorted((f.get("rule"), f.get("cell"), f.get("device")) for f in report["findings"])
    if ours != theirs:
        raise HardenError(f"{path}: the deck's {len(theirs)} finding(s) differ from the "
                          f"{len(ours)} the rule table gives")
    return findings


def harden(gds, tops=(), rules_path=ROOT / "rules" / "hardening.toml", out_dir=Path("build/harden"),
           stem=None, quiet=False):
    """Run the deck on a GDS and print rows and findings; return the exit status."""
    rules = load_rules(rules_path)
    gds = Path(gds)
    if not gds.is_file():
        raise HardenError(f"{gds}: no such file")
    stem = stem or (tops[0] if len(tops) == 1 else gds.stem)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    outputs = {key: out_dir / f"{stem}.{suffix}" for key, suffix in OUTPUTS.items()}
    names = ", ".join(tops) if tops else "every top cell"
    print(f"harden: running {DECK.relative_to(ROOT)} on {gds} ({names})", flush=True)
    seconds = run_deck(gds, tops, outputs, rules)
    report = read_report(outputs["report"])
    if not report["devices"]:
        raise HardenError(f"{gds}: the deck found no MOS in {names}, so nothing was measured; "
                          "the deck reads the SG13G2 layer numbers")
    findings = check(report, rules, outputs["report"])

    # record the run for the reports
    run = {"gds": str(gds), "cells": len(report["cells"]), "devices": len(report["devices"]),
           "seconds": round(seconds, 2), "cores": len(os.sched_getaffinity(0))}
    (out_dir / f"{stem}.run.json").write_text(json.dumps(run, indent=1) + "\n")

    # one row per MOS, one line per finding
    if not quiet:
        print(f"harden: {len(report['devices'])} MOS in {len(report['cells'])} cell(s):")
        for device in report["devices"]:
            print(device_row(device))
    empty = [c["name"] for c in report["cells"] if c["devices"] == 0]
    if empty:
        print(f"harden: no MOS in {', '.join(empty)}")
    print(f"harden: {', '.join(COPY_RULES)} not applicable: the deck does not identify redundant copies yet, "
          "so a cell with copies is not checked for them")
    print("harden: HW.STACK is a netlist rule, checked by hiward qa")
    for finding in findings:
        rule = rules[finding["rule"]]
        value = finding["reason"] if finding["value"] is None and finding["reason"] else shown(finding["value"])
        print(f"{finding['rule']} {finding['cell']} {finding['device']} {finding['model']}: "
              f"measured {value}, limit {limit_text(rule)}")
    fired = sorted({f["rule"] for f in findings})
    print(f"harden: {len(findings)} finding(s) on {len(report['devices'])} MOS in {seconds:.1f} s, "
          f"rules: {', '.join(fired) if fired else 'none'}.")
    print(f"harden: table {outputs['table']}, markers {outputs['markers']}, netlist {outputs['netlist']}")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward harden",
                                     description="Measure the hardening rules on every MOS of a cell GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", action="append", default=[], help="cell to check (repeat for more; default every top cell)")
    parser.add_argument("--rules", default=str(ROOT / "rules" / "hardening.toml"))
    parser.add_argument("--out-dir", default="build/harden")
    parser.add_argument("--quiet", action="store_true", help="print findings only, not every MOS")
    args = parser.parse_args(argv)
    try:
        return harden(args.gds, tuple(args.top), args.rules, args.out_dir, quiet=args.quiet)
    except (HardenError, RuleError) as error:
        print(f"harden: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"harden: error: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Exit 1 means findings, so a crash must not fall through to it.
        print(f"harden: error: {error.__class__.__name__}: {error}", file=sys.stderr)
        return 2
