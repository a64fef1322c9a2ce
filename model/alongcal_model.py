# -----------------------------------------------------------------------------
# alongcal_model.py    Loop equations of the modulator, with one die's blocks
# -----------------------------------------------------------------------------
"""alongcal behavioural model: the loop equations of the alongcal architecture, section 1,

    I1(n+1) = I1(n) + 2.5 (x(n) g(n) - y_dac(n))      first integrator, delaying
    U(n)    = I1(n) - y(n)                              DAC2 coefficient 1
    W(n+1)  = W(n-1) + 1.4 U(n) - 0.6 U(n-1)           pseudo-two-path biquad
    y(n)    = Q16(W(n))                                 thresholds 0, +/-2, .., +/-14

in normalized units (one DAC1 element swings +/-1; full scale +/-15; internal nodes Vref/60 a
unit). DAC1 has sixteen rotating elements and a reference, C = Cu (1 + e). With element j under
calibration the input is sampled on the in-service set and the chopped pair adds its difference:

    y_dac(n) = sum over in-service i of (1 + e_i) b_i(n) + s(n) (e_j - e_ref)
    g(n)     = sum over in-service i of (1 + e_i) / 15

so y carries -STF(-1) (e_j - e_ref) s(n) = -5 (e_j - e_ref) s(n) at fs/2 (design review R1).

With a die (Die, from the block simulations) each integrator is solved by charge:

    Cf Vo' + (Cf + Cp + Cs) H(Vo') = Cf Vo + (Cf + Cp) H(Vo) + charge in

where H(Vo) is the OTA input that holds the output Vo (its DC curve: finite gain as leakage,
curvature as distortion), Vo is clipped at the OTA's output limits, the first integrator keeps
a settling residual from its step (slew, then a time constant), latches trip at their own
offsets, and kT/C and OTA noise are added as samples."""
import bisect
import math

import numpy as np

NTF_NUM = np.array([1.0, -1.0, -1.0, 1.0])        # (z - 1)^2 (z + 1)
DEN = np.array([1.0, 0.4, 0.5, 0.1])              # z^3 + 0.4 z^2 + 0.5 z + 0.1
STF_NUM = np.array([0.0, 0.0, 3.5, -1.5])         # 3.5 z - 1.5
STF_AT_NYQUIST = 5.0                              # STF(-1) = (-3.5 - 1.5) / (-1 + 0.4 - 0.5 + 0.1)

A1 = 2.5                 # input and DAC1 coefficient
B1, B2 = 1.4, 0.6        # biquad: (1.4 z^-1 - 0.6 z^-2) / (1 - z^-2)
THRESHOLDS = [2 * k - 14 for k in range(15)]
UNIT_V = 0.8 / 60        # one normalized unit on internal nodes, V differential


def quantize(w):
    """Q16: odd levels -15 .. 15, thresholds at the even numbers -14 .. 14."""
    return int(np.clip(2 * np.floor(w / 2.0) + 1, -15, 15))


# =============================================================================
# one die
# =============================================================================

class Curve:
    """An OTA's DC curve as H(Vo) in units (input needed for output Vo), sampled on a uniform
    grid for a fast lookup, with its output limits."""

    def __init__(self, vo_units, h_units):
        self.lo, self.hi = float(vo_units[0]), float(vo_units[-1])
        self.step = 0.02
        grid = np.arange(self.lo, self.hi + self.step, self.step)
        self.table = list(np.interp(grid, vo_units, h_units))
        self.n = len(self.table) - 1

    @classmethod
    def linear(cls, gain, limit):
        v = np.array([-limit, limit])
        return cls(v, v / gain)

    def __call__(self, v):
        p = (v - self.lo) / self.step
        if p <= 0:
            return self.table[0]
        if p >= self.n:
            return self.table[-1]
        i = int(p)
        f = p - i
        return self.table[i] + f * (self.table[i + 1] - self.table[i])


class Die:
    """Loop parameters of one die, each from a block simulation (blocks.py) or ideal."""

    def __init__(self):
        self.e = np.zeros(16)           # rotating elements' errors
        self.e_ref = 0.0
        self.a1 = A1                    # 2.5 (24 Cu / Cf1)
        self.k1_old = self.k1_new = 0.0  # (Cf+Cp)/Cf, (Cf+Cp+Cs)/Cf of the first integrator
        self.h1 = None                  # OTA1 curve
        self.b1 = (B1, B1)              # C1 / Cf of each parity
        self.b2i = (B2, B2)             # C2 (I1 path) / Cf
        self.b2y = (B2, B2)             # C2 (DAC2 path) / Cf
        self.k2_old = self.k2_new = (0.0, 0.0)
        self.h2 = None
        self.offsets = np.zeros(15)     # latch trip offsets, units
        self.settle = None              # (slew units/s, tau s, delay s, ph2 time s)
        self.noise_in = 0.0             # rms per sample at the input, units (kT/C and flicker)
        self.noise_i1 = 0.0             # rms per sample on I1, units (OTA1 sampled in ph2)


def residual(step, settle):
    """What is left of an integrator step at the end of ph2: slewing at sr, then settling with
    tau, after a delay (all from the step deck)."""
    sr, tau, delay, t2 = settle
    size = abs(step)
    t_slew = max(0.0, (size - sr * tau) / sr)
    t_left = t2 - delay - t_slew
    if t_left < 0:
        return math.copysign(size - sr * max(0.0, t2 - delay), step)
    return math.copysign(min(size, sr * tau) * math.exp(-t_left / tau), step)


def dac_tables(e, e_ref):
    """For each j: the input gain g_j, and y_dac for each count of ones m (chop excluded)."""
    gains, levels, chops = [], [], []
    for j in range(16):
        service = [i for i in range(16) if i != j]
        c = 1.0 + e[service]
        gains.append(float(np.sum(c) / 15))
        levels.append([float(np.sum(c[:m]) - np.sum(c[m:])) for m in range(16)])
        chops.append(float(e[j] - e_ref))
    return gains, levels, chops


# =============================================================================
# the loop
# =============================================================================

def run(x, cal_j=0, e=None, e_ref=0.0, par0=0, eq=None, die=None, engine=None, length=13,
        noise_seed=0):
    """Run the loop on the input sequence x (units, full scale 15).

    Returns y(n), par(n), I1(n), W(n) and the element j(n) for n = 0 .. len(x) - 1, from the
    cleared state that reset leaves (I1 = W = 0, U(-1) = 0). With eq given, the quantizer is
    replaced by its linear model y = W + eq(n) and DAC1 is ideal (the loop's transfer
    functions). With a die, its blocks replace the ideal ones. With an engine (engine.Engine),
    it takes each code and its par and chooses j; its outputs y_raw and y_corr are returned."""
    x = np.asarray(x, dtype=float)
    n_all = len(x)
    if die is None:
        die = Die()
        if e is not None:
            die.e = np.asarray(e, dtype=float)
            die.e_ref = e_ref
    gains, levels, chops = dac_tables(die.e, die.e_ref)
    trips = [t + o for t, o in zip(THRESHOLDS, die.offsets)]
    ordered = all(trips[k] < trips[k + 1] for k in range(14))
    h1, h2, settle = die.h1, die.h2, die.settle
    rng = np.random.default_rng(noise_seed)
    n_in = rng.standard_normal(n_all) * die.noise_in if die.noise_in else np.zeros(n_all)
    n_i1 = rng.standard_normal(n_all) * die.noise_i1 if die.noise_i1 else np.zeros(n_all)

    y = np.zeros(n_all, dtype=int if eq is None else float)
    par = (par0 + np.arange(n_all)) % 2
    i1s, ws, js = np.zeros(n_all), np.zeros(n_all), np.zeros(n_all, dtype=int)
    y_raw, y_corr = np.zeros(n_all, dtype=int), np.zeros(n_all, dtype=np.int64)
    done = np.zeros(n_all, dtype=int)
    codes = np.zeros(n_all, dtype=int)
    if engine is not None:
        engine.step(0, 0, 0, length)
    j = cal_j
    i1, w, w_prev, u_prev, i1_prev, y_prev = 0.0, 0.0, 0.0, 0.0, 0.0, 0
    hw = [0.0, 0.0]                     # H2 of the output each Cf held when it was last connected
    hi1 = 0.0
    for n in range(n_all):
        # quantizer
        if eq is not None:
            yn = w + eq[n]
            ydac = yn
            xs = x[n]
            ones, bits = 0, None
        else:
            if ordered:
                ones = bisect.bisect_left(trips, w)
                bits = None
            else:
                bits = [w > t for t in trips]
                ones = sum(bits)
            yn = 2 * ones - 15
            s = 1.0 if par[n] == 0 else -1.0
            if bits is None:
                ydac = levels[j][ones]
            else:
                service = [i for i in range(16) if i != j]
                ydac = sum((1.0 + die.e[service[k]]) * (1 if bits[k] else -1) for k in range(15))
            ydac += s * chops[j]
            xs = x[n] * gains[j] + n_in[n]
        y[n], i1s[n], ws[n], js[n] = yn, i1, w, j

        # first integrator
        charge = die.a1 * (xs - ydac)
        if h1 is None:
            i1_new = i1 + charge
        else:
            base = i1 + charge + die.k1_old * hi1
            guess = base - die.k1_new * h1(base - die.k1_new * hi1)
            i1_new = base - die.k1_new * h1(guess)
            i1_new = min(max(i1_new, h1.lo), h1.hi)
            if settle is not None:
                i1_new -= residual((i1_new - i1) * UNIT_V, settle) / UNIT_V
            hi1 = h1(i1_new)
        i1_new += n_i1[n]

        # biquad, into the feedback cap of parity n + 1
        u = i1 - yn
        k = (n + 1) % 2
        if h2 is None and eq is None and die.b1 == (B1, B1):
            w_new = w_prev + B1 * u - B2 * u_prev
        elif h2 is None:
            w_new = (w_prev + die.b1[k] * u - die.b2i[k] * i1_prev + die.b2y[k] * y_prev)
        else:
            base = (w_prev + die.b1[k] * u - die.b2i[k] * i1_prev + die.b2y[k] * y_prev
                    + die.k2_old[k] * hw[k])
            guess = base - die.k2_new[k] * h2(base - die.k2_new[k] * hw[k])
            w_new = base - die.k2_new[k] * h2(guess)
            w_new = min(max(w_new, h2.lo), h2.hi)
            hw[k] = h2(w_new)

        # calibration engine: takes d(n) and par_q(n), moves j at the next period
        if engine is not None:
            d = (1 << ones) - 1 if (eq is None and bits is None) else \
                sum(1 << k for k in range(15) if bits[k])
            codes[n] = d
            out = engine.step(1, d, int(par[n]), length)
            y_raw[n], y_corr[n], done[n] = out["y_raw"], out["y_corr"], out["done"]
            j = out["cal_sel"].bit_length() - 1

        i1_prev, y_prev = i1, yn
        i1 = i1_new
        w, w_prev = w_new, w
        u_prev = u
    res = {"y": y, "par": par, "i1": i1s, "w": ws, "j": js}
    if engine is not None:
        res["y_raw"], res["y_corr"], res["done"], res["d"] = y_raw, y_corr, done, codes
    return res



def fs2_estimate(y, par_q):
    """e_j - e_ref from a code stream and its par_q: demodulated at fs/2 with a Hann window
    and divided by -STF(-1) (the specification, "How each bench measures its figure",
    cal_tone)."""
    y = np.asarray(y, dtype=float)
    s = np.where(np.asarray(par_q) == 0, 1.0, -1.0)
    w = np.hanning(len(y) + 2)[1:-1]                  # Hann, no zero end points
    return float(np.sum(w * s * y) / np.sum(w) / -STF_AT_NYQUIST)
