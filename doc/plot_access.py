#!/usr/bin/env python3
"""Draws doc/access_codes.png, access time against trim code, from nominal runs of the yield_model bench.

Run with a Python that carries matplotlib (doc/requirements.txt), on one folder a corner:

    python3 doc/plot_access.py build/signoff/var_bank/spec/yield_model/tt ...

A folder is named after its corner, and only its command.log is read. The model is drawn as a line
and the transistor-level runs as markers in the same colour.
"""
import re
import sys
from pathlib import Path

PNG = Path(__file__).resolve().parent / "access_codes.png"
CODES = range(8)
WRONG = "wrong read"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the blocks whose access the bench compares, in the order of the times read_access gives
BLOCKS = ("column_slice", "var_bank")
BLOCK = rf"({'|'.join(BLOCKS)}) ({WRONG}|{NUMBER} ns)"
ACCESS = re.compile(rf"access at code (\d+): model (none|{NUMBER} ns), transistors (not run|{BLOCK}(?:, {BLOCK})*)")
ERROR = re.compile(rf"access_error_pct = ({NUMBER})")


def nanoseconds(text):
    if text == WRONG:
        return WRONG
    return float(text.split()[0]) if text.endswith(" ns") else None


def read_access(log):
    """({code: (model ns, column_slice ns, var_bank ns)}, access_error_pct) from one command.log.

    None stands where the bench gives no figure, and WRONG where the transistors read wrong data.
    A log without access_error_pct must carry the bench's reason for giving none.
    """
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    times, error, error_withheld = {}, None, False
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if line.startswith("access at code"):
            match = ACCESS.fullmatch(line)
            if not match:
                raise ValueError(f"{log}:{number}: cannot read {line!r}")
            code = int(match[1])
            if code in times:
                raise ValueError(f"{log}:{number}: code {code} is given twice")
            blocks = dict(re.findall(BLOCK, match[3]))
            times[code] = (nanoseconds(match[2]), *(nanoseconds(blocks[name]) if name in blocks else None
                                                   for name in BLOCKS))
        elif line.startswith("access_error_pct"):
            match = ERROR.fullmatch(line)
            if not match or error is not None:
                raise ValueError(f"{log}:{number}: cannot read {line!r}")
            error = float(match[1])
        elif "no access error is given" in line:
            error_withheld = True

    if sorted(times) != list(CODES):
        raise ValueError(f"{log} gives access at codes {sorted(times)}, not at codes 0 to 7")
    if error is None and not error_withheld:
        raise ValueError(f"{log} has no line 'access_error_pct = value'")
    return times, error


def draw(runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, ax = plt.subplots(figsize=(6.5, 3.5), dpi=100)
    for index, (corner, (times, error)) in enumerate(runs.items()):
        colour = f"C{index}"
        model = [times[code][0] if times[code][0] is not None else float("nan") for code in CODES]
        measured = [(code, times[code][1]) for code in CODES if times[code][1] not in (None, WRONG)]
        wrong = [code for code in CODES if WRONG in times[code][1:]]
        macro = [(code, times[code][2]) for code in CODES if times[code][2] not in (None, WRONG)]
        note = "no error given" if error is None else f"error {error:g} %"
        ax.plot(list(CODES), model, color=colour, label=f"{corner}, {note}")
        ax.plot([code for code, _ in measured], [time for _, time in measured], "o", color=colour, markersize=5)
        ax.plot([code for code, _ in macro], [time for _, time in macro], "s", color=colour, markersize=6,
                fillstyle="none")
        ax.plot(wrong, [0.04] * len(wrong), "x", color=colour, transform=ax.get_xaxis_transform())

    handles, labels = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="grey"), Line2D([], [], color="grey", marker="o", linestyle="none", markersize=5),
                Line2D([], [], color="grey", marker="s", linestyle="none", markersize=6, fillstyle="none")]
    labels += ["model", "column_slice", "var_bank"]
    if any(WRONG in times[code][1:] for times, _ in runs.values() for code in CODES):
        handles.append(Line2D([], [], color="grey", marker="x", linestyle="none"))
        labels.append("transistors, wrong read")
    ax.legend(handles, labels, fontsize=7, loc="upper left")
    ax.set_xlabel("Trim code")
    ax.set_ylabel("Access time (ns)")
    ax.set_xticks(list(CODES))
    ax.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PNG)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_access.py FOLDER... (nominal runs of the yield_model bench, named by corner)")
    folders = [Path(folder) for folder in sys.argv[1:]]
    corners = [folder.name for folder in folders]
    if len(set(corners)) != len(corners):
        sys.exit(f"plot_access: corners {corners} repeat, so the legend would not tell them apart")
    try:
        runs = {folder.name: read_access(folder / "command.log") for folder in folders}
    except ValueError as error:
        sys.exit(f"plot_access: {error}")
    draw(runs)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
