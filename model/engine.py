# -----------------------------------------------------------------------------
# engine.py    Calibration engine arithmetic, bit for bit
# -----------------------------------------------------------------------------
"""The calibration engine of the alongcal architecture, section 5, in integers, as rtl/ builds
it. Every stored value is in units x 2^16 (a unit is one DAC1 element, Vref/15).

    y       = 2 popcount(d) - 15
    acc    += s y,  s = -1 when par_q = 1, else +1
    T[j]    = -acc / (5 2^len)                       rounded to 2^-16 (design review R1)
    corr(m) = sum over in-service elements of b_i T[i],  m ones in the code, b_i = +-1
    c       = y + corr(m)
    y_corr  = c (1 + (T[j] - mean T) / 15)           (design review R4)

The functions are plain equations; Engine adds the registers and their timing."""

FRAC = 16            # T, table and corrected code: units x 2^16
GAIN_FRAC = 20       # gain term: x 2^20
LEN_MIN = 4
LEN_MAX = 16
T_LIMIT = 6554       # 0.1 unit
OVL_RUN = 8          # ovl on an unbroken run of |y| = 15 longer than this
DIV15 = 0x1111       # 2^16 / 15, truncated
ELEMENTS = 16
VALID_DUMPS = 16


# -----------------------------------------------------------------------------
# equations
# -----------------------------------------------------------------------------
def ones(d):
    return bin(d & 0x7FFF).count("1")


def code(d):
    return 2 * ones(d) - 15


def dump_length(len_pin):
    return min(max(len_pin, LEN_MIN), LEN_MAX)


def estimate(acc, length):
    """T = -acc / (5 2^len) in units x 2^16, rounded to nearest."""
    magnitude = ((abs(acc) << (FRAC - length)) + 2) // 5
    return -magnitude if acc > 0 else magnitude


def element(k, j):
    """Element that drives thermometer bit k while j is under calibration."""
    return k if k < j else k + 1


def table(t, j):
    """corr(m) for m = 0 .. 15 ones: bits below m drive +T, the others -T."""
    corr = [-sum(t[element(k, j)] for k in range(15))]
    for k in range(15):
        corr.append(corr[-1] + 2 * t[element(k, j)])
    return corr


def gain(t, j):
    """(T[j] - mean T) / 15 in units x 2^20."""
    deviation = 16 * t[j] - sum(t)
    return (deviation * DIV15) >> FRAC


def corrected(y, corr, g):
    c = (y << FRAC) + corr
    return c + ((c * g + (1 << (GAIN_FRAC - 1))) >> GAIN_FRAC)


def over_range(y):
    return abs(y) == 15


# -----------------------------------------------------------------------------
# registers
# -----------------------------------------------------------------------------
class Engine:
    """One step() a clk_d period: the inputs sampled at the clk_d rise, the outputs as they
    stand after the following clk_d fall. rst_n is released inside at the second clk_d rise
    after it rises, and the first code is sampled at the third. Codes appear on y_raw and
    y_corr two periods after they were sampled; cal_sel moves at the clk_d fall after the
    last sample of a dump."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.sync = [False, False]
        # sampling stage
        self.v0, self.d0, self.p0, self.last0, self.len0 = False, 0, 0, False, LEN_MIN
        self.count, self.length, self.j_sel = 0, LEN_MIN, 0
        # accumulation stage
        self.acc, self.run, self.ovl1, self.seen = 0, 0, False, False
        self.first, self.valid, self.rebuild = True, 0, False
        self.t = [0] * ELEMENTS
        self.j1, self.y1, self.m1 = 0, 0, 0
        # correction stage
        self.tbl = [0] * 16
        self.g, self.corr_on, self.scan = 0, False, 0
        self.out = {"y_raw": 0, "y_corr": 0, "cal_sel": 1, "tbl_addr": 0,
                    "tbl_data": 0, "done": 0, "ovl": 0}

    def step(self, rst_n, d, par_q, len_pin):
        if not rst_n:
            self.reset()
            return dict(self.out)
        if not self.sync[1]:
            self.sync = [True, self.sync[0]]
            return dict(self.out)

        # correction stage, from the registers as they stood before the edge
        out = dict(self.out)
        y = self.y1
        if self.corr_on:
            out["y_corr"] = corrected(y, self.tbl[self.m1], self.g)
        else:
            out["y_corr"] = y << FRAC
        out["y_raw"] = y
        out["done"] = int(self.corr_on)
        out["ovl"] = int(self.ovl1)
        out["tbl_addr"] = self.scan
        out["tbl_data"] = self.tbl[self.scan]
        tbl, g, corr_on = self.tbl, self.g, self.corr_on
        if self.rebuild:
            tbl = table(self.t, self.j1)
            g = gain(self.t, self.j1)
            corr_on = self.valid >= VALID_DUMPS
        scan = (self.scan + 1) % 16

        # accumulation stage: the code sampled one period before
        acc, run, ovl1, seen = self.acc, self.run, self.ovl1, self.seen
        t, valid, first, rebuild = list(self.t), self.valid, self.first, False
        y1, m1, j1 = self.y1, self.m1, self.j1
        if self.v0:
            y = code(self.d0)
            acc += -y if self.p0 else y
            run = min(run + 1, OVL_RUN + 1) if over_range(y) else 0
            ovl1 = run > OVL_RUN
            seen = seen or ovl1
            if self.last0:
                new = estimate(acc, self.len0)
                if not first and not seen and abs(new) <= T_LIMIT:
                    t[self.j1] = new
                    valid = min(valid + 1, VALID_DUMPS)
                acc, seen, first = 0, False, False
            rebuild = self.last0
            y1, m1, j1 = y, ones(self.d0), self.j_sel

        # sampling stage
        length = dump_length(len_pin) if self.count == 0 else self.length
        last = self.count == (1 << length) - 1
        count = 0 if last else self.count + 1
        j_sel = (self.j_sel + 1) % ELEMENTS if last else self.j_sel

        self.v0, self.d0, self.p0, self.last0, self.len0 = True, d & 0x7FFF, par_q & 1, last, length
        self.count, self.length, self.j_sel = count, length, j_sel
        self.acc, self.run, self.ovl1, self.seen = acc, run, ovl1, seen
        self.first, self.valid, self.rebuild, self.t = first, valid, rebuild, t
        self.j1, self.y1, self.m1 = j1, y1, m1
        self.tbl, self.g, self.corr_on, self.scan = tbl, g, corr_on, scan

        # clk_d fall
        out["cal_sel"] = 1 << self.j_sel
        self.out = out
        return dict(out)
