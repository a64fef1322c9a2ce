# -----------------------------------------------------------------------------
# blocks.py    Block simulations that give the model its parameters
# -----------------------------------------------------------------------------
"""Short ngspice decks on the cells of one run (its corner and mismatch seed, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST) and the readers that turn them into the loop's
parameters. Every deck works in the run folder and must reach its end."""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicerun  # noqa: E402

UNIT = 0.8 / 60            # one normalized unit on internal nodes, V differential
VREF = 0.8                 # vrefp - vrefn
BOLTZMANN = 1.380649e-23

# latch k decides W > 2k - 14 units, refp on tap(t), refn on tap(-t)
THRESHOLDS = [2 * k - 14 for k in range(15)]


class BlockError(Exception):
    """A block simulation did not run to its end or gave no usable figure."""


def period(hs):
    return 390.625e-9 if hs else 1562.5e-9


def run_deck(run, name, text):
    try:
        return spicerun.ngspice(run, name, text)
    except spicerun.SimError as e:
        raise BlockError(str(e))


def load_columns(path):
    """wrdata with wr_singlescale and wr_vecnames: {name: column}."""
    if not os.path.exists(path):
        raise BlockError(f"{os.path.basename(path)} is missing: its deck did not reach its end")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise BlockError(f"{os.path.basename(path)}: unreadable line ({e})")
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{os.path.basename(path)}: garbled or empty")
    return {n: data[:, i] for i, n in enumerate(names)}


def tap(t):
    return "vcm" if t == 0 else (f"tp{t}" if t > 0 else f"tm{-t}")


def references():
    """Ideal references behind 50 ohm and 2 nH, decoupled as on chip."""
    return """vrp   vrp_s  0      1.0
rrp   vrp_s  vrp_r  50
lrp   vrp_r  vrefp  2n
vrn   vrn_s  0      0.2
rrn   vrn_s  vrn_r  50
lrn   vrn_r  vrefn  2n
cdrp  vrefp  0      5p
cdrn  vrefn  0      5p
"""


# =============================================================================
# capacitors
# =============================================================================

WINDOW = 50e-9             # one element's window in the caps deck

def biquad_caps():
    """cap_cmim instances of the biquad level: {name: (w, l)}."""
    caps = {}
    for line in open(os.path.join(ROOT, "spice", "biquad.spice")):
        f = line.split()
        if len(f) >= 4 and f[0].lower().startswith("x") and f[3].lower() == "cap_cmim":
            par = dict(re.findall(r"(\w+)=([^\s]+)", line))
            caps[f[0].lower()] = (par["w"], par["l"])
    if not caps:
        raise BlockError("no cap_cmim in spice/biquad.spice")
    return caps


def wire_load(level, node):
    """The wire-load estimate a level carries on one of its nets (F)."""
    for line in open(os.path.join(ROOT, "spice", level + ".spice")):
        f = line.split()
        if len(f) == 4 and f[0].lower().startswith("cw") and f[1] == node:
            return spice_number(f[3])
    raise BlockError(f"no wire load on {node} in spice/{level}.spice")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def caps_deck(header, netlist):
    """DAC1's 34 half-element charges through the dac1 cell into ideal integrators, one
    element a 100 ns window (the method of dac1_elem), then Cf1 and the biquad's caps by
    AC at 1 MHz."""
    t0, tw = 60e-9, WINDOW
    lines = [f"""* model_caps
*------------------------------------------------------------------------------
* model_caps    DAC1 element charges, Cf1 and the biquad's caps of this die
*------------------------------------------------------------------------------
.include {header}
.include {netlist}
.param cf = 1p
* Ideal references: the deck weighs charge, and a reference's settling would blur it.
vdd   vdd   0  {{vdd}}
vrp   vrefp 0  1.0
vrn   vrefn 0  0.2
vcm   vcm   0  0.6
vcmi  vcmi  0  0.353
vph1e ph1e  0  0
vph2  ph2   0  {{vdd}}
vg2   g2    0  {{vdd}}
vg2b  g2b   0  0
vh1b  h1b   0  {{vdd}}
vrstb rstb  0  {{vdd}}
"""]
    for e in range(17):
        ts = t0 + e * tw
        lines.append(f"vv{e} v{e} 0 pwl(0 0 {ts:.4g} 0 {ts + 1e-9:.4g} {{vdd}})\n")
        lines.append(f"vvb{e} vb{e} 0 pwl(0 {{vdd}} {ts:.4g} {{vdd}} {ts + 1e-9:.4g} 0)\n")
    lines.append("xdut vdd 0 vrefp vrefn vcm vcmi busp busn sump sumn ph1e ph2 g2 g2b h1b rstb\n+ "
                 + " ".join(f"v{e}" for e in range(17)) + "\n+ "
                 + " ".join(f"vb{e}" for e in range(17)) + " dac1\n")
    lines.append("""* ideal integrators on the summing nodes; the reset opens at 50 ns
vrst  rst   0  pwl(0 1 50n 1 51n 0)
eop   opp   0  vcmi sump 1e6
eon   opn   0  vcmi sumn 1e6
cfp   sump  opp {cf}
cfn   sumn  opn {cf}
srp   sump  opp rst 0 swreset
srn   sumn  opn rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1 roff=1e16
* Cf1, two cells, and the biquad's caps: a held at DC, b driven at AC
vcfa  cfa   0  0.353
vcfb  cfb   0  dc 0.6 ac 1
vzero zero  0  0
xcf1p vdd 0 cfa1 cfb zero vcmi cf1
xcf1n vdd 0 cfa2 cfb zero vcmi cf1
vcfa1 cfa1 0 0.353
vcfa2 cfa2 0 0.353
""")
    names = sorted(biquad_caps().items())
    for name, (w, l) in names:
        lines.append(f"{name} ba_{name} cfb cap_cmim w={w} l={l}\nvba_{name} ba_{name} 0 0.353\n")
    tstop = t0 + 17 * tw
    ac_print = ["print abs(i(vcfa1))/(2*pi*1e6) abs(i(vcfa2))/(2*pi*1e6)"]
    for name, _ in names:
        ac_print.append(f"print abs(i(vba_{name}))/(2*pi*1e6)")
    lines.append(f""".tran 0.1n {tstop:.6g} 0 1n
.control
set num_threads=1
set numdgt=12
save v(opp) v(opn) i(vcfa1) i(vcfa2) {' '.join(f'i(vba_{n})' for n, _ in names)}
run
set wr_singlescale
set wr_vecnames
wrdata caps.dat v(opp) v(opn)
ac lin 1 1e6 1e6
{chr(10).join(ac_print)}
.endc
.end
""")
    return "".join(lines), [n for n, _ in names], {"t0": t0, "tstop": tstop}


def read_caps(run, out, names, times):
    """{'p': 17 charges-derived caps, 'n': 17, 'cf1': (p, n), 'biquad': {name: C}} in F."""
    cols = load_columns(os.path.join(run, "caps.dat"))
    t = cols["time"]
    if t[-1] < times["tstop"] - 1e-9:
        raise BlockError(f"caps deck: the run stopped at {t[-1]:.4g} s")
    at = times["t0"] + np.arange(18) * WINDOW - 2e-9
    vp, vn = np.interp(at, t, cols["v(opp)"]), np.interp(at, t, cols["v(opn)"])
    # Leakage into the summing nodes (most at ff_hot) ramps the integrators: its rate over the
    # last 10 ns is taken out of every window. The last window must have settled, its ramp
    # over the 10 ns before within 1 uV of that.
    drift = []
    for v, name in ((vp, "v(opp)"), (vn, "v(opn)")):
        late = v[17] - np.interp(at[17] - 10e-9, t, cols[name])
        early = np.interp(at[17] - 10e-9, t, cols[name]) - np.interp(at[17] - 20e-9, t, cols[name])
        if abs(late - early) > 1e-6:
            raise BlockError("caps deck: the last element's charge did not settle")
        drift.append(late / 10e-9 * WINDOW)
    # p half: plate from vrefn to vrefp pushes charge into sump, opp falls
    cp = -1e-12 * (np.diff(vp) - drift[0]) / VREF
    cn = 1e-12 * (np.diff(vn) - drift[1]) / VREF
    ac = re.findall(r"abs\(i\((\w+)\)\)/\(2\*pi\*1e6\)\s*=\s*([-+0-9.eE]+)", out)
    acv = {k.lower(): float(v) for k, v in ac}
    try:
        cf1 = (acv["vcfa1"], acv["vcfa2"])
        bq = {n: acv[f"vba_{n}"] for n in names}
    except KeyError as e:
        raise BlockError(f"caps deck: AC value {e} missing")
    if np.any(cp < 50e-15) or np.any(cn < 50e-15) or min(cf1) < 1e-12:
        raise BlockError("caps deck: an element or Cf1 is far off its size")
    return {"p": cp, "n": cn, "cf1": cf1, "biquad": bq}


# =============================================================================
# OTAs: static transfer (servo) and OTA1's noise in its ph2 network
# =============================================================================

def ota_rails(hs):
    """Supply, speed pin and common-mode levels of the OTA decks."""
    return (f"vdd   vdd   0  {{vdd}}\nvhs   hs    0  {{{hs}*vdd}}\n"
            "vcm   vcm   0  0.6\nvcmi  vcmi  0  0.353\n")


def ota_curve_deck(header, netlist, hs):
    """Both OTAs on the bias cell: each output forced by a servo through its input, swept over
    the output range. The sweep has a deck of its own: with OTA1's noise copies beside it, the
    sweep's first point failed to converge on one die where an op of the same circuit did."""
    return f"""* model_ota
*------------------------------------------------------------------------------
* model_ota    OTA transfer curves, hs {hs}
*------------------------------------------------------------------------------
.include {header}
.include {netlist}
{ota_rails(hs)}xb    vdd 0 hs ib1 ib2 bias

* servo: the input difference x = 2 (target - output), clamped to 0.1 V; the curve is read
* from x and the output themselves, so the servo's own gain does not enter it
vt    vt    0  0
xo1   vdd 0 i1p i1n o1p o1n ib1 vcm hs ota
b1x   x1    0  v = max(-0.1, min(0.1, 2 * (v(vt) - v(o1p) + v(o1n))))
b1p   i1p   0  v = v(vcmi) + 0.5 * v(x1)
b1n   i1n   0  v = v(vcmi) - 0.5 * v(x1)
xo2   vdd 0 i2p i2n o2p o2n ib2 vcm hs ota2
b2x   x2    0  v = max(-0.1, min(0.1, 2 * (v(vt) - v(o2p) + v(o2n))))
b2p   i2p   0  v = v(vcmi) + 0.5 * v(x2)
b2n   i2n   0  v = v(vcmi) - 0.5 * v(x2)

.control
set num_threads=1
dc vt -0.9 0.9 0.01
set wr_singlescale
set wr_vecnames
wrdata ota_hs{hs}.dat v(vt) v(o1p)-v(o1n) v(x1) v(o2p)-v(o2n) v(x2) (v(o1p)+v(o1n))/2 (v(o2p)+v(o2n))/2
.endc
.end
"""


def ota_noise_deck(header, netlist, hs, cs_side, cf_side, cp_side):
    """OTA1 in its ph2 network, open at AC for its input noise in band (the method of ota1_ac)
    and closed through Cf1 for the noise that ph2 samples."""
    fband = 20e3 if hs else 5e3
    return f"""* model_ota_noise
*------------------------------------------------------------------------------
* model_ota_noise    OTA1 noise in its ph2 network, hs {hs}
*------------------------------------------------------------------------------
.include {header}
.include {netlist}
{ota_rails(hs)}xb3   vdd 0 hs ib3 ib4 bias
xd4   ib4 ib4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xb5   vdd 0 hs ib5 ib6 bias
xd6   ib6 ib6 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4

* OTA1 with its ph2 load, open at AC, for its input-referred noise in band (as ota1_ac)
xo3   vdd 0 np nn q3p q3n ib3 vcm hs ota
cfp   q3p   nn   {cf_side:.6g}
cfn   q3n   np   {cf_side:.6g}
csp   np    0    {cs_side + cp_side:.6g}
csn   nn    0    {cs_side + cp_side:.6g}
cwop  q3p   0    50f
cwon  q3n   0    50f
bdp   dcp   0    v = v(vcmi) + 0.5 * (v(q3p) - v(q3n))
bdn   dcn   0    v = v(vcmi) - 0.5 * (v(q3p) - v(q3n))
lfp   dcp   nn   1e6
lfn   dcn   np   1e6
cip   np    acp  1
cin   nn    acn  1
vacp  acp   0    dc 0 ac 0.5
vacn  acn   0    dc 0 ac -0.5

* OTA1 in its ph2 network, loop closed through Cf1, for the noise that ph2 samples
xo4   vdd 0 mp mn q4p q4n ib5 vcm hs ota
cf4p  q4p   mn   {cf_side:.6g}
cf4n  q4n   mp   {cf_side:.6g}
cs4p  mp    0    {cs_side + cp_side:.6g}
cs4n  mn    g4   {cs_side + cp_side:.6g}
vg4   g4    0    dc 0 ac 1
cw4p  q4p   0    50f
cw4n  q4n   0    50f
bd4p  d4p   0    v = v(vcmi) + 0.5 * (v(q4p) - v(q4n))
bd4n  d4n   0    v = v(vcmi) - 0.5 * (v(q4p) - v(q4n))
l4p   d4p   mn   1e6
l4n   d4n   mp   1e6

.control
set num_threads=1
op
let cm3 = (v(q3p) + v(q3n)) / 2
echo ota1_cm = $&cm3
noise v(q3p, q3n) vacp dec 20 10 {fband:.6g}
setplot noise1
let fin = real(frequency)
let sq = inoise_spectrum * inoise_spectrum
let acc = 0
let k = 1
while k < length(fin)
  let acc = acc + 0.5 * (sq[k] + sq[k-1]) * (fin[k] - fin[k-1])
  let k = k + 1
end
let vin_band = sqrt(real(acc))
echo noise_in_band_v = $&vin_band
setplot op1
noise v(q4p, q4n) vg4 dec 10 {fband:.6g} 3e9
setplot noise4
let vout_total = onoise_total
echo noise_out_total_v = $&vout_total
.endc
.end
"""


def read_ota(run, out, hs):
    """Per OTA: gain A0, the static curve x(Vo) about its offset, and the output limits."""
    cols = load_columns(os.path.join(run, f"ota_hs{hs}.dat"))
    keys = list(cols)
    fig = spicerun.figures(out)
    res = {}
    for which, (vo_key, x_key) in (("ota1", (keys[2], keys[3])), ("ota2", (keys[4], keys[5]))):
        vo, x = cols[vo_key], cols[x_key]
        res[which] = transfer(vo, x)
    if "noise_in_band_v" not in fig or "noise_out_total_v" not in fig:
        raise BlockError("ota deck: the noise analyses gave no figure")
    res["noise_in_band_v"] = fig["noise_in_band_v"]
    res["noise_out_total_v"] = fig["noise_out_total_v"]
    res["ota1_cm"] = fig.get("ota1_cm", float("nan"))
    return res


def transfer(vo, x):
    """The OTA's input x needed for each output Vo, as a table about the point Vo = 0.
    Limits: the outputs beyond which the incremental gain is under a tenth of A0."""
    order = np.argsort(vo)
    vo, x = vo[order], x[order]
    keep = np.concatenate(([True], np.diff(vo) > 1e-7))
    vo, x = vo[keep], x[keep]
    if vo[0] > -0.05 or vo[-1] < 0.05:
        raise BlockError("ota deck: the output never crossed zero")
    x0 = float(np.interp(0.0, vo, x))
    gain = np.gradient(vo, x)
    a0 = float(np.interp(0.0, vo, gain))
    if not a0 > 10:
        raise BlockError(f"ota deck: gain {a0:.3g} at the operating point")
    i0 = int(np.argmin(np.abs(vo)))
    lo = i0
    while lo > 0 and gain[lo - 1] > a0 / 10:
        lo -= 1
    hi = i0
    while hi < len(vo) - 1 and gain[hi + 1] > a0 / 10:
        hi += 1
    return {"a0": a0, "offset_v": x0, "vo": vo[lo:hi + 1], "x": x[lo:hi + 1] - x0,
            "lim_lo_v": float(vo[lo]), "lim_hi_v": float(vo[hi])}


# =============================================================================
# first integrator: one full-scale DAC step in ph2
# =============================================================================

def step_deck(header, netlist, hs):
    """int1's own cells on ideal phases and element drives: a reset period, a preset period
    (input +7.5 units, code 15: I1 to -18.75 units) and the step period (input at common mode,
    code 0: +37.5 units), its ph2 held to read the final value."""
    T = period(hs)
    thold = 0.25e-6 if hs else 0.6e-6
    tstop = 2.5 * T + 11e-9 + thold

    def phase(on, off, n_last, last_open=False):
        pts = [(0.0, 0.0)]
        for n in range(n_last + 1):
            a, b = n * T + on, n * T + off
            pts += [(a, 0.0), (a + 1e-9, 1.0)]
            if n < n_last or not last_open:
                pts += [(b, 1.0), (b + 1e-9, 0.0)]
        return pts

    def pwl(name, node, pts):
        body = " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in pts)
        return f"{name} {node} 0 pwl({body})\n"

    ph1 = [(0.0, 1.0)] + [p for p in phase(2e-9, T / 2 - 2e-9, 2) if p[0] > 0]
    ph1e = [(0.0, 1.0)] + [p for p in phase(2e-9, T / 2 - 4e-9, 2) if p[0] > 0]
    ph2 = phase(T / 2 + 10e-9, T - 4e-9, 2, last_open=True)
    # in-service elements: 1 through the preset, 0 from 5 ns after the step's ph1 fall
    t_code = 2.5 * T + 4e-9
    lines = [f"""* model_step
*------------------------------------------------------------------------------
* model_step    First-integrator step, hs {hs}
*------------------------------------------------------------------------------
.include {header}
.include {netlist}
vdd   vdd   0  {{vdd}}
vhs   hs    0  {{{hs}*vdd}}
{references()}rl1   vrefp  vcm   42k
rl2   vcm    vcmi  25.9k
rl3   vcmi   vrefn 16.1k
cdm   vcm    0     5p
cdi   vcmi   0     5p
xbias vdd 0 hs ib1 ib2 bias
xd2   ib2 ib2 vdd vdd sg13_lv_pmos w=3u l=3u ng=1 m=4
"""]
    lines.append(pwl("vph1", "ph1", ph1))
    lines.append(pwl("vph1e", "ph1e", ph1e))
    lines.append(pwl("vph2", "ph2", ph2))
    lines.append(f"vrst rst 0 pwl(0 {{vdd}} {T:.6g} {{vdd}} {T + 1e-9:.6g} 0)\n")
    lines.append("vpar par 0 0\n")
    lines.append(f"vinp inp 0 pwl(0 0.6 {0.5 * T + 20e-9:.6g} 0.6 {0.5 * T + 21e-9:.6g} 0.8 "
                 f"{1.5 * T + 20e-9:.6g} 0.8 {1.5 * T + 21e-9:.6g} 0.6)\n")
    lines.append(f"vinn inn 0 pwl(0 0.6 {0.5 * T + 20e-9:.6g} 0.6 {0.5 * T + 21e-9:.6g} 0.4 "
                 f"{1.5 * T + 20e-9:.6g} 0.4 {1.5 * T + 21e-9:.6g} 0.6)\n")
    lines.append(f"vcode vk 0 pwl(0 {{vdd}} {t_code:.6g} {{vdd}} {t_code + 1e-9:.6g} 0)\n")
    lines.append(f"vcodeb vkb 0 pwl(0 0 {t_code:.6g} 0 {t_code + 1e-9:.6g} {{vdd}})\n")
    # element 0 under calibration with par 0: vcm in ph1, +1 in ph2
    j_on = [(0.0, 0.0)]
    for n in range(3):
        a = (n + 0.5) * T + 4e-9
        j_on += [(a, 0.0), (a + 1e-9, 1.0)]
        if n < 2:
            b = (n + 1) * T + 1e-9
            j_on += [(b, 1.0), (b + 1e-9, 0.0)]
    lines.append(pwl("vj", "vj", j_on))
    lines.append(pwl("vjb", "vjb", [(t, 1.0 - v) for t, v in j_on]))
    lines.append(f"""* elemctl for the phases of dac1 and the reference's drive
xctl  vdd 0 ph1 ph2 par rst cb v16 vb16 g1 g2 g2b h1b rstb elemctl
xbsp  vdd 0 inp busp g1 bootsw
xbsn  vdd 0 inn busn g1 bootsw
xdac  vdd 0 vrefp vrefn vcm vcmi busp busn sp sn ph1e ph2 g2 g2b h1b rstb
+ vj {' '.join(['vk'] * 15)} v16
+ vjb {' '.join(['vkb'] * 15)} vb16 dac1
xcfp  vdd 0 sp i1p rst vcmi cf1
xcfn  vdd 0 sn i1n rst vcmi cf1
xrsto vdd 0 i1p i1n rst tgate
xota  vdd 0 sn sp i1p i1n ib1 vcm hs ota
cwsp  sp   0 50f
cwsn  sn   0 50f
cwi1p i1p  0 50f
cwi1n i1n  0 50f
cwbp  busp 0 100f
cwbn  busn 0 100f
.tran 0.2n {tstop:.6g} 0 {2e-9 if hs else 5e-9:.3g}
.control
set num_threads=1
save v(i1p) v(i1n)
run
set wr_singlescale
set wr_vecnames
wrdata step_hs{hs}.dat v(i1p)-v(i1n)
.endc
.end
""")
    return "".join(lines), {"T": T, "t_edge": 2.5 * T + 10.5e-9, "tstop": tstop,
                            "t_preset": 2 * T - 5e-9}


def read_step(run, hs, times):
    """Slew rate, settling time constant and the delay before the output moves, from the step;
    the step must come within 2% of 0.5 V (a clipped output cannot pass)."""
    cols = load_columns(os.path.join(run, f"step_hs{hs}.dat"))
    t, v = cols["time"], cols[list(cols)[1]]
    if t[-1] < times["tstop"] - 1e-9:
        raise BlockError(f"step deck hs {hs}: the run stopped at {t[-1]:.4g} s")
    te = times["t_edge"]
    before = float(np.interp(te - 1.5e-9, t, v))
    final = float(np.interp(times["tstop"] - 1e-9, t, v))
    preset = float(np.interp(times["t_preset"], t, v))
    step = final - before
    # The preset carries OTA1's offset and the switches' charge, up to 4% in a mismatch
    # draw; only the step's size tells a clipped output.
    if abs(step - 0.5) > 0.01 or abs(preset + 0.25) > 0.015:
        raise BlockError(f"step deck hs {hs}: step {step:.4f} V, preset {preset:.4f} V "
                         "(0.5 V within 2%, -0.25 V within 6%)")
    sel = t > te
    ts, err = t[sel] - te, final - v[sel]
    # slew: the steepest 10% of the step
    slope = np.gradient(v[sel], ts)
    sr = float(np.max(slope))
    # time constant: a line through ln(err) between 2% and 0.05% of the step
    rel = np.abs(err) / step
    last_big = np.nonzero(rel > 0.02)[0]
    last_mid = np.nonzero(rel > 5e-4)[0]
    if not len(last_big) or not len(last_mid) or last_mid[-1] <= last_big[-1] + 3:
        raise BlockError(f"step deck hs {hs}: too few points in the settling tail")
    k = slice(last_big[-1], last_mid[-1] + 1)
    good = rel[k] > 0
    fit = np.polyfit(ts[k][good], np.log(rel[k][good]), 1)
    tau = -1.0 / fit[0]
    if not 0 < tau < 1e-6:
        raise BlockError(f"step deck hs {hs}: time constant {tau:.3g} s")
    # err = step exp(-(t - t_eff) / tau): t_eff is the delay plus the slewing of this step
    t_eff = fit[1] * tau
    settle = float(ts[last_mid[-1]])
    return {"sr_v_per_s": sr, "tau_s": float(tau), "t_eff_s": float(t_eff),
            "step_v": step, "settle_s": settle}


# =============================================================================
# quantizer: fifteen latch trip points from one ramp
# =============================================================================

def latch_deck(header, netlist, rounds=7, span=3.0, tmax=1e-9):
    """The ladder and fifteen latches, each latch on its own input and on its taps through a
    unity buffer, so no decision kicks another's threshold. A successive approximation of
    'rounds' single decisions, all fifteen latches at once, finds each trip point within
    2 span / 2^rounds units."""
    t_dec = 20e-9
    tstop = 45e-9
    lines = [f"""* model_latch
*------------------------------------------------------------------------------
* model_latch    Trip points of the fifteen latches on the ladder
*------------------------------------------------------------------------------
.include {header}
.include {netlist}
.options reltol=1e-3
vdd   vdd   0  {{vdd}}
{references()}xlad  vrefp vrefn 0 vcm vcmi
+ {' '.join(f'tm{k}' for k in range(15, 0, -1))}
+ {' '.join(f'tp{k}' for k in range(1, 16))} ladder
vck   ck    0  pulse(0 {{vdd}} {t_dec:.6g} 0.3n 0.3n 100n 200n)
* drives nothing: its corners put breakpoints through the decision, so no step spans it
vbp   bp    0  pwl(0 0 {t_dec + 0.1e-9:.6g} 0 {t_dec + 0.3e-9:.6g} 1 {t_dec + 0.5e-9:.6g} 0
+ {t_dec + 0.7e-9:.6g} 1 {t_dec + 1.0e-9:.6g} 0 {t_dec + 1.4e-9:.6g} 1 {t_dec + 2e-9:.6g} 0
+ {t_dec + 3e-9:.6g} 1 {t_dec + 4.5e-9:.6g} 0 {t_dec + 7e-9:.6g} 1 {t_dec + 10e-9:.6g} 0)
rbp   bp    0  1meg
"""]
    for k, t in enumerate(THRESHOLDS):
        lines.append(f"vo{k} o{k} 0 0\n")
        lines.append(f"bp{k} wp{k} 0 v = 0.6 + {UNIT / 2:.8g} * ({t} + v(o{k}))\n")
        lines.append(f"bn{k} wn{k} 0 v = 0.6 - {UNIT / 2:.8g} * ({t} + v(o{k}))\n")
        lines.append(f"er{k}p rp{k} 0 {tap(t)} 0 1\n")
        lines.append(f"er{k}n rn{k} 0 {tap(-t)} 0 1\n")
        lines.append(f"xl{k} vdd 0 wp{k} wn{k} rp{k} rn{k} ck d{k} lo{k} hb{k} lb{k} latch\n")
        lines.append(f"cd{k} d{k} 0 5f\ncl{k} lo{k} 0 30f\nchb{k} hb{k} 0 5f\nclb{k} lb{k} 0 5f\n")
    ctl = ["set num_threads=1", "save " + " ".join(f"v(d{k})" for k in range(15)),
           "let undecided = 0"]
    for k in range(15):
        ctl += [f"let lo{k} = {-span}", f"let hi{k} = {span}"]
    ctl += ["let r = 0", f"while r < {rounds}"]
    for k in range(15):
        ctl += [f"  let m{k} = (lo{k} + hi{k}) / 2", f"  alter vo{k} = $&m{k}"]
    ctl += [f"  tran 0.2n {tstop:.6g} 0 {tmax:.3g}"]
    for k in range(15):
        ctl += [f"  let dk = v(d{k})[length(time) - 1]",
                "  if abs(dk - vdd / 2) < 0.3 * vdd", "    let undecided = undecided + 1", "  end",
                "  if dk > vdd / 2", f"    let hi{k} = m{k}", "  else", f"    let lo{k} = m{k}", "  end"]
    ctl += ["  let r = r + 1", "end", "echo latch_undecided = $&undecided"]
    for k in range(15):
        ctl += [f"let trip{k} = (lo{k} + hi{k}) / 2", f"echo latch_trip_{k} = $&trip{k}"]
    lines.append(".csparam vdd = {vdd}\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    return "".join(lines), {"span": span, "rounds": rounds}


def read_latches(out, times):
    """Offset of each latch in units: its trip point less its threshold."""
    fig = spicerun.figures(out)
    if fig.get("latch_undecided", 1) != 0:
        raise BlockError("latch deck: a latch did not decide")
    edge = times["span"] * (1 - 2.0 ** (1 - times["rounds"]))
    offsets = []
    for k in range(15):
        trip = fig.get(f"latch_trip_{k}")
        if trip is None:
            raise BlockError(f"latch deck: no trip point for latch {k}")
        if abs(trip) >= edge:
            raise BlockError(f"latch deck: latch {k} trips outside +/-{times['span']} units")
        offsets.append(trip)
    return np.array(offsets)
