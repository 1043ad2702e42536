import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import flip_voltage, read_wrdata, write_margin

run = Path(os.environ["SIGNOFF_DIR"])
time, (wwl, q, qb, vmax) = read_wrdata(run / "write_sweep.txt", 4)

print(f"flip at wwl {flip_voltage(time, wwl, q, qb):.4f} V")
print(f"wm_v = {write_margin(time, wwl, q, qb, vmax[-1]):.4f}")
