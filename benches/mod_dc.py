# -----------------------------------------------------------------------------
# mod_dc.py    DC error, peak I1 and fs/2 amplitude of a code stream
# -----------------------------------------------------------------------------
"""err_pct_fs = 100 |mean(y) - 15 xin| / 15 over the nmeas codes (200, or the argument) after
16 start-up codes. It is
100 when the run did not reach its end, its data cannot be read, the stream is stuck at one
level or at +/-15 alternating, or a latch had not decided when its code was read."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402


def figures(run, hs, xin, vdd, nmeas=200):
    c = codes.codes(codes.load(os.path.join(run, "codes.dat")), hs, vdd, 16 + nmeas)
    y = c["y"][16:16 + nmeas]
    mean = float(np.mean(y))
    out = {"mean_code": mean, "ideal_code": 15 * xin,
           "err_pct_fs": 100 * abs(mean - 15 * xin) / 15}
    why = ""
    if codes.stuck(y):
        why = "stuck code stream"
    if c["undecided"]:
        why = f"{c['undecided']} code bits between the logic levels"
    win = (c["t"] >= (4 + 16) * c["T"]) & (c["t"] < (4 + 16 + nmeas) * c["T"])
    out["i1_peak_units"] = float(np.max(np.abs(c["i1"][win])))
    out["fs2_amp_units"] = float(abs(np.mean(y * (-1.0) ** np.arange(nmeas))))
    out["code_min"] = int(y.min())
    out["code_max"] = int(y.max())
    out["bubbles"] = c["bubbles"]
    if why:
        out["err_pct_fs"] = 100.0
    return out, why


def main():
    nmeas = int(sys.argv[1]) if len(sys.argv) > 1 else 200
    why = ""
    try:
        out, why = figures(os.environ.get("SIGNOFF_DIR", "."), codes.env_float("SIGNOFF_HS"),
                           codes.env_float("SIGNOFF_XIN"), codes.env_float("SIGNOFF_VDD"), nmeas)
    except codes.BenchError as e:
        out, why = {"err_pct_fs": 100.0}, str(e)
    codes.report(out, why, "err_pct_fs")


if __name__ == "__main__":
    main()
