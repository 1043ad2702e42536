import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import butterfly_squares, hold_margin, read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
_, (q, qb_of_q) = read_wrdata(run / "hold_q_swept.txt", 2)
_, (qb, q_of_qb) = read_wrdata(run / "hold_qb_swept.txt", 2)
curves = q, qb_of_q, qb, q_of_qb

lobe_q1, lobe_q0 = butterfly_squares(*curves)
print(f"lobes: q1 {lobe_q1:.4f} V, q0 {lobe_q0:.4f} V")
print(f"hm_v = {hold_margin(*curves, state=1):.4f}")
print(f"hm_q0_v = {hold_margin(*curves, state=0):.4f}")
