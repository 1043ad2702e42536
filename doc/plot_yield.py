#!/usr/bin/env python3
"""Draws doc/bit_failure.png, per-bit failure probability against Va, from sample runs of the yield_model bench.

Run with a Python that carries matplotlib (doc/requirements.txt), on one folder a curve:

    python3 doc/plot_yield.py build/signoff/var_bank/spec/yield_model/ss_cold_sample_1 ...

A curve is labelled by its folder's name, and only the folder's command.log is read. A level that the
bench fails for a block that stops working is drawn at 1, and a probability below 1e-30 at 1e-30.
"""
import re
import sys
from pathlib import Path

PNG = Path(__file__).resolve().parent / "bit_failure.png"
TARGET = 1e-6
FLOOR = 1e-30
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = re.compile(rf"va ({NUMBER}): bit failure ({NUMBER}), worst (.+) ({NUMBER}), access ({NUMBER}) ns")
MISSING = re.compile(rf"va ({NUMBER}): ([a-z0-9 '-]+), so the level fails")
CODE = re.compile(r"model_code = (\d+)")
VMIN = re.compile(rf"vmin_v = ({NUMBER})")


def read_yield(log):
    """(model_code, {Va: per-bit failure}, vmin_v) from one command.log, vmin_v None where none passes.

    A level with a missing read path stage fails, so its failure is 1. A log without vmin_v must
    carry the bench's reason for giving none.
    """
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    code, failures, vmin, vmin_withheld = None, {}, None, False
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        where = f"{log}:{number}"
        if line.startswith("va "):
            match = LEVEL.fullmatch(line) or MISSING.fullmatch(line)
            if not match:
                raise ValueError(f"{where}: cannot read {line!r}")
            level = float(match[1])
            if level in failures:
                raise ValueError(f"{where}: Va {level:g} is given twice")
            failures[level] = float(match[2]) if match.re is LEVEL else 1.0
            if not 0 <= failures[level] <= 1:
                raise ValueError(f"{where}: {failures[level]:g} is no probability")
        elif line.startswith("model_code"):
            match = CODE.fullmatch(line)
            if not match or code is not None:
                raise ValueError(f"{where}: cannot read {line!r}")
            code = int(match[1])
        elif line.startswith("vmin_v"):
            match = VMIN.fullmatch(line)
            if not match or vmin is not None:
                raise ValueError(f"{where}: cannot read {line!r}")
            vmin = float(match[1])
        elif "no Vmin is given" in line:
            vmin_withheld = True

    if code is None:
        raise ValueError(f"{log} has no line 'model_code = value'")
    if len(failures) < 2:
        raise ValueError(f"{log} gives {len(failures)} Va levels, too few for a curve")
    if vmin is None and not vmin_withheld:
        raise ValueError(f"{log} has no line 'vmin_v = value'")
    if vmin is not None and vmin not in failures:
        raise ValueError(f"{log}: vmin_v {vmin:g} is not one of the swept levels")
    return code, failures, vmin


def draw(runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, ax = plt.subplots(figsize=(6.5, 3.5), dpi=100)
    for index, (name, (code, failures, vmin)) in enumerate(runs.items()):
        colour = f"C{index}"
        levels = sorted(failures)
        note = f"Vmin {vmin:g} V" if vmin is not None else "no Vmin"
        ax.plot(levels, [max(failures[level], FLOOR) for level in levels], ".-", color=colour,
                label=f"{name}, code {code}, {note}")
        if vmin is not None:
            ax.plot([vmin], [max(failures[vmin], FLOOR)], "D", color=colour, markersize=7, fillstyle="none")
    ax.axhline(TARGET, color="black", linestyle="--", linewidth=1)

    handles, labels = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="black", linestyle="--", linewidth=1),
                Line2D([], [], color="grey", marker="D", linestyle="none", fillstyle="none")]
    labels += ["target 1e-6", "Vmin"]
    ax.legend(handles, labels, fontsize=7, loc="upper right")
    ax.set_yscale("log")
    ax.set_ylim(FLOOR / 10, 10)
    ax.set_xlabel("Va (V)")
    ax.set_ylabel("Per-bit failure probability")
    ax.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PNG)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_yield.py FOLDER... (sample runs of the yield_model bench)")
    folders = [Path(folder) for folder in sys.argv[1:]]
    names = [folder.name for folder in folders]
    if len(set(names)) != len(names):
        sys.exit(f"plot_yield: folder names {names} repeat, so the legend would not tell them apart")
    try:
        runs = {folder.name: read_yield(folder / "command.log") for folder in folders}
    except ValueError as error:
        sys.exit(f"plot_yield: {error}")
    draw(runs)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
