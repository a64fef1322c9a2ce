v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv: inverter for the biquad's shared inverted phases} 0 -160 0 0 0.3 0.3 {}
T {PMOS twice the NMOS: threshold near mid-rail; drives up to eight passgate PMOS gates, about 30 fF} 0 -135 0 0 0.15 0.15 {}
N 40 0 80 0 {lab=a}
N 80 -40 80 0 {lab=a}
N 80 0 80 40 {lab=a}
N 120 -10 120 0 {lab=y}
N 120 0 120 10 {lab=y}
N 120 0 200 0 {lab=y}
C {ipin.sym} 40 0 0 0 {name=p1 lab=a}
C {opin.sym} 200 0 0 0 {name=p2 lab=y}
C {iopin.sym} 40 -100 0 1 {name=p3 lab=vdd}
C {iopin.sym} 40 100 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -40 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
