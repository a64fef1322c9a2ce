"""The clkgen leaf cell as an xschem schematic and symbol. Generator: it writes cells/clkgen.sch and
cells/clkgen.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qsch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
ports = [("vdd", "io"), ("vss", "io"), ("clk", "i"), ("rstn", "i"), ("ph1", "o"), ("ph1e", "o"), ("ph2", "o"),
         ("par", "o"), ("parb", "o"), ("ph1p0", "o"), ("ph1p1", "o"), ("ph2p0", "o"), ("ph2p1", "o"),
         ("rst", "o"), ("clk_d", "o"), ("ckq", "o")]
c = Cell("clkgen", ports, cols=8, dx=220, dy=200)
n = [0]
def nm():
    n[0] += 1
    return n[0]
SMALL = ("0.3u", "0.6u")
def inv(a, y, size=SMALL, l="0.13u", note="", notep=""):
    c.nmos(f"M{nm()}", y, a, "vss", size[0], l, note)
    c.pmos(f"M{nm()}", y, a, "vdd", size[1], l, notep)
def nor2(a, b, y, size=("0.3u", "0.9u"), note="", mid=None):
    mid = mid or f"{y}_m"
    c.nmos(f"M{nm()}", y, a, "vss", size[0], "0.13u", note)
    c.nmos(f"M{nm()}", y, b, "vss", size[0], "0.13u")
    c.pmos(f"M{nm()}", mid, a, "vdd", size[1], "0.13u", "series PMOS 3x the NMOS")
    c.pmos(f"M{nm()}", y, b, mid, size[1], "0.13u")
def nand2(a, b, y, size=("0.45u", "0.6u"), note=""):
    c.nmos(f"M{nm()}", y, a, f"{y}_m", size[0], "0.13u", note)
    c.nmos(f"M{nm()}", f"{y}_m", b, "vss", size[0], "0.13u")
    c.pmos(f"M{nm()}", y, a, "vdd", size[1], "0.13u")
    c.pmos(f"M{nm()}", y, b, "vdd", size[1], "0.13u")
def tg(a, b, en, enb, note=""):
    """on while en is high (NMOS gate en, PMOS gate enb)"""
    c.nmos(f"M{nm()}", a, en, b, "0.3u", "0.13u", note)
    c.pmos(f"M{nm()}", a, enb, b, "0.3u", "0.13u")
BIG = ("1u", "2u")
BIGNOR = ("1u", "4u")
MID = ("0.6u", "1.2u")
WEAK = ("0.15u", "0.3u")

c.comment("Input buffer: clk arrives through 50 ohm and 2 nH with 1 ns edges; cb = not clk, c = clk")
c.res("R0", "clk", "clki", "0.5u", "1.67u", "1 kohm in series: damps the 2 nH against the few-fF gate (Q about 20 without it)")
inv("clki", "cb", note="clock input, about 2 fF")
inv("cb", "c")
c.comment("Non-overlap core: ph1core = clk high and ph2 gone for a while (p2d); ph2core = clk low and ph1 gone for a while (p1d)")
nor2("cb", "p2d", "ph1core", note="ph1core: rises about 5 ns after ph2 falls")
nor2("c", "p1d", "ph2core", note="ph2core: rises about 15 ns after ph1 falls")
c.comment("ph1e: rises with ph1, falls first. ph1: ph1core OR ph1core delayed by Rs Cs (about 2.5 ns): falls about 2.5 ns after ph1e")
inv("ph1core", "e1", MID, note="pre-driver of ph1e")
inv("e1", "ph1e", BIG, note="driver: about 0.5 pF with 1 to 2 ns edges")
c.res("R1", "ph1core", "r1", "0.5u", "34.5u", "Rs 18 kohm: with Cs 100 fF")
c.cap("C1", "r1", "vss", "8.2u", "8.2u", "Cs 100 fF")
inv("r1", "r1b", WEAK, l="0.5u", note="weak, long: the slow RC edge crosses it with little crowbar current")
inv("r1b", "p1ed")
nor2("ph1core", "p1ed", "p1lb", ("0.6u", "1.8u"), note="p1lb = not ph1: drives three output stages")
inv("p1lb", "ph1", BIG, note="ph1 driver")
nor2("p1lb", "par_i", "ph1p0", BIGNOR, note="ph1p0 = ph1 and not par, one stage like ph1")
nor2("p1lb", "parb_i", "ph1p1", BIGNOR, note="ph1p1 = ph1 and par")
c.comment("ph1 to ph2 gap: ph1 (the output itself) delayed by Rl Cl, about 14 ns at tt and 10 ns or more at every corner")
c.res("R2", "ph1", "r2", "0.5u", "116u", "Rl 60 kohm")
c.cap("C2", "r2", "vss", "11.5u", "11.5u", "Cl 200 fF")
inv("r2", "r2b", WEAK, l="0.5u", note="weak, long, as above")
inv("r2b", "p1d")
c.comment("ph2 and its gated copies; the flops take the ph2 output's fall")
inv("ph2core", "p2b", MID, note="pre-driver of ph2")
inv("p2b", "ph2", BIG, note="ph2 driver")
nor2("p2b", "par_i", "ph2p0", BIGNOR, note="ph2p0 = ph2 and not par")
nor2("p2b", "parb_i", "ph2p1", BIGNOR, note="ph2p1 = ph2 and par")
c.comment("ph2 to ph1 gap and clk_d: ph2 (the output) delayed by Rm Cm, about 5 ns at tt and 3 ns or more at every corner")
c.res("R3", "ph2", "r3", "0.5u", "63u", "Rm 33 kohm")
c.cap("C3", "r3", "vss", "8.2u", "8.2u", "Cm 100 fF")
inv("r3", "r3b", WEAK, l="0.5u", note="weak, long, as above")
inv("r3b", "p2d")
inv("r3b", "clk_d", BIG, note="clk_d: ph2 delayed about 5 ns, the engine's sampling edge")
c.comment("ckq, the quantizer's latch clock: rises about 14 ns after ph1 (W(n) held by the biquad's closed loop, its switch transients over) and falls with ph1")
nor2("p1lb", "r2b", "ckq", ("0.6u", "2.4u"), note="ckq = ph1 and ph1 delayed by Rl Cl: drives 16 latch clock inputs, about 50 fF")
c.comment("Reset: rstn buffered to clr / clrn; flop R (D = 1) is cleared by rstn and released at the first ph2 fall, which follows the clk rise")
inv("rstn", "clr", note="clr = not rstn")
inv("clr", "clrn")
def dff(pre, d, q, note):
    """master-slave flop that takes d at the fall of the ph2 output (fckn rising); clr forces q = 0"""
    c.comment(f"Flop {pre}: {note}")
    tg(d, f"{pre}m", "fck", "fckn", "master input, open while ph2 is high")
    nand2(f"{pre}m", "clrn", f"{pre}mb", note="master: mb = not m, forced 1 in reset")
    inv(f"{pre}mb", f"{pre}mf", note="master feedback")
    tg(f"{pre}mf", f"{pre}m", "fckn", "fck", "master hold")
    tg(f"{pre}mb", f"{pre}s", "fsl", "fslb", "slave input, open after the ph2 fall")
    nor2(f"{pre}s", "clr", q, note="slave: q = not s, forced 0 in reset")
    inv(q, f"{pre}sf", note="slave feedback")
    tg(f"{pre}sf", f"{pre}s", "fslb", "fsl", "slave hold")
c.comment("Flop clock from the ph2 output itself: par changes only after ph2 (and its gated copies) has fallen")
inv("ph2", "fckn", note="fckn = not ph2 output")
inv("fckn", "fck", note="fck = ph2 output, buffered: the masters are open while it is high")
nor2("ph2core", "fck", "fsl", note="fsl: the slaves open only after fck has fallen and close as soon as ph2core rises, so master and slave are never open together")
inv("fsl", "fslb", note="fslb = not fsl")
dff("fr", "vdd", "rq", "rq = 1 from the first ph2 fall after rstn rises: rst is released at that clk rise")
inv("rq", "rst_i", note="rst, internal")
inv("rq", "rst", BIG, note="rst driver")
dff("fp", "dp", "par_i", "the divider: par toggles at each ph2 fall, held 0 in reset")
nor2("par_i", "rst_i", "dp", note="dp = not par and not rst: par stays 0 in the period that starts at the release")
inv("par_i", "parb_i", MID, note="parb, internal")
inv("parb_i", "par", BIG, note="par driver")
inv("par_i", "parb", BIG, note="parb driver")
c.write(OUT, """clkgen: clocks and reset of alongcal (implementation contract, Clocking). Period n starts at the clk rise.
ph1 inside clk high, ph2 inside clk low; ph2 rises >= 10 ns after ph1 falls, ph1 rises >= 3 ns after ph2 falls;
ph1e falls >= 1.5 ns before ph1. par toggles between the ph2 fall and the ph1 rise, 0 in reset and in the first period
after release. rst follows rstn low and is released at a clk rise. clk_d = ph2 delayed a few ns. ckq: the quantizer's
latch clock, rising about 14 ns into ph1 and falling with ph1. Outputs drive about 0.5 pF with edges of a few ns.
Gaps come from rppd/cap_cmim RC delays (about +-20% over the corners) rather than gate chains (a factor of 2 or more).""")
print("devices", n[0])
