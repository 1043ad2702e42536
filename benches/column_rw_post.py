#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.column import column_rw_cycles  # noqa: E402
from varbank.measure import read_wrdata  # noqa: E402
from varbank.readback import score  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, (va, q) = read_wrdata(run / "column_rw.txt", 2)
cycles = column_rw_cycles()

bad_bits, _ = score(cycles, time * 1e9, [q], threshold=va[-1] / 2, bits=1)
bits_compared = sum(1 for cycle in cycles if cycle.ce and not cycle.we)

print(f"bad_bits = {bad_bits}")
print(f"bits_compared = {bits_compared}")
