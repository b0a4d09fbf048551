# Second simulations of the TMR flop's Liberty figures

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import pytest

from hiward import spice
from hiward.liberty import read_liberty
from test_second_sims import LEAKAGE_UNITS_W, NUMBER, energy_unit, measured, unit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "hiward_tmrdfrq_1"
PORTS = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = ROOT / "lib" / "hiward_typ_1p20V_25C.lib"
ENERGY_DECK = "second_tmr_energy.sp"
LEAKAGE_DECK = "second_tmr_leakage.sp"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

# table point, supply and temperature that the decks are written for
SLEW_NS = 0.0966
LOAD_PF = 0.0234
SLEW_INDEX = 1
LOAD_INDEX = 1
VDD = 1.2
TEMPERATURE = 25

# held states as (RESET_B, D, CLK, stored Q); Q is 0 while RESET_B is low
STATE_PINS = ("RESET_B", "D", "CLK", "Q")
STATES = [(0, data, clock, 0) for data, clock in product((0, 1), repeat=2)]
STATES += [(1, data, clock, stored) for data, clock, stored in product((0, 1), repeat=3)]

ENERGY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.10
RAIL_SHARE = 0.01
SETTLED_SHARE = 0.01

# The two CLK edges draw about 112 and 107 fJ, closer than the 10% of the energy
# tests, so a swap is judged by which edge each Liberty figure lies nearer.
# Below a 1% split the nearer edge is noise and a swap cannot show.
SWAP_RESOLUTION = 0.01

RUN_SECONDS = 120


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit cannot be found"
    path = Path(root, "ihp-sg13g2", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make views first"
    text = EXTRACTED.read_text()
    ports = [port.upper() for port in spice.subckt_ports(text, CELL)]
    assert ports == PORTS, f"{EXTRACTED}: ports {ports}, the decks take {PORTS}"
    return text


def relative(first, second):
    return abs(first - second) / abs(second)


def apart(first, second):
    return f"{100 * relative(first, second):.2f}% apart"


# deck runs

@dataclass
class Run:
    name: str
    folder: Path
    process: subprocess.Popen
    log: object
    deadline: float


def start_deck(name, folder, netlist):
    """Copy a committed deck to a folder of its own and start ngspice on it without waiting."""
    deck = CASES / name
    assert deck.is_file(), f"{deck} is missing"
    shutil.copy(deck, folder / "deck.sp")
    (folder / "netlist.spice").write_text(netlist)
    models = kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    (folder / "models.inc").write_text(f'.lib "{models}" mos_tt\n')
    osdi = "".join(f"osdi {kit_file('libs.tech', 'ngspice', 'osdi', model)}\n" for model in OSDI)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + osdi)

    print(f"starting ngspice on tests/cases/{name} in {folder}", flush=True)
    log = open(folder / "deck.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    return Run(name, folder, process, log, time.monotonic() + RUN_SECONDS)


def finish_deck(run):
    """Wait for a started deck and return the values it printed."""
    waiting = time.monotonic()
    try:
        code = run.process.wait(timeout=max(run.deadline - waiting, 0))
    except subprocess.TimeoutExpired:
        run.process.kill()
        run.process.wait()
        pytest.fail(f"{run.name}: ngspice ran past {RUN_SECONDS} s")
    finally:
        run.log.close()
    output = (run.folder / "deck.log").read_text()
    print(f"{run.name}: ngspice done after {time.monotonic() - waiting:.1f} s more", flush=True)
    assert code == 0, f"{run.name}: ngspice exited with {code}\n{output[-2000:]}"

    # ngspice exits with 0 after a failed .meas, so read its complaints too
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*Error\b", line) or re.search(r"\bfailed\b", line, re.IGNORECASE)]
    assert not errors, f"{run.name}: ngspice reported: {errors[0]}"
    return {key.lower(): float(value)
            for key, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", output, re.MULTILINE)}


def internal_energy(library, pin, edge):
    """Return rise_power or fall_power of Q from one pin at the deck's table point, in J."""
    output = next(group for group in library.cells[CELL].group.children("pin") if "Q" in group.args)
    groups = [group for group in output.children("internal_power")
              if group.attributes.get("related_pin") == pin]
    assert len(groups) == 1, f"{library.path}: {len(groups)} internal_power groups from {pin}"
    tables = groups[0].children(f"{edge}_power")
    assert tables, f"{library.path}: internal_power from {pin} has no {edge}_power"

    # check the point against the table's own index
    slews = [float(value) for value in tables[0].complex_args("index_1")[0].split(",")]
    loads = [float(value) for value in tables[0].complex_args("index_2")[0].split(",")]
    assert slews[SLEW_INDEX] == SLEW_NS and loads[LOAD_INDEX] == LOAD_PF, (slews, loads)
    rows = [[float(value) for value in row.split(",")] for row in tables[0].complex_args("values")]
    return rows[SLEW_INDEX][LOAD_INDEX] * energy_unit(library)


def when_state(text):
    """Turn a when such as D&!CLK&RESET_B&Q into its (RESET_B, D, CLK, Q) levels."""
    levels = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        assert match and match.group(2) in STATE_PINS, f"when '{text}' is not a product of {', '.join(STATE_PINS)}"
        levels[match.group(2)] = 0 if match.group(1) else 1
    assert sorted(levels) == sorted(STATE_PINS), f"when '{text}' does not name {', '.join(STATE_PINS)}"
    return tuple(levels[pin] for pin in STATE_PINS)


def leakage_states(library):
    """Return the leakage_power of each held state in W."""
    scale = unit(library, "leakage_power_unit", LEAKAGE_UNITS_W)
    states = {}
    for group in library.cells[CELL].group.children("leakage_power"):
        state = when_state(group.attributes.get("when", ""))
        assert state not in states, f"{library.path}: two leakage_power groups for {state_name(state)}"
        states[state] = float(group.attributes["value"]) * scale
    assert sorted(states) == sorted(STATES), f"{library.path}: leakage_power states {sorted(states)}"
    return states


def state_name(state):
    return "-".join(f"{pin}{level}" for pin, level in zip(STATE_PINS, state))


def state_key(state):
    return "".join(f"{letter}{level}" for letter, level in zip("rdcq", state))


# runs

@pytest.fixture(scope="module")
def library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"
    library = read_liberty(LIBRARY)
    assert CELL in library.cells, f"{LIBRARY} has no {CELL}"
    return library


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start both decks at once, one core each, and stop whichever still runs at the end."""
    netlist = extracted()
    started = {}
    try:
        for name in (ENERGY_DECK, LEAKAGE_DECK):
            started[name] = start_deck(name, tmp_path_factory.mktemp(name.removesuffix(".sp")), netlist)
        yield started
    finally:
        for run in started.values():
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()
            run.log.close()


@pytest.fixture(scope="module")
def energy(runs):
    return finish_deck(runs[ENERGY_DECK])


@pytest.fixture(scope="module")
def leakage(runs):
    return finish_deck(runs[LEAKAGE_DECK])


# corner

def test_library_is_the_typical_corner(library):
    attributes = library.group.attributes
    found = {name: attributes.get(name) for name in ("nom_voltage", "nom_temperature")}
    print(f"{library.path}: {found}, the decks take {VDD} V and {TEMPERATURE} C")
    assert float(found["nom_voltage"]) == VDD and float(found["nom_temperature"]) == TEMPERATURE


# internal energy from CLK and RESET_B

def simulated_energy(values, arc, edge):
    """Return the energy of one edge of the deck once Q went from rail to rail in its window."""
    before, settled = measured(values, f"{arc}_before_{edge}"), measured(values, f"{arc}_settled_{edge}")
    delay = measured(values, f"{arc}_delay_{edge}")
    energy = measured(values, f"{arc}_energy_{edge}")
    print(f"  second sim: Q from {before:.4f} V to {settled:.4f} V, delay {delay * 1e12:.1f} ps, "
          f"energy {energy * 1e15:.3f} fJ")
    target = VDD if edge == "rise" else 0.0
    assert abs(before - (VDD - target)) <= RAIL_SHARE * VDD and abs(settled - target) <= RAIL_SHARE * VDD, (
        f"Q went from {before:.4g} V to {settled:.4g} V, not from rail to rail")
    return energy


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_energy_matches_second_sim(library, energy, edge):
    print(f"CLK to Q, Q {edge}, at {SLEW_NS} ns and {LOAD_PF} pF, "
          f"Liberty energy unit {energy_unit(library) * 1e12:g} pJ")
    simulated = simulated_energy(energy, "clock", edge)
    table = internal_energy(library, "CLK", edge)
    print(f"  {edge}_power: Liberty {table * 1e15:.3f} fJ, second sim {simulated * 1e15:.3f} fJ, "
          f"{apart(table, simulated)}")
    assert relative(table, simulated) <= ENERGY_TOLERANCE


def test_clear_energy_matches_second_sim(library, energy):
    print(f"RESET_B to Q, Q fall, at {SLEW_NS} ns and {LOAD_PF} pF, "
          f"Liberty energy unit {energy_unit(library) * 1e12:g} pJ")
    simulated = simulated_energy(energy, "clear", "fall")
    table = internal_energy(library, "RESET_B", "fall")
    print(f"  fall_power: Liberty {table * 1e15:.3f} fJ, second sim {simulated * 1e15:.3f} fJ, "
          f"{apart(table, simulated)}")
    assert relative(table, simulated) <= ENERGY_TOLERANCE


def test_clock_energy_rise_and_fall_are_not_swapped(library, energy):
    rise = measured(energy, "clock_energy_rise")
    fall = measured(energy, "clock_energy_fall")
    table_rise = internal_energy(library, "CLK", "rise")
    table_fall = internal_energy(library, "CLK", "fall")
    print(f"second sim: rise {rise * 1e15:.3f} fJ, fall {fall * 1e15:.3f} fJ, {apart(rise, fall)}")
    print(f"  Liberty rise {table_rise * 1e15:.3f} fJ: {apart(table_rise, rise)} from sim rise, "
          f"{apart(table_rise, fall)} from sim fall")
    print(f"  Liberty fall {table_fall * 1e15:.3f} fJ: {apart(table_fall, fall)} from sim fall, "
          f"{apart(table_fall, rise)} from sim rise")
    if relative(rise, fall) <= SWAP_RESOLUTION:
        print("rise and fall lie within the resolution of each other, so a swap cannot show here")
        return
    assert relative(table_rise, rise) < relative(table_rise, fall)
    assert relative(table_fall, fall) < relative(table_fall, rise)


# leakage per held state

@pytest.mark.parametrize("state", STATES, ids=state_name)
def test_leakage_matches_second_sim(library, leakage, state):
    key = state_key(state)
    table = leakage_states(library)[state]
    simulated = measured(leakage, f"leak_{key}")
    early = measured(leakage, f"early_{key}")
    stored = measured(leakage, f"q_{key}")
    print(f"{state_name(state)}: Q at {stored:.4f} V, second sim {early * 1e12:.3f} pW at 1 ms and "
          f"{simulated * 1e12:.3f} pW at 2 ms")
    print(f"  leakage_power: Liberty {table * 1e12:.3f} pW, second sim {simulated * 1e12:.3f} pW, "
          f"{apart(table, simulated)}")
    assert abs(stored - VDD * state[-1]) <= RAIL_SHARE * VDD, f"Q at {stored:.4g} V does not hold {state[-1]}"
    assert relative(early, simulated) <= SETTLED_SHARE, "the state has not settled by 1 ms"
    assert relative(table, simulated) <= LEAKAGE_TOLERANCE
