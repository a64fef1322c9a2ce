# -----------------------------------------------------------------------------
# test_loop.py    The model's loop against the specified NTF and STF
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import alongcal_model as m  # noqa: E402


def filt(num, den, x):
    """Direct-form filter of num(z)/den(z) with both in descending powers of z, same order."""
    b = np.asarray(num, float) / den[0]
    a = np.asarray(den, float) / den[0]
    y = np.zeros(len(x))
    for n in range(len(x)):
        acc = sum(b[k] * x[n - k] for k in range(len(b)) if n - k >= 0)
        acc -= sum(a[k] * y[n - k] for k in range(1, len(a)) if n - k >= 0)
        y[n] = acc
    return y


def test_stf_and_ntf_are_the_specified_ones():
    rng = np.random.default_rng(1)
    x = rng.standard_normal(300)
    eq = rng.standard_normal(300)
    zero = np.zeros(300)
    # STF(z) = (3.5 z - 1.5) / (z^3 + 0.4 z^2 + 0.5 z + 0.1): numerator 0 z^3 + 0 z^2 + 3.5 z - 1.5
    assert np.allclose(m.run(x, eq=zero)["y"], filt([0, 0, 3.5, -1.5], m.DEN, x), atol=1e-9)
    assert np.allclose(m.run(zero, eq=eq)["y"], filt(m.NTF_NUM, m.DEN, eq), atol=1e-9)


def test_stf_at_nyquist_is_five():
    z = -1.0
    stf = (3.5 * z - 1.5) / (z ** 3 + 0.4 * z ** 2 + 0.5 * z + 0.1)
    assert abs(stf - m.STF_AT_NYQUIST) < 1e-12


def test_dc_input_gives_its_mean_code():
    for xin in (-0.5, 0.0, 0.5):
        r = m.run(np.full(400, 15 * xin), cal_j=3)
        assert abs(np.mean(r["y"][16:216]) - 15 * xin) < 0.15


def test_plus_five_percent_element_reads_plus_0050():
    # design review R1: a +5% element reads +0.050 units, sign included
    e = np.zeros(16)
    e[5] = 0.05
    r = m.run(np.zeros(320), cal_j=5, e=e)
    est = m.fs2_estimate(r["y"][64:320], r["par"][64:320])
    assert abs(est - 0.05) < 1e-3


def test_ideal_sqnr_near_the_plans_figure():
    # the architecture, section 1: SQNR 101 dB at -3 dBFS in 20 kHz at 2.56 MHz
    fs, n_fft = 2.56e6, 1 << 15
    k = 37                                             # coherent bin, odd
    f = k * fs / n_fft
    x = 15 * 10 ** (-3 / 20) * np.sin(2 * np.pi * f * np.arange(n_fft + 64) / fs)
    y = m.run(x)["y"][64:].astype(float)
    w = np.hanning(n_fft)
    spec = np.abs(np.fft.rfft(y * w)) ** 2
    band = int(20e3 / fs * n_fft)
    sig = spec[k - 3:k + 4].sum()
    noise = spec[3:band + 1].sum() - sig
    sqnr = 10 * np.log10(sig / noise)
    assert sqnr > 95
