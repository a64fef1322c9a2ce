v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: switch with its own inverter, on while en is high} 0 -200 0 0 0.3 0.3 {}
T {int1's output short in reset: a few hundred fF at mid-rail} 0 -175 0 0 0.2 0.2 {}
T {2u/0.3u: 14 kohm at 0.6 V, ss_cold;} 250 90 0 0 0.15 0.15 {}
T {L 0.3u sits below the short-channel Vt rise} 250 108 0 0 0.15 0.15 {}
T {PMOS: the upper half of the range} 400 -110 0 0 0.15 0.15 {}
T {inverter: drives one PMOS gate, about 3 fF} 140 300 0 0 0.15 0.15 {}
N 40 -60 320 -60 {lab=a}
N 320 -60 320 -30 {lab=a}
N 320 -60 440 -60 {lab=a}
N 440 -60 440 -30 {lab=a}
N 320 30 320 60 {lab=b}
N 320 60 440 60 {lab=b}
N 440 30 440 60 {lab=b}
N 440 60 540 60 {lab=b}
N 40 220 60 220 {lab=en}
N 60 0 60 220 {lab=en}
N 60 0 280 0 {lab=en}
N 60 220 80 220 {lab=en}
N 80 180 80 220 {lab=en}
N 80 220 80 260 {lab=en}
N 120 210 120 220 {lab=enb}
N 120 220 120 230 {lab=enb}
N 120 220 380 220 {lab=enb}
N 380 0 380 220 {lab=enb}
N 380 0 400 0 {lab=enb}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 540 60 0 0 {name=p2 lab=b}
C {ipin.sym} 40 220 0 0 {name=p3 lab=en}
C {iopin.sym} 40 -140 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 -110 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 180 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 180 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=vdd}
