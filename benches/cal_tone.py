# -----------------------------------------------------------------------------
# cal_tone.py    fs/2 estimate of a 5% element: transistors against the model
# -----------------------------------------------------------------------------
"""cal_tone: the transistors' fs/2 estimate of the element under calibration against the
model's (the specification, "How each bench measures its figure", cal_tone; design review R1,
R2, R11).

A bench copy of the whole core adds 5% of a unit cap in parallel with each half of element j.
The transistor core runs 64 start-up and 256 measured cycles at xin = 0 with its own par_q
latched beside each code; the model (the loop equations of the alongcal architecture, section
1) runs the same cycles with the element values that this run's netlist gives. Each code stream
is demodulated with a Hann window and divided by -STF(-1), so each estimate reads e_j - e_ref
(+0.050 units for the added 5%, sign included). diff_pct_unit = 100 |est_transistors -
est_model|. Run by signoff as a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import codes  # noqa: E402
import spicerun  # noqa: E402
import alongcal_model as model  # noqa: E402

J = 5                    # element under calibration
N_START, N_MEAS = 64, 256
ADD = 0.05               # the bench copy's extra capacitance, in units of the element's cap
# element j's halves: unit caps between its bottom plates and the top-plate buses, by their
# hierarchical names in the flattened core (the dac1 cell's instance names)
DAC = "xdut.xint1.xdac"


def ngspice(run, deck_name, text):
    try:
        return spicerun.ngspice(run, deck_name, text)
    except spicerun.SimError as e:
        sys.exit(f"cal_tone: {e}")


def dac1_caps(netlist):
    """The dac1 cell's cap_cmim instances: {instance: (node0, node1, w, l)}."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt dac1 .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        sys.exit("cal_tone: no dac1 subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", m.group(0))
    caps = {}
    for line in body.splitlines():
        f = line.split()
        if f and f[0].lower().startswith("x") and "cap_cmim" in [t.lower() for t in f]:
            k = [t.lower() for t in f].index("cap_cmim")
            par = dict(re.findall(r"(\w+)=([^\s]+)", line))
            caps[f[0]] = (f[1], f[2], par.get("w"), par.get("l"))
    return caps


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # 1. element values: every DAC1 unit cap as this run's models give it, measured alone
    caps = dac1_caps(netlist)
    if len(caps) != 34:
        sys.exit(f"cal_tone: dac1 has {len(caps)} unit caps, not 34")
    lines = [f"* cal_tone: DAC1 unit caps, one AC measurement each\n.include {header}\n"]
    for i, (name, (_, _, w, l)) in enumerate(sorted(caps.items())):
        lines.append(f"{name} c{i} 0 cap_cmim w={w} l={l}\nv{i} c{i} 0 dc 0 ac 1\n")
    lines.append(".control\nac lin 1 1e6 1e6\n")
    for i, name in enumerate(sorted(caps)):
        lines.append(f"print abs(i(v{i}))/(2*pi*1e6)\n")
    lines.append(".endc\n.end\n")
    out = ngspice(run, "caps.sp", "".join(lines))
    vals = [float(v) for v in re.findall(r"abs\(i\(v\d+\)\)/\(2\*pi\*1e6\)\s*=\s*([-+0-9.eE]+)", out)]
    if len(vals) != 34:
        sys.exit("cal_tone: could not read the 34 unit caps")
    cval = dict(zip(sorted(caps), vals))
    elem = element_caps(caps, cval)            # {element: (C_p, C_n)}, element 16 the reference
    cu = float(np.mean([c for pair in elem.values() for c in pair]))
    add = ADD * cu

    # 2. the transistor core, bench copy with the added caps on element j
    pj, nj = element_nodes(caps, J)
    deck = f"""* cal_tone: the whole core, bench copy: element {J} 5% larger
.include {header}
.include {netlist}
.param hs = 1
.include {ROOT}/benches/inc/core_sources.sp
vinp inp 0 0.6
vinn inn 0 0.6
{cal_sources(J)}
* the bench copy: 5% of a unit cap in parallel with each half of element {J}
cadd_p {DAC}.{pj[0]} {DAC}.{pj[1]} {add:.6e}
cadd_n {DAC}.{nj[0]} {DAC}.{nj[1]} {add:.6e}
.tran {{T / 20}} {{t0 + {N_START + N_MEAS + 1} * T}} 0 {{tmax}}
.control
set num_threads=1
save {' '.join(f'v(d{k})' for k in range(15))} v(par_q)
run
rusage everything
linearize {' '.join(f'v(d{k})' for k in range(15))} v(par_q)
set wr_singlescale
set wr_vecnames
wrdata codes.dat {' '.join(f'v(d{k})' for k in range(15))} v(par_q)
.endc
.end
"""
    ngspice(run, "cal_tone.sp", deck)
    try:
        c = codes.codes(codes.load(os.path.join(run, "codes.dat")), 1, vdd, N_START + N_MEAS)
    except codes.BenchError as e:
        sys.exit(f"cal_tone: {e}")
    sel = slice(N_START, N_START + N_MEAS)
    est_t = model.fs2_estimate(c["y"][sel], c["par_q"][sel])

    # 3. the model on the same cycles with the same element values
    e = np.array([(elem[i][0] + elem[i][1]) / (2 * cu) - 1 for i in range(16)])
    e[J] += ADD
    e_ref = (elem[16][0] + elem[16][1]) / (2 * cu) - 1
    r = model.run(np.zeros(N_START + N_MEAS), cal_j=J, e=e, e_ref=e_ref)
    est_m = model.fs2_estimate(r["y"][sel], r["par"][sel])

    diff = 100 * abs(est_t - est_m)
    why = ""
    if c["undecided"] or codes.stuck(c["y"][sel]):
        diff, why = 100.0, "the core's code stream is stuck or undecided"
    # the core must pair each code with its own par: par_q alternates every period
    if np.any(c["par_q"][sel][1:] == c["par_q"][sel][:-1]):
        diff, why = 100.0, "par_q does not alternate every period"
    print(f"est_transistors = {est_t:+.5f}")
    print(f"est_model = {est_m:+.5f}")
    print(f"ej_minus_eref_set = {e[J] - e_ref:+.5f}")
    print(f"unit_cap_ff = {cu * 1e15:.3f}")
    print(f"diff_pct_unit = {diff:.4f}")
    if why:
        print(f"# diff_pct_unit failed by the bench's own check: {why}")


def element_nodes(caps, e):
    """The (bottom, top) nodes of element e's p-half and n-half unit caps."""
    p = [v for k, v in caps.items() if re.fullmatch(rf"x\w*cp{e}", k, re.I)]
    n = [v for k, v in caps.items() if re.fullmatch(rf"x\w*cn{e}", k, re.I)]
    if len(p) != 1 or len(n) != 1:
        sys.exit(f"cal_tone: cannot find element {e}'s two unit caps in dac1")
    return (p[0][0], p[0][1]), (n[0][0], n[0][1])


def element_caps(caps, cval):
    out = {}
    for e in range(17):
        p = [cval[k] for k in caps if re.fullmatch(rf"x\w*cp{e}", k, re.I)]
        n = [cval[k] for k in caps if re.fullmatch(rf"x\w*cn{e}", k, re.I)]
        if len(p) != 1 or len(n) != 1:
            sys.exit(f"cal_tone: cannot find element {e}'s two unit caps in dac1")
        out[e] = (p[0], n[0])
    return out


def cal_sources(j):
    return "\n".join(f"vcal{i} cal{i} 0 {{{'vdd' if i == j else 0}}}" for i in range(16))


if __name__ == "__main__":
    main()
