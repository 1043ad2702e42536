#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import read_wrdata  # noqa: E402
from varbank.patterns import BITS, macro_words_cycles  # noqa: E402
from varbank.readback import score  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, vectors = read_wrdata(run / "macro_words.txt", 1 + BITS)
va, douts = vectors[0], vectors[1:]

bad_bits, _ = score(macro_words_cycles(), time * 1e9, douts, threshold=va[-1] / 2)
print(f"bad_bits = {bad_bits}")
