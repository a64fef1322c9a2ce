"""The latch leaf cell as an xschem schematic and symbol. Generator: it writes cells/latch.sch and
cells/latch.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qsch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
P = dict(win="4u", lin="1u", wt="0.3u", lt="2u", wn="1u", ln="0.5u", wp="1u", lp="0.3u", xy="0")
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = v
c = Cell("latch", [("vdd", "io"), ("vss", "io"), ("inp", "i"), ("inn", "i"), ("refp", "i"), ("refn", "i"),
                   ("ck", "i"), ("q", "o"), ("qb", "o")], cols=6)
c.comment("core")
c.nmos("M1", "x", "inp", "tail", P["win"], P["lin"], "input pair: 4u/1u, long for matching (offset sigma budget 5 mV); its current sums with the reference pair's at x and y")
c.nmos("M2", "y", "inn", "tail", P["win"], P["lin"], "input pair: 4u/1u, long for matching (offset sigma budget 5 mV); its current sums with the reference pair's at x and y")
c.nmos("M3", "x", "refn", "tail", P["win"], P["lin"], "reference pair, the same size: the latch decides (inp - inn) > (refp - refn)")
c.nmos("M4", "y", "refp", "tail", P["win"], P["lin"], "reference pair, the same size: the latch decides (inp - inn) > (refp - refn)")
c.nmos("M0", "tail", "ck", "vss", P["wt"], P["lt"], "tail switch, weak (0.3u/2u): a small current while ck is high keeps the latch near 0.1 uA at 2.56 MHz and gives the pairs time before regeneration")
c.row()
c.nmos("M5", "outl", "outr", "x", P["wn"], P["ln"], "NMOS cross pair, 1u/0.5u: regeneration, sources on x and y")
c.nmos("M6", "outr", "outl", "y", P["wn"], P["ln"], "NMOS cross pair, 1u/0.5u: regeneration, sources on x and y")
c.pmos("M7", "outl", "outr", "vdd", P["wp"], P["lp"], "PMOS cross pair, 1u/0.3u: regeneration to the rails")
c.pmos("M8", "outr", "outl", "vdd", P["wp"], P["lp"], "PMOS cross pair, 1u/0.3u: regeneration to the rails")
c.pmos("M9", "outl", "ck", "vdd", "0.3u", "0.13u", "reset PMOS, 0.3u/0.13u: both outputs to vdd while ck is low")
c.pmos("M10", "outr", "ck", "vdd", "0.3u", "0.13u", "reset PMOS, 0.3u/0.13u: both outputs to vdd while ck is low")
if P["xy"] == "1":
    c.pmos("M11", "x", "ck", "vdd", "0.3u", "0.13u", "reset of x while ck is low (variant)")
    c.pmos("M12", "y", "ck", "vdd", "0.3u", "0.13u", "reset of y while ck is low (variant)")
c.row()
c.comment("buffers")
c.nmos("M14", "sl", "outl", "vss", "0.3u", "0.13u", "buffer inverter: both outputs see the same small load at every decision, so the latch keeps no memory of the last one (doc/notes/quantizer-latch-memory.md)")
c.pmos("M15", "sl", "outl", "vdd", "0.2u", "0.13u", "buffer inverter pull-up")
c.nmos("M16", "sr", "outr", "vss", "0.3u", "0.13u", "buffer inverter, the twin of M14")
c.pmos("M17", "sr", "outr", "vdd", "0.2u", "0.13u", "buffer inverter pull-up")
c.row()
c.comment("SR")
c.nmos("M18", "qb", "sl", "vss", "0.3u", "0.13u", "set device, 0.3u: pulls qb low when outl falls (buffered)")
c.nmos("M19", "q", "sr", "vss", "0.3u", "0.13u", "set device, 0.3u: pulls q low when outr falls (buffered)")
c.nmos("M20", "qb", "q", "vss", "0.3u", "0.13u", "keeper NMOS of the SR hold")
c.pmos("M21", "qb", "q", "vdd", "0.2u", "0.5u", "keeper PMOS, weak (0.2u/0.5u) so a set device overrides it")
c.nmos("M22", "q", "qb", "vss", "0.3u", "0.13u", "keeper NMOS of the SR hold")
c.pmos("M23", "q", "qb", "vdd", "0.2u", "0.5u", "keeper PMOS, weak (0.2u/0.5u) so a set device overrides it")
c.write(OUT, """latch: double-pair dynamic latch with SR hold (alongcal implementation contract, Leaf cells).
Resets while ck is low; decides at the ck rising edge whether (inp - inn) > (refp - refn), q = 1 if so; q and qb change
only after that edge and hold until the next one. Inputs and references at common mode 0.5 to 0.7 V.
Offset budget sigma <= 5 mV differential against the 26.7 mV threshold step (alongcal architecture, section 4).""")
