"""recovery post script (design review R3): did the loop come back to 0.5 FS after a reset
released into 0.9 FS? recovered = 1 when, within the 120 periods at 0.5 FS, a window of 32
codes has a mean within 1% of full scale (0.15 units) of 7.5 and is not stuck; recovery_cycles
counts the periods from the input step to the start of the first such window (999 when none)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

hs = codes.env_float("SIGNOFF_HS")
vdd = codes.env_float("SIGNOFF_VDD")
run = os.environ.get("SIGNOFF_DIR", ".")
c = codes.codes(codes.load(os.path.join(run, "codes.dat")), hs, vdd, 220)
y = c["y"]
hi, lo = y[16:100], y[100:220]
cycles = 999
for k in range(0, len(lo) - 32 + 1):
    win = lo[k:k + 32]
    if abs(np.mean(win) - 7.5) <= 0.15 and not codes.stuck(win):
        cycles = k
        break
ok = cycles < 999 and not c["undecided"]
print(f"mean_code_hi = {np.mean(hi):.3f}")
print(f"stuck_hi = {int(codes.stuck(hi))}")
print(f"mean_code_lo_last32 = {np.mean(lo[-32:]):.3f}")
print(f"recovery_cycles = {cycles}")
print(f"recovered = {int(ok)}")
