v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier on rppd with a start-up leg that lets go} 0 -300 0 0 0.3 0.3 {}
T {Weak inversion: I = n UT ln(8) / R, 0.67 uA at tt; the OTAs' gm tracks ln(K)/R, not temperature} 0 -275 0 0 0.2 0.2 {}
T {ib1 1 uA at hs 0, 4 uA at hs 1 (OTA1); ib2 3/7 of it (OTA2)} 0 -250 0 0 0.2 0.2 {}
T {core mirror 1:1, L 4u} 140 -200 0 0 0.15 0.15 {}
T {weak pull-up of st: ~0.1 uA} 540 -200 0 0 0.15 0.15 {}
T {core diode: 6 x 1u/4u, weak inversion, L 4u against DIBL} 0 330 0 0 0.15 0.15 {}
T {K = 8: n UT ln 8 = 70 mV across R} 230 350 0 0 0.15 0.15 {}
T {R = 115 kohm sets the core} 330 280 0 0 0.15 0.15 {}
T {start-up sense: pulls st low, ~0.8 uA} 440 330 0 0 0.15 0.15 {}
T {start-up leg, stacked: off leakage under 1% at ff_hot} 700 -120 0 0 0.15 0.15 {}
T {ib1: 7 units at hs 0, 21 more at hs 1} 860 -80 0 0 0.15 0.15 {}
T {ib2: 3 units, 9 more at hs 1} 1060 -80 0 0 0.15 0.15 {}
T {hs switch: drop well under 1 mV} 1140 290 0 0 0.15 0.15 {}
N 120 -70 120 40 {lab=ng}
N 120 40 120 70 {lab=ng}
N 80 100 80 40 {lab=ng}
N 80 40 120 40 {lab=ng}
N 120 40 280 40 {lab=ng}
N 280 40 480 40 {lab=ng}
N 480 40 880 40 {lab=ng}
N 880 40 980 40 {lab=ng}
N 980 40 1080 40 {lab=ng}
N 1080 40 1180 40 {lab=ng}
N 280 40 280 100 {lab=ng}
N 480 40 480 100 {lab=ng}
N 880 40 880 100 {lab=ng}
N 980 40 980 100 {lab=ng}
N 1080 40 1080 100 {lab=ng}
N 1180 40 1180 100 {lab=ng}
N 320 -70 320 -40 {lab=np}
N 320 -40 320 70 {lab=np}
N 80 -100 80 -40 {lab=np}
N 280 -100 280 -40 {lab=np}
N 80 -40 280 -40 {lab=np}
N 280 -40 320 -40 {lab=np}
N 320 -40 720 -40 {lab=np}
N 720 -40 720 -30 {lab=np}
N 520 -70 520 0 {lab=st}
N 520 0 520 70 {lab=st}
N 520 0 660 0 {lab=st}
N 660 0 680 0 {lab=st}
N 660 0 660 100 {lab=st}
N 660 100 680 100 {lab=st}
N 720 30 720 70 {lab=s3}
N 320 130 320 170 {lab=sr}
N 1020 130 1020 160 {lab=sw}
N 1020 160 1120 160 {lab=sw}
N 1120 160 1220 160 {lab=sw}
N 1220 130 1220 160 {lab=sw}
N 1120 160 1120 190 {lab=sw}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -170 0 1 {name=p2 lab=vss}
C {ipin.sym} 1000 300 0 0 {name=p3 lab=hs}
C {opin.sym} 1300 -20 0 0 {name=p4 lab=ib1}
C {opin.sym} 1300 10 0 0 {name=p5 lab=ib2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MS2 l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=4u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=4u w=1u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RS w=0.5u l=223.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MS1 l=4u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MS3 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MS4 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MO1 l=4u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l17 lab=ib1}
C {lab_pin.sym} 920 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MO1S l=4u w=1u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l20 lab=ib1}
C {lab_pin.sym} 1020 100 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MO2 l=4u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l22 lab=ib2}
C {lab_pin.sym} 1120 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MO2S l=4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=ib2}
C {lab_pin.sym} 1220 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MSW l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1080 220 0 0 {name=l29 lab=hs}
C {lab_wire.sym} 880 40 0 0 {name=l30 lab=ng}
C {lab_wire.sym} 720 -40 0 0 {name=l31 lab=np}
C {lab_wire.sym} 660 0 0 0 {name=l32 lab=st}
