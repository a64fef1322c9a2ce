v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passgate: NMOS and PMOS switch, on while en is high and enb low} 0 -200 0 0 0.3 0.3 {}
T {The biquad's switches share one inverted phase per enable.} 0 -175 0 0 0.2 0.2 {}
T {2u/0.3u: 14 kohm at 0.6 V, ss_cold; L 0.3u sits below the short-channel Vt rise} 80 120 0 0 0.15 0.15 {}
T {upper half of the range (0.7 V and up)} 280 120 0 0 0.15 0.15 {}
N 40 -60 120 -60 {lab=a}
N 120 -60 320 -60 {lab=a}
N 120 -60 120 -30 {lab=a}
N 320 -60 320 -30 {lab=a}
N 120 30 120 60 {lab=b}
N 120 60 320 60 {lab=b}
N 320 30 320 60 {lab=b}
N 320 60 420 60 {lab=b}
N 40 0 80 0 {lab=en}
N 240 0 280 0 {lab=enb}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 420 60 0 0 {name=p2 lab=b}
C {ipin.sym} 40 0 0 0 {name=p3 lab=en}
C {ipin.sym} 240 0 0 0 {name=p4 lab=enb}
C {iopin.sym} 40 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -110 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l2 lab=vdd}
