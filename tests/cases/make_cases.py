# -----------------------------------------------------------------------------
# make_cases.py    Writes the code-stream cases of the bench-script tests
# -----------------------------------------------------------------------------
"""Writes tests/cases/*.dat in the form the whole-core decks give (wrdata with wr_singlescale
and wr_vecnames): a time column, v(d0) .. v(d14), v(par_q), v(xdut.i1p), v(xdut.i1n), 10 points
a period at hs 1, t0 = 4 T. Run it from the project's root; the .dat files are its output."""
import os

import numpy as np

T = 390.625e-9
VDD = 1.2
HERE = os.path.dirname(os.path.abspath(__file__))


def stream(y, par, i1=None):
    """Rows for codes y(n) and par(n), each held over its whole period n."""
    n_periods = len(y) + 4
    t = np.arange(n_periods * 10 + 1) * T / 10
    n = np.clip(np.floor(t / T).astype(int) - 4, 0, len(y) - 1)
    ones = (np.asarray(y)[n] + 15) // 2
    cols = [t] + [np.where(ones > k, VDD, 0.0) for k in range(15)]
    cols.append(np.where(np.asarray(par)[n] == 1, VDD, 0.0))
    i1 = np.zeros(len(y)) if i1 is None else np.asarray(i1)
    cols.append(0.6 + 0.5 * i1[n] * 0.8 / 60)
    cols.append(0.6 - 0.5 * i1[n] * 0.8 / 60)
    return np.array(cols).T


def write(name, rows, cut=None):
    names = ["time"] + [f"v(d{k})" for k in range(15)] + ["v(par_q)", "v(xdut.i1p)", "v(xdut.i1n)"]
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows[:cut]:
            f.write(" ".join(f"{v:.5g}" for v in r) + "\n")


n = np.arange(220)
par = n % 2

# mean 8 (7 and 9 in turn), peak I1 of 3 units
write("mean8.dat", stream(np.where(n % 2 == 0, 7, 9), par, i1=3 * np.sin(n)))

# fs/2 term: y = -1 with par 0, +1 with par 1, so the Hann estimate of e_j - e_ref is +0.2
write("fs2_plus.dat", stream(np.where(par == 0, -1, 1), par))

# stuck at +-15 alternating
write("lock15.dat", stream(np.where(n % 2 == 0, 15, -15), par))

# recovery: 0.9 FS (13 and 15 in turn) for 100 periods, ten periods at +1, then 7, 9, 7, 7
# (mean 7.5) from period 110 on
rec = np.where(n < 100, np.where(n % 2 == 0, 13, 15), np.where(n < 110, 1, np.array([7, 9, 7, 7])[n % 4]))
write("recover.dat", stream(rec, par))

# a run that stopped after 100 periods
write("short.dat", stream(np.where(n % 2 == 0, 7, 9), par), cut=100 * 10)

# a garbled line in the middle
rows = stream(np.where(n % 2 == 0, 7, 9), par)
write("garbled.dat", rows)
with open(os.path.join(HERE, "garbled.dat")) as f:
    lines = f.readlines()
lines[500] = "1.0e-05 0.0 Timestep too small\n"
with open(os.path.join(HERE, "garbled.dat"), "w") as f:
    f.writelines(lines)

# =============================================================================
# model cases
# =============================================================================

# codes at fs, 4096 periods: a -3 dBFS tone at bin 29, a spur 60 dB under it at bin 13, and
# +0.25 units with par 0, -0.25 with par 1 (an element 5% small reads -0.050 units)
m = np.arange(4096)
par_m = m % 2
y_m = (15 * 10 ** (-3 / 20) * np.sin(2 * np.pi * 29 * m / 4096)
       + 15 * 10 ** (-63 / 20) * np.sin(2 * np.pi * 13 * m / 4096)
       + np.where(par_m == 0, 0.25, -0.25))
with open(os.path.join(HERE, "model_codes.dat"), "w") as f:
    f.write("y par_q\n")
    for yv, pv in zip(y_m, par_m):
        f.write(f"{yv:.7f} {pv}\n")

# the first integrator's step as ngspice writes it: 0.5 V from -0.25 V at t_edge = 2.5 T +
# 10.5 ns (hs 1), slewing at 100 V/us to within 0.1 V, then tau = 8 ns; a preset of -0.25 V
T1 = 390.625e-9
t_edge = 2.5 * T1 + 10.5e-9
tstop = 2.5 * T1 + 11e-9 + 0.25e-6
ts = np.arange(0, tstop + 0.5e-9, 0.5e-9)
slew_end = t_edge + 0.4 / 100e6
v_s = np.where(ts < t_edge, -0.25,
               np.where(ts < slew_end, -0.25 + 100e6 * (ts - t_edge),
                        0.25 - 0.1 * np.exp(-(ts - slew_end) / 8e-9)))


def write_step(name, rows):
    with open(os.path.join(HERE, name), "w") as f:
        f.write("time v(i1p)-v(i1n)\n")
        for tv, vv in rows:
            f.write(f"{tv:.6e} {vv:.8f}\n")


step_rows = list(zip(ts, v_s))
write_step("model_step.dat", step_rows)
write_step("model_step_short.dat", step_rows[: len(step_rows) // 2])
write_step("model_step_garbled.dat", step_rows)
with open(os.path.join(HERE, "model_step_garbled.dat")) as f:
    lines = f.readlines()
lines[400] = "1.9e-07 Timestep too small\n"
with open(os.path.join(HERE, "model_step_garbled.dat"), "w") as f:
    f.writelines(lines)
