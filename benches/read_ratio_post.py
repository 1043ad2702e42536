import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from varbank.measure import check_stored, read_currents, read_wrdata

CELLS = 16

run = Path(os.environ["SIGNOFF_DIR"])
_, (selected, unselected, va) = read_wrdata(run / "read_currents.txt", 3)
_, nodes = read_wrdata(run / "read_states.txt", 2 * CELLS)

q = [node[-1] for node in nodes[0::2]]
qb = [node[-1] for node in nodes[1::2]]
check_stored(q, qb, va[-1], bit=0)

iread_ua, ileak15_ua = read_currents(selected[-1], unselected[-1])
print(f"iread_ua = {iread_ua:.5g}")
print(f"ileak15_ua = {ileak15_ua:.5g}")
