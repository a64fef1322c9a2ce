"""The ladder leaf cell as an xschem schematic and symbol. Generator: it writes cells/ladder.sch and
cells/ladder.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qsch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
taps = [f"tm{k}" for k in range(15, 0, -1)] + [f"tp{k}" for k in range(1, 16)]
c = Cell("ladder", [("vrefp", "io"), ("vrefn", "io"), ("vss", "io"), ("vcm", "o"), ("vcmi", "o")] + [(t, "o") for t in taps], cols=10, dx=160, dy=200)
# node list from vrefn (index 0) to vrefp (index 120): 45 R to tm15, 30 R to tp15, 45 R to vrefp
nodes = ["vrefn"] + [f"nl{i}" for i in range(1, 45)] + ["tm15"]
nodes = nodes[:23] + ["vcmi"] + nodes[24:]          # 23 R above vrefn: the OTA input common mode
def sn(name):
    k = int(name[2:])
    return f"s{name}" if k % 2 == 0 else name
nodes += [sn(f"tm{k}") for k in range(14, 0, -1)] + ["vcm"] + [sn(f"tp{k}") for k in range(1, 16)]
nodes += [f"nh{i}" for i in range(1, 45)] + ["vrefp"]
assert len(nodes) == 121 and nodes[45] == "tm15" and nodes[60] == "vcm" and nodes[75] == "tp15" and nodes[23] == "vcmi" and nodes[74] == "stp14"
c.comment("Lower 45 R: vrefn (0.2 V) to tm15 (0.5 V); vcmi at 23 R (0.353 V). Each unit rppd w 1u l 2.44u = 700 ohm, 6.67 mV at 9.5 uA; its own instance so every unit draws its own mismatch (about 1% each)")
for i in range(120):
    if i == 45:
        c.comment("Tap string, 30 R: tm15 (0.5 V) .. vcm (0.6 V, middle) .. tp15 (0.7 V); tap K at vcm +/- K x 6.67 mV, so tap(t) - tap(-t) = t x 13.33 mV, one normalized unit")
    if i == 75:
        c.comment("Upper 45 R: tp15 (0.7 V) to vrefp (1.0 V)")
    c.res(f"R{i + 1}", nodes[i + 1], nodes[i], "1u", "2.44u", "" if i not in (0, 45, 75) else "unit 700 ohm")
c.row()
c.comment("Comparator taps (even K, the thresholds): each string node feeds its port through 12 kohm onto an 8 pF MOS capacitor. A latch decision draws a few fC of")
c.comment("gate charge; on the bare string (7.5 kohm, about 0.1 pF) that moved the taps by tens of mV and pulled the outer thresholds in by up to half. The odd taps (DAC2)")
c.comment("stay bare: DAC2's 100 fC steps settle in ns on the string and reach these capacitors only through 12 kohm (tau 160 ns); the latches see the string's DC value.")
for k in range(2, 15, 2):
    for side in ("tm", "tp"):
        c.res(f"Rf{side}{k}", f"s{side}{k}", f"{side}{k}", "0.5u", "23u", "12 kohm" if (k == 2 and side == "tm") else "")
        c.nmos(f"Mc{side}{k}", "vss", f"{side}{k}", "vss", "25u", "25u", "8 pF gate capacitor (inverted: tap 0.5 V and up)" if (k == 2 and side == "tm") else "")
c.row()
c.comment("Decoupling, at least 5 pF each to vss (5.8 pF typical, 5.2 pF at the bcs corner): holds the references and the two common modes against switched-capacitor charge")
for i, n in enumerate(["vrefp", "vrefn", "vcm", "vcmi"]):
    c.cap(f"C{i + 1}", n, "vss", "44u", "44u", f"{n} decoupling: 2 x 44 um x 44 um", m=2)
c.write(OUT, """ladder: the reference ladder (alongcal implementation contract, Leaf cells; architecture, sections 1 and 4).
rppd string of 120 equal units: 45 R + 30 R + 45 R between vrefn (0.2 V) and vrefp (1.0 V), 9.5 uA, R about 700 ohm.
Ports: vrefp vrefn vss vcm vcmi tm15 .. tm1 tp1 .. tp15. Thevenin resistance at tap 15: about 7.9 kohm; at vcm 21 kohm (decoupled).""")
