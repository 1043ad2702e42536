#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import WORDLINE_FALL_NS, WORDS, address_step_cycles  # noqa: E402
from varbank.readback import score, stray_wordline_peak, wordline_name  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "addr_steps.txt", 2 + 2 * WORDS)
va, dout = vectors[0], vectors[1]
wordlines = {(we, row): vectors[2 + 2 * row + we] for row in range(WORDS) for we in (0, 1)}
time_ns = time * 1e9
cycles = address_step_cycles()

bad_bits, stray_changes = score(cycles, time_ns, [dout], threshold=va[-1] / 2, bits=1)
level, (we, row), moment = stray_wordline_peak(cycles, time_ns, wordlines, WORDLINE_FALL_NS)

print(f"highest wordline outside its phases: {wordline_name(we, row)} at {moment:.2f} ns")
print(f"step_bad_bits = {bad_bits}")
print(f"step_stray_changes = {stray_changes}")
print(f"glitch_mv = {level * 1e3:.4g}")
