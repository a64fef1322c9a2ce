# -----------------------------------------------------------------------------
# test_benches.py    The whole-core benches' post scripts on known streams
# -----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import alongcal_model as model  # noqa: E402
import codes  # noqa: E402
import mod_dc  # noqa: E402
import recovery  # noqa: E402


def case(name):
    return codes.load(os.path.join(CASES, name))


def test_codes_read_back():
    c = codes.codes(case("mean8.dat"), 1, 1.2, 216)
    assert list(c["y"][:4]) == [7, 9, 7, 9]
    assert list(c["par_q"][:4]) == [0, 1, 0, 1]
    assert c["undecided"] == 0 and c["bubbles"] == 0


def test_mod_dc_error_against_half_scale():
    # mean 8 against 15 x 0.5 = 7.5: 0.5 units, 3.333% of full scale
    out, why = figures_of("mean8.dat", xin=0.5)
    assert why == ""
    assert out["err_pct_fs"] == pytest.approx(100 * 0.5 / 15, abs=1e-9)
    assert out["i1_peak_units"] == pytest.approx(3.0, abs=0.02)
    out, _ = figures_of("mean8.dat", xin=-0.5)
    assert out["err_pct_fs"] == pytest.approx(100 * 15.5 / 15, abs=1e-9)


def figures_of(name, xin):
    """mod_dc.figures on a case file, through a folder holding it as codes.dat."""
    import shutil
    import tempfile
    with tempfile.TemporaryDirectory() as run:
        shutil.copy(os.path.join(CASES, name), os.path.join(run, "codes.dat"))
        return mod_dc.figures(run, 1, xin, 1.2)


def test_mod_dc_fails_a_locked_stream():
    out, why = figures_of("lock15.dat", xin=0.0)
    assert out["err_pct_fs"] == 100.0 and "stuck" in why


def test_mod_dc_fs2_amplitude():
    out, _ = figures_of("fs2_plus.dat", xin=0.0)
    assert out["fs2_amp_units"] == pytest.approx(1.0, abs=1e-9)
    assert out["err_pct_fs"] == pytest.approx(0.0, abs=1e-9)


def test_short_run_fails():
    with pytest.raises(codes.BenchError):
        codes.codes(case("short.dat"), 1, 1.2, 216)


def test_garbled_file_fails():
    with pytest.raises(codes.BenchError):
        case("garbled.dat")


def test_missing_file_fails():
    with pytest.raises(codes.BenchError):
        codes.load(os.path.join(CASES, "none.dat"))


def test_fs2_estimate_sign_and_size():
    # y = -1 with par 0 (s = +1), +1 with par 1: demodulated -1, divided by -STF(-1) = -5
    c = codes.codes(case("fs2_plus.dat"), 1, 1.2, 216)
    assert model.fs2_estimate(c["y"], c["par_q"]) == pytest.approx(0.2, abs=1e-9)
    # the same stream paired with the other par reads the other sign
    assert model.fs2_estimate(c["y"], 1 - c["par_q"]) == pytest.approx(-0.2, abs=1e-9)


def test_recovery_counts_the_periods():
    c = codes.codes(case("recover.dat"), 1, 1.2, 220)
    out = recovery.figures(c["y"])
    assert out["recovered"] == 1
    assert out["recovery_cycles"] == 10
    assert out["mean_code_hi"] == pytest.approx(14.0, abs=1e-9)


def test_recovery_fails_a_locked_stream():
    c = codes.codes(case("lock15.dat"), 1, 1.2, 220)
    assert recovery.figures(c["y"])["recovered"] == 0


# =============================================================================
# the model bench
# =============================================================================

sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import bench as model_bench  # noqa: E402
import decimation  # noqa: E402


def model_codes():
    d = np.loadtxt(os.path.join(CASES, "model_codes.dat"), skiprows=1)
    return d[:, 0], d[:, 1].astype(int)


def test_model_sndr_of_a_known_tone():
    # tone at -3 dBFS, one spur 60 dB under it, and the fs/2 term outside the band
    y, _ = model_codes()
    sndr, sfdr = decimation.sndr_sfdr(y, 29, 4096 // 128)
    assert sndr == pytest.approx(60.0, abs=0.1)
    assert sfdr == pytest.approx(60.0, abs=0.1)


def test_model_fs2_term_reads_its_sign():
    # +0.25 with par 0: the element is 0.25 / -STF(-1) = -0.050 units
    y, par = model_codes()
    assert model.fs2_estimate(y, par) == pytest.approx(-0.05, abs=1e-3)
    assert model.fs2_estimate(y, 1 - par) == pytest.approx(0.05, abs=1e-3)


def test_model_sfdr_picks_the_larger_spur_in_either_order():
    n = np.arange(4096)
    tone = 10 * np.sin(2 * np.pi * 29 * n / 4096)
    big, small = 10 * 10 ** (-70 / 20), 10 * 10 ** (-80 / 20)
    for a, b in ((big, small), (small, big)):
        y = tone + a * np.sin(2 * np.pi * 13 * n / 4096) + b * np.sin(2 * np.pi * 47 * n / 4096)
        assert decimation.sndr_sfdr(y, 29, 64)[1] == pytest.approx(70.0, abs=0.1)


def test_model_engine_reads_plus_five_percent():
    # design review R1: the engine's table entry of a +5% element, sign included
    assert model_bench.self_check() == pytest.approx(0.05, abs=1e-3)


def test_model_step_reads_slew_and_tau():
    with tempfile.TemporaryDirectory() as run:
        shutil.copy(os.path.join(CASES, "model_step.dat"), os.path.join(run, "step_hs1.dat"))
        _, times = blocks.step_deck("header", "netlist", 1)
        s = blocks.read_step(run, 1, times)
    assert s["sr_v_per_s"] == pytest.approx(100e6, rel=0.05)
    assert s["tau_s"] == pytest.approx(8e-9, rel=0.05)
    assert s["step_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name", ["model_step_short.dat", "model_step_garbled.dat"])
def test_model_step_fails_a_short_or_garbled_file(name):
    with tempfile.TemporaryDirectory() as run:
        shutil.copy(os.path.join(CASES, name), os.path.join(run, "step_hs1.dat"))
        _, times = blocks.step_deck("header", "netlist", 1)
        with pytest.raises(blocks.BlockError):
            blocks.read_step(run, 1, times)


def test_model_element_errors_from_charges():
    # an element 5% larger than the reference on both halves reads +0.050 units; the unit is
    # the rotating mean, which the large element itself moves by 0.3%
    c = np.full(17, 103e-15)
    c[5] *= 1.05
    elem, cu = model_bench.element_caps({"p": c, "n": c})
    e = elem / cu - 1
    assert e[5] - e[16] == pytest.approx(0.05, rel=0.005)
    # one half alone moves the element by half as much
    p = c.copy()
    p[5] = 103e-15
    elem, cu = model_bench.element_caps({"p": p, "n": c})
    assert (elem[5] - elem[16]) / cu == pytest.approx(0.025, rel=0.005)
