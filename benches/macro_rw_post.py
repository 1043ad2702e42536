#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import BITS, STANDBY_NS, macro_rw_cycles, stop_ns  # noqa: E402
from varbank.readback import score  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "macro_rw.txt", 2 + BITS + 1)
va, douts, supplies = vectors[0], vectors[1:1 + BITS], vectors[1 + BITS:]
time_ns = time * 1e9
cycles = macro_rw_cycles()

bad_bits, write_changes = score(cycles, time_ns, douts, threshold=va[-1] / 2)

# standby: the second half of the stopped-clock interval
end = stop_ns(cycles)
window = time_ns >= end - STANDBY_NS / 2
if np.count_nonzero(window) < 2:
    raise SystemExit("macro_rw: too few points in the standby window")
# average before the magnitude: trapezoidal integration rings from step to step
span = time_ns[window][-1] - time_ns[window][0]
standby_ua = sum(abs(np.trapezoid(current[window], time_ns[window]) / span) for current in supplies) * 1e6

print(f"bad_bits = {bad_bits}")
print(f"dout_write_changes = {write_changes}")
print(f"standby_ua = {standby_ua:.4g}")
