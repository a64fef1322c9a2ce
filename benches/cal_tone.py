# -----------------------------------------------------------------------------
# cal_tone.py    fs/2 estimate of a 5% element: transistors against the model
# -----------------------------------------------------------------------------
"""cal_tone: the transistors' fs/2 estimate of the element under calibration against the
model's (the specification, "How each bench measures its figure", cal_tone; design review R1,
R2, R11).

A bench copy of the whole core adds 5% of a unit cap in parallel with each half of element j.
The transistor core runs 64 start-up and 256 measured cycles at xin = 0 with its own par_q
latched beside each code. The model bench's die (model/bench.py: DAC1's element charges, Cf1
and the biquad's caps, the OTAs, the step and the latches of this run) runs the same cycles
through the model's loop, with the same 5% added and no noise. Each code stream is demodulated
with a Hann window and divided by -STF(-1), so each estimate reads e_j - e_ref (+0.050 units for
the added 5%, sign included). diff_pct_unit = 100 |est_transistors - est_model|.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import codes  # noqa: E402
import spicerun  # noqa: E402
import alongcal_model as model  # noqa: E402
import bench as model_bench  # noqa: E402
import blocks  # noqa: E402

J = 5                    # element under calibration
N_START, N_MEAS = 64, 256
ADD = 0.05               # the bench copy's extra capacitance, in units of the element's cap
# element j's halves lie between its bottom plates (bp<j>, bn<j>) and the top-plate buses
# (topp, topn), inner nodes of dac1 that the schematic and the extracted layout both keep
DAC = "xdut.xint1.xdac"


def ngspice(run, deck_name, text):
    try:
        return spicerun.ngspice(run, deck_name, text)
    except spicerun.SimError as e:
        sys.exit(f"cal_tone: {e}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # 1. this run's die, through the model bench's own block decks
    try:
        die, _, caps = model_bench.die_at(run, header, netlist, 1, float(os.environ["SIGNOFF_TEMP"]))
    except blocks.BlockError as e:
        sys.exit(f"cal_tone: {e}")
    _, cu = model_bench.element_caps(caps)
    add = ADD * cu

    # 2. the transistor core, bench copy with the added caps on element j
    deck = f"""* cal_tone: the whole core, bench copy: element {J} 5% larger
.include {header}
.include {netlist}
.param hs = 1
.include {ROOT}/benches/inc/core_sources.sp
vinp inp 0 0.6
vinn inn 0 0.6
{cal_sources(J)}
* the bench copy: 5% of a unit cap in parallel with each half of element {J}
cadd_p {DAC}.bp{J} {DAC}.topp {add:.6e}
cadd_n {DAC}.bn{J} {DAC}.topn {add:.6e}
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

    # 3. the model on the same cycles with the same die and the same 5%
    die.e = die.e.copy()
    die.e[J] += ADD
    die.noise_in = die.noise_i1 = 0.0
    r = model.run(np.zeros(N_START + N_MEAS), cal_j=J, die=die)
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
    print(f"ej_minus_eref_set = {die.e[J] - die.e_ref:+.5f}")
    print(f"unit_cap_ff = {cu * 1e15:.3f}")
    print(f"diff_pct_unit = {diff:.4f}")
    if why:
        print(f"# diff_pct_unit failed by the bench's own check: {why}")


def cal_sources(j):
    return "\n".join(f"vcal{i} cal{i} 0 {{{'vdd' if i == j else 0}}}" for i in range(16))


if __name__ == "__main__":
    main()
