#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank import capture  # noqa: E402
from varbank.measure import read_wrdata  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
time, (va, rd, sae, saeb, rbl, m2, q, replica) = read_wrdata(run / "capture.txt", 8)
supply = float(va[-1])
trip_v = capture.trip_from_bisection((run / "capture_trip.txt").read_text(), supply)

outcomes = capture.judge(time, supply, rd, sae, saeb, rbl, m2, q, trip_v, replica)
values = capture.figures(outcomes)
for outcome in outcomes:
    if outcome.unstarted:
        print(f"the {outcome.read.expected}-read at code {outcome.read.code} started with dout already "
              f"{outcome.read.expected}, after a wrong read, and counts as wrong")
for name, value in values.items():
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
print(f"trip_v = {trip_v:.5g}")

# a margin whose sign disagrees with what dout did is a wrong proxy: each one is listed and counted
wrong_proxies = capture.disagreements(outcomes)
for outcome in wrong_proxies:
    read = outcome.read
    unit, scale = ("ns", 1e9) if read.expected == 0 else ("mV", 1e3)
    print(f"proxy disagrees: the {read.expected}-read at code {read.code} has margin {outcome.margin * scale:.4g} {unit} "
          f"and reads {'right' if outcome.right else 'wrong'}")
print(f"proxy_disagreements = {len(wrong_proxies)}")
