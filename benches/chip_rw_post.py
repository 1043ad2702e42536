#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import BITS, macro_rw_cycles  # noqa: E402
from varbank.readback import score, wrong_bits  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "chip_rw.txt", 1 + BITS)
va, douts = vectors[0], vectors[1:]
time_ns = time * 1e9
cycles = macro_rw_cycles()
threshold = va[-1] / 2

bad_bits, write_changes = score(cycles, time_ns, douts, threshold)
for index, address, bit, expected in wrong_bits(cycles, time_ns, douts, threshold):
    print(f"wrong read: cycle {index}, row {address}, bit {bit}, expected {expected}")
print(f"bad_bits = {bad_bits}")
print(f"dout_write_changes = {write_changes}")
