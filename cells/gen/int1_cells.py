"""The first integrator's leaf cells bootsw and dac1 as xschem schematics and symbols.

Generator: it writes cells/NAME.sch and cells/NAME.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")) + "/"
CU = "8.2e-6"   # unit cap_cmim side

# ------------------------------------------------------------------ bootsw
c = Cell("bootsw", [
 "bootsw: bootstrapped input switch, one per side, on while en is high (alongcal implementation contract, Leaf cells).",
 "After the source paper, section 4.3 and figure 11: while en is low the boost cap cb charges to vdd (q to vss, p to vdd);",
 "while en is high cb sits between the input and the gate g of the main switch ms, so ms sees vgs = vdd whatever the input.",
 "No gate-source or gate-drain exceeds vdd: mg0 shields mg1 from the boosted gate, and mx2 lets x follow the input.",
 "Load: the input bus busp or busn, 15 in-service unit caps (1.5 pF) and the switch parasitics, tracked in ph1.",
])
for p, d in [("vdd", "inout"), ("vss", "inout"), ("in", "inout"), ("out", "inout"), ("en", "in")]:
    c.port(p, d)
c.nmos("MI1", "enb", "en", "vss", "vss", "0.5u", "0.13u", "inverter: enb drives mq0 and mg1")
c.pmos("MI2", "vdd", "en", "enb", "vdd", "1u", "0.13u", "inverter pull-up, twice the NMOS width")
c.nmos("MS", "out", "g", "in", "vss", "8u", "0.13u", "main switch: about 200 ohm at vgs 0.95 V, ss_cold: 0.4 ns against 1.8 pF, and flat with the input")
c.nmos("MQ0", "q", "enb", "vss", "vss", "1u", "0.13u", "off phase: cap bottom to vss")
c.nmos("MQ1", "q", "g", "in", "vss", "2u", "0.13u", "on phase: cap bottom to the input, gate boosted like ms")
c.pmos("MP0", "vdd", "g", "p", "p", "1u", "0.13u", "off phase: cap top to vdd while g is low; well on p, the highest node")
c.pmos("MPG", "p", "x", "g", "p", "2u", "0.13u", "on phase: cap top onto g; well on p")
c.nmos("MG0", "g", "vdd", "k", "vss", "1u", "0.13u", "shield: gate at vdd keeps mg1's drain below vdd when g is boosted")
c.nmos("MG1", "k", "enb", "vss", "vss", "1u", "0.13u", "off phase: pulls g to vss through mg0 in about 1 ns")
c.pmos("MX0", "vdd", "en", "x", "vdd", "0.5u", "0.13u", "off phase: x at vdd holds mpg off")
c.nmos("MX1", "x", "en", "q", "vss", "0.5u", "0.13u", "turn-on: pulls x to q (still at vss) so mpg starts conducting")
c.nmos("MX2", "x", "g", "q", "vss", "0.5u", "0.13u", "once g is boosted x follows the input fully: mpg's vgs stays at -vdd")
c.cap("CB", "p", "q", "13e-6", "13e-6", "boost cap 255 fF, ten times the gate load on g (about 25 fF): the boost is 0.91 vdd")
c.write_sch(OUT + "bootsw.sch", cols=5); c.write_sym(OUT + "bootsw.sym")

# ------------------------------------------------------------------ dac1
c = Cell("dac1", [
 "dac1: the first DAC and input sampler, 17 differential elements of one unit cap_cmim (Cu 102 fF, 8.2 um square) per half.",
 "Elements 0..15 rotate, 16 is the reference. Each unit is its own instance. Top plates: p halves on topp, n halves on topn;",
 "topp/topn go to vcmi in ph1e and to the summing nodes sump/sumn in ph2 (bottom-plate sampling: ph1e opens first).",
 "Bottom plates bp<e> and bn<e> each have two switches to two shared rails, chosen by the element's drive v<e> (vb<e> its complement):",
 "v = 1: bp to busp and bn to busn; v = 0: bp to rbp and bn to rbn. So each bottom plate is on exactly one rail at any time.",
 "The rails carry the phase: busp is the input (bootsw, ph1), vrefp (ph2) or vcm (reset); rbp is vcm (ph1 and reset) or vrefn (ph2);",
 "busn is the input, vrefn (ph2) or vcm (reset); rbn is vcm (ph1 and reset) or vrefp (ph2).",
 "Hence v = 1 means: in service in ph1, +1 in ph2 (p half to vrefp, n half to vrefn); v = 0: on vcm in ph1, -1 in ph2.",
 "elemmux makes v: ph1 in service 1, j and reference 0; ph2 the code bit, j not par, reference par; settled before ph2 rises.",
 "Rail switches are gated by g2 = ph2 and not rst (g2b its complement), h1b = not (ph1 or rst), rstb = not rst, from elemmux;",
 "g2 comes two gates after ph2, so at the end of ph2 the top plates (ph2 itself) let go before the rails do.",
])
ports = ["vdd", "vss", "vrefp", "vrefn", "vcm", "vcmi", "busp", "busn", "sump", "sumn", "ph1e", "ph2", "g2", "g2b", "h1b", "rstb"]
dirs = {"vdd": "inout", "vss": "inout", "vrefp": "inout", "vrefn": "inout", "vcm": "inout", "vcmi": "inout",
        "busp": "inout", "busn": "inout", "sump": "inout", "sumn": "inout"}
for p in ports:
    c.port(p, dirs.get(p, "in"))
for e in range(17):
    c.port("v%d" % e, "in")
for e in range(17):
    c.port("vb%d" % e, "in")
# top plates
c.nmos("MT1P", "topp", "ph1e", "vcmi", "vss", "4u", "0.13u", "topp to vcmi in ph1e: 1.1 kohm at 0.35 V, ss_cold: 2 ns against 1.8 pF; opens first")
c.nmos("MT1N", "topn", "ph1e", "vcmi", "vss", "4u", "0.13u", "topn to vcmi in ph1e, as mt1p")
c.nmos("MT2P", "topp", "ph2", "sump", "vss", "8u", "0.13u", "topp to the summing node in ph2: 550 ohm, ss_cold: its pole sits at 20 times OTA1's closed-loop bandwidth")
c.nmos("MT2N", "topn", "ph2", "sumn", "vss", "8u", "0.13u", "topn to the summing node in ph2, as mt2p")
# rails
c.pmos("MRA1P", "vrefp", "g2b", "busp", "vdd", "16u", "0.13u", "busp to vrefp in ph2: 180 ohm at 1.0 V, ss_cold, against up to 1.9 pF: 0.35 ns")
c.pmos("MRA2P", "vcm", "rstb", "busp", "vdd", "2u", "0.3u", "busp to vcm in reset only (holds the rail)")
c.nmos("MRB1P", "rbp", "g2", "vrefn", "vss", "16u", "0.13u", "rbp to vrefn in ph2: 110 ohm at 0.2 V, ss_cold")
c.pmos("MRB2P", "vcm", "h1b", "rbp", "vdd", "8u", "0.3u", "rbp to vcm in ph1 and reset: 5.7 kohm at 0.6 V, ss_cold (PMOS, L 0.3u); j and reference, 250 fF: 1.4 ns")
c.nmos("MRA1N", "busn", "g2", "vrefn", "vss", "16u", "0.13u", "busn to vrefn in ph2, as mrb1p")
c.pmos("MRA2N", "vcm", "rstb", "busn", "vdd", "2u", "0.3u", "busn to vcm in reset only")
c.pmos("MRB1N", "vrefp", "g2b", "rbn", "vdd", "16u", "0.13u", "rbn to vrefp in ph2, as mra1p")
c.pmos("MRB2N", "vcm", "h1b", "rbn", "vdd", "8u", "0.3u", "rbn to vcm in ph1 and reset, as mrb2p")
for e in range(17):
    tag = "reference element" if e == 16 else "element %d" % e
    c.cap("CP%d" % e, "topp", "bp%d" % e, CU, CU, "%s, p half: unit cap, top on topp" % tag)
    c.cap("CN%d" % e, "topn", "bn%d" % e, CU, CU, "%s, n half: unit cap, top on topn" % tag)
    c.nmos("MAP%dN" % e, "busp", "v%d" % e, "bp%d" % e, "vss", "4u", "0.3u",
           "bp%d to busp (v = 1): transmission gate, L 0.3u for mid-rail; 6.5 kohm worst at 0.6 V, ss_cold: 0.65 ns on Cu" % e)
    c.pmos("MAP%dP" % e, "busp", "vb%d" % e, "bp%d" % e, "vdd", "4u", "0.3u", "its PMOS: the input's upper half and vrefp")
    c.nmos("MBP%dN" % e, "rbp", "vb%d" % e, "bp%d" % e, "vss", "2u", "0.5u",
           "bp%d to rbp (v = 0): rbp is only vcm or vrefn, one NMOS suffices; L 0.5u: 17 kohm at 0.6 V, ss_cold (1.7 ns on Cu); small, its channel charge kicks the floating plates when v moves" % e)
    c.nmos("MAN%dN" % e, "busn", "v%d" % e, "bn%d" % e, "vss", "4u", "0.3u", "bn%d to busn (v = 1): transmission gate as for bp%d" % (e, e))
    c.pmos("MAN%dP" % e, "busn", "vb%d" % e, "bn%d" % e, "vdd", "4u", "0.3u", "its PMOS")
    c.pmos("MBN%dP" % e, "rbn", "v%d" % e, "bn%d" % e, "vdd", "2u", "0.3u",
           "bn%d to rbn (v = 0): rbn is only vcm or vrefp, one PMOS suffices; 23 kohm at 0.6 V, ss_cold (2.3 ns on Cu); small, as mbp%dn" % (e, e))
c.write_sch(OUT + "dac1.sch", cols=8); c.write_sym(OUT + "dac1.sym")
