# ngspice decks and runs

import os
import re
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# kit model files, the device names that need each, and the section prefix
MODEL_FILES = (
    ("cornerMOSlv.lib", ("sg13_lv_nmos", "sg13_lv_pmos"), "mos"),
    ("cornerMOShv.lib", ("sg13_hv_nmos", "sg13_hv_pmos"), "mos"),
    ("cornerRES.lib", ("rsil", "rppd", "rhigh"), "res"),
    ("cornerCAP.lib", ("cap_cmim", "cap_rfcmim"), "cap"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\w+\s+(\w+)\b.*failed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.IGNORECASE)
RUN_ERROR = re.compile(
    r"^\s*(Error\b.*|.*\b(?:aborted|Timestep too small|singular matrix|could not find|"
    r"unknown subckt|no such vector)\b.*)$",
    re.IGNORECASE)

RUN_SECONDS = 900


class SimulationError(Exception):
    pass


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def model_lines(netlist_text, process, res="typ", cap="typ"):
    """Return the .lib lines of the kit's corner files that a netlist needs."""
    if process not in PROCESSES:
        raise SimulationError(f"unknown process '{process}', expected one of {', '.join(PROCESSES)}")
    for kind, spread in (("res", res), ("cap", cap)):
        if spread not in SPREADS:
            raise SimulationError(f"unknown {kind} corner '{spread}', expected one of {', '.join(SPREADS)}")
    sections = {"mos": f"mos_{process}", "res": f"res_{res}", "cap": f"cap_{cap}"}

    models = pdk_models() / "models"
    words = set(re.findall(r"[a-z0-9_]+", netlist_text.lower()))
    lines = []
    for name, devices, kind in MODEL_FILES:
        if words.intersection(devices):
            path = models / name
            if not path.is_file():
                raise SimulationError(f"kit model file {path} is missing")
            lines.append(f'.lib "{path}" {sections[kind]}')
    if not lines:
        raise SimulationError("the netlist names no device of the kit")
    return lines


def osdi_lines():
    """Return the control lines that load the kit's compiled device models."""
    folder = pdk_models() / "osdi"
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"kit OSDI model {path} is missing")
        lines.append(f"pre_osdi {path}")
    return lines


def subckt_ports(netlist_text, name):
    """Return the port names of one .subckt, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"the netlist has no .subckt {name}")


def parse_output(text, names, folder):
    """Return the named values that ngspice printed, or raise naming what failed."""
    failed = []
    errors = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if match:
            failed.append(match.group(1).lower())
        elif RUN_ERROR.match(line):
            errors.append(line.strip())
    if failed:
        names_failed = ", ".join(dict.fromkeys(failed))
        raise SimulationError(f"{folder}: measurement failed: {names_failed}")

    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if errors:
        raise SimulationError(f"{folder}: ngspice reported: {errors[0]}")
    if missing:
        raise SimulationError(f"{folder}: measurement missing: {', '.join(missing)}")
    return values


def run(deck, folder, names):
    """Run one deck in its own folder and return the named measurements."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Skip every .spiceinit so the deck alone sets up the run.
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-n", "deck.sp"], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise SimulationError(f"{folder}: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {RUN_SECONDS} s") from None
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        reported = [line.strip() for line in output.splitlines() if RUN_ERROR.match(line)]
        reason = f": {reported[0]}" if reported else ""
        raise SimulationError(f"{folder}: ngspice exited with status {result.returncode}{reason}")
    return parse_output(output, names, folder)
