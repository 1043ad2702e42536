#!/usr/bin/env python3
"""Draws doc/margins.png from the 50-sample mismatch runs of a sign-off run.

Run with a Python that carries matplotlib and numpy (doc/requirements.txt), on the run's folder:

    python3 doc/plot_margins.py build/signoff/var_bank

Each panel is a histogram of one figure over the samples of one corner. The limit is drawn as a
solid line and the mean less 5 sigma (sample sigma, as sign-off takes it) as a dashed line.
"""
import re
import statistics
import sys
from pathlib import Path

import numpy

PNG = Path(__file__).resolve().parent / "margins.png"
SAMPLES = 50
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]


def figure_value(log, name):
    """The last value printed as 'name = value' in a log, as sign-off reads it."""
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    found = None
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not re.match(rf"\s*{name}\s*=", line):
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        try:
            found = float(match[1])
        except (TypeError, ValueError):
            raise ValueError(f"{log}:{number}: cannot read {name} from {line.strip()!r}") from None
    if found is None:
        raise ValueError(f"{log} has no line '{name} = value'")
    return found


def sample_values(run, bench, corner, name, log_name):
    bench_folder = run / "spec" / bench
    if not bench_folder.is_dir():
        raise ValueError(f"{bench_folder} is missing")
    folders = [folder for folder in bench_folder.iterdir() if re.fullmatch(rf"{corner}_sample_\d+", folder.name)]
    if len(folders) != SAMPLES:
        raise ValueError(f"{bench} at {corner} has {len(folders)} samples in {bench_folder}, not {SAMPLES}")
    folders.sort(key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    return numpy.array([figure_value(folder / log_name, name) for folder in folders])


def five_sigma(values):
    return statistics.fmean(values) - 5 * statistics.stdev(values)


def read_run(run):
    write = {"write 0 (wm_v)": sample_values(run, "write_margin", "ss_cold", "wm_v", "post.log"),
             "write 1 (wm_write1_v)": sample_values(run, "write_margin", "ss_cold", "wm_write1_v", "post.log")}
    hold = {"q = 1 lobe (hm_v)": sample_values(run, "hold_margin", "ff_hot", "hm_v", "post.log"),
            "q = 0 lobe (hm_q0_v)": sample_values(run, "hold_margin", "ff_hot", "hm_q0_v", "post.log")}
    read = sample_values(run, "read_ratio", "ff_hot", "iread_ua", "post.log")
    leakage = sample_values(run, "read_ratio", "ff_hot", "ileak15_ua", "post.log")
    # the dashed line is the ratio's own mean less 5 sigma, which is not sign-off's
    # read_current_ratio_5sigma, because that goal takes each current at 5 sigma apart
    ratio = {"iread_ua / ileak15_ua": read / leakage}
    capture = {corner: sample_values(run, "capture", rf"{corner}_temp_-40(?:\.0)?", "margin0_c2_ns", "post.log")
               for corner in CORNERS}
    return [(write, 0.2, "Write margin at ss_cold (V)", False),
            (hold, 0.15, "Hold margin at ff_hot (V)", False),
            (ratio, 20, "Read current / 15-port leakage at ff_hot", True),
            (capture, 0, "0-read margin at code 2, -40 C (ns)", False)]


def draw(panels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(2, 2, figsize=(6.5, 5.0), dpi=100)
    for ax, (distributions, limit, label, logarithmic) in zip(axes.flat, panels):
        every = numpy.concatenate(list(distributions.values()))
        if logarithmic:
            bins = numpy.geomspace(every.min(), every.max(), 13)
            ax.set_xscale("log")
        else:
            bins = numpy.linspace(every.min(), every.max(), 13)
        for index, (name, values) in enumerate(distributions.items()):
            colour = f"C{index}"
            ax.hist(values, bins=bins, histtype="step", color=colour, label=name)
            ax.axvline(five_sigma(values), color=colour, linestyle="--", linewidth=1)
        ax.axvline(limit, color="black", linewidth=1.5)

        handles, labels = ax.get_legend_handles_labels()
        handles += [Line2D([], [], color="black", linewidth=1.5), Line2D([], [], color="grey", linestyle="--", linewidth=1)]
        labels += [f"limit {limit:g}", "mean - 5 sigma"]
        ax.legend(handles, labels, fontsize=6, loc="upper left", bbox_to_anchor=(0.05, 1.0))
        ax.set_xlabel(label, fontsize=8)
        ax.set_ylabel("Samples", fontsize=8)
        ax.tick_params(labelsize=7)

    figure.tight_layout()
    figure.savefig(PNG)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_margins.py RUN (a run's build/signoff/var_bank)")
    try:
        panels = read_run(Path(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"plot_margins: {error}")
    draw(panels)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
