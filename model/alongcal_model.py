# -----------------------------------------------------------------------------
# alongcal_model.py    Loop equations of the modulator
# -----------------------------------------------------------------------------
"""alongcal behavioural model: the loop equations of the alongcal architecture, section 1.

    I1(n+1) = I1(n) + 2.5 (x(n) g(n) - y_dac(n))      first integrator, delaying
    U(n)    = I1(n) - y(n)                              DAC2 coefficient 1
    W(n+1)  = W(n-1) + 1.4 U(n) - 0.6 U(n-1)           pseudo-two-path biquad
    y(n)    = Q16(W(n))                                 thresholds 0, +/-2, .., +/-14

All in normalized units (one DAC1 element swings +/-1; full scale +/-15). DAC1 has sixteen
rotating elements and a reference, with relative errors e[0..15] and e_ref (C = Cu (1 + e)).
With element j under calibration (the element rule of the architecture, section 2):

    y_dac(n) = sum over in-service i of (1 + e_i) b_i(n) + s(n) (e_j - e_ref)
    g(n)     = sum over in-service i of (1 + e_i) / 15  (the input is sampled on that set)

where b_i = +1 when its thermometer bit is 1 and -1 otherwise, and s(n) = +1 when par(n) = 0.
The chopped pair adds only its difference, so y carries -STF(-1) (e_j - e_ref) s(n) =
-5 (e_j - e_ref) s(n) at fs/2 (design review R1).

This is the seed of the model that the specification's model rows need; it holds the ideal
loop and DAC1's unit errors. Finite gain, settling, noise, latch offsets, the engine's
arithmetic and the decimation filter are not in it yet.
"""
import numpy as np

NTF_NUM = np.array([1.0, -1.0, -1.0, 1.0])        # (z - 1)^2 (z + 1)
DEN = np.array([1.0, 0.4, 0.5, 0.1])              # z^3 + 0.4 z^2 + 0.5 z + 0.1
STF_NUM = np.array([0.0, 0.0, 3.5, -1.5])         # 3.5 z - 1.5 (as z^-1 .. polynomial below)
STF_AT_NYQUIST = 5.0                              # STF(-1) = (-3.5 - 1.5) / (-1 + 0.4 - 0.5 + 0.1)


def quantize(w):
    """Q16: odd levels -15 .. 15, thresholds at the even numbers -14 .. 14."""
    return int(np.clip(2 * np.floor(w / 2.0) + 1, -15, 15))


def run(x, cal_j=0, e=None, e_ref=0.0, par0=0, eq=None):
    """Run the loop on the input sequence x (units, full scale 15).

    Returns y(n), par(n), I1(n) and W(n) for n = 0 .. len(x) - 1, from the cleared state that
    reset leaves (I1 = W = 0, U(-1) = 0). With eq given, the quantizer is replaced by its
    linear model y = W + eq(n) and DAC1 is ideal (the loop's transfer functions)."""
    x = np.asarray(x, dtype=float)
    e = np.zeros(16) if e is None else np.asarray(e, dtype=float)
    service = [i for i in range(16) if i != cal_j]       # element i -> bit k = position in list
    gain_in = float(np.sum(1 + e[service]) / 15)
    n_all = len(x)
    y = np.zeros(n_all, dtype=int if eq is None else float)
    par = (par0 + np.arange(n_all)) % 2
    i1s = np.zeros(n_all)
    ws = np.zeros(n_all)
    i1, w, w_prev, u_prev = 0.0, 0.0, 0.0, 0.0
    for n in range(n_all):
        if eq is None:
            yn = quantize(w)
            ones = (yn + 15) // 2                        # thermometer: bits 0 .. ones-1 are 1
            b = np.where(np.arange(15) < ones, 1.0, -1.0)
            s = 1.0 if par[n] == 0 else -1.0
            ydac = float(np.sum((1 + e[service]) * b)) + s * (e[cal_j] - e_ref)
            xs = x[n] * gain_in
        else:
            yn = ydac = w + eq[n]
            xs = x[n]
        u = i1 - yn
        y[n], i1s[n], ws[n] = yn, i1, w
        i1 = i1 + 2.5 * (xs - ydac)
        w, w_prev = w_prev + 1.4 * u - 0.6 * u_prev, w
        u_prev = u
    return {"y": y, "par": par, "i1": i1s, "w": ws}


def fs2_estimate(y, par_q):
    """e_j - e_ref from a code stream and its par_q: demodulated at fs/2 with a Hann window
    and divided by -STF(-1) (the specification, "How each bench measures its figure",
    cal_tone)."""
    y = np.asarray(y, dtype=float)
    s = np.where(np.asarray(par_q) == 0, 1.0, -1.0)
    w = np.hanning(len(y) + 2)[1:-1]                  # Hann, no zero end points
    return float(np.sum(w * s * y) / np.sum(w) / -STF_AT_NYQUIST)
