#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import BITS, cross_rw_cycles, sample_ns  # noqa: E402
from varbank.readback import score, word_at  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "cross_rw.txt", 1 + BITS)
va, douts = vectors[0], vectors[1:]
time_ns = time * 1e9
cycles = cross_rw_cycles()
threshold = va[-1] / 2

for index, cycle in enumerate(cycles):
    if cycle.ce and not cycle.we:
        word = word_at(time_ns, douts, threshold, sample_ns(index))
        print(f"read row {cycle.address}: {word:04x}, expected {cycle.data:04x}")

bad_bits, stray_changes = score(cycles, time_ns, douts, threshold)
print(f"bad_bits = {bad_bits}")
print(f"dout_stray_changes = {stray_changes}")
