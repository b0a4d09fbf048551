# Register bank testbench against a planted fault

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run_bench(tmp_path, bank):
    binary = tmp_path / "bench.vvp"
    sources = [ROOT / "tests/block/hiward_bank_tb.v", bank, ROOT / "verilog/hiward.v",
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_bench_passes_on_the_bank(tmp_path):
    done = run_bench(tmp_path, ROOT / "block/hiward_bank.v")
    print(done.stdout)
    assert done.returncode == 0
    assert "bench: PASS" in done.stdout


def test_bench_catches_a_voter_with_one_copy_twice(tmp_path):
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(ROOT / "block/hiward_bank.v", copy / "block")
    subprocess.run(["git", "apply", str(ROOT / "tests/faults/bank_voter_tied.patch")],
                   cwd=copy, check=True, capture_output=True, text=True)
    done = run_bench(tmp_path, copy / "block/hiward_bank.v")
    print(done.stdout)
    assert done.returncode != 0
    assert "bench: FAIL single copy forced" in done.stdout
    assert "bench: PASS" not in done.stdout


def localparams(text):
    return {name: value for name, value in re.findall(r"localparam\s+(\w+)\s*=\s*([0-9.]+)\s*;", text)}


def filter_model(text):
    """Return the PATHPULSE limit and the slower path delay of hiward_filter1_1's model, in ns."""
    module = text[text.index("module hiward_filter1_1"):]
    module = module[:module.index("endmodule")]
    rise, fall = map(float, re.search(r"\(A => X\) = \(([0-9.]+), ([0-9.]+)\);", module).groups())
    limit = float(re.search(r"PATHPULSE\$A\$X = \(([0-9.]+), [0-9.]+\);", module).group(1))
    return limit, max(rise, fall)


def test_bench_pulses_follow_the_filter_model():
    params = localparams((ROOT / "tests/block/hiward_bank_tb.v").read_text())
    limit, delay = filter_model((ROOT / "verilog/hiward.v").read_text())
    print(f"bench: threshold {params['FILTER_THRESHOLD']} ns, delay {params['FILTER_DELAY']} ns, "
          f"long pulse {params['LONG_PULSE']} ns; model: PATHPULSE {limit} ns, path delay {delay} ns")
    assert abs(float(params["FILTER_THRESHOLD"]) - limit) < 0.0005
    assert abs(float(params["FILTER_DELAY"]) - delay) < 0.005
    assert float(params["LONG_PULSE"]) > delay


def test_filter_model_reader_takes_the_slower_delay():
    text = ("module hiward_filter1_1 (X, A);\n(A => X) = (0.3, 0.5);\nspecparam PATHPULSE$A$X = (0.2, 0.2);\n"
            "endmodule\n")
    assert filter_model(text) == (0.2, 0.5)
    assert filter_model(text.replace("(0.3, 0.5)", "(0.5, 0.3)")) == (0.2, 0.5)
