#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "sky130hd"
DESIGN = "march_bist"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
OUTPUT_FOLDERS = ("logs", "objects", "reports", "results")

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
SLACK = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((?:MET|VIOLATED)\)\s*$")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


class FlowError(Exception):
    pass


def corner_slacks(text):
    slacks = {}
    corner = None
    check = None
    in_rows = False
    for number, line in enumerate(text.splitlines(), 1):
        if in_rows:
            if not line.strip():
                in_rows = False
                continue
            found = SLACK.search(line)
            if not found:
                raise FlowError(f"line {number} cannot be read: {line.strip()}")
            value = float(found.group(1))
            worst = slacks[corner].get(check)
            slacks[corner][check] = value if worst is None else min(worst, value)
            continue

        if line.startswith("corner"):
            words = line.split()
            if len(words) != 2:
                raise FlowError(f"line {number} cannot be read: {line.strip()}")
            corner = words[1]
            if corner in slacks:
                raise FlowError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            check = None
            continue

        section = SECTION.match(line)
        if section:
            if corner is None:
                raise FlowError(f"line {number}: a path group before any corner")
            check = CHECKS[section.group(1)]
        elif line.startswith("---") and check is not None:
            in_rows = True
        elif "(MET)" in line or "(VIOLATED)" in line:
            raise FlowError(f"line {number}: a slack outside a path group's table")
    return slacks


def worst_slacks(text, corners=CORNERS):
    slacks = corner_slacks(text)
    result = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"no {check} slack for corner {corner}")
            values.append(slacks[corner][check])
        result[check] = min(values)
    return result


def route_violations(metrics):
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        counts[key] = value
    return sum(counts.values())


def check_derates(sdc_text):
    for kind, factor in DERATES.items():
        pattern = rf"^set_timing_derate\s+-{kind}\s+([0-9.]+)\s*$"
        found = re.findall(pattern, sdc_text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise FlowError(f"final constraints lack set_timing_derate -{kind} {factor}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def run_flow(folder):
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow Makefile in {flow_home}")

    # stale results of an earlier run would be taken as up to date
    for name in OUTPUT_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    log_path = folder / "flow.log"
    command = ["make", "-f", str(ROOT / "flow" / "Makefile"), f"WORK={folder}",
               f"FLOW_HOME={flow_home}"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        finished = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if finished.returncode != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"flow failed (exit {finished.returncode}), see {log_path}:\n{tail}")
    print(f"bist_flow: flow finished in {minutes:.1f} minutes", file=sys.stderr)


def read_figures(folder):
    stage = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    reports = folder / "reports" / stage
    results = folder / "results" / stage
    logs = folder / "logs" / stage

    check_derates(read_text(results / "6_final.sdc"))
    slacks = worst_slacks(read_text(reports / "6_corner_slack.rpt"))
    try:
        metrics = json.loads(read_text(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics cannot be read: {error}") from error
    return slacks["setup"], slacks["hold"], route_violations(metrics)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder)
        setup, hold, violations = read_figures(folder)
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
