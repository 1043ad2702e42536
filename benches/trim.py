#!/usr/bin/env python3
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from varbank import macro, trim  # noqa: E402
from varbank.patterns import NOMINAL_CODE, clock_rise_ns, march_cycles  # noqa: E402
from varbank.readback import score  # noqa: E402
from varbank.spice import BenchError, environment, preamble, supplies, transient  # noqa: E402
from varbank.stimulus import access_pins  # noqa: E402

SEARCH_VA = 1.3
SEARCH_TEMP = 125.0

# code_slice holds a column for every code (circuits/generate.py, CODE_COLUMNS)
SLICE_COLUMNS = trim.CODES
NEIGHBOUR_COLUMNS = 3


def march(env, name, va, vmax, temp, codes, folders):
    """March C- on code_slice or code_slice3, one column at each code; pass flags by code.

    Every column runs the self-test's sequence at once and is scored on its own dout, so one
    transient covers up to eight codes while the periphery is simulated once.
    """
    if not 1 <= len(codes) <= SLICE_COLUMNS:
        raise BenchError(f"{name}: {len(codes)} codes for a slice of {SLICE_COLUMNS} columns")
    # three codes or fewer run on the three-column slice, a spare column repeating the last code
    count = SLICE_COLUMNS if len(codes) > NEIGHBOUR_COLUMNS else NEIGHBOUR_COLUMNS
    block = "code_slice" if count == SLICE_COLUMNS else "code_slice3"
    columns = list(codes) + [codes[-1]] * (count - len(codes))
    cycles = march_cycles()
    stop = clock_rise_ns(len(cycles))
    half = va / 2

    trims = " ".join(f"t{column}_{bit}" for column in range(count) for bit in range(3))
    douts = [f"dout{column}" for column in range(count)]
    lines = [
        preamble(f"march c- on {block}, codes {' '.join(map(str, columns))}", env, temp, [block], folders),
        f".param vdd={va:g}",
        supplies(va, vmax),
    ]
    lines += access_pins(cycles, ["din"])
    for column, code in enumerate(columns):
        for bit in range(3):
            lines += [f"vt{column}_{bit} t{column}_{bit} 0 {va if code >> bit & 1 else 0:g}"]
    lines += [f"xslice clk ce we a0 a1 a2 a3 din {trims} {' '.join(douts)} va vmax vss {block}"]
    lines += [f"c{pin} {pin} 0 10f" for pin in douts]
    time, values = transient(env, name, lines, [f"v({pin})" for pin in douts], f"tran 1n {stop:g}n 0 2n")
    results = {}
    for column, code in enumerate(codes):
        bad_bits, _ = score(cycles, time * 1e9, [values[column]], half, bits=1)
        results[code] = bad_bits == 0
    return results


def map_text(results):
    return "".join("1" if results.get(code) else "0" for code in range(trim.CODES))


def neighbours_of(code):
    return [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour < trim.CODES]


def main(folders=(ROOT / "circuits",)):
    env = environment()
    env["folder"].mkdir(parents=True, exist_ok=True)

    # The search runs the eight codes on one slice. Where the corner's own conditions differ from
    # the search's, the neighbours of the nominal code run beside it, and again after the search
    # only if it chooses another code.
    same_conditions = env["vdd"] == SEARCH_VA and env["temp"] == SEARCH_TEMP
    guess = neighbours_of(NOMINAL_CODE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        every_code = list(range(trim.CODES))
        swept = pool.submit(march, env, "search", SEARCH_VA, env["vmax"], SEARCH_TEMP, every_code, folders)
        early = None
        if not same_conditions:
            early = pool.submit(march, env, "neighbours", env["vdd"], env["vmax"], env["temp"], guess, folders)
        search = swept.result()
        guessed = early.result() if early else None
    print(f"search pass map {map_text(search)} (code 0 first)")
    pass_map = [search[code] for code in range(trim.CODES)]
    chosen = trim.choose_code(pass_map)
    if chosen is None:
        print("no code passes the search, so nothing is chosen")
        return

    # then the whole macro alone: one macro run takes about 3 GB
    neighbours = neighbours_of(chosen)
    if same_conditions:
        results = search
    else:
        if neighbours == guess:
            results = guessed
        else:
            results = march(env, "neighbours_chosen", env["vdd"], env["vmax"], env["temp"], neighbours, folders)
        print(f"neighbour pass map {map_text(results)} (code 0 first, codes {neighbours} run)")
    access_ns, power_uw = macro.run(env, chosen, folders, with_power=env["corner"] == "tt")

    print(f"neighbour_fails = {trim.neighbour_fails(chosen, results)}")
    print(f"chosen_code = {chosen}")
    print(f"window_low = {trim.window_low(pass_map)}")
    print(f"window_high = {trim.window_high(pass_map)}")
    if access_ns is not None:
        print(f"access_ns = {access_ns:.4g}")
    if power_uw is not None:
        print(f"power_uw = {power_uw:.4g}")
    # for the table of simulation time
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
