v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: double-pair dynamic comparator, decision held until reset} 0 -420 0 0 0.4 0.4 {}
T {The inputs keep their channel in both clock states; at the ck rise the charge on zx and zy lifts x and y into saturation.} 0 -380 0 0 0.2 0.2 {}
T {x side: inp, refn} 300 240 0 0 0.2 0.2 {}
T {y side: inn, refp} 640 240 0 0 0.2 0.2 {}
T {inputs 4u/2u: 8 um2,} 140 140 0 0 0.15 0.15 {}
T {offset 4 mV rms} 140 155 0 0 0.15 0.15 {}
T {switch 4u/0.5u: matched} 180 60 0 0 0.15 0.15 {}
T {100 fF: x to 0.45 V} 200 0 0 0 0.15 0.15 {}
T {cross NMOS 3u/0.5u} 300 -95 0 0 0.15 0.15 {}
T {cross PMOS 1.5u/0.3u: off} 220 -250 0 0 0.15 0.15 {}
T {until the outputs dip} 220 -238 0 0 0.15 0.15 {}
T {precharge 1u:} 230 -180 0 0 0.15 0.15 {}
T {reset in 2 ns} 230 -168 0 0 0.15 0.15 {}
T {1.2u/0.6u, L 0.5u: threshold 0.35 V,} 860 -20 0 0 0.15 0.15 {}
T {no glitch while both outputs dip;} 860 -5 0 0 0.15 0.15 {}
T {equal loads: no memory} 860 10 0 0 0.15 0.15 {}
N 200 -260 1140 -260 {lab=vdd}
N 200 280 1140 280 {lab=vss}
N 320 -230 320 -260 {lab=vdd}
N 440 -230 440 -260 {lab=vdd}
N 660 -230 660 -260 {lab=vdd}
N 780 -230 780 -260 {lab=vdd}
N 960 -230 960 -260 {lab=vdd}
N 1120 -230 1120 -260 {lab=vdd}
N 320 210 320 280 {lab=vss}
N 440 210 440 280 {lab=vss}
N 660 210 660 280 {lab=vss}
N 780 210 780 280 {lab=vss}
N 960 250 960 280 {lab=vss}
N 1120 250 1120 280 {lab=vss}
N 320 -170 320 -140 {lab=ox}
N 320 -140 440 -140 {lab=ox}
N 440 -170 440 -140 {lab=ox}
N 440 -140 440 -130 {lab=ox}
N 440 -130 440 -110 {lab=ox}
N 440 -130 580 -130 {lab=ox}
N 620 -200 580 -200 {lab=ox}
N 580 -200 580 -130 {lab=ox}
N 580 -130 580 -80 {lab=ox}
N 620 -80 580 -80 {lab=ox}
N 580 -80 580 250 {lab=ox}
N 580 250 880 250 {lab=ox}
N 880 250 880 160 {lab=ox}
N 880 160 920 160 {lab=ox}
N 780 -170 780 -140 {lab=oy}
N 780 -140 660 -140 {lab=oy}
N 660 -170 660 -150 {lab=oy}
N 660 -150 660 -140 {lab=oy}
N 660 -140 660 -110 {lab=oy}
N 480 -200 540 -200 {lab=oy}
N 540 -200 540 -150 {lab=oy}
N 540 -150 540 -80 {lab=oy}
N 480 -80 540 -80 {lab=oy}
N 540 -150 660 -150 {lab=oy}
N 780 -140 920 -140 {lab=oy}
N 440 -50 440 -20 {lab=zx}
N 440 -20 440 10 {lab=zx}
N 360 -10 360 -20 {lab=zx}
N 360 -20 440 -20 {lab=zx}
N 660 -50 660 -20 {lab=zy}
N 660 -20 660 10 {lab=zy}
N 740 -10 740 -20 {lab=zy}
N 740 -20 660 -20 {lab=zy}
N 440 70 440 120 {lab=x}
N 440 120 440 150 {lab=x}
N 320 150 320 120 {lab=x}
N 320 120 440 120 {lab=x}
N 660 70 660 120 {lab=y}
N 660 120 660 150 {lab=y}
N 780 150 780 120 {lab=y}
N 780 120 660 120 {lab=y}
N 920 -200 920 -140 {lab=oy}
N 920 -140 920 -80 {lab=oy}
N 960 -170 960 -140 {lab=lo}
N 960 -140 960 -110 {lab=lo}
N 960 -140 1040 -140 {lab=lo}
N 1040 -140 1080 -140 {lab=lo}
N 1080 -200 1080 -140 {lab=lo}
N 1080 -140 1080 -80 {lab=lo}
N 1040 -140 1040 -20 {lab=lo}
N 1040 -20 1240 -20 {lab=lo}
N 1120 -170 1120 -140 {lab=lob}
N 1120 -140 1120 -110 {lab=lob}
N 1120 -140 1240 -140 {lab=lob}
N 920 100 920 160 {lab=ox}
N 920 160 920 220 {lab=ox}
N 960 130 960 160 {lab=hi}
N 960 160 960 190 {lab=hi}
N 960 160 1040 160 {lab=hi}
N 1040 160 1080 160 {lab=hi}
N 1080 100 1080 160 {lab=hi}
N 1080 160 1080 220 {lab=hi}
N 1040 160 1040 60 {lab=hi}
N 1040 60 1240 60 {lab=hi}
N 1120 130 1120 160 {lab=hib}
N 1120 160 1120 190 {lab=hib}
N 1120 160 1240 160 {lab=hib}
C {iopin.sym} 200 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 280 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 60 -100 0 0 {name=p4 lab=inn}
C {ipin.sym} 60 -80 0 0 {name=p5 lab=refp}
C {ipin.sym} 60 -60 0 0 {name=p6 lab=refn}
C {ipin.sym} 60 -40 0 0 {name=p7 lab=ck}
C {opin.sym} 1240 60 0 0 {name=p8 lab=hi}
C {opin.sym} 1240 -20 0 0 {name=p9 lab=lo}
C {opin.sym} 1240 160 0 0 {name=p10 lab=hib}
C {opin.sym} 1240 -140 0 0 {name=p11 lab=lob}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 1 {name=l1 lab=ck}
C {lab_pin.sym} 320 -200 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 1 {name=M7 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -200 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M8 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -200 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 780 -200 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -80 0 1 {name=M5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -80 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=M6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 40 0 1 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 440 40 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 40 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 660 40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 20 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 50 0 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 20 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 1 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 180 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 320 180 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 180 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 180 0 1 {name=l17 lab=refn}
C {lab_pin.sym} 440 180 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 180 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 0 {name=l19 lab=refp}
C {lab_pin.sym} 660 180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 180 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 180 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 780 180 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -200 0 0 {name=M13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -200 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -80 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -80 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 960 -50 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -80 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 -50 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=M17 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 960 70 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 220 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 220 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1120 70 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l34 lab=vss}
