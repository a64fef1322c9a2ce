# -----------------------------------------------------------------------------
# recovery.py    Did the loop return to 0.5 FS after a reset into 0.9 FS
# -----------------------------------------------------------------------------
"""recovered = 1 when, within the 120 periods at 0.5 FS, a window of 32 codes has a mean within
1% of full scale (0.15 units) of 7.5 and is not stuck; recovery_cycles counts the periods from
the input step to the start of the first such window (999 when none). recovered = 0 when the
run did not reach its end or its data cannot be read (design review R3)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402


def figures(y):
    hi, lo = y[16:100], y[100:220]
    cycles = 999
    for k in range(0, len(lo) - 32 + 1):
        win = lo[k:k + 32]
        if abs(np.mean(win) - 7.5) <= 0.15 and not codes.stuck(win):
            cycles = k
            break
    return {"mean_code_hi": float(np.mean(hi)), "stuck_hi": int(codes.stuck(hi)),
            "mean_code_lo_last32": float(np.mean(lo[-32:])), "recovery_cycles": cycles,
            "recovered": int(cycles < 999)}


def main():
    why = ""
    try:
        c = codes.codes(codes.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.dat")),
                        codes.env_float("SIGNOFF_HS"), codes.env_float("SIGNOFF_VDD"), 220)
        out = figures(c["y"])
        if c["undecided"]:
            out["recovered"], why = 0, f"{c['undecided']} code bits between the logic levels"
    except codes.BenchError as e:
        out, why = {"recovered": 0}, str(e)
    codes.report(out, why, "recovered")


if __name__ == "__main__":
    main()
