# -----------------------------------------------------------------------------
# test_loop.py    The model's loop against the specified NTF and STF
# -----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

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


def tone_sqnr(y, k, n_fft):
    w = np.hanning(n_fft)
    spec = np.abs(np.fft.rfft(np.asarray(y, float)[-n_fft:] * w)) ** 2
    band = n_fft // 128
    sig = spec[k - 3:k + 4].sum()
    return 10 * np.log10(sig / (spec[3:band + 1].sum() - sig))


def test_an_ideal_die_gives_the_ideal_codes():
    # every block of a die at its ideal value: the die's charge equations reduce to section 1
    die = m.Die()
    die.h1 = m.Curve.linear(1e12, 100.0)
    die.h2 = m.Curve.linear(1e12, 100.0)
    die.b1, die.b2i, die.b2y = (1.4, 1.4), (0.6, 0.6), (0.6, 0.6)
    die.k1_old, die.k1_new = 1.0, 1.7
    die.k2_old, die.k2_new = (1.0, 1.0), (3.6, 3.6)
    x = 10 * np.sin(2 * np.pi * 5 * np.arange(3000) / 3000)
    assert np.array_equal(m.run(x, die=die)["y"], m.run(x)["y"])


def test_finite_gain_leaks_the_first_integrator():
    # a 10 dB OTA1 leaks enough to cost SQNR; a 100 dB one does not
    n_fft, k = 1 << 13, 11
    x = 15 * 10 ** (-3 / 20) * np.sin(2 * np.pi * k * np.arange(n_fft + 64) / n_fft)
    ideal = tone_sqnr(m.run(x)["y"], k, n_fft)
    for gain, lost in ((3.0, True), (1e5, False)):
        die = m.Die()
        die.h1 = m.Curve.linear(gain, 100.0)
        die.k1_old, die.k1_new = 1.0, 1.7
        sqnr = tone_sqnr(m.run(x, die=die)["y"], k, n_fft)
        assert (sqnr < ideal - 6) == lost


def test_output_limit_clips_the_first_integrator():
    die = m.Die()
    die.h1 = m.Curve.linear(1e6, 8.0)
    die.k1_old, die.k1_new = 1.0, 1.7
    r = m.run(10 * np.sin(2 * np.pi * 3 * np.arange(2000) / 2000), die=die)
    assert np.max(np.abs(r["i1"])) <= 8.0 + 1e-9


def test_settling_residual_linear_and_slewing():
    # tau 10 ns, no delay, 100 ns: a small step keeps exp(-10) of itself, a large one slews first
    settle = (100e6, 10e-9, 0.0, 100e-9)
    assert m.residual(0.1, settle) == pytest.approx(0.1 * np.exp(-10), rel=1e-9)
    assert m.residual(-0.1, settle) == pytest.approx(-0.1 * np.exp(-10), rel=1e-9)
    t_slew = (0.5 - 1.0) / 100e6
    assert t_slew < 0 and m.residual(0.5, settle) == pytest.approx(0.5 * np.exp(-10), rel=1e-9)
    settle = (10e6, 10e-9, 0.0, 100e-9)             # slews 0.4 V in 40 ns, then 60 ns of tau
    assert m.residual(0.5, settle) == pytest.approx(0.1 * np.exp(-6), rel=1e-9)


def test_latch_offsets_move_the_trip_points():
    die = m.Die()
    die.offsets = np.zeros(15)
    die.offsets[7] = 0.9                           # latch 7 trips at W = 0.9
    x = np.full(600, 0.5)
    a, b = m.run(x)["y"], m.run(x, die=die)["y"]
    assert not np.array_equal(a, b)
    assert abs(np.mean(b[100:]) - 0.5) < 0.2       # the loop still tracks its input
