import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from varbank.patterns import IDLE_CYCLES, march_cycles  # noqa: E402


def self_test_operations(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are required to run the self-test")
    image = tmp_path / "march_sequence.vvp"
    sources = [ROOT / "rtl" / "march_bist.sv", ROOT / "tests" / "cases" / "march_sequence_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "march_sequence_tb", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert "pass_map 11111111" in output
    return [tuple(int(field) for field in line.split()[1:]) for line in output.splitlines() if line.startswith("op ")]


def test_trim_bench_march_is_the_self_tests(tmp_path):
    expected = [(cycle.we, cycle.address, cycle.data) for cycle in march_cycles()[IDLE_CYCLES:]]
    assert self_test_operations(tmp_path) == expected
