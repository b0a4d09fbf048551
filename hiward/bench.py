# Plain ngspice benches run outside signoff

import re
from pathlib import Path

from hiward import spice
from hiward.spice import SimulationError

FIGURE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*(?:\.[a-z_][a-z0-9_]*)+)\s*=\s*({spice.NUMBER})\s*$")


def prepare(deck_path, netlist_text, include, process, vdd, temp, res="typ", cap="typ"):
    """Return a bench deck set up as signoff sets it up: models, cells, temperature, {vdd} and OSDI.

    netlist_text decides the model sections; include lists netlist files and subcircuit text to add.
    """
    path = Path(deck_path)
    if not path.is_file():
        raise SimulationError(f"{path}: bench deck is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path}: a deck starts with its title line")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise SimulationError(f"{path}: holds {len(controls)} .control blocks, not one")

    head = spice.model_lines(netlist_text, process, res, cap)
    head += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    for item in include:
        head += [f'.include "{Path(item).resolve()}"'] if isinstance(item, Path) else [item]
    body = lines[1:controls[0] + 1] + spice.osdi_lines() + lines[controls[0] + 1:]
    return "\n".join([lines[0]] + head + body) + "\n"


def figures(text, where):
    """Return every dotted figure that a bench printed, name to values in printed order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise SimulationError(f"{where}: the bench printed no figure")
    return found


def run(deck_text, folder, wanted):
    """Run a prepared bench in its own folder and return its figures; each wanted one must be there."""
    folder = Path(folder)
    spice.run(deck_text, folder, ())
    found = figures((folder / "deck.log").read_text(), folder)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{folder}: the bench printed no {', '.join(missing)}")
    return found
