v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac2: one level of DAC2, a tap switch} 0 -260 0 0 0.4 0.4 {}
T {on while hi (hi<p-1>) and lo (lo<p>) are both 1: one level for a thermometer code, none in reset} 0 -220 0 0 0.2 0.2 {}
T {4u/0.3u: 13 kohm a pair at 0.6 V, ss_cold;} 140 -170 0 0 0.15 0.15 {}
T {L 0.3u below the short-channel Vt rise} 140 -158 0 0 0.15 0.15 {}
N 100 -120 320 -120 {lab=tap}
N 320 -120 520 -120 {lab=tap}
N 320 -120 320 -90 {lab=tap}
N 520 -120 520 -90 {lab=tap}
N 320 -30 320 10 {lab=n}
N 520 -30 520 10 {lab=p}
N 320 70 320 120 {lab=out}
N 320 120 520 120 {lab=out}
N 520 70 520 120 {lab=out}
N 520 120 700 120 {lab=out}
N 100 -60 280 -60 {lab=hi}
N 100 40 280 40 {lab=lo}
C {iopin.sym} 100 -180 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -160 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 -120 0 1 {name=p3 lab=tap}
C {iopin.sym} 700 120 0 0 {name=p4 lab=out}
C {ipin.sym} 100 -60 0 0 {name=p5 lab=hi}
C {ipin.sym} 100 40 0 0 {name=p6 lab=lo}
C {ipin.sym} 100 160 0 0 {name=p7 lab=hib}
C {ipin.sym} 100 180 0 0 {name=p8 lab=lob}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l3 lab=hib}
C {lab_pin.sym} 520 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 40 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l5 lab=lob}
C {lab_pin.sym} 520 40 0 1 {name=l6 lab=vdd}
