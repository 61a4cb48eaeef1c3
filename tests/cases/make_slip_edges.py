"""Writes slip_edges.npz, the recorded case of tests/test_slip.py, from the raw file of one slip run.

    python3 tests/cases/make_slip_edges.py RUN_FOLDER DATA_CODE PRE_ROLL_BITS tests/cases/slip_edges.npz

The committed case came from the slip bench at tt with data code 38 and 27 bits of pre-roll.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane
from vicinal import prbs, raw
from vicinal.decks import TX_START, UI

folder = Path(sys.argv[1])
code, ahead = int(sys.argv[2]), int(sys.argv[3])
data = raw.read_raw(folder / "slip.raw")
time_axis = np.real(data["time"])
_, _, times = lane.slip_schedules(code, TX_START + ahead * UI)
first = times["early"] + lane.GUARD * UI
begin, end = first - 0.3e-9, times["centred"] + 0.1e-9
grid = np.arange(begin, end, 4e-12)
case = {"begin": grid[0], "step": 4e-12}
for node in [f"d4g{index}" for index in range(4)] + [f"e4g{index}" for index in range(4)] + ["ck2g"]:
    values = np.real(data[f"v({node}_p)"] - data[f"v({node}_n)"])
    case[node] = np.interp(grid, time_axis, values).astype(np.float16)
case["period"] = np.array(prbs.prbs7(200)[:127], dtype=np.int8)
case["stretches"] = np.array([[times["early"] + lane.GUARD * UI, times["late"], lane.EDGE_EARLY],
                              [times["late"] + lane.GUARD * UI, times["centred"], lane.EDGE_LATE]])
case["first"] = first
np.savez_compressed(sys.argv[4], **case)
