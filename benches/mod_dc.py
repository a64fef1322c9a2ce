"""mod_dc post script: err_pct_fs, peak |I1| and the fs/2 code amplitude from the codes the
deck wrote (the specification, "How each bench measures its figure", mod_dc).

err_pct_fs = 100 |mean(y) - 15 xin| / 15 over the 200 codes after 16 start-up codes. A stream
stuck at one level or at +/-15 alternating, a latch that did not decide, or a run that ended
early prints err_pct_fs = 100 (design review R3, R9).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

hs = codes.env_float("SIGNOFF_HS")
xin = codes.env_float("SIGNOFF_XIN")
vdd = codes.env_float("SIGNOFF_VDD")
run = os.environ.get("SIGNOFF_DIR", ".")

c = codes.codes(codes.load(os.path.join(run, "codes.dat")), hs, vdd, 216)
y = c["y"][16:216]
mean = float(np.mean(y))
err = 100 * abs(mean - 15 * xin) / 15
why = ""
if codes.stuck(y):
    err, why = 100.0, "stuck code stream"
if c["undecided"]:
    err, why = 100.0, f"{c['undecided']} code bits between the logic levels"
i1 = c["i1"]
T, t = c["T"], c["t"]
win = (t >= (4 + 16) * T) & (t < (4 + 216) * T)
n = np.arange(200)
print(f"mean_code = {mean:.4f}")
print(f"ideal_code = {15 * xin:.4f}")
print(f"err_pct_fs = {err:.4f}")
print(f"i1_peak_units = {np.max(np.abs(i1[win])):.3f}")
print(f"fs2_amp_units = {abs(np.mean(y * (-1.0) ** n)):.4f}")
print(f"code_min = {int(y.min())}")
print(f"code_max = {int(y.max())}")
print(f"bubbles = {c['bubbles']}")
if why:
    print(f"# err_pct_fs failed by the bench's own check: {why}")
