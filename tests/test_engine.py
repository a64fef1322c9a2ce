# -----------------------------------------------------------------------------
# test_engine.py    The engine's arithmetic and its case files
# -----------------------------------------------------------------------------
import glob
import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import engine  # noqa: E402
import make_engine_cases as cases  # noqa: E402

UNIT = 1 << engine.FRAC
CASE_FILES = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "engine", "*.txt")))


def stored_errors(length, e, e_ref, x=4.5, flip=False):
    """T after one rotation past element 5, the loop following the engine's cal_sel."""
    loop, eng = cases.Loop(e, e_ref), engine.Engine()
    eng.step(0, 0, 0, length)
    j = 0
    for _ in range(7 << length):
        d, par = loop.step(x, j)
        out = eng.step(1, d, par ^ flip, length)
        j = out["cal_sel"].bit_length() - 1
    return [t / UNIT for t in eng.t]


def reads_plus_0050(t, e, e_ref):
    return abs(t - (e - e_ref)) < 0.002 and 0.045 < t < 0.055


@pytest.fixture(scope="module")
def errors():
    e, e_ref = cases.element_errors(21, sigma=0.001)
    e[5] = 0.05
    return e, e_ref


def test_plus_five_percent_element_reads_plus_0050(errors):
    e, e_ref = errors
    t = stored_errors(11, e, e_ref)
    assert reads_plus_0050(t[5], e[5], e_ref), t[5]
    for i in (1, 2, 3, 4):
        assert abs(t[i] - (e[i] - e_ref)) < 0.002


def test_flipped_demodulation_sign_fails(errors):
    e, e_ref = errors
    t = stored_errors(11, e, e_ref, flip=True)
    assert t[5] < -0.045
    assert not reads_plus_0050(t[5], e[5], e_ref)


def test_estimate_has_the_sign_of_r1():
    # y carries -5 (e_j - e_ref) s(n), so acc = -5 x 2^len reads +1 unit
    for length in (engine.LEN_MIN, 12, engine.LEN_MAX):
        assert engine.estimate(-5 << length, length) == UNIT
        assert engine.estimate(5 << length, length) == -UNIT
        assert engine.estimate(-(5 << length) // 20, length) == round(UNIT / 20)


def test_table_sums_every_in_service_element():
    t = [(i - 7) * 100 for i in range(16)]
    for j in (0, 6, 15):
        corr = engine.table(t, j)
        service = [t[i] for i in range(16) if i != j]
        assert corr[0] == -sum(service)
        assert corr[15] == sum(service)


def test_gain_is_one_fifteenth_of_the_deviation():
    t = [0] * 16
    t[3] = 15 * 64
    g = engine.gain(t, 3)                       # (T[j] - mean T) / 15 in 2^-20
    ideal = (t[3] - sum(t) / 16) / 15 / UNIT * (1 << engine.GAIN_FRAC)
    assert abs(g - ideal) <= 1


@pytest.mark.parametrize("path", CASE_FILES, ids=os.path.basename)
def test_case_files_are_what_the_model_gives(path):
    assert cases.check(path) == 0


def test_garbled_case_file_fails(tmp_path):
    source = os.path.join(ROOT, "tests", "cases", "engine", "len_short.txt")
    lines = open(source).read().splitlines()

    changed = list(lines)
    row = next(i for i, line in enumerate(lines) if line.startswith("1 ") and " 1 0" in line[-4:])
    words = changed[row].split()
    words[5] = f"{(int(words[5], 16) ^ 1):06x}"          # one y_corr bit
    changed[row] = " ".join(words)
    path = tmp_path / "flipped.txt"
    path.write_text("\n".join(changed) + "\n")
    assert cases.check(str(path)) > 0

    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(ValueError):
        cases.read(str(path))

    path = tmp_path / "torn.txt"
    shutil.copy(source, path)
    with open(path, "a") as f:
        f.write("1 7fff 0\n")
    with pytest.raises(ValueError):
        cases.read(str(path))
