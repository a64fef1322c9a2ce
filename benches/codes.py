# -----------------------------------------------------------------------------
# codes.py    Code streams of the whole-core benches
# -----------------------------------------------------------------------------
"""Reads what the decks of mod_dc, cal_tone and recovery write: v(d0) .. v(d14), v(par_q) and
the first integrator's outputs, on a uniform grid (ngspice linearize, then wrdata with one time
column). Period n starts at t0 + n T with ph1; the latches decide at the ph1 fall and hold
through ph2, so code n is read at t0 + (n + 0.8) T."""
import os

import numpy as np

UNIT_V = 0.8 / 60          # I1 and W: one normalized unit in volts, differential (Vref/60)


class BenchError(Exception):
    """The run's data cannot give the figure: missing, garbled or short."""


def period(hs):
    return 390.625e-9 if hs > 0.5 else 1562.5e-9


def load(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing: the deck did not reach its end")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise BenchError(f"{path}: unreadable line ({e})")
    if "time" not in names or data.size == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names against {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not numbers")
    return {n: data[:, i] for i, n in enumerate(names)}


def codes(cols, hs, vdd, n_periods, t0_periods=4):
    """Codes y(n) = 2 popcount(d) - 15, par_q(n) and I1 in units, with a count of the samples
    that sat between the logic levels (a latch that did not decide) and of bubbles."""
    T = period(hs)
    t = cols["time"]
    ts = (t0_periods + np.arange(n_periods) + 0.8) * T
    if ts[-1] > t[-1]:
        raise BenchError(f"the run ended at {t[-1]:.4g} s, before the last code at {ts[-1]:.4g} s")
    bits = np.array([np.interp(ts, t, cols[f"v(d{k})"]) for k in range(15)])
    par = np.interp(ts, t, cols["v(par_q)"])
    undecided = int(np.sum((bits > 0.2 * vdd) & (bits < 0.8 * vdd))
                    + np.sum((par > 0.2 * vdd) & (par < 0.8 * vdd)))
    d = bits > vdd / 2
    y = 2 * d.sum(axis=0) - 15

    # a thermometer code has no 1 above a 0
    bubbles = int(np.sum(np.any(d[1:] & ~d[:-1], axis=0)))

    i1 = None
    if "v(xdut.i1p)" in cols:
        i1 = (cols["v(xdut.i1p)"] - cols["v(xdut.i1n)"]) / UNIT_V
    return {"y": y, "par_q": (par > vdd / 2).astype(int), "undecided": undecided,
            "bubbles": bubbles, "i1": i1, "t": t, "T": T}


def stuck(y):
    """A stream stuck at one level, or at +/-15 alternating (design review R3)."""
    y = np.asarray(y)
    if np.all(y == y[0]):
        return True
    return bool(np.all(np.abs(y) == 15) and np.all(y[1:] == -y[:-1]))


def report(out, why, figure):
    """Prints each figure as 'name = value'; a failed check names the figure and its reason."""
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if why:
        print(f"# {figure} failed by the bench's own check: {why}")


def env_float(name):
    v = os.environ.get(name)
    if v is None:
        raise BenchError(f"{name} is not set")
    return float(v)
