# Register bank testbench against a planted fault

import os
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
