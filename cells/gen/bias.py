"""The bias leaf cell as an xschem schematic and symbol. Generator: it writes cells/bias.sch and
cells/bias.sym (or into $CELLS_OUT); edit this file, not them."""
import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get('CELLS_OUT', os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from schgen import Sch, sym
P = dict(Rohm=115000, Wn='1u', Ln='4u', mN1=6, K=8, Wp='2u', Lp='4u',
         m1=7, m1s=21, m2=3, m2s=9, Wsw='5u',
         Wpu='0.15u', Lpu='60u', Wsu='0.15u', Lsu='3u')
def build(P, path=None):
    path = path or os.path.join(OUT, 'bias.sch')
    s = Sch('bias: beta multiplier on rppd with a start-up leg that lets go; ib1, ib2 sink the OTA references, x4 at hs 1')
    s.note('Weak-inversion core: I = n UT ln(K) / R, 0.67 uA at tt; gm of a weak-inversion mirror of it is ln(K)/R, so OTA gm tracks rppd, not temperature.')
    s.note('ib1 = 1 uA at hs 0 and 4 uA at hs 1 (OTA1, 80/20 uA budget); ib2 = 3/7 of ib1: OTA2 at 30/8.4 uA against its 35/9 uA budget.')
    for n, k in [('vdd','inout'),('vss','inout'),('hs','in'),('ib1','out'),('ib2','out')]:
        s.port(n, k)
    R = P['Rohm']
    rl = '%.1fu' % ((R - 140) / 514.0)
    s.nmos('MN1', 'ng', 'ng', 'vss', 'vss', P['Wn'], P['Ln'], 'core diode 0.67 uA in 6 units of 1u/4u: weak inversion; L 4u against DIBL', m=P['mN1'])
    s.nmos('MN2', 'np', 'ng', 'sr', 'vss', P['Wn'], P['Ln'], 'K = 8 times MN1: n UT ln 8 = 70 mV across R', m=P['mN1'] * P['K'])
    s.rppd('RS', 'sr', 'vss', 'vss', '0.5u', rl, 'R = 115 kohm: sets the core at 0.67 uA')
    s.pmos('MP1', 'ng', 'np', 'vdd', 'vdd', P['Wp'], P['Lp'], 'core mirror 1:1')
    s.pmos('MP2', 'np', 'np', 'vdd', 'vdd', P['Wp'], P['Lp'], 'core PMOS diode')
    s.nmos('MS1', 'st', 'ng', 'vss', 'vss', P['Wn'], P['Ln'], 'start-up sense: pulls st low with ~0.8 uA once the core runs', m=P['mN1'])
    s.pmos('MS2', 'st', 'vss', 'vdd', 'vdd', P['Wpu'], P['Lpu'], 'weak pull-up of st: ~0.1 uA, far under MS1 at every corner')
    s.nmos('MS3', 'np', 'st', 's3', 'vss', P['Wsu'], P['Lsu'], 'start-up leg: pulls the PMOS diode down while st is high; off once the core runs')
    s.nmos('MS4', 's3', 'st', 'vss', 'vss', P['Wsu'], P['Lsu'], 'start-up leg, stacked: cuts the off leakage at ff_hot under 1% of the core')
    s.nmos('MO1', 'ib1', 'ng', 'vss', 'vss', P['Wn'], P['Ln'], 'ib1 at hs 0: 1 uA (7 units; each carries ~1.2x a core unit at its higher VDS)', m=P['m1'])
    s.nmos('MO1S', 'ib1', 'ng', 'sw', 'vss', P['Wn'], P['Ln'], 'ib1 added at hs 1: 3 uA (21 units)', m=P['m1s'])
    s.nmos('MO2', 'ib2', 'ng', 'vss', 'vss', P['Wn'], P['Ln'], 'ib2 at hs 0: 3/7 of ib1 (3 units)', m=P['m2'])
    s.nmos('MO2S', 'ib2', 'ng', 'sw', 'vss', P['Wn'], P['Ln'], 'ib2 added at hs 1 (9 units)', m=P['m2s'])
    s.nmos('MSW', 'sw', 'hs', 'vss', 'vss', P['Wsw'], '0.13u', 'hs switch for the x4 legs: wide, so its drop is well under 1 mV')
    s.write(path, cols=2, dx=1600)
    sym(path.replace('.sch', '.sym'), s.ports)
if __name__ == '__main__':
    build(P)
