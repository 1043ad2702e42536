#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "march_bist.sv", ROOT / "tests" / "bist" / "tb_march_bist.sv"]
WIDTHS = (1, 16)
FIGURES = ("failures", "unknown_outputs")


def stop(message):
    print(f"bist_sim: {message}", file=sys.stderr)
    sys.exit(1)


def run_width(width, folder):
    image = folder / f"tb_march_bist_w{width}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", f"-Ptb_march_bist.WIDTH={width}",
                       "-s", "tb_march_bist", "-o", str(image)] + [str(source) for source in SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        stop(f"iverilog failed for width {width}:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / f"tb_march_bist_w{width}.log").write_text(log)
    if simulated.returncode != 0:
        stop(f"vvp failed for width {width} (exit {simulated.returncode}):\n{log}")
    if "tb: finished" not in log:
        stop(f"testbench for width {width} did not finish:\n{log}")

    counts = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            stop(f"width {width}: expected one '{name} = N' line, found {len(found)}")
        counts[name] = int(found[0])
    for line in log.splitlines():
        if line.startswith("tb: FAIL") or line.startswith("tb: unknown"):
            print(f"width {width}: {line[4:]}")
    return counts


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on the path")
    for source in SOURCES:
        if not source.is_file():
            stop(f"missing {source}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_sim")
    folder.mkdir(parents=True, exist_ok=True)

    totals = dict.fromkeys(FIGURES, 0)
    for width in WIDTHS:
        for name, count in run_width(width, folder).items():
            totals[name] += count
    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
