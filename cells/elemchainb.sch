v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elemchainb    elemmux thermometer stage, tb node: tb = s ? 0 : tbin} 100 -420 0 0 0.4 0.4 {}
T {tbin is the inverter output of the stage above, so the ripple is rebuffered at every stage.} 100 -380 0 0 0.25 0.25 {}
C {iopin.sym} 100 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -200 0 0 {name=p3 lab=sb}
C {ipin.sym} 100 -60 0 0 {name=p4 lab=tbin}
C {ipin.sym} 100 220 0 0 {name=p5 lab=s}
C {opin.sym} 880 0 0 0 {name=p6 lab=t}
C {opin.sym} 880 160 0 0 {name=p7 lab=tb}
N 100 -60 320 -60 {lab=tbin}
N 320 -60 460 -60 {lab=tbin}
N 320 -60 320 -30 {lab=tbin}
N 460 -60 460 -30 {lab=tbin}
N 320 30 320 60 {lab=tb}
N 320 60 460 60 {lab=tb}
N 460 30 460 60 {lab=tb}
N 460 60 600 60 {lab=tb}
N 600 60 600 110 {lab=tb}
N 600 60 660 60 {lab=tb}
N 660 -60 660 60 {lab=tb}
N 660 -60 720 -60 {lab=tb}
N 660 60 720 60 {lab=tb}
N 660 60 660 160 {lab=tb}
N 660 160 880 160 {lab=tb}
N 760 -30 760 0 {lab=t}
N 760 0 760 30 {lab=t}
N 760 0 880 0 {lab=t}
N 100 -200 240 -200 {lab=sb}
N 240 -200 240 0 {lab=sb}
N 240 0 280 0 {lab=sb}
N 100 220 400 220 {lab=s}
N 400 220 540 220 {lab=s}
N 400 220 400 0 {lab=s}
N 400 0 420 0 {lab=s}
N 540 140 540 220 {lab=s}
N 540 140 560 140 {lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 2 0 {name=l1 lab=vss}
T {pass while j is not here} 220 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 140 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 140 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 600 170 2 0 {name=l4 lab=vss}
T {tb = 0 where j is} 620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -60 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 760 -90 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 60 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 760 90 2 0 {name=l8 lab=vss}
T {drives the next stage and four mux gates: 0.3 ns a stage at ss_cold} 780 100 0 0 0.2 0.2 {}
