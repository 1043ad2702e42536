#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import IDLE_CYCLES, address_step_cycles, clock_rise_ns  # noqa: E402
from varbank.readback import score  # noqa: E402

OTHER_WORDLINES = 2 * 14

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "addr_steps.txt", 2 + OTHER_WORDLINES)
va, dout, wordlines = vectors[0], vectors[1], vectors[2:]
time_ns = time * 1e9
cycles = address_step_cycles()

bad_bits, write_changes = score(cycles, time_ns, [dout], threshold=va[-1] / 2, bits=1)

# highest level any other row's wordline reaches once the flip-flops hold real addresses
active = time_ns >= clock_rise_ns(IDLE_CYCLES)
glitch_mv = max(float(np.max(line[active])) for line in wordlines) * 1e3

print(f"step_bad_bits = {bad_bits}")
print(f"step_write_changes = {write_changes}")
print(f"glitch_mv = {glitch_mv:.4g}")
