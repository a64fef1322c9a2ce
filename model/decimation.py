# -----------------------------------------------------------------------------
# decimation.py    Decimation filter and the output spectrum's figures
# -----------------------------------------------------------------------------
"""Codes at fs to an output at fs/32: a sinc^4 (CIC) filter decimating by 8, then a
Kaiser-window FIR decimating by 4. The output band is fs/128 (20 kHz at 2.56 MHz); the FIR
passes it and stops from 3 fs/128, the lowest band that the last decimation folds into it."""
import numpy as np

CIC_RATIO, CIC_ORDER = 8, 4
FIR_RATIO, FIR_TAPS, FIR_BETA = 4, 95, 10.0
RATIO = CIC_RATIO * FIR_RATIO


def fir_taps():
    """Low-pass at the FIR's rate fs/8: cut-off midway between the band edge (fs/128) and the
    first folding band (3 fs/128), in cycles a sample at that rate."""
    rate = 1.0 / CIC_RATIO
    fc = 2.0 / 128 / rate
    n = np.arange(FIR_TAPS) - (FIR_TAPS - 1) / 2
    h = 2 * fc * np.sinc(2 * fc * n) * np.kaiser(FIR_TAPS, FIR_BETA)
    return h / np.sum(h)


def response(f):
    """Gain of the whole chain at f (a fraction of fs)."""
    f = np.asarray(f, dtype=float)
    x = np.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        cic = np.where(np.abs(np.sin(x)) < 1e-15, 1.0,
                       np.sin(CIC_RATIO * x) / (CIC_RATIO * np.sin(x)))
    cic = np.abs(cic) ** CIC_ORDER
    h = fir_taps()
    k = np.arange(FIR_TAPS)
    fir = np.abs(np.exp(-2j * np.pi * np.outer(f * CIC_RATIO, k)) @ h)
    return cic * fir


def figures():
    """Passband droop (dB, 0 to fs/128) and alias rejection (dB, least attenuation over every
    band that folds onto 0 .. fs/128 at the output rate fs/32)."""
    band = np.linspace(0, 1 / 128, 401)
    g = 20 * np.log10(response(band))
    droop = float(np.max(g) - np.min(g))
    worst = np.inf
    for m in range(1, RATIO // 2 + 1):
        centre = m / RATIO
        f = np.linspace(max(centre - 1 / 128, 0), min(centre + 1 / 128, 0.5), 401)
        worst = min(worst, float(-20 * np.log10(np.max(response(f)))))
    return droop, worst


def decimate(y):
    """The codes through the chain, with the filters' start-up dropped."""
    v = np.asarray(y, dtype=float)
    for _ in range(CIC_ORDER):
        v = np.convolve(v, np.ones(CIC_RATIO) / CIC_RATIO)[: len(y)]
    v = v[CIC_ORDER * CIC_RATIO:: CIC_RATIO]
    v = np.convolve(v, fir_taps())[: len(v)]
    return v[FIR_TAPS:: FIR_RATIO]


def blackman_harris(n):
    k = np.arange(n) * 2 * np.pi / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def sndr_sfdr(v, tone_bin, band_bin, lobe=4):
    """SNDR and SFDR (dB) of a record holding a coherent tone at tone_bin, over bins up to
    band_bin; DC and the window's main lobes are left out."""
    n = len(v)
    p = np.abs(np.fft.rfft((v - np.mean(v)) * blackman_harris(n))) ** 2
    sig = np.sum(p[tone_bin - lobe: tone_bin + lobe + 1])
    inband = p[lobe + 1: band_bin + 1].copy()
    keep = np.ones(len(inband), bool)
    lo = tone_bin - lobe - (lobe + 1)
    keep[max(lo, 0): tone_bin + lobe + 1 - (lobe + 1)] = False
    noise = np.sum(inband[keep])
    spur = np.max(inband[keep])
    sndr = 10 * np.log10(sig / noise)
    sfdr = 10 * np.log10(p[tone_bin] / spur)
    return float(sndr), float(sfdr)
