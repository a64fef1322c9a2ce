# -----------------------------------------------------------------------------
# make_engine_cases.py    Code streams and expected outputs for engine_tb
# -----------------------------------------------------------------------------
"""Writes tests/cases/engine/*.txt. Each stream comes from an ideal second-order 16-level loop
written here (the loop equations of the architecture, section 1, with DAC1 element errors and
the chop of the element under calibration); the modulator's full model is not used yet. The
expected outputs come from model/engine.py. Run it from the project's root."""
import math
import os
import random
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import engine  # noqa: E402

OUT = os.path.join(HERE, "engine")
RESET_ROWS = 3
COPY_MIN = 8
FIELDS = ("y_raw", "y_corr", "cal_sel", "tbl_addr", "tbl_data", "done", "ovl")
WIDTHS = (5, 22, 16, 4, 18, 1, 1)


# -----------------------------------------------------------------------------
# ideal loop
# -----------------------------------------------------------------------------
class Loop:
    """I1(n+1) = I1(n) + 2.5 (g x(n) - y_dac(n)), U = I1 - y, W(n+1) = W(n-1) + 1.4 U(n) - 0.6 U(n-1)."""

    def __init__(self, e, e_ref):
        self.e, self.e_ref = e, e_ref
        self.clear()

    def clear(self):
        self.i1 = self.w = self.w_prev = self.u_prev = 0.0
        self.n = 0

    def step(self, x, j):
        y = max(-15, min(15, 2 * math.floor(self.w / 2) + 1))
        m = (y + 15) // 2
        par = self.n % 2
        s = 1.0 if par == 0 else -1.0
        service = [i for i in range(16) if i != j]
        y_dac = sum((1 + self.e[i]) * (1 if k < m else -1) for k, i in enumerate(service))
        y_dac += s * (self.e[j] - self.e_ref)
        g = sum(1 + self.e[i] for i in service) / 15
        u = self.i1 - y
        self.i1 += 2.5 * (g * x - y_dac)
        self.w, self.w_prev = self.w_prev + 1.4 * u - 0.6 * self.u_prev, self.w
        self.u_prev = u
        self.n += 1
        return (1 << m) - 1, par


def element_errors(seed, sigma=0.002):
    rng = random.Random(seed)
    return [rng.gauss(0.0, sigma) for _ in range(16)], rng.gauss(0.0, sigma)


# -----------------------------------------------------------------------------
# cases
# -----------------------------------------------------------------------------
def run(len_pin, cycles, x, e, e_ref, reset=(), stream=None):
    """Rows (rst_n, d, par_q, len, outputs) from reset. reset lists the cycles held in reset
    after the first RESET_ROWS; stream, when given, replaces the loop's codes."""
    loop, eng = Loop(e, e_ref), engine.Engine()
    rows, j = [], 0
    for n in range(RESET_ROWS + cycles):
        if n < RESET_ROWS or n in reset:
            loop.clear()
            rst_n, d, par = 0, 0, 0
        elif stream is not None:
            rst_n, (d, par) = 1, stream[loop.n % len(stream)]
            loop.n += 1
        else:
            rst_n = 1
            d, par = loop.step(x(loop.n), j)
        out = eng.step(rst_n, d, par, len_pin)
        j = out["cal_sel"].bit_length() - 1
        rows.append((rst_n, d, par, len_pin, out))
    return rows


def plus_five():
    # element 5 at 5% over the reference among 0.2% ones: 0.3 FS through its dump, then a
    # 0.8 FS sine over every code
    e, e_ref = element_errors(11)
    e[5] = e_ref + 0.05
    x = lambda n: 4.5 if n < 7 * 128 else 12.0 * math.sin(2 * math.pi * n / 300)  # noqa: E731
    return run(7, 21 * 128 + 40, x, e, e_ref)


def overload():
    # 1.1 FS for 60 periods inside the fourth dump, 0.3 FS otherwise; element 12 at +15%,
    # over the bound, so its every dump is discarded
    e, e_ref = element_errors(12)
    e[12] = 0.15
    x = lambda n: 16.5 if 200 <= n < 260 else 4.5  # noqa: E731
    return run(6, 34 * 64 + 40, x, e, e_ref)


def reset_mid():
    # reset for 3 periods in the middle of the ninth dump
    e, e_ref = element_errors(13)
    e[9] = -0.03
    return run(6, 26 * 64 + 40, lambda n: -3.0, e, e_ref, reset=range(RESET_ROWS + 540, RESET_ROWS + 543))


def len_short():
    e, e_ref = element_errors(14)
    e[2] = 0.05
    return run(4, 20 * 16 + 24, lambda n: 1.5, e, e_ref)


def len_long():
    # 256 periods of the loop with element 1 at +5%, repeated through two dumps of 2^16, so
    # the file stays small; the engine sees a code stream either way.
    e, e_ref = element_errors(15)
    e[1] = 0.05
    loop = Loop(e, e_ref)
    stream = [loop.step(4.5, 1) for _ in range(256)]
    return run(16, 2 * 65536 + 40, None, e, e_ref, stream=stream)


CASES = {"plus_five": plus_five, "overload": overload, "reset_mid": reset_mid,
         "len_short": len_short, "len_long": len_long}


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------
def row_text(row):
    rst_n, d, par, len_pin, out = row
    fields = [f"{rst_n:x}", f"{d:04x}", f"{par:x}", f"{len_pin:02x}"]
    for name, width in zip(FIELDS, WIDTHS):
        fields.append(f"{out[name] & ((1 << width) - 1):0{(width + 3) // 4}x}")
    return " ".join(fields)


def lines(rows, distance=256):
    """Row lines, with '= L D' for L rows equal to the rows D before them."""
    text = [row_text(r) for r in rows]
    out, i = [], 0
    while i < len(text):
        run_length = 0
        while i + run_length < len(text) and i + run_length >= distance \
                and text[i + run_length] == text[i + run_length - distance]:
            run_length += 1
        if run_length >= COPY_MIN:
            out.append(f"= {run_length} {distance}")
            i += run_length
        else:
            out.append(text[i])
            i += 1
    return out, len(text)


def write(name, rows):
    body, count = lines(rows)
    with open(os.path.join(OUT, name + ".txt"), "w") as f:
        f.write("# Written by tests/cases/make_engine_cases.py from model/engine.py; edit that, not this.\n")
        f.write("# rst_n d par_q len | y_raw y_corr cal_sel tbl_addr tbl_data done ovl, in hex\n")
        f.write("# '= L D': the next L rows equal the rows D before them\n")
        for line in body:
            f.write(line + "\n")
        f.write(f"end {count}\n")


def read(path):
    """Rows of a case file as (inputs, outputs) text pairs; ValueError when garbled."""
    rows, count = [], None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "=":
                length, distance = int(words[1]), int(words[2])
                for _ in range(length):
                    rows.append(rows[len(rows) - distance])
            elif words[0] == "end":
                count = int(words[1])
            elif len(words) == 4 + len(FIELDS):
                rows.append(tuple(int(w, 16) for w in words))
            else:
                raise ValueError(f"{path}: cannot read '{line.strip()}'")
    if count != len(rows):
        raise ValueError(f"{path}: {len(rows)} rows against 'end {count}'")
    return rows


def check(path):
    """Outputs in a case file that differ from the model run on the file's own inputs."""
    eng, differ = engine.Engine(), 0
    for row in read(path):
        rst_n, d, par, len_pin = row[:4]
        out = eng.step(rst_n, d, par, len_pin)
        for k, (name, width) in enumerate(zip(FIELDS, WIDTHS)):
            differ += (out[name] & ((1 << width) - 1)) != row[4 + k]
    return differ


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for case_name, make in CASES.items():
        write(case_name, make())
