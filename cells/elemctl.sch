v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elemctl    elemmux phase gates, chop line and reference drive} 100 -440 0 0 0.4 0.4 {}
T {cb (vb of element j) and v16 pass par outside ph1; in ph1 cb is 1 and v16 is 0, both on vcm.} 100 -400 0 0 0.25 0.25 {}
T {g2 is two gates after ph2, so at the end of ph2 the top plates let go before the reference rails.} 100 -370 0 0 0.25 0.25 {}
C {iopin.sym} 100 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 0 0 0 {name=p3 lab=ph1}
C {ipin.sym} 100 600 0 0 {name=p4 lab=rst}
C {ipin.sym} 100 1100 0 0 {name=p5 lab=ph2}
C {ipin.sym} 100 -200 0 0 {name=p6 lab=par}
C {opin.sym} 900 -20 0 0 {name=p7 lab=cb}
C {opin.sym} 940 400 1 0 {name=p8 lab=v16}
C {opin.sym} 1160 220 0 0 {name=p9 lab=vb16}
C {opin.sym} 900 580 0 0 {name=p10 lab=g1}
C {opin.sym} 900 760 0 0 {name=p11 lab=rstb}
C {opin.sym} 1300 600 0 0 {name=p12 lab=h1b}
C {opin.sym} 1100 1130 0 0 {name=p13 lab=g2b}
C {opin.sym} 1100 1400 0 0 {name=p14 lab=g2}
N 100 0 240 0 {lab=ph1}
N 240 -80 240 0 {lab=ph1}
N 240 0 240 80 {lab=ph1}
N 240 -80 280 -80 {lab=ph1}
N 240 80 280 80 {lab=ph1}
N 320 -50 320 0 {lab=ph1b}
N 320 0 320 50 {lab=ph1b}
N 320 0 480 0 {lab=ph1b}
N 480 -80 480 0 {lab=ph1b}
N 480 -80 540 -80 {lab=ph1b}
N 480 -180 480 -80 {lab=ph1b}
N 480 -180 760 -180 {lab=ph1b}
N 760 -180 760 -120 {lab=ph1b}
N 760 -120 780 -120 {lab=ph1b}
N 480 0 480 160 {lab=ph1b}
N 480 160 540 160 {lab=ph1b}
N 580 -110 580 -140 {lab=par}
N 580 -140 700 -140 {lab=par}
N 700 -140 700 -110 {lab=par}
N 580 -50 580 -20 {lab=cb}
N 580 -20 700 -20 {lab=cb}
N 700 -50 700 -20 {lab=cb}
N 700 -20 820 -20 {lab=cb}
N 820 -90 820 -20 {lab=cb}
N 820 -20 900 -20 {lab=cb}
N 580 130 580 100 {lab=par}
N 580 100 700 100 {lab=par}
N 700 100 700 130 {lab=par}
N 580 190 580 220 {lab=v16}
N 580 220 700 220 {lab=v16}
N 700 190 700 220 {lab=v16}
N 700 220 820 220 {lab=v16}
N 820 220 820 250 {lab=v16}
N 820 220 940 220 {lab=v16}
N 940 220 980 220 {lab=v16}
N 940 220 940 400 {lab=v16}
N 980 140 980 220 {lab=v16}
N 980 220 980 300 {lab=v16}
N 980 140 1020 140 {lab=v16}
N 980 300 1020 300 {lab=v16}
N 1060 170 1060 220 {lab=vb16}
N 1060 220 1060 270 {lab=vb16}
N 1060 220 1160 220 {lab=vb16}
C {lab_pin.sym} 580 -140 0 0 {name=l1 lab=par}
C {lab_pin.sym} 580 100 0 0 {name=l2 lab=par}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -110 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 320 110 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -80 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -80 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 660 -80 0 0 {name=l9 lab=ph1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -150 2 0 {name=l11 lab=vdd}
T {cb to 1 in ph1} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 160 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 160 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l14 lab=ph1}
T {par passes 30 fF in 0.3 ns} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 280 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 310 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 780 280 0 0 {name=l17 lab=ph1}
T {v16 to 0 in ph1} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 140 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 110 2 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 300 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1060 330 2 0 {name=l21 lab=vss}
N 100 600 240 600 {lab=rst}
N 240 520 240 600 {lab=rst}
N 240 600 240 680 {lab=rst}
N 240 520 280 520 {lab=rst}
N 240 680 280 680 {lab=rst}
N 320 550 320 600 {lab=rstb}
N 320 600 320 650 {lab=rstb}
N 320 600 480 600 {lab=rstb}
N 480 520 480 600 {lab=rstb}
N 480 520 540 520 {lab=rstb}
N 480 600 480 760 {lab=rstb}
N 480 760 900 760 {lab=rstb}
N 580 490 580 460 {lab=ph1}
N 580 460 700 460 {lab=ph1}
N 700 460 700 490 {lab=ph1}
N 580 550 580 580 {lab=g1}
N 580 580 700 580 {lab=g1}
N 700 550 700 580 {lab=g1}
N 700 580 820 580 {lab=g1}
N 820 580 820 610 {lab=g1}
N 820 580 900 580 {lab=g1}
N 1060 550 1060 600 {lab=h1b}
N 1060 600 1060 650 {lab=h1b}
N 1060 600 1200 600 {lab=h1b}
N 1200 600 1200 650 {lab=h1b}
N 1200 600 1300 600 {lab=h1b}
N 1000 520 1020 520 {lab=rst}
N 1000 680 1020 680 {lab=rst}
N 1000 520 1000 600 {lab=rst}
N 1000 600 1000 680 {lab=rst}
C {lab_pin.sym} 580 460 0 0 {name=l25 lab=ph1}
C {lab_pin.sym} 1000 600 0 0 {name=l26 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 520 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 490 2 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 680 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 710 2 0 {name=l30 lab=vss}
T {rstb: two reset rail gates} 240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 520 2 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 520 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l33 lab=rst}
T {g1 = ph1 and not rst: ph1 passed to the bootsw enables} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 640 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 670 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 780 640 0 0 {name=l36 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 460 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1060 430 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 460 0 0 {name=l24 lab=ph1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 520 2 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 680 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 710 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 680 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 680 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 1200 710 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 1160 680 0 0 {name=l43 lab=ph1}
T {h1b = nor(ph1, rst): two 8u/0.3u vcm rail gates, 50 fF} 1000 740 0 0 0.2 0.2 {}
N 100 1100 240 1100 {lab=ph2}
N 240 1020 240 1100 {lab=ph2}
N 240 1100 240 1180 {lab=ph2}
N 240 1020 280 1020 {lab=ph2}
N 240 1180 280 1180 {lab=ph2}
N 320 1050 320 1100 {lab=ph2b}
N 320 1100 320 1150 {lab=ph2b}
N 320 1100 480 1100 {lab=ph2b}
N 480 960 480 1100 {lab=ph2b}
N 480 960 580 960 {lab=ph2b}
N 480 1100 480 1200 {lab=ph2b}
N 480 1200 580 1200 {lab=ph2b}
N 620 990 620 1030 {lab=g2m}
N 620 1090 620 1130 {lab=g2}
N 620 1130 620 1170 {lab=g2}
N 620 1130 760 1130 {lab=g2}
N 760 1130 760 1170 {lab=g2}
N 760 1130 880 1130 {lab=g2}
N 880 1130 900 1130 {lab=g2}
N 880 1130 880 1400 {lab=g2}
N 880 1400 1100 1400 {lab=g2}
N 900 1050 900 1130 {lab=g2}
N 900 1130 900 1210 {lab=g2}
N 900 1050 940 1050 {lab=g2}
N 900 1210 940 1210 {lab=g2}
N 980 1080 980 1130 {lab=g2b}
N 980 1130 980 1180 {lab=g2b}
N 980 1130 1100 1130 {lab=g2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 320 990 2 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1180 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 320 1210 2 0 {name=l47 lab=vss}
T {ph2b: the g2 gate only} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 960 2 0 {name=l48 lab=vdd}
C {lab_pin.sym} 620 930 2 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1060 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1060 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=l51 lab=rst}
T {g2 = nor(ph2b, rst): two 16u rail NMOS gates, 50 fF, in 0.5 ns} 640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1200 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 620 1230 2 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1200 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 760 1230 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 1200 0 0 {name=l56 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1050 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1050 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 1020 2 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1210 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1210 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 1240 2 0 {name=l60 lab=vss}
T {g2b: two 16u rail PMOS gates, one gate after g2} 920 1260 0 0 0.2 0.2 {}
