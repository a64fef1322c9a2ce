"""Reading the whole core's code stream, as the decks of mod_dc, cal_tone and recovery write it.

A deck writes, on a uniform grid of 20 points a period (ngspice linearize, then wrdata with
one time column), v(d0) .. v(d14), v(par_q) and the first integrator's outputs. Period n starts
at t0 + n T with ph1 (clock high); the quantizer decides at the ph1 fall, so code n is read at
t0 + (n + 0.8) T, inside ph2(n), where d and par_q are held.
"""
import os

import numpy as np

UNIT_V = 0.8 / 60          # I1 and W: one normalized unit in volts, differential (Vref/60)


def period(hs):
    return 390.625e-9 if hs > 0.5 else 1562.5e-9


def load(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def codes(cols, hs, vdd, n_periods, t0_periods=4):
    """Codes y(n) = 2 popcount(d) - 15, par_q(n) and I1(n) in units, with a count of the
    samples that sat between the logic levels (a latch that did not decide)."""
    T = period(hs)
    t = cols["time"]
    ts = (t0_periods + np.arange(n_periods) + 0.8) * T
    if ts[-1] > t[-1]:
        raise SystemExit(f"the run ended at {t[-1]:.4g} s, before the last code at {ts[-1]:.4g} s")
    bits = np.array([np.interp(ts, t, cols[f"v(d{k})"]) for k in range(15)])
    par = np.interp(ts, t, cols["v(par_q)"])
    undecided = int(np.sum((bits > 0.2 * vdd) & (bits < 0.8 * vdd))
                    + np.sum((par > 0.2 * vdd) & (par < 0.8 * vdd)))
    d = bits > vdd / 2
    y = 2 * d.sum(axis=0) - 15
    # bubbles: a thermometer code has no 1 above a 0
    bubbles = int(np.sum(np.any(d[1:] & ~d[:-1], axis=0)))
    i1 = None
    if "v(xdut.i1p)" in cols:
        # I1 over the whole period (its held value in ph1 and its settling in ph2)
        i1 = (cols["v(xdut.i1p)"] - cols["v(xdut.i1n)"]) / UNIT_V
    return {"y": y, "par_q": (par > vdd / 2).astype(int), "undecided": undecided,
            "bubbles": bubbles, "i1": i1, "t": t, "T": T}


def stuck(y):
    """A stream stuck at one level, or at +/-15 alternating (design review R3)."""
    if np.all(y == y[0]):
        return True
    return bool(np.all(np.abs(y) == 15) and np.all(y[1:] == -y[:-1]))


def env_float(name, default=None):
    v = os.environ.get(name)
    if v is None:
        if default is None:
            raise SystemExit(f"{name} is not set")
        return default
    return float(v)
