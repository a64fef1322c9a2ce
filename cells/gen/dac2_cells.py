"""The dac2 leaf cell as an xschem schematic and symbol. Generator: it writes cells/dac2.sch and
cells/dac2.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qsch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
taps = [f"tm{k}" for k in range(15, 0, -1)] + ["vcm"] + [f"tp{k}" for k in range(1, 16)]
ports = [("vdd", "io"), ("vss", "io")] + [(f"d{k}", "i") for k in range(15)] + [(t, "i") for t in taps] + [("dacp", "o"), ("dacn", "o")]
c = Cell("dac2", ports, cols=8, dx=220, dy=200)
n = [0]
def nm():
    n[0] += 1
    return f"M{n[0]}"
def tap(y):
    return f"tp{y}" if y > 0 else f"tm{-y}"
WSW, LSW = "1.5u", "0.3u"
c.comment("Complements of the thermometer code (each d drives one inverter and two NOR inputs, about 3 fF)")
for k in range(15):
    c.nmos(nm(), f"db{k}", f"d{k}", "vss", "0.3u", "0.13u", "inverter" if k == 0 else "")
    c.pmos(nm(), f"db{k}", f"d{k}", "vdd", "0.6u", "0.13u")
c.comment("One-hot select for p = popcount(d): s_p = d_(p-1) and not d_p = NOR(db_(p-1), d_p); s_0 = db0, s_15 = d14; sb_p its complement")
for p in range(1, 15):
    c.nmos(nm(), f"s{p}", f"db{p - 1}", "vss", "0.3u", "0.13u", "NOR2" if p == 1 else "")
    c.nmos(nm(), f"s{p}", f"d{p}", "vss", "0.3u", "0.13u")
    c.pmos(nm(), f"s{p}m", f"db{p - 1}", "vdd", "0.9u", "0.13u", "series PMOS 3x" if p == 1 else "")
    c.pmos(nm(), f"s{p}", f"d{p}", f"s{p}m", "0.9u", "0.13u")
    c.nmos(nm(), f"sb{p}", f"s{p}", "vss", "0.3u", "0.13u", "sb = not s" if p == 1 else "")
    c.pmos(nm(), f"sb{p}", f"s{p}", "vdd", "0.6u", "0.13u")
sel = {0: ("db0", "d0"), 15: ("d14", "db14")}
for p in range(1, 15):
    sel[p] = (f"s{p}", f"sb{p}")
c.comment("Tap switches: level p (y = 2p - 15) puts tap(y) on dacp and tap(-y) on dacn through transmission gates. 1.5u / 0.3u each: about 3 kohm at tt and 19 kohm")
c.comment("at 0.6 V, ss_cold (L 0.3u sits below the kit's short-channel Vt rise); with the tap's 8 kohm, 0.5 pF settles to 0.1% in about 45 ns at tt and 100 ns at ss_cold")
for p in range(16):
    y = 2 * p - 15
    s, sb = sel[p]
    c.nmos(nm(), tap(y), s, "dacp", WSW, LSW, f"y = {y:+d}: dacp to {tap(y)}")
    c.pmos(nm(), tap(y), sb, "dacp", WSW, LSW)
    c.nmos(nm(), tap(-y), s, "dacn", WSW, LSW, f"dacn to {tap(-y)}")
    c.pmos(nm(), tap(-y), sb, "dacn", WSW, LSW)
c.write(OUT, """dac2: DAC2 of the biquad, a static tap multiplexer (alongcal implementation contract, Leaf cells).
y = 2 popcount(d) - 15 in {-15, -13, .., 15}: dacp = tap y, dacn = tap -y, so dacp - dacn = y x 13.33 mV. d is thermometer.
Only the odd taps are used; vcm is a port so that the 31 taps pass in one run (tm15 .. tm1 vcm tp1 .. tp15).
Each output drives about 0.5 pF (C1) and settles to 0.1% within 100 ns at tt.""")
print("devices", n[0])
