# Plain benches set up as signoff sets them up

from pathlib import Path

import pytest

from hiward import bench
from hiward.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "filter1.sp"
NETLIST = ROOT / "netlists" / "hiward_filter1_1.spice"


def prepared(deck=DECK):
    return bench.prepare(deck, NETLIST.read_text(), [NETLIST, ".param extra=1"], "ss", 1.08, 125, "wcs", "wcs")


def test_prepare_keeps_the_title_and_adds_the_corner():
    text = prepared()
    lines = text.splitlines()
    print("\n".join(lines[:8]))
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert ".param vdd=1.08" in lines and ".temp 125" in lines and ".param extra=1" in lines
    assert any(line.startswith(".lib ") and line.endswith("mos_ss") for line in lines)
    assert f'.include "{NETLIST.resolve()}"' in lines
    control = lines.index(".control")
    assert lines[control + 1].startswith("pre_osdi ")


@pytest.mark.parametrize("body, message", [
    ("no title\n.control\n.endc\n.end\n", "starts with its title line"),
    ("* title\nv1 a 0 1\n.end\n", "holds 0 .control blocks"),
    ("* title\n.control\n.endc\n.control\n.endc\n.end\n", "holds 2 .control blocks"),
])
def test_garbled_deck_fails(tmp_path, body, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    with pytest.raises(SimulationError, match=message):
        prepared(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="bench deck is missing"):
        prepared(tmp_path / "absent.sp")


def test_figures_keep_every_value_in_order():
    text = "filter1.threshold_ps = 227\nnoise\nfilter1.threshold_ps = 226\nfilter1.skew_pct = 4.4e-01\nplain = 3\n"
    assert bench.figures(text, "run") == {"filter1.threshold_ps": [227.0, 226.0], "filter1.skew_pct": [0.44]}


@pytest.mark.parametrize("text", ["", "plain = 3\n", "filter1.threshold_ps = \n", "filter1.threshold_ps = 22x\n"])
def test_no_figure_fails(text):
    with pytest.raises(SimulationError, match="printed no figure"):
        bench.figures(text, "run")


def test_missing_wanted_figure_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* echo bench\nvvdd vdd 0 {vdd}\nxdut vdd x vdd 0 hiward_filter1_1\n"
                    ".control\nop\necho \"trial.one = 1\"\n.endc\n.end\n")
    text = bench.prepare(deck, NETLIST.read_text(), [NETLIST], "tt", 1.2, 25)
    assert bench.run(text, tmp_path / "one", ["trial.one"]) == {"trial.one": [1.0]}
    with pytest.raises(SimulationError, match="printed no trial.two"):
        bench.run(text, tmp_path / "two", ["trial.one", "trial.two"])


def test_filter_bench_prints_no_threshold_when_its_bracket_fails(tmp_path):
    standin = ROOT / "tests" / "cases" / "bench_stuck_standin.spice"
    text = bench.prepare(DECK, standin.read_text(), [standin], "tt", 1.2, 25)
    with pytest.raises(SimulationError):
        bench.run(text, tmp_path / "stuck", ["filter1.threshold_ps"])
    log = (tmp_path / "stuck" / "deck.log").read_text()
    assert "filter1: the bracket of 32 to 1056 ps does not hold" in log
    assert "filter1.threshold_ps =" not in log and "filter1.skew_pct =" not in log
