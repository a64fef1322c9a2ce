v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elemend    elemmux element 0 or 15: mux and drive} 100 -440 0 0 0.4 0.4 {}
T {vb follows l unless j is here, cb if it is (s = cal); v is its complement.} 100 -400 0 0 0.25 0.25 {}
C {iopin.sym} 100 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 310 0 0 {name=p3 lab=s}
C {opin.sym} 1200 640 0 0 {name=p4 lab=sb}
N 100 310 580 310 {lab=s}
N 580 240 620 240 {lab=s}
N 580 380 620 380 {lab=s}
N 580 240 580 310 {lab=s}
N 580 310 580 380 {lab=s}
N 580 380 580 480 {lab=s}
N 660 270 660 310 {lab=sb}
N 660 310 660 350 {lab=sb}
N 660 310 760 310 {lab=sb}
N 760 310 760 560 {lab=sb}
N 760 560 1200 560 {lab=sb}
N 1200 560 1200 640 {lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 240 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 660 210 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 380 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 380 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 660 410 2 0 {name=l4 lab=vss}
T {sb: two mux gates here, one in the neighbour} 600 420 0 0 0.2 0.2 {}
C {ipin.sym} 1390 -140 1 0 {name=p5 lab=l}
C {ipin.sym} 1670 -140 1 0 {name=p6 lab=cb}
C {opin.sym} 2040 40 0 0 {name=p7 lab=v}
C {opin.sym} 2040 240 0 0 {name=p8 lab=vb}
N 1320 -30 1320 -60 {lab=l}
N 1320 -60 1390 -60 {lab=l}
N 1390 -60 1460 -60 {lab=l}
N 1460 -60 1460 -30 {lab=l}
N 1390 -140 1390 -60 {lab=l}
N 1600 -30 1600 -60 {lab=cb}
N 1600 -60 1670 -60 {lab=cb}
N 1670 -60 1740 -60 {lab=cb}
N 1740 -60 1740 -30 {lab=cb}
N 1670 -140 1670 -60 {lab=cb}
N 580 480 1400 480 {lab=s}
N 1400 480 1540 480 {lab=s}
N 1400 480 1400 0 {lab=s}
N 1400 0 1420 0 {lab=s}
N 1540 480 1540 0 {lab=s}
N 1540 0 1560 0 {lab=s}
N 1200 560 1260 560 {lab=sb}
N 1260 560 1680 560 {lab=sb}
N 1260 560 1260 0 {lab=sb}
N 1260 0 1280 0 {lab=sb}
N 1680 560 1680 0 {lab=sb}
N 1680 0 1700 0 {lab=sb}
N 1320 30 1320 60 {lab=vb}
N 1320 60 1460 60 {lab=vb}
N 1460 30 1460 60 {lab=vb}
N 1460 60 1600 60 {lab=vb}
N 1600 30 1600 60 {lab=vb}
N 1600 60 1740 60 {lab=vb}
N 1740 30 1740 60 {lab=vb}
N 1740 60 1840 60 {lab=vb}
N 1840 -60 1840 60 {lab=vb}
N 1840 60 1840 140 {lab=vb}
N 1840 -60 1880 -60 {lab=vb}
N 1840 140 1880 140 {lab=vb}
N 1840 140 1840 240 {lab=vb}
N 1840 240 2040 240 {lab=vb}
N 1920 -30 1920 40 {lab=v}
N 1920 40 1920 110 {lab=v}
N 1920 40 2040 40 {lab=v}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 2 0 {name=l5 lab=vss}
T {mux gates 0.5u: 30 fF in 0.2 ns at ss_cold} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 0 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 0 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 0 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 0 2 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -60 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -60 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1920 -90 2 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 140 0 0 {name=MO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 140 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 1920 170 2 0 {name=l12 lab=vss}
T {v: 30 fF of switch gate in 0.3 ns at ss_cold} 1940 180 0 0 0.2 0.2 {}
