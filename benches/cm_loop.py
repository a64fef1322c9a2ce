# -----------------------------------------------------------------------------
# cm_loop.py    Output common-mode loop gain of the OTAs in a loop deck
# -----------------------------------------------------------------------------
"""Post script of int1_loop and bq_loop. The OTA's output common-mode loop closes inside the
OTA cell, ota or ota2 (output -> sense pair -> diode y -> the small output sources), so it is
opened there: a copy of this run's subcircuit of that cell, with the gates that node y drives
moved to a node yg and both brought out, replaces each OTA of the deck, and a series source
between y and yg and a shunt source into yg inject in turn (Middlebrook's double injection, as
the deck does for the differential loop at the outputs). The deck's own networks, loads and bias
are kept. Prints pm_cm_ph1 and pm_cm_ph2 and their worse, pm_cm_deg; pm_cm_deg is 0 when the
copy cannot be made, a run fails, or |T| never falls through 1."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

CM_NODE = "y"          # the OTA cells' common-mode control node (diode MY)


def break_copy(cells, cell):
    """The cell's subcircuit as ota_cmx, with the gates on CM_NODE moved to yg, y and yg ports."""
    m = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not m:
        raise spicerun.SimError(f"no {cell} subcircuit in the run's cells")
    ports, body = m.group(1).split(), re.sub(r"\n\+", " ", m.group(2))
    lines, moved = [], 0
    for line in body.splitlines():
        f = line.split()
        # a MOS instance: name d g s b model ...; move the gate where the drain is elsewhere
        if len(f) > 5 and f[0][0] in "xX" and "mos" in f[5] and f[2] == CM_NODE and f[1] != CM_NODE:
            f[2] = "yg"
            moved += 1
            line = " ".join(f)
        lines.append(line)
    if moved < 2:
        raise spicerun.SimError(f"the {cell} cell has {moved} gates on {CM_NODE}; expected its two output sources")
    return ".subckt ota_cmx " + " ".join(ports + [CM_NODE, "yg"]) + "\n" + "\n".join(lines) + "\n.ends\n"


CONTROL = """
.control
set num_threads=1
alterparam vcx=1
alterparam icx=0
reset
ac dec 40 1k 10g
let vo1 = v(y1)
let vf1 = v(g1)
let ip1 = i(vx1)
let vo2 = v(y2)
let vf2 = v(g2)
let ip2 = i(vx2)
alterparam vcx=0
alterparam icx=1
reset
ac dec 40 1k 10g
let d1 = ac1.ip1*v(g1) - ac1.vf1*i(vx1)
let t1 = -((ac1.ip1*v(g1) - ac1.vo1*i(vx1))/d1)*(ac1.vf1/ac1.ip1)/(v(g1)*(ac1.vf1-ac1.vo1)/d1 + ac1.vf1/ac1.ip1)
let d2 = ac1.ip2*v(g2) - ac1.vf2*i(vx2)
let t2 = -((ac1.ip2*v(g2) - ac1.vo2*i(vx2))/d2)*(ac1.vf2/ac1.ip2)/(v(g2)*(ac1.vf2-ac1.vo2)/d2 + ac1.vf2/ac1.ip2)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
set wr_singlescale
set wr_vecnames
wrdata cm_loop.dat m1 p1 m2 p2
.endc
.end
"""


def crossing(rows, m, p):
    """Phase margin at the first fall of |T| through 1 (None when there is none). ngspice's
    unwrapped phase can carry whole turns from the bench's DC network (its 1 MH chokes ring
    with the summing-node capacitance near 100 Hz), so the phase is taken modulo 360."""
    for a, b in zip(rows, rows[1:]):
        if a[m] >= 1 > b[m]:
            x = math.log(a[m]) / (math.log(a[m]) - math.log(b[m]))
            pa, pb = a[p], b[p]
            phase = (pa + x * (pb - pa) + 180) % 360 - 180
            return 180 + phase, a[1] + x * (b[1] - a[1])
    return None


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = open(os.path.join(run, "run.sp")).read()
        cells = open(os.path.join(run, "cells.spice")).read()
        circuit = deck[:deck.index("\n.control")]

        # the two loop copies of the deck (x1: ph1, x2: ph2), one cell, on the break copy
        found = []
        for k in ("1", "2"):
            pat = re.compile(rf"^(x{k} (?:\S+ ){{9}})(ota2?)\s*$", re.M)
            found += [m.group(2) for m in pat.finditer(circuit)]
            circuit = pat.sub(rf"\1y{k} g{k} ota_cmx\nvx{k} y{k} g{k} dc 0 ac {{vcx}}\n"
                              rf"ix{k} 0 g{k} dc 0 ac {{icx}}", circuit)
        if len(found) != 2 or found[0] != found[1]:
            raise spicerun.SimError(f"expected the deck's two loop OTAs (x1, x2) of one cell, found {found}")
        text = circuit + "\n" + break_copy(cells, found[0]) + ".param vcx=0 icx=0\n" + CONTROL
        out = spicerun.ngspice(run, "cm_loop.sp", text)
        with open(os.path.join(run, "cm_loop.dat")) as f:
            f.readline()
            rows = [(0.0,) + tuple(float(v) for v in line.split()) for line in f if line.strip()]
        if len(rows) < 100:
            raise spicerun.SimError("the common-mode runs gave too few points")
        res = {}
        for ph, m, p in (("ph1", 2, 3), ("ph2", 4, 5)):
            c = crossing(rows, m, p)
            res[ph] = c
            print(f"tcm_lf_{ph}_db = {20 * math.log10(rows[0][m]):.3f}")
            print(f"pm_cm_{ph} = {c[0]:.3f}" if c else f"pm_cm_{ph} = 0")
            print(f"fu_cm_{ph}_hz = {c[1]:.4g}" if c else f"fu_cm_{ph}_hz = 0")
        worst = min((res[ph][0] if res[ph] else 0.0) for ph in res)
        print(f"pm_cm_deg = {worst:.3f}")
    except (OSError, ValueError, spicerun.SimError) as e:
        print("pm_cm_deg = 0")
        print(f"# pm_cm_deg failed by the bench's own check: {e}")


if __name__ == "__main__":
    main()
