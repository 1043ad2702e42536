import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "verilog" / "var_bank.v", ROOT / "tests" / "verilog" / "tb_var_bank.sv"]


def test_verilog_view_against_its_testbench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is required to run the Verilog view's testbench")
    image = tmp_path / "tb_var_bank.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_var_bank", "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert compiled.stdout + compiled.stderr == "", "iverilog warned:\n" + compiled.stdout + compiled.stderr

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, log
    assert re.findall(r"^failures = (\d+)$", log, re.MULTILINE) == ["0"], log
