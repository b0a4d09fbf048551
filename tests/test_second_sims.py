# Second simulations of Liberty figures

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hiward import datasheet, spice
from hiward.liberty import read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "hiward_maj3_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = ROOT / "lib" / "hiward_typ_1p20V_25C.lib"
KIT_LIBRARY = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_CELLS = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

# table point, supply and temperature that the decks are written for
SLEW_NS = 0.0966
LOAD_PF = 0.0234
SLEW_INDEX = 1
LOAD_INDEX = 1
VDD = 1.2
TEMPERATURE = 25
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1, "nom_voltage": VDD, "nom_temperature": TEMPERATURE,
}

# side states of A in the decks, named by the input held high first
SIDES = {"bc": {"B": 1, "C": 0}, "cb": {"B": 0, "C": 1}}
STATES = list(itertools.product((0, 1), repeat=3))

# The rise energy is the few fJ left of some 37 fJ drawn once the load's
# 33.7 fJ is taken off, so step control alone moves it by a few percent.
# A factor of 2 or a swap of rise (3.6 fJ) and fall (15 fJ) is far outside 10%.
ENERGY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.10
DELAY_TOLERANCE = 0.03

RUN_SECONDS = 120
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VOLTAGE_UNITS_V = {"1V": 1.0, "1mV": 1e-3}
LEAKAGE_UNITS_W = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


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
    assert ports == ["A", "B", "C", "X", "VDD", "VSS"], f"{EXTRACTED}: ports {ports}"
    return text


def relative(first, second):
    return abs(first - second) / abs(second)


def run_deck(name, folder, files):
    """Run a committed deck with ngspice in a folder of its own and return the values it printed."""
    deck = CASES / name
    assert deck.is_file(), f"{deck} is missing"
    shutil.copy(deck, folder / "deck.sp")
    models = kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    (folder / "models.inc").write_text(f'.lib "{models}" mos_tt\n')
    osdi = "".join(f"osdi {kit_file('libs.tech', 'ngspice', 'osdi', model)}\n" for model in OSDI)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + osdi)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)

    print(f"running ngspice on tests/cases/{name} in {folder}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=RUN_SECONDS,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}: ngspice ran past {RUN_SECONDS} s")
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    assert result.returncode == 0, f"{name}: ngspice exited with {result.returncode}\n{output[-2000:]}"

    # ngspice exits with 0 after a bad let or a failed .meas, so read its complaints too
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*Error\b", line) or re.search(r"\bfailed\b", line, re.IGNORECASE)]
    assert not errors, f"{name}: ngspice reported: {errors[0]}"
    return {key.lower(): float(value)
            for key, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", output, re.MULTILINE)}


def measured(values, name):
    assert name in values, f"the deck printed no {name}"
    return values[name]


# Liberty figures

def unit(library, name, units):
    text = library.group.attributes.get(name)
    assert text in units, f"{library.path}: {name} is {text!r}, not one of {', '.join(units)}"
    return units[text]


def energy_unit(library):
    """Return the Liberty energy unit in J, capacitive_load_unit times voltage_unit squared."""
    return library.capacitance_pf * 1e-12 * unit(library, "voltage_unit", VOLTAGE_UNITS_V) ** 2


def internal_energy(library, pin, edge):
    """Return rise_power or fall_power of X from one pin at the decks' table point, in J."""
    output = next(group for group in library.cells[CELL].group.children("pin") if "X" in group.args)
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
    """Turn a when such as !A&B&C into its (A, B, C) levels."""
    levels = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([ABC])\s*", term)
        assert match, f"when '{text}' is not a product of A, B and C"
        levels[match.group(2)] = 0 if match.group(1) else 1
    assert sorted(levels) == ["A", "B", "C"], f"when '{text}' does not name A, B and C"
    return levels["A"], levels["B"], levels["C"]


def leakage_states(library):
    """Return the leakage_power of each input state in W."""
    scale = unit(library, "leakage_power_unit", LEAKAGE_UNITS_W)
    states = {}
    for group in library.cells[CELL].group.children("leakage_power"):
        state = when_state(group.attributes.get("when", ""))
        assert state not in states, f"{library.path}: two leakage_power groups for {state}"
        states[state] = float(group.attributes["value"]) * scale
    assert sorted(states) == STATES, f"{library.path}: leakage_power states {sorted(states)}"
    return states


def state_name(state):
    return "".join(f"{pin}{level}" for pin, level in zip("ABC", state))


def side_name(side):
    return " ".join(f"{pin}={level}" for pin, level in SIDES[side].items())


# kit voter deck

def deck_wiring(deck, cells, side):
    """Return one side's instances in the rows of datasheet.KIT_VOTER, and its side input levels."""
    rows = []
    levels = {}
    for line in deck.lower().splitlines():
        words = line.split()
        if words and words[0].startswith(f"x{side}_"):
            cell = words[-1]
            nets = [net.removesuffix(f"_{side}") for net in words[1:-1]]
            pins = dict(zip(spice.subckt_ports(cells, cell), nets))
            assert (pins.pop("VDD"), pins.pop("VSS")) == ("vdd", "vss"), line
            output = pins.pop("X")
            rows.append((words[0].removeprefix(f"x{side}_"), cell, pins, output))
        elif len(words) == 4 and words[0] == f"v{words[1]}" and words[1].endswith(f"_{side}"):
            levels[words[1].removesuffix(f"_{side}").upper()] = round(float(words[3]) / VDD)
    return rows, levels


# runs

@pytest.fixture(scope="module")
def library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"
    return read_liberty(LIBRARY)


@pytest.fixture(scope="module")
def kit_library():
    return read_liberty(kit_file(*KIT_LIBRARY))


@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    return run_deck("second_maj3_energy.sp", tmp_path_factory.mktemp("energy"), {"netlist.spice": extracted()})


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    return run_deck("second_maj3_leakage.sp", tmp_path_factory.mktemp("leakage"), {"netlist.spice": extracted()})


@pytest.fixture(scope="module")
def kit_voter(tmp_path_factory):
    cells = f'.include "{kit_file(*KIT_CELLS)}"\n'
    return run_deck("second_kit_voter.sp", tmp_path_factory.mktemp("kit_voter"), {"kit_cells.inc": cells})


# thresholds and wiring the decks take for granted

@pytest.mark.parametrize("which", ["hiward", "kit"])
def test_decks_follow_the_library_thresholds(which):
    library = read_liberty(LIBRARY if which == "hiward" else kit_file(*KIT_LIBRARY))
    attributes = library.group.attributes
    found = {name: attributes.get(name) for name in THRESHOLDS}
    print(f"{library.path}: {found}")
    for name, value in THRESHOLDS.items():
        assert name in attributes, f"{library.path}: no {name}"
        assert float(attributes[name]) == value, f"{library.path}: {name} is {attributes[name]}, the decks take {value}"
    assert library.time_ns == 1.0 and library.capacitance_pf == 1.0


@pytest.mark.parametrize("side", SIDES)
def test_kit_voter_deck_is_wired_as_the_datasheet(side):
    deck = (CASES / "second_kit_voter.sp").read_text()
    rows, levels = deck_wiring(deck, kit_file(*KIT_CELLS).read_text(), side)
    expected = [(instance, cell, {pin: net.lower() for pin, net in pins.items()}, output.lower())
                for instance, cell, pins, output in datasheet.KIT_VOTER]
    print(f"{side_name(side)}: deck {rows}, side levels {levels}")
    assert rows == expected
    assert levels == SIDES[side]


# internal energy from A

def simulated_energy(values, edge):
    """Return the side state that the characteriser keeps for an edge, the slower one, and its energy."""
    delays = {side: measured(values, f"{side}_delay_{edge}") for side in SIDES}
    energies = {side: measured(values, f"{side}_energy_{edge}") for side in SIDES}
    side = max(SIDES, key=lambda name: delays[name])
    for name in SIDES:
        print(f"  {side_name(name)}: delay {delays[name] * 1e12:.2f} ps, energy {energies[name] * 1e15:.4f} fJ")
    return side, energies[side]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_matches_second_sim(library, energy, edge):
    print(f"A to X, output {edge}, at {SLEW_NS} ns and {LOAD_PF} pF, "
          f"Liberty energy unit {energy_unit(library) * 1e12:g} pJ")
    side, simulated = simulated_energy(energy, edge)
    table = internal_energy(library, "A", edge)
    print(f"  {edge}_power: Liberty {table * 1e15:.4f} fJ, second sim {simulated * 1e15:.4f} fJ "
          f"with {side_name(side)}, {100 * relative(table, simulated):.1f}% apart")
    assert relative(table, simulated) <= ENERGY_TOLERANCE


def test_internal_energy_rise_and_fall_are_not_swapped(library, energy):
    _, rise = simulated_energy(energy, "rise")
    _, fall = simulated_energy(energy, "fall")
    table_rise = internal_energy(library, "A", "rise")
    table_fall = internal_energy(library, "A", "fall")
    print(f"swapped: Liberty rise {table_rise * 1e15:.4f} fJ against sim fall {fall * 1e15:.4f} fJ, "
          f"Liberty fall {table_fall * 1e15:.4f} fJ against sim rise {rise * 1e15:.4f} fJ")
    if relative(rise, fall) <= ENERGY_TOLERANCE:
        print("rise and fall lie within the tolerance of each other, so a swap cannot show here")
        return
    assert relative(table_rise, fall) > ENERGY_TOLERANCE
    assert relative(table_fall, rise) > ENERGY_TOLERANCE


# leakage per input state

@pytest.mark.parametrize("state", STATES, ids=state_name)
def test_leakage_matches_second_sim(library, leakage, state):
    table = leakage_states(library)[state]
    simulated = measured(leakage, "leak_" + "".join(str(level) for level in state))
    print(f"{state_name(state)}: Liberty {table * 1e12:.3f} pW, second sim {simulated * 1e12:.3f} pW, "
          f"{100 * relative(table, simulated):.2f}% apart")
    assert relative(table, simulated) <= LEAKAGE_TOLERANCE


# kit voter from A

KIT_CASES = [
    pytest.param("bc", "rise", id="and2_rise"),
    pytest.param("bc", "fall", id="and2_fall"),
    pytest.param("cb", "rise", id="or2_rise", marks=pytest.mark.xfail(
        strict=True, reason="miss:kit_voter_rise_delay in signoff/pending: the kit's Liberty puts A rising "
                            "through sg13g2_or2_1 and sg13g2_a21o_1 3.1% later than their kit netlists simulate")),
    pytest.param("cb", "fall", id="or2_fall"),
]


@pytest.mark.parametrize(("side", "edge"), KIT_CASES)
def test_kit_voter_delay_matches_second_sim(kit_library, kit_voter, side, edge):
    expected = datasheet.kit_voter_delay(kit_library, "A", edge, SLEW_NS, LOAD_PF, SIDES[side])
    assert expected is not None, f"the datasheet finds no path from A to X with {side_name(side)}"
    simulated = measured(kit_voter, f"{side}_delay_{edge}") * 1e9
    print(f"kit voter A to X {edge} with {side_name(side)} at {SLEW_NS} ns and {LOAD_PF} pF: "
          f"datasheet {expected * 1000:.2f} ps, second sim {simulated * 1000:.2f} ps, "
          f"{100 * relative(expected, simulated):.2f}% apart")
    assert relative(expected, simulated) <= DELAY_TOLERANCE
