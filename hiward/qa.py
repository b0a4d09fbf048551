# Netlist QA

import argparse
import json
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from hiward.library import read_toml
from hiward.netlist import NetlistError, logical_lines, spice_number
from hiward.rules import RuleError, load_rules

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}
DIODE_MODELS = ("dantenna", "dpantenna")
KINDS = ("nmos", "pmos")
DIRECTIONS = {"I": "input", "O": "output", "B": "both"}
LOOP_LIMIT = 200
PATH_LIMIT = 200000


class QAError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    m: int


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


# Netlist reader

def size(params, key, where, name):
    if key not in params:
        raise QAError(f"{where}: {name} has no {key}")
    try:
        return spice_number(params[key])
    except ValueError:
        raise QAError(f"{where}: {name} has {key}={params[key]}, which is no number") from None


def terminals(words):
    """Return the nodes and model of an element line, without its parameters."""
    return [word for word in words[1:] if "=" not in word]


def mos(words, where, cell):
    """Read an M line or an X line of a kit MOS into a Device."""
    name = words[0]
    nodes = terminals(words)
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(nodes) < 2:
        raise QAError(f"{where}: {name} names no model")
    model = nodes[-1]
    if model.lower() not in MOS_MODELS:
        if name[0] in "xX":
            raise QAError(f"{where}: {name} is an instance of {model}, which is no MOS of the kit; "
                          "hiward qa reads flat netlists")
        raise QAError(f"{where}: {name} has model {model}, which is no MOS of the kit")
    if len(nodes) != 5:
        raise QAError(f"{where}: {name} has {len(nodes) - 1} terminals, a MOS has drain, gate, source and bulk")
    multiplier = size(params, "m", where, name) if "m" in params else 1
    if multiplier != int(multiplier) or multiplier < 1:
        raise QAError(f"{where}: {name} has m={params['m']}, which is no whole count")
    net = cell.net
    return Device(name, MOS_MODELS[model.lower()], model.lower(), net(nodes[0]), net(nodes[1]), net(nodes[2]),
                  net(nodes[3]), size(params, "w", where, name), size(params, "l", where, name), int(multiplier))


class Reading(Cell):
    """A subcircuit while it is read, with one spelling per net, because SPICE ignores case."""

    def __init__(self, name, ports):
        super().__init__(name, [])
        self.spelling = {}
        self.ports = [self.net(port) for port in ports]

    def net(self, name):
        return self.spelling.setdefault(name.lower(), name)


def read_netlist(path):
    """Read every subcircuit of a flat SPICE or CDL netlist into Cells, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise QAError(f"{path}: no such file") from None
    except OSError as error:
        raise QAError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise QAError(f"{path}: not a text netlist") from None

    try:
        lines = logical_lines(text, path, kept=(".pininfo",))
    except NetlistError as error:
        raise QAError(str(error)) from None

    cells = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise QAError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise QAError(f"{where}: .SUBCKT without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Reading(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise QAError(f"{where}: .ENDS without .SUBCKT")
            if current.name.lower() in {name.lower() for name in cells}:
                raise QAError(f"{where}: {current.name} is defined twice")
            cells[current.name] = Cell(current.name, current.ports, current.directions, current.devices)
            current = None
        elif keyword == ".pininfo":
            if current is None:
                raise QAError(f"{where}: *.PININFO outside a subcircuit")
            for word in words[1:]:
                port, _, direction = word.rpartition(":")
                if not port or direction.upper() not in DIRECTIONS:
                    raise QAError(f"{where}: cannot read pin direction '{word}'")
                if port.lower() not in {p.lower() for p in current.ports}:
                    raise QAError(f"{where}: *.PININFO names {port}, which is no port of {current.name}")
                current.directions[current.net(port)] = direction.upper()
        elif keyword.startswith("."):
            if current is not None and keyword != ".param":
                raise QAError(f"{where}: cannot read '{words[0]}' inside {current.name}")
        elif current is None:
            raise QAError(f"{where}: element {words[0]} outside a subcircuit")
        elif keyword[0] == "x" and (terminals(words) or [""])[-1].lower() in DIODE_MODELS:
            # antenna diodes carry no channel
            continue
        elif keyword[0] in "mx":
            if words[0].lower() in {device.name.lower() for device in current.devices}:
                raise QAError(f"{where}: {words[0]} is given twice in {current.name}")
            current.devices.append(mos(words, where, current))
        elif keyword[0] in "cd":
            # capacitors and diodes carry no channel
            if len(terminals(words)) < 2:
                raise QAError(f"{where}: {words[0]} has fewer than two terminals")
        else:
            raise QAError(f"{where}: cannot read '{line[:60]}'")
    if current is not None:
        raise QAError(f"{path}: {current.name} has no .ENDS")
    if not cells:
        raise QAError(f"{path}: holds no subcircuit")
    return cells


# Port directions

def cell_inputs(cell, given=None, cells_dir=ROOT / "cells"):
    """Return the cell's inputs from --inputs, from *.PININFO or from cells/NAME/cell.toml."""
    if given is not None:
        inputs, origin = list(given), "--inputs"
    elif cell.directions:
        missing = [port for port in cell.ports if port not in cell.directions]
        if missing:
            raise QAError(f"{cell.name}: *.PININFO gives no direction for {', '.join(missing)}")
        return [port for port in cell.ports if cell.directions[port] == "I"]
    else:
        path = Path(cells_dir) / cell.name / "cell.toml"
        if not path.is_file():
            raise QAError(f"{cell.name}: no port directions, since the netlist has no *.PININFO, "
                          f"there is no {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
                          "and no --inputs were given")
        inputs = read_toml(path, QAError).get("inputs")
        origin = str(path)
        if not isinstance(inputs, list) or not all(isinstance(port, str) for port in inputs):
            raise QAError(f"{path}: inputs is no list of port names")
    ports = {port.lower(): port for port in cell.ports}
    unknown = [port for port in inputs if port.lower() not in ports]
    if unknown:
        raise QAError(f"{cell.name}: {origin} names {', '.join(unknown)}, which is no port of the cell")
    return [ports[port.lower()] for port in inputs]


# Gate reduction

def supplies_of(cell):
    """Return the supply nets, which are the bulk nets, since *.PININFO marks a bus keeper's pin B too."""
    return {device.bulk for device in cell.devices}


def reduce_to_gates(cell, inputs, supplies):
    """Merge channel-connected MOS into gates, stopping at supplies and cell inputs."""
    boundary = set(supplies) | set(inputs)
    joined = nx.Graph()
    for device in cell.devices:
        joined.add_node(("mos", device.name))
        for net in (device.drain, device.source):
            if net not in boundary:
                joined.add_edge(("mos", device.name), ("net", net))
    by_name = {device.name: device for device in cell.devices}
    gates = []
    for part in nx.connected_components(joined):
        devices = sorted((by_name[name] for kind, name in part if kind == "mos"), key=lambda d: d.name)
        outputs = sorted(name for kind, name in part if kind == "net")
        gates.append({"devices": devices, "outputs": outputs})
    gates.sort(key=lambda gate: (gate["outputs"], [d.name for d in gate["devices"]]))
    return gates


def gate_graph(gates):
    """Draw an edge from each gate to every gate whose MOS its outputs control, carrying the nets."""
    graph = nx.DiGraph()
    driver = {}
    for index, gate in enumerate(gates):
        graph.add_node(index)
        for net in gate["outputs"]:
            driver[net] = index
    for index, gate in enumerate(gates):
        for device in gate["devices"]:
            # A MOS whose gate joins its own channel is a diode or a load, not a switch.
            if device.gate in (device.drain, device.source):
                continue
            if device.gate in driver:
                source = driver[device.gate]
                if not graph.has_edge(source, index):
                    graph.add_edge(source, index, nets=set())
                graph.edges[source, index]["nets"].add(device.gate)
    return graph


def storage_loops(cell, graph):
    """Return every elementary cycle of the gate graph with the nets that carry it."""
    loops = []
    for cycle in nx.simple_cycles(graph):
        if len(loops) == LOOP_LIMIT:
            raise QAError(f"{cell.name}: more than {LOOP_LIMIT} loops in the gate graph, "
                          "so the search stopped undecided")
        nets = set()
        for first, second in zip(cycle, cycle[1:] + cycle[:1]):
            nets |= graph.edges[first, second]["nets"]
        loops.append({"nets": sorted(nets), "gates": len(cycle)})
    loops.sort(key=lambda loop: (loop["nets"], loop["gates"]))
    return loops


# Series stacks

def stacks(cell, gates, inputs, supplies):
    """Return each stack of one kind in each gate with its deepest series path.

    A stack runs through internal nets, which connect only channels of its own kind and are no
    port and control no gate. Any other net ends a path, and a path from a supply back to a
    supply is no stack.
    """
    ports = set(cell.ports)
    controls = {device.gate for device in cell.devices}
    kinds = {}
    for device in cell.devices:
        for net in (device.drain, device.source):
            kinds.setdefault(net, set()).add(device.kind)
    found = []
    steps = [0]
    for gate in gates:
        for kind in KINDS:
            devices = [d for d in gate["devices"] if d.kind == kind and d.drain != d.source]
            internal = {net for d in devices for net in (d.drain, d.source)
                        if net not in supplies and net not in inputs and net not in ports
                        and net not in controls and kinds[net] == {kind}}
            linked = nx.Graph()
            channels = nx.MultiGraph()
            for device in devices:
                linked.add_node(device.name)
                channels.add_edge(device.drain, device.source, key=device.name)
                for net in (device.drain, device.source):
                    if net in internal:
                        linked.add_edge(device.name, ("net", net))
            for part in nx.connected_components(linked):
                names = {node for node in part if isinstance(node, str)}
                path = deepest_path(cell, channels, names, internal, supplies, steps)
                if path is not None:
                    found.append({"kind": kind, "members": sorted(names), **path})
    found.sort(key=stack_order)
    return found


def deepest_path(cell, channels, names, internal, supplies, steps):
    ends = sorted({net for u, v, key in channels.edges(keys=True) if key in names for net in (u, v)} - internal)
    best = None
    for start in ends:
        pending = [(start, (start,), ())]
        while pending:
            net, visited, devices = pending.pop()
            for _, other, key in channels.edges(net, keys=True):
                if key not in names or other in visited or key in devices:
                    continue
                steps[0] += 1
                if steps[0] > PATH_LIMIT:
                    raise QAError(f"{cell.name}: more than {PATH_LIMIT} series paths, "
                                  "so the stack search stopped undecided")
                path = devices + (key,)
                if other in internal:
                    pending.append((other, visited + (other,), path))
                elif not (start in supplies and other in supplies):
                    # Orient from the supply, so each path is named the same from either end.
                    low, high, order = start, other, path
                    if other in supplies and start not in supplies or (
                            (start in supplies) == (other in supplies) and other < start):
                        low, high, order = other, start, path[::-1]
                    candidate = {"depth": len(order), "devices": list(order), "from": low, "to": high}
                    if best is None or path_key(candidate) < path_key(best):
                        best = candidate
    return best


def path_key(path):
    return (-path["depth"], path["devices"], path["from"], path["to"])


def stack_order(stack):
    return (KINDS.index(stack["kind"]), *path_key(stack))


def deepest_of(stacks_found, kind):
    """Return the deepest stack of one kind, ties broken by device names."""
    candidates = [stack for stack in stacks_found if stack["kind"] == kind]
    return min(candidates, key=path_key) if candidates else None


# Checks

def check_cell(cell, inputs, rules):
    supplies = supplies_of(cell)
    gates = reduce_to_gates(cell, inputs, supplies)
    graph = gate_graph(gates)
    loops = storage_loops(cell, graph)
    found = stacks(cell, gates, inputs, supplies)
    rule = rules["HW.STACK"]
    findings = [{"rule": "HW.STACK", "cell": cell.name, **stack}
                for stack in found if not rule.holds(stack["depth"])]
    return {
        "name": cell.name,
        "devices": len(cell.devices),
        "gates": len(gates),
        "inputs": inputs,
        "supplies": sorted(supplies),
        "deepest": {kind: deepest_of(found, kind) for kind in KINDS},
        "stacks": found,
        "loops": loops,
        "findings": findings,
    }


def finding_line(finding, rule):
    return (f"HW.STACK {finding['cell']} {finding['kind'].upper()} {' '.join(finding['devices'])}: "
            f"{finding['depth']} in series from {finding['from']} to {finding['to']}, "
            f"limit at most {rule.limit:g} {rule.unit}")


def depth_text(deepest):
    return "none" if deepest is None else str(deepest["depth"])


def qa(netlist, top=None, inputs=None, rules_path=ROOT / "rules" / "hardening.toml", out=None, quiet=False):
    """Check every subcircuit of a netlist, or the named one; return the exit status."""
    rules = load_rules(rules_path)
    rule = rules["HW.STACK"]
    start = time.monotonic()
    print(f"qa: reading {netlist}", flush=True)
    cells = read_netlist(netlist)
    if top is not None:
        named = {name.lower(): name for name in cells}
        if top.lower() not in named:
            raise QAError(f"{netlist}: no subcircuit {top}")
        cells = {named[top.lower()]: cells[named[top.lower()]]}
    elif inputs is not None and len(cells) > 1:
        raise QAError(f"{netlist}: --inputs needs --top, since the netlist holds {len(cells)} subcircuits")

    results = []
    for cell in cells.values():
        if not cell.devices:
            results.append({"name": cell.name, "devices": 0, "loops": [], "findings": [], "stacks": [],
                            "deepest": {kind: None for kind in KINDS}})
            continue
        try:
            result = check_cell(cell, cell_inputs(cell, inputs), rules)
        except QAError as error:
            raise QAError(f"{netlist}: {error}") from None
        results.append(result)
        if not quiet:
            print(f"qa: {cell.name}: {result['devices']} MOS in {result['gates']} gate(s), deepest stack "
                  f"NMOS {depth_text(result['deepest']['nmos'])} and PMOS {depth_text(result['deepest']['pmos'])}, "
                  f"{len(result['loops'])} storage loop(s)", flush=True)
            for loop in result["loops"]:
                print(f"qa: {cell.name}: storage loop through {', '.join(loop['nets'])}")

    # summary and findings
    devices = sum(result["devices"] for result in results)
    empty = [result["name"] for result in results if result["devices"] == 0]
    if devices == 0:
        raise QAError(f"{netlist}: no MOS in {', '.join(empty)}, so nothing was checked")
    if empty:
        print(f"qa: no MOS in {', '.join(empty)}")
    print("qa: QA.ISO and QA.VOTE not applicable: hiward qa does not identify redundant copies yet")
    findings = [finding for result in results for finding in result["findings"]]
    for finding in findings:
        print(finding_line(finding, rule))
    seconds = time.monotonic() - start
    if out is not None:
        report = {"netlist": str(netlist), "limits": {"HW.STACK": rule.limit}, "cells": results,
                  "findings": findings, "seconds": round(seconds, 2),
                  "cores": len(os.sched_getaffinity(0))}
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(report, indent=1) + "\n")
    loops = sum(len(result["loops"]) for result in results)
    print(f"qa: {len(findings)} finding(s) on {devices} MOS in {len(results)} cell(s), {loops} storage loop(s), "
          f"{seconds:.1f} s, rules: {'HW.STACK' if findings else 'none'}.")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hiward qa",
                                     description="Check a cell netlist against the hardening rules of its circuit.")
    parser.add_argument("netlist")
    parser.add_argument("--top", help="subcircuit to check (default every subcircuit)")
    parser.add_argument("--inputs", help="the cell's inputs, comma-separated, where the netlist has no *.PININFO "
                                         "(default cells/NAME/cell.toml)")
    parser.add_argument("--rules", default=str(ROOT / "rules" / "hardening.toml"))
    parser.add_argument("--out", help="JSON report to write")
    parser.add_argument("--quiet", action="store_true", help="print findings only, not every cell")
    args = parser.parse_args(argv)
    inputs = None if args.inputs is None else [port for port in args.inputs.split(",") if port]
    try:
        return qa(args.netlist, args.top, inputs, args.rules, args.out, args.quiet)
    except (QAError, RuleError) as error:
        print(f"qa: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Exit 1 means findings, so a crash must not fall through to it.
        print(f"qa: error: {error.__class__.__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
