v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elemchain    elemmux thermometer stage, t node: t = s ? 1 : tin} 100 -420 0 0 0.4 0.4 {}
T {tin is the inverter output of the stage above, so the ripple is rebuffered at every stage.} 100 -380 0 0 0.25 0.25 {}
C {iopin.sym} 100 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -200 0 0 {name=p3 lab=sb}
C {ipin.sym} 100 -60 0 0 {name=p4 lab=tin}
C {ipin.sym} 100 140 0 0 {name=p5 lab=s}
C {opin.sym} 880 0 0 0 {name=p6 lab=tb}
C {opin.sym} 880 160 0 0 {name=p7 lab=t}
N 100 -60 320 -60 {lab=tin}
N 320 -60 460 -60 {lab=tin}
N 320 -60 320 -30 {lab=tin}
N 460 -60 460 -30 {lab=tin}
N 320 30 320 60 {lab=t}
N 320 60 460 60 {lab=t}
N 460 30 460 60 {lab=t}
N 460 60 600 60 {lab=t}
N 600 -90 600 60 {lab=t}
N 600 60 660 60 {lab=t}
N 660 -60 660 60 {lab=t}
N 660 -60 720 -60 {lab=t}
N 660 60 720 60 {lab=t}
N 660 60 660 160 {lab=t}
N 660 160 880 160 {lab=t}
N 760 -30 760 0 {lab=tb}
N 760 0 760 30 {lab=tb}
N 760 0 880 0 {lab=tb}
N 100 -200 240 -200 {lab=sb}
N 240 -200 560 -200 {lab=sb}
N 560 -200 560 -120 {lab=sb}
N 240 -200 240 0 {lab=sb}
N 240 0 280 0 {lab=sb}
N 100 140 400 140 {lab=s}
N 400 140 400 0 {lab=s}
N 400 0 420 0 {lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 2 0 {name=l1 lab=vss}
T {pass while j is not here} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -120 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 -150 2 0 {name=l4 lab=vdd}
T {t = 1 where j is} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -60 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 760 -90 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 60 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 760 90 2 0 {name=l8 lab=vss}
T {drives the next stage and four mux gates: 0.3 ns a stage at ss_cold} 780 100 0 0 0.2 0.2 {}
