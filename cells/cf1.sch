v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cf1: first-integrator feedback capacitor of one side, with its reset switch} 0 -200 0 0 0.3 0.3 {}
T {Cf1 = 24 Cu = 2.4 pF: Cf1/Cs = 24/15 puts I1 at 13.33 mV a unit} 0 -175 0 0 0.2 0.2 {}
T {24 units in parallel, the DAC1 unit: 8.2 um square, 102 fF} 260 60 0 0 0.15 0.15 {}
T {reset to vcmi: clears the differential charge,} 40 160 0 0 0.15 0.15 {}
T {keeps the common mode of operation} 40 178 0 0 0.15 0.15 {}
N 40 -60 120 -60 {lab=a}
N 120 -60 300 -60 {lab=a}
N 300 -60 300 -30 {lab=a}
N 120 -60 120 70 {lab=a}
N 300 30 300 60 {lab=b}
N 300 60 420 60 {lab=b}
N 120 130 120 160 {lab=vr}
N 40 160 120 160 {lab=vr}
N 40 100 80 100 {lab=rst}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 420 60 0 0 {name=p2 lab=b}
C {ipin.sym} 40 100 0 0 {name=p3 lab=rst}
C {ipin.sym} 40 160 0 0 {name=p4 lab=vr}
C {iopin.sym} 40 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 -110 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C[23:0] model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l1 lab=vss}
