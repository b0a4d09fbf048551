# Schematic to SPICE netlist

import argparse
import importlib.util
import io
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def spice_number(text):
    """Convert a SPICE value such as 0.44u or '0.13u' to a float."""
    value = text.strip("'\"").lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if value.endswith(suffix):
            return float(value[: -len(suffix)]) * SUFFIXES[suffix]
    return float(value)


def logical_lines(text, path, kept=()):
    """Join continuation lines and drop comments, except those that start with a kept keyword after the *."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*") and line[1:].lower().startswith(kept):
            lines.append([number, line[1:]])
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def read_subcircuits(text, path="netlist"):
    """Read every .SUBCKT of a SPICE netlist, with its X instances."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError(f"{path}:{number}: instance outside a subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise NetlistError(f"{path}:{number}: instance {words[0]} has no model")
            current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], params))
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}:{number}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ENDS")
    return subcircuits


def load_schematic(cell_name, cells=Path("cells")):
    """Import cells/CELL/schematic.py and return its Hdl21 module named CELL."""
    import hdl21 as h

    path = Path(cells) / cell_name / "schematic.py"
    if not path.is_file():
        raise NetlistError(f"{path}: schematic not found")
    spec = importlib.util.spec_from_file_location(f"schematic_{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise NetlistError(f"{path}: cannot be read: {error.__class__.__name__}: {error}") from error
    top = getattr(module, cell_name, None)
    if not isinstance(top, h.Module):
        raise NetlistError(f"{path}: defines no Hdl21 module named {cell_name}")
    return top, path


def cell_ports(cell_name, cells=Path("cells")):
    path = Path(cells) / cell_name / "cell.toml"
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror or error})") from error
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: not valid TOML ({error})") from error
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise NetlistError(f"{path}: has no list of ports")
    return ports


def netlist_cell(cell_name, cells=Path("cells")):
    """Return the SPICE text of one cell, with its title line."""
    import hdl21 as h
    import ihp_hdl21

    top, path = load_schematic(cell_name, cells)
    ports = cell_ports(cell_name, cells)

    # compile to kit devices and netlist
    try:
        ihp_hdl21.compile(top)
        buffer = io.StringIO()
        h.netlist(top, buffer, fmt="spice")
    except Exception as error:
        raise NetlistError(f"{path}: cannot be netlisted: {error.__class__.__name__}: {error}") from error

    # replace the netlister's banner with our title
    lines = buffer.getvalue().splitlines()
    while lines and (lines[0].startswith("*") or not lines[0].strip()):
        lines.pop(0)
    title = f"* {cell_name}: generated by hiward.netlist from {path.as_posix()}"
    text = "\n".join([title, ""] + [line.rstrip() for line in lines]) + "\n"

    # check the subcircuit against cell.toml
    subcircuits = read_subcircuits(text, path)
    if cell_name not in subcircuits:
        raise NetlistError(f"{path}: netlist holds no subcircuit {cell_name}, only {', '.join(subcircuits)}")
    found = subcircuits[cell_name].ports
    if found != ports:
        raise NetlistError(f"{path}: ports {' '.join(found)} differ from cell.toml's {' '.join(ports)}")
    return text, subcircuits[cell_name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward.netlist")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--cells", default="cells", help="folder of cell folders")
    args = parser.parse_args(argv)
    print(f"hiward.netlist: netlisting {args.cell} from {args.cells}/{args.cell}/schematic.py")
    try:
        text, subcircuit = netlist_cell(args.cell, Path(args.cells))
    except NetlistError as error:
        print(f"hiward.netlist: error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"hiward.netlist: wrote {out} ({len(subcircuit.instances)} devices, "
          f"ports {' '.join(subcircuit.ports)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
