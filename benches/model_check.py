#!/usr/bin/env python3
"""The yield model against the capture bench's transistors with mismatch, at ss_cold."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss_cold"
# The capture rows run at both temperature ends, so the capture runs are held to the corner's own
# -40 C; otherwise each Va would draw 50 samples at 125 C as well.
CORNER_TEMP = -40
CAPTURE_SAMPLES = 50
# runs side by side: a capture run holds about 0.3 GB, a yield run up to about 3 GB (its runs
# without samples and with them, at once)
CAPTURE_JOBS = 4
MODEL_JOBS = 3
CONFIDENCE = 0.95
# The count of wrong reads is judged where the model gives 0.1 to 0.5 a read: at its Vmin, 1e-6 a
# read, 50 samples show no wrong read whatever the truth, so there only the margin is compared.
TARGET_FAILURE = 0.25
FAILURE_BAND = (0.1, 0.5)
# model runs spent on finding a Va inside the band
SEARCH_STEPS = 3
VA_RESOLUTION = 0.01
# 97.5% point of the standard normal
Z_975 = 1.959964

SENSE_LINE = re.compile(r"^sense at va (?P<va>[0-9.]+), code (?P<code>\d+): 0-read margin (?P<mean>\S+) ns, "
                        r"sigma (?P<sigma>\S+) ns, failure (?P<p0>\S+); 1-read failure (?P<p1>\S+)$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")
# a level at which a block of the read path stops working, at the model's code
FAILED_LINE = re.compile(r"^va (?P<va>[0-9.]+): (?P<reason>.+), so the level fails$")


class CheckError(Exception):
    pass


# readers

def figures(text, source):
    """Every 'name = number' line of a log; a name twice or a value that is no number fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name = match["name"]
        try:
            value = float(match["value"])
        except ValueError:
            raise CheckError(f"{source}:{number}: {name} is not a number: {match['value']!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{source}:{number}: {name} is not finite")
        if name in found:
            raise CheckError(f"{source}:{number}: {name} printed twice")
        found[name] = value
    return found


def sense_lines(text, source):
    """The yield bench's sense lines at the corner's levels, by Va and code."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("sense at va"):
            continue
        match = SENSE_LINE.match(line.strip())
        if not match:
            raise CheckError(f"{source}:{number}: unreadable sense line {line.strip()!r}")
        try:
            values = {key: float(match[key]) for key in ("mean", "sigma", "p0", "p1")}
        except ValueError:
            raise CheckError(f"{source}:{number}: unreadable number in {line.strip()!r}") from None
        key = float(match["va"]), int(match["code"])
        if key in found:
            raise CheckError(f"{source}:{number}: va {key[0]:g}, code {key[1]} given twice")
        found[key] = values
    return found


def failed_levels(text, source):
    """The Va levels at which the yield bench found the read path broken; a garbled Va fails."""
    levels = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = FAILED_LINE.match(line.strip())
        if not match:
            continue
        try:
            levels.append(float(match["va"]))
        except ValueError:
            raise CheckError(f"{source}:{number}: unreadable Va in {line.strip()!r}") from None
    return levels


def model_run(folder):
    """Sample 1 of a yield-bench run: its figures and its sense lines.

    A level whose read path is broken has no sense line; it stands at the model's code as a
    failure of 1 a read, with no margin, so that the search for the band can bracket it.
    """
    log = Path(folder) / "spec" / "yield_model" / f"{CORNER}_sample_1" / "command.log"
    if not log.is_file():
        matches = sorted((Path(folder) / "spec" / "yield_model").glob(f"{CORNER}_vdd_*_sample_1/command.log"))
        if len(matches) != 1:
            raise CheckError(f"{folder}: no log of the yield bench's first sample")
        log = matches[0]
    text = log.read_text()
    found, lines = figures(text, log), sense_lines(text, log)
    broken = failed_levels(text, log)
    if broken and "model_code" not in found:
        raise CheckError(f"{log}: levels fail but the run gives no model code")
    for va in broken:
        key = va, int(found["model_code"])
        if key in lines:
            raise CheckError(f"{log}: Va {va:g} both fails and has a sense line")
        lines[key] = {"mean": math.nan, "sigma": math.nan, "p0": 1.0, "p1": 1.0}
    return found, lines


def capture_samples(folder, names, count=CAPTURE_SAMPLES):
    """names from the post.log of every capture sample; a missing sample or figure fails."""
    logs = sorted((Path(folder) / "spec" / "capture").glob(f"{CORNER}*_sample_*/post.log"))
    if len(logs) != count:
        raise CheckError(f"{folder}: {len(logs)} capture samples with figures, expected {count}")
    samples = []
    for log in logs:
        found = figures(log.read_text(), log)
        missing = [name for name in names if name not in found]
        if missing:
            raise CheckError(f"{log}: no {', '.join(missing)}")
        samples.append({name: found[name] for name in names})
    return samples


# statistics

def mean_sigma(values):
    if len(values) < 2:
        raise CheckError(f"{len(values)} values, at least two needed")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mean_interval(mean, sigma, count):
    """95% interval of the mean, Student's t by its Cornish-Fisher expansion (within 1e-4 at 49 degrees)."""
    freedom = count - 1
    z = Z_975
    t = z + (z**3 + z) / (4 * freedom) + (5 * z**5 + 16 * z**3 + 3 * z) / (96 * freedom**2)
    half = t * sigma / math.sqrt(count)
    return mean - half, mean + half


def sigma_interval(sigma, count):
    """95% interval of sigma from the chi-square quantiles, by Wilson and Hilferty's approximation."""
    freedom = count - 1

    def quantile(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    return sigma * math.sqrt(freedom / quantile(Z_975)), sigma * math.sqrt(freedom / quantile(-Z_975))


def binomial_cdf(count, trials, probability):
    """P(X <= count) for X binomial in trials with probability, summed exactly."""
    return sum(math.comb(trials, k) * probability**k * (1 - probability) ** (trials - k) for k in range(count + 1))


def clopper_pearson(count, trials, confidence=CONFIDENCE, steps=200):
    """Exact interval of a binomial rate from count of trials, by bisection in a fixed number of steps."""
    if not 0 <= count <= trials or trials < 1:
        raise CheckError(f"{count} of {trials} is no binomial count")
    tail = (1 - confidence) / 2

    def solve(function):
        low, high = 0.0, 1.0
        for _ in range(steps):
            middle = (low + high) / 2
            if function(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    # lower: P(X >= count) = tail, upper: P(X <= count) = tail
    lower = 0.0 if count == 0 else solve(lambda p: 1 - binomial_cdf(count - 1, trials, p) >= tail)
    upper = 1.0 if count == trials else solve(lambda p: binomial_cdf(count, trials, p) <= tail)
    return lower, upper


def normal_quantile(probability):
    """z with Q(z) = probability, by bisection."""
    if not 0 < probability < 1:
        raise CheckError(f"no quantile of {probability!r}")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def next_va(levels, target=TARGET_FAILURE):
    """The Va where the model's 0-read failure would be target, from (Va, failure) points.

    The failure's normal quantile is taken as linear in Va between the two points that bracket
    target, or beyond the two nearest when none do. Rounded to VA_RESOLUTION.
    """
    points = sorted((va, normal_quantile(min(max(p0, 1e-300), 1 - 1e-16))) for va, p0 in levels)
    if len(points) < 2:
        raise CheckError("two Va points at least are needed to place the count")
    goal = normal_quantile(target)
    pairs = list(zip(points, points[1:]))
    bracketing = [(a, b) for a, b in pairs if (a[1] - goal) * (b[1] - goal) <= 0 and a[1] != b[1]]
    if bracketing:
        (va_a, z_a), (va_b, z_b) = bracketing[0]
    else:
        (va_a, z_a), (va_b, z_b) = min(pairs, key=lambda pair: min(abs(pair[0][1] - goal), abs(pair[1][1] - goal)))
        if z_a == z_b:
            raise CheckError("the model's failure does not change over the points, so no Va can be placed")
    va = va_a + (goal - z_a) * (va_b - va_a) / (z_b - z_a)
    return round(round(va / VA_RESOLUTION) * VA_RESOLUTION, 6)


# runs

def signoff_sim(config, bench, out, samples, va=None, jobs=1, at_corner_temp=False):
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    if va is not None:
        command += ["--at", f"vdd={va:g}"]
    if at_corner_temp:
        command += ["--at", f"temp={CORNER_TEMP:g}"]
    print("running: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    # a sample whose rows fail still leaves its figures; the readers judge what is there
    if result.returncode not in (0, 1):
        raise CheckError(f"{' '.join(command)} ended with {result.returncode}")


def inside(value, interval):
    return interval[0] <= value <= interval[1]


def margin_check(config, out, vmin, code, modelled):
    signoff_sim(config, "capture", out / "capture_vmin", CAPTURE_SAMPLES, va=vmin, jobs=CAPTURE_JOBS,
                at_corner_temp=True)
    margin, wrong = f"margin0_c{code}_ns", f"wrong0_c{code}"
    samples = started(capture_samples(out / "capture_vmin", [margin, wrong, f"unstarted0_c{code}"]), 0, code)
    mean, sigma = mean_sigma([sample[margin] for sample in samples])
    means, sigmas = mean_interval(mean, sigma, len(samples)), sigma_interval(sigma, len(samples))
    wrong_reads = int(sum(sample[wrong] for sample in samples))
    agree = inside(modelled["mean"], means) and inside(modelled["sigma"], sigmas)
    print(f"\n0-read margin at the model's Vmin, Va {vmin:g} V, code {code}, {len(samples)} capture samples")
    print("| | mean (ns) | sigma (ns) |")
    print("|---|---|---|")
    print(f"| capture | {mean:.4g} ({means[0]:.4g} to {means[1]:.4g}) | {sigma:.4g} ({sigmas[0]:.4g} to {sigmas[1]:.4g}) |")
    print(f"| model | {modelled['mean']:.4g} | {modelled['sigma']:.4g} |")
    print(f"wrong 0-reads {wrong_reads} of {len(samples)}, model failure {modelled['p0']:.3g} a read")
    print(f"model inside the capture's 95% intervals: {'yes' if agree else 'no'}")
    return agree


def in_band(lines, code):
    """The sense line whose 0-read failure lies in FAILURE_BAND nearest TARGET_FAILURE, the model's code first.

    lines maps (Va, code) to a sense line; the answer is ((Va, code), line), or None.
    """
    inside = [(key, line) for key, line in lines.items() if FAILURE_BAND[0] <= line["p0"] <= FAILURE_BAND[1]]
    if not inside:
        return None
    goal = normal_quantile(TARGET_FAILURE)
    return min(inside, key=lambda item: (item[0][1] != code, abs(normal_quantile(item[1]["p0"]) - goal), item[0]))


def find_band(config, out, code, grid):
    """A Va and code whose model 0-read failure lies in FAILURE_BAND.

    The grid's lines come first: the model's code over the sweep, and every code at the corner's
    Va. Failing that, the model's code is run at up to SEARCH_STEPS Va off the grid.
    """
    lines = dict(grid)
    for step in range(SEARCH_STEPS + 1):
        found = in_band(lines, code)
        if found:
            return found
        if step == SEARCH_STEPS:
            break
        known = {va: line["p0"] for (va, other), line in lines.items() if other == code}
        va = next_va(known.items())
        if va in known:
            raise CheckError(f"the search returns to Va {va:g}, whose failure {known[va]:.3g} is outside the band")
        signoff_sim(config, "yield_model", out / f"model_va{step}", 2, va=va, jobs=MODEL_JOBS)
        figures_found, run_lines = model_run(out / f"model_va{step}")
        if figures_found.get("model_code") != code or (va, code) not in run_lines:
            raise CheckError(f"the model run at Va {va:g} gives code {figures_found.get('model_code')} "
                             "or neither a sense line nor a failed level at it")
        print(f"model 0-read failure at Va {va:g}, code {code}: {run_lines[(va, code)]['p0']:.3g}")
        lines.update(run_lines)
    raise CheckError(f"no Va or code with a model 0-read failure in {FAILURE_BAND} after {SEARCH_STEPS} model runs")


def started(samples, kind, code):
    """The samples whose kind-read at code started from the opposite dout.

    From the code that the capture bench's row counts, its reads follow one another with no setup
    read, so a read after a wrong one starts with its own value and shows nothing of its own.
    """
    kept = [sample for sample in samples if not sample[f"unstarted{kind}_c{code}"]]
    if len(kept) < len(samples):
        print(f"{len(samples) - len(kept)} of {len(samples)} samples leave out the {kind}-read at code {code}: "
              "it followed a wrong read and started with its own value")
    if not kept:
        raise CheckError(f"no sample's {kind}-read at code {code} started from the opposite dout")
    return kept


def count_check(folder, code, va, modelled):
    names = [f"wrong0_c{code}", f"wrong1_c{code}"]
    every = capture_samples(folder, names + [f"unstarted0_c{code}", f"unstarted1_c{code}"])
    agree = True
    print(f"\nWrong reads at Va {va:g} V, code {code}, {len(every)} capture samples")
    print("| read | wrong | model failure a read | 95% interval of the count's rate | agrees |")
    print("|---|---|---|---|---|")
    for kind, label in ((0, "0 after 1"), (1, "1 after 0")):
        samples, rate = started(every, kind, code), modelled[f"p{kind}"]
        wrong = int(sum(sample[names[kind]] for sample in samples))
        interval = clopper_pearson(wrong, len(samples))
        agrees = inside(rate, interval)
        agree = agree and agrees
        print(f"| {label} | {wrong} of {len(samples)} | {rate:.3g} | {interval[0]:.3g} to {interval[1]:.3g} | "
              f"{'yes' if agrees else 'no'} |")
    return agree


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/var_bank.toml")
    parser.add_argument("--out", default="build/model_check")
    parser.add_argument("--model-from", metavar="FOLDER",
                        help="take the model's sweep from the yield bench's samples in an earlier run's folder "
                             "(a sign-off run's, such as build/signoff/var_bank, or a model check's model folder) "
                             "instead of running them again")
    arguments = parser.parse_args()
    out = ROOT / arguments.out

    model_folder = out / "model"
    if arguments.model_from:
        model_folder = ROOT / arguments.model_from
        print(f"model's sweep from {model_folder}")
    else:
        signoff_sim(arguments.config, "yield_model", model_folder, 2, jobs=MODEL_JOBS)
    found, grid = model_run(model_folder)
    if "vmin_v" not in found or "model_code" not in found:
        raise CheckError("the model gives no Vmin or no code at ss_cold, so there is nothing to check")
    vmin, code = found["vmin_v"], int(found["model_code"])
    if (vmin, code) not in grid:
        raise CheckError(f"no sense line at the model's Vmin {vmin:g} and code {code}")
    print(f"model Vmin {vmin:g} V at code {code} (sample 1)")

    agree = margin_check(arguments.config, out, vmin, code, grid[(vmin, code)])
    (va, band_code), modelled = find_band(arguments.config, out, code, grid)
    # a count at the Vmin reads the margin check's own capture samples
    folder = out / "capture_vmin"
    if va != vmin:
        folder = out / "capture_count"
        signoff_sim(arguments.config, "capture", folder, CAPTURE_SAMPLES, va=va, jobs=CAPTURE_JOBS, at_corner_temp=True)
    agree = count_check(folder, band_code, va, modelled) and agree
    print(f"\nmodel_check: the model {'agrees' if agree else 'disagrees'} with the capture bench")
    return 0 if agree else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(2)
