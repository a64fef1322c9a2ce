# -----------------------------------------------------------------------------
# test_benches.py    The whole-core benches' post scripts on known streams
# -----------------------------------------------------------------------------
import os
import sys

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
