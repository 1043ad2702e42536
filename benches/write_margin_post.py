import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import flip_voltage, read_wrdata, two_ramps, write_margin

run = Path(os.environ["SIGNOFF_DIR"])
time, (wwl, q, qb, vmax) = read_wrdata(run / "write_sweep.txt", 4)
to_zero, to_one = two_ramps(wwl)

for name, part, start in (("wm_v", to_zero, 1), ("wm_write1_v", to_one, 0)):
    sweep = time[part], wwl[part], q[part], qb[part]
    print(f"{name}: flip at wwl {flip_voltage(*sweep, start=start):.4f} V")
    print(f"{name} = {write_margin(*sweep, vmax[-1], start=start):.4f}")
