# -----------------------------------------------------------------------------
# core_codes.py    Codes, par_q, I1 and W per period from a core_dev run
# -----------------------------------------------------------------------------
"""python3 benches/dev/core_codes.py RUN_FOLDER HS [VDD]: one line a period."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import codes  # noqa: E402

run, hs = sys.argv[1], float(sys.argv[2])
vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.2
cols = codes.load(os.path.join(run, "core.dat"))
T = codes.period(hs)
n_periods = int((cols["time"][-1] / T) - 4.8) + 1
c = codes.codes(cols, hs, vdd, n_periods)
t = cols["time"]
w = (cols["v(xdut.wp)"] - cols["v(xdut.wn)"]) / codes.UNIT_V
for n in range(n_periods):
    th = (4 + n + 0.45) * T
    print(f"{n:4d} y {c['y'][n]:+3d} par_q {c['par_q'][n]} I1 {np.interp(th, t, c['i1']):+7.2f} "
          f"W {np.interp(th, t, w):+7.2f}")
print(f"undecided {c['undecided']} bubbles {c['bubbles']}")
