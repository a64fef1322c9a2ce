# -----------------------------------------------------------------------------
# bench.py    The model bench: one die's blocks, then the loop at both speeds
# -----------------------------------------------------------------------------
"""Run by signoff as the command bench `model` at each corner and mismatch seed
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_TEMP, $SIGNOFF_SEED). Every
parameter of the loop is printed beside the figures; a block simulation that fails voids the
run (exit 1), so no figure comes from a partial run."""
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import alongcal_model as model  # noqa: E402
import blocks  # noqa: E402
import decimation  # noqa: E402
import engine  # noqa: E402

UNIT = blocks.UNIT
INPUT_UNIT = 4 * UNIT            # one unit at the input: Vref/15
OSR = 64
LENGTH = 13                      # the engine's len pin for the rows
RECORD = 1 << 16                 # codes in the spectrum's record, at fs
TONE_BIN = 29                    # coherent: 1.13 kHz at hs 1, 283 Hz at hs 0
LEVEL_DBFS = -3.0
SELF_CHECK_ELEMENT = 1


# =============================================================================
# block simulations to a die
# =============================================================================

def element_caps(caps):
    """Each element's capacitance, the mean of its halves; the unit is the rotating mean."""
    c = 0.5 * (caps["p"] + caps["n"])
    return c, float(np.mean(c[:16]))


def make_die(caps, ota, step, offsets, hs, temp_c):
    die = model.Die()
    c, cu = element_caps(caps)
    die.e = c[:16] / cu - 1
    die.e_ref = c[16] / cu - 1

    cf1 = float(np.mean(caps["cf1"]))
    cp1 = blocks.wire_load("int1", "sp")
    cs1 = float(np.sum(c))
    die.a1 = model.A1 * 24 * cu / cf1
    die.k1_old = (cf1 + cp1) / cf1
    die.k1_new = (cf1 + cp1 + cs1) / cf1
    o1 = ota["ota1"]
    die.h1 = model.Curve(o1["vo"] / UNIT, o1["x"] / UNIT)

    bq = caps["biquad"]
    c1 = 0.5 * (bq["xc1p"] + bq["xc1n"])
    cf = [0.5 * (bq["xcfap"] + bq["xcfan"]), 0.5 * (bq["xcfbp"] + bq["xcfbn"])]
    c2i = [0.5 * (bq[f"xc2i{k}p"] + bq[f"xc2i{k}n"]) for k in range(2)]
    c2y = [0.5 * (bq[f"xc2y{k}p"] + bq[f"xc2y{k}n"]) for k in range(2)]
    cp2 = blocks.wire_load("biquad", "sa")
    die.b1 = tuple(c1 / cf[k] for k in range(2))
    die.b2i = tuple(c2i[k] / cf[k] for k in range(2))
    die.b2y = tuple(c2y[k] / cf[k] for k in range(2))
    die.k2_old = tuple((cf[k] + cp2) / cf[k] for k in range(2))
    die.k2_new = tuple((cf[k] + cp2 + c1 + c2i[k] + c2y[k]) / cf[k] for k in range(2))
    o2 = ota["ota2"]
    die.h2 = model.Curve(o2["vo"] / UNIT, o2["x"] / UNIT)

    die.offsets = offsets

    T = blocks.period(hs)
    sr, tau = step["sr_v_per_s"], step["tau_s"]
    t_slew = max(0.0, (step["step_v"] - sr * tau) / sr)
    die.settle = (sr, tau, step["t_eff_s"] - t_slew, T / 2 - 15e-9)

    kt = blocks.BOLTZMANN * (temp_c + 273.15)
    cs_side = 15 * cu
    var_ktc = 4 * kt / cs_side
    var_flicker = ota["noise_in_band_v"] ** 2 * OSR
    die.noise_in = float(np.sqrt(var_ktc + var_flicker) / INPUT_UNIT)
    die.noise_i1 = float(ota["noise_out_total_v"] / UNIT)

    info = {
        "cu_ff": cu * 1e15,
        "elem_err_max_pct": 100 * float(np.max(np.abs(np.concatenate([die.e, [die.e_ref]])))),
        "elem_err_rms_pct": 100 * float(np.std(np.concatenate([die.e, [die.e_ref]]))),
        "cf1_ff": cf1 * 1e15,
        "int1_coef": die.a1,
        "biquad_c1_over_cf": float(np.mean(die.b1)),
        "biquad_c2_over_cf": float(np.mean(die.b2i + die.b2y)),
        "ota1_gain_db": 20 * np.log10(o1["a0"]),
        "ota1_lim_lo_v": o1["lim_lo_v"],
        "ota1_lim_hi_v": o1["lim_hi_v"],
        "ota1_offset_mv": 1e3 * o1["offset_v"],
        "ota2_gain_db": 20 * np.log10(o2["a0"]),
        "ota2_lim_lo_v": o2["lim_lo_v"],
        "ota2_lim_hi_v": o2["lim_hi_v"],
        "int1_slew_v_per_us": sr * 1e-6,
        "int1_tau_ns": tau * 1e9,
        "int1_settle_ns": step["settle_s"] * 1e9,
        "int1_residual_fs_step_uv": 1e6 * abs(model.residual(0.5, die.settle)),
        "latch_offset_rms_mv": 1e3 * UNIT * float(np.sqrt(np.mean(offsets ** 2))),
        "latch_offset_max_mv": 1e3 * UNIT * float(np.max(np.abs(offsets))),
        "ktc_in_band_uv": 1e6 * np.sqrt(var_ktc / OSR),
        "ota1_flicker_in_band_est_uv": 1e6 * ota["noise_in_band_v"],
        "ota1_sampled_thermal_est_uv": 1e6 * ota["noise_out_total_v"] / (die.a1 / 4) / np.sqrt(OSR),
    }
    return die, info


def common_blocks(run, header, netlist):
    """DAC1, Cf1, the biquad's caps and the latches: the same at both speeds."""
    deck, names, times = blocks.caps_deck(header, netlist)
    caps = blocks.read_caps(run, blocks.run_deck(run, "model_caps.sp", deck), names, times)
    # A decision can still stop ngspice in some mismatch draws; the second try steps finer.
    for attempt, tmax in enumerate((1e-9, 0.1e-9)):
        deck, times = blocks.latch_deck(header, netlist, tmax=tmax)
        try:
            out = blocks.run_deck(run, f"model_latch{'_fine' * attempt}.sp", deck)
            break
        except blocks.BlockError:
            if attempt:
                raise
    offsets = blocks.read_latches(out, times)
    return caps, offsets


def speed_blocks(run, header, netlist, hs, caps):
    """Both OTAs and OTA1's noise in its ph2 network, and the first integrator's step."""
    c, _ = element_caps(caps)
    blocks.run_deck(run, f"model_ota_hs{hs}.sp", blocks.ota_curve_deck(header, netlist, hs))
    out = blocks.run_deck(run, f"model_ota_noise_hs{hs}.sp",
                          blocks.ota_noise_deck(header, netlist, hs, float(np.sum(c)),
                                                float(np.mean(caps["cf1"])),
                                                blocks.wire_load("int1", "sp")))
    ota = blocks.read_ota(run, out, hs)
    deck, times = blocks.step_deck(header, netlist, hs)
    blocks.run_deck(run, f"model_step_hs{hs}.sp", deck)
    return ota, blocks.read_step(run, hs, times)


def die_at(run, header, netlist, hs, temp_c):
    """One die at one speed, for a bench that runs the loop beside the transistors."""
    caps, offsets = common_blocks(run, header, netlist)
    ota, step = speed_blocks(run, header, netlist, hs, caps)
    die, info = make_die(caps, ota, step, offsets, hs, temp_c)
    return die, info, caps


# =============================================================================
# the loop at one speed
# =============================================================================

def tone(n_all):
    n = np.arange(n_all)
    return 15 * 10 ** (LEVEL_DBFS / 20) * np.sin(2 * np.pi * TONE_BIN * n / RECORD)


def loop_figures(die, seed):
    """SNDR, SFDR and SFDR before calibration (y_raw of the same record), after the engine has
    had time to calibrate every element. An engine that is not done by then passes the codes
    uncorrected, and the figures show it."""
    lead = decimation.RATIO * (decimation.FIR_TAPS + 8)
    n_cal = 17 * (1 << LENGTH) + 16
    n_all = n_cal + lead + RECORD
    eng = engine.Engine()
    r = model.run(tone(n_all), die=die, engine=eng, length=LENGTH, noise_seed=seed)
    rec = slice(n_all - RECORD - lead, n_all)
    n_out = RECORD // decimation.RATIO
    band = n_out // 4
    corr = decimation.decimate(r["y_corr"][rec] / float(1 << engine.FRAC))[-n_out:]
    raw = decimation.decimate(r["y_raw"][rec].astype(float))[-n_out:]
    sndr, sfdr = decimation.sndr_sfdr(corr, TONE_BIN, band)
    _, sfdr_uncal = decimation.sndr_sfdr(raw, TONE_BIN, band)
    # the same record at fs, in band, for comparison with the decimated figures
    sndr_fs, _ = decimation.sndr_sfdr(r["y_corr"][-RECORD:] / float(1 << engine.FRAC), TONE_BIN,
                                      RECORD // (2 * OSR))
    sndr_flat, sfdr_flat = decimation.sndr_sfdr(without_gain_factor(r, rec, n_out), TONE_BIN, band)
    t = np.array(eng.t) / float(1 << engine.FRAC)
    err = (die.e - die.e_ref) - t
    return {"sndr_db": sndr, "sfdr_db": sfdr, "sfdr_uncal_db": sfdr_uncal,
            "sndr_fs_rate_db": sndr_fs, "table_err_max_pct_unit": 100 * float(np.max(np.abs(err))),
            "i1_peak_units": float(np.max(np.abs(r["i1"]))), "w_peak_units": float(np.max(np.abs(r["w"]))),
            "engine_done": int(np.all(r["done"][rec])),
            "sndr_no_gain_factor_db": sndr_flat, "sfdr_no_gain_factor_db": sfdr_flat}


def without_gain_factor(r, rec, n_out):
    """The same codes and pars through the engine with its gain factor held at 1 (design review
    R4: eight rotations fall inside the record)."""
    keep = engine.gain
    engine.gain = lambda t, j: 0
    try:
        eng = engine.Engine()
        eng.step(0, 0, 0, LENGTH)
        y = np.array([eng.step(1, int(d), int(p), LENGTH)["y_corr"] for d, p in zip(r["d"], r["par"])])
    finally:
        engine.gain = keep
    return decimation.decimate(y[rec] / float(1 << engine.FRAC))[-n_out:]


def self_check():
    """A +5% element must read T = +0.050 units, sign included (design review R1)."""
    die = model.Die()
    die.e = np.zeros(16)
    die.e[SELF_CHECK_ELEMENT] = 0.05
    eng = engine.Engine()
    model.run(np.zeros((SELF_CHECK_ELEMENT + 1) * (1 << LENGTH) + 16), die=die, engine=eng,
              length=LENGTH)
    return eng.t[SELF_CHECK_ELEMENT] / float(1 << engine.FRAC)


# =============================================================================
# main
# =============================================================================

def main():
    start = time.process_time()
    run = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        caps, offsets = common_blocks(run, header, netlist)
        results = {}
        for hs, name in ((1, "hs"), (0, "ls")):
            ota, step = speed_blocks(run, header, netlist, hs, caps)
            die, info = make_die(caps, ota, step, offsets, hs, temp)
            results[name] = (info, loop_figures(die, seed * 2 + hs))
    except blocks.BlockError as e:
        print(f"# model: {e}")
        sys.exit(1)
    t_check = self_check()
    droop, alias = decimation.figures()

    c, cu = element_caps(caps)
    for e in range(17):
        print(f"elem{e}_err_pct = {100 * (c[e] / cu - 1):+.5f}")
    for k in range(15):
        print(f"latch{k}_offset_units = {offsets[k]:+.4f}")

    for name in ("hs", "ls"):
        info, fig = results[name]
        for k, v in info.items():
            print(f"{k}_{name} = {v:.6g}")
        for k, v in fig.items():
            print(f"{k[:-3]}_{name}_db = {v:.4f}" if k.endswith("_db") else f"{k}_{name} = {v:.6g}")
        print(f"cal_beats_uncal_{name} = {int(fig['sfdr_db'] > fig['sfdr_uncal_db'])}")
    print(f"selfcheck_t_plus5pct_units = {t_check:.5f}")
    print(f"decimation_droop_db = {droop:.4f}")
    print(f"decimation_alias_rejection_db = {alias:.2f}")
    print(f"engine_len = {LENGTH}")
    print(f"model_cpu_s = {time.process_time() - start + sum(os.times()[2:4]):.2f}")
    if abs(t_check - 0.05) > 0.002:
        print("# model: the self-check's +5% element did not read +0.050 units")
        sys.exit(1)


if __name__ == "__main__":
    main()
