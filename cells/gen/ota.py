"""The ota leaf cell as an xschem schematic and symbol. Generator: it writes cells/ota.sch and
cells/ota.sym (or into $CELLS_OUT); edit this file, not them."""
import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get('CELLS_OUT', os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from schgen import Sch, sym
P = dict(
    Wu='2u', Lp='1u', mB=4, mT=38, mBC=1,
    W1='60u', L1='1u', ng1=12,
    W3='8u', L3='2u',
    W5c='8u', L5c='1u', W5='4u',
    Rw='0.5u', Rohm=6800, Wsw='4u',
    Wo='40u', Lo='2u', Wq='40u', Lq='0.5u', Wf='30u', Wyf='10u', Wc='10u', Lc='0.5u',
    Wy='10u', Wx='10u',
    Wt='1u', Wa='4u', La='1u', Rd=30000,
    Wt3='0.5u', Wpd='2u', Lpd='0.5u', Rp=145000,
    Wbc='0.3u', Lbc='1u', Rc=140000,
)
def build(P, path=None):
    path = path or os.path.join(OUT, 'ota.sch')
    # rppd: 260 ohm/sq on 0.506 um, 70 ohm a head; 3R also stands in for the switch's ~150 ohm at hs 1
    R = P['Rohm']
    rdl = '%.2fu' % ((P['Rd'] - 140) / 514.0)
    rpl = '%.2fu' % ((P['Rp'] - 140) / 514.0)
    rcl = '%.2fu' % ((P['Rc'] - 140) / 514.0)
    P['R1l'] = '%.2fu' % ((R - 140) / 514.0)
    P['R2l'] = '%.2fu' % ((3 * R + 150 - 140) / 514.0)
    s = Sch('ota: one-stage OTA, PMOS input pair, NMOS loads with rppd local CMFB (R at hs 1, 4R at hs 0), output CM loop')
    s.note('After the source paper, section 4.1: A = gm1 R gm5 Rout. Every current is a mirror of ib (4 uA into OTA1 at hs 1).')
    s.note('At hs 1, ib = 4 uA: tail 38 uA, loads 19 uA, output branches 9.5 uA (3/4 fixed, 1/4 from the CM loop), CM sense 2 x 2.4 uA, M5 replica 2.4 uA, cascode bias legs 1 uA each: 68 uA at tt. At hs 0 a quarter, the bias legs kept near 1 uA: 19 uA.')
    for n, k in [('vdd','inout'),('vss','inout'),('inp','in'),('inn','in'),('outp','out'),('outn','out'),('ib','in'),('vcmo','in'),('hs','in')]:
        s.port(n, k)
    u = P['Wu']; lp = P['Lp']
    s.pmos('MB', 'ib', 'ib', 'vdd', 'vdd', u, lp, 'reference diode: ib sinks its current; each 2u/1u unit carries 1 uA at hs 1', m=P['mB'])
    s.pmos('MT', 't', 'ib', 'vdd', 'vdd', u, lp, 'tail 38 units = 38 uA: gm1 near 325 uS; VSD about 0.3 V spare at tt, 0.15 V at ss_cold', m=P['mT'])
    s.pmos('M1', 'a', 'inp', 't', 't', P['W1'], P['L1'], 'input pair: weak inversion at 19 uA (gm1 325 uS); 60 um2 for flicker, 5u fingers (wider fingers shift Vth)', ng=P['ng1'])
    s.pmos('M2', 'b', 'inn', 't', 't', P['W1'], P['L1'], 'input pair, matched to M1', ng=P['ng1'])
    s.nmos('M3', 'a', 'c', 'vss', 'vss', P['W3'], P['L3'], 'load 19 uA: gate on C (CM diode through R); L 2u keeps its flicker and gm low against M1', ng=8)
    s.nmos('M4', 'b', 'c', 'vss', 'vss', P['W3'], P['L3'], 'load, matched to M3', ng=8)
    s.rppd('RA1', 'a', 'ra', 'vss', P['Rw'], P['R1l'], 'R = 6.8 kohm: Gm = gm1 R gm5 near 210 uS; the pole at A sets the ph1 phase margin')
    s.rppd('RA2', 'ra', 'c', 'vss', P['Rw'], P['R2l'], '3R: in series at hs 0, so 4R with a quarter of the current (design review R6)')
    s.rppd('RB1', 'b', 'rb', 'vss', P['Rw'], P['R1l'], 'R, matched to RA1')
    s.rppd('RB2', 'rb', 'c', 'vss', P['Rw'], P['R2l'], '3R, matched to RA2')
    s.nmos('MSA', 'ra', 'hs', 'c', 'vss', P['Wsw'], '0.13u', 'shorts 3R at hs 1; carries no DC current at balance')
    s.nmos('MSB', 'rb', 'hs', 'c', 'vss', P['Wsw'], '0.13u', 'shorts 3R at hs 1')
    s.nmos('M5', 'da', 'a', 'vss', 'vss', P['W5'], P['L3'], 'output mirror of M3, 1:2 (9.5 uA): four 1u fingers, half of M3, so its gate adds little to node A', ng=4)
    s.nmos('M6', 'db', 'b', 'vss', 'vss', P['W5'], P['L3'], 'output mirror of M4, 1:2', ng=4)
    s.nmos('M5C', 'outp', 'vbc', 'da', 'vss', P['W5c'], P['L5c'], 'NMOS output cascode: NMOS ro alone gives too little gain', ng=2)
    s.nmos('M6C', 'outn', 'vbc', 'db', 'vss', P['W5c'], P['L5c'], 'NMOS output cascode', ng=2)
    s.pmos('MFP', 'pp', 'yf', 'vdd', 'vdd', P['Wf'], P['Lo'], 'fixed output source 7 uA: 3x MYF, a replica of M5 / 4; weak inversion, VSD about 0.2 V; L 2u for flicker', ng=6)
    s.pmos('MFN', 'pn', 'yf', 'vdd', 'vdd', P['Wf'], P['Lo'], 'fixed output source, matched to MFP', ng=6)
    s.pmos('MCP', 'pp', 'y', 'vdd', 'vdd', P['Wc'], P['Lc'], 'CM-loop output source 2.4 uA; small, so the CM loop pole at y stays above its crossover with no load', ng=2)
    s.pmos('MCN', 'pn', 'y', 'vdd', 'vdd', P['Wc'], P['Lc'], 'CM-loop output source, matched to MCP', ng=2)
    s.pmos('MYF', 'yf', 'yf', 'vdd', 'vdd', P['Wyf'], P['Lo'], 'diode for the fixed sources, one third of MFP', ng=2)
    s.nmos('MTF', 'tf', 'c', 'vss', 'vss', P['Wt'], P['L3'], 'replica of M5 / 4 (one of its four fingers) feeding MYF')
    s.nmos('MTFC', 'yf', 'vbc', 'tf', 'vss', '4u', P['L5c'], 'cascode of MTF, one finger like M5C: MTF then sits at the VDS of M5 (DIBL would add 18%)')
    s.pmos('MQP', 'outp', 'vbp', 'pp', 'vdd', P['Wq'], P['Lq'], 'PMOS output cascode: with the NMOS one, Rout about 5 Mohm', ng=8)
    s.pmos('MQN', 'outn', 'vbp', 'pn', 'vdd', P['Wq'], P['Lq'], 'PMOS output cascode', ng=8)
    s.pmos('MY', 'y', 'y', 'vdd', 'vdd', P['Wy'], P['Lc'], 'CM loop diode, equal to MCP: carries the vcmo halves of both sense pairs (M5 / 4 at balance)', ng=2)
    s.pmos('MX', 'x', 'x', 'vdd', 'vdd', P['Wx'], P['Lc'], 'diode on the output halves of the sense pairs, as MY', ng=2)
    s.nmos('MSP', 'x', 'outp', 'sp', 'vss', P['Wa'], P['La'], 'CM sense pair 1: outp against vcmo; 4u wide keeps VGS low for the tail')
    s.nmos('MSR1', 'y', 'vcmo', 'sr1', 'vss', P['Wa'], P['La'], 'CM sense pair 1: vcmo side')
    s.nmos('MSN', 'x', 'outn', 'sn', 'vss', P['Wa'], P['La'], 'CM sense pair 2: outn against vcmo')
    s.nmos('MSR2', 'y', 'vcmo', 'sr2', 'vss', P['Wa'], P['La'], 'CM sense pair 2: vcmo side')
    s.rppd('RDP', 'sp', 't1', 'vss', '0.5u', rdl, 'degeneration 30 kohm: sense range about +/-0.2 V per side')
    s.rppd('RDR1', 'sr1', 't1', 'vss', '0.5u', rdl, 'degeneration 30 kohm: sense range about +/-0.2 V per side')
    s.rppd('RDN', 'sn', 't2', 'vss', '0.5u', rdl, 'degeneration 30 kohm: sense range about +/-0.2 V per side')
    s.rppd('RDR2', 'sr2', 't2', 'vss', '0.5u', rdl, 'degeneration 30 kohm: sense range about +/-0.2 V per side')
    s.nmos('MT1', 't1', 'c', 'vss', 'vss', P['Wt'], P['L3'], 'sense pair 1 tail: one finger like each of the four of M5, so the loop balances where the sources carry M5 current')
    s.nmos('MT2', 't2', 'c', 'vss', 'vss', P['Wt'], P['L3'], 'sense pair 2 tail, as MT1')
    s.nmos('MT3', 'vbp', 'rc', 'vss', 'vss', P['Wbc'], P['Lbc'], 'PMOS cascode bias leg: mirror of MBC, near 1 uA at both speeds')
    s.rppd('RP', 'vdd', 'rp', 'vss', '0.5u', rpl, 'RP 145 kohm: VSD of the output sources is about I RP (0.2 V at tt), PTAT like their saturation voltage')
    s.pmos('MPD', 'vbp', 'vbp', 'rp', 'vdd', P['Wpd'], P['Lpd'], 'PMOS cascode bias diode, near the density of the cascodes')
    s.pmos('MPB', 'vbc', 'ib', 'vdd', 'vdd', u, lp, 'cascode bias leg: 1 uA at hs 1 (one unit)', m=P['mBC'])
    s.pmos('MPBL', 'vbc', 'ib', 'sl', 'vdd', u, lp, 'two more units at hs 0: the leg stays near 1 uA, so the cascode VDS do not shrink with the current', m=2)
    s.pmos('MSL', 'sl', 'hs', 'vdd', 'vdd', '2u', '0.13u', 'on at hs 0 only')
    s.rppd('RC', 'vbc', 'rc', 'vss', '0.5u', rcl, 'RC 140 kohm: VDS of M5 is about I RC (0.2 V at tt), PTAT like its saturation voltage')
    s.nmos('MBC', 'rc', 'rc', 'vss', 'vss', P['Wbc'], P['Lbc'], 'NMOS cascode bias diode, near the density of the cascodes')
    s.write(path, cols=2, dx=1600)
    sym(path.replace('.sch', '.sym'), s.ports)
if __name__ == '__main__':
    build(P)
