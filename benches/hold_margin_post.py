import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import butterfly_squares, hold_margin, read_wrdata

run = Path(os.environ["SIGNOFF_DIR"])
_, (q, qb_of_q) = read_wrdata(run / "hold_q_swept.txt", 2)
_, (qb, q_of_qb) = read_wrdata(run / "hold_qb_swept.txt", 2)

lobe_q1, lobe_q0 = butterfly_squares(q, qb_of_q, qb, q_of_qb)
print(f"lobes: q1 {lobe_q1:.4f} V, q0 {lobe_q0:.4f} V")
print(f"hm_v = {hold_margin(q, qb_of_q, qb, q_of_qb):.4f}")
