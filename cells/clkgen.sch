v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} -1200 -640 0 0 0.3 0.3 {}
T {clkgen.sch    Clock phases, parity, reset and par_q} -1200 -610 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} -1200 -580 0 0 0.3 0.3 {}
T {Edges gather after each clk edge (clk_dev prints them). Held nodes are reset-forced static latches; every latch pair is clocked by non-overlapping phases.} -1200 -540 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -360 0 0 {name=p4 lab=rstn}
C {ipin.sym} -1200 0 0 0 {name=p3 lab=clk}
T {input buffer, r2 delay, ph1e, ckq} -700 -260 0 0 0.3 0.3 {}
N -700 -200 1100 -200 {}
C {lab_pin.sym} -700 -200 0 0 {name=l1 lab=vdd}
N -700 200 1100 200 {}
C {lab_pin.sym} -700 200 0 0 {name=l2 lab=vss}
N -1200 0 -640 0 {}
C {sg13g2_pr/rppd.sym} -640 30 0 0 {name=R0 w=0.5u l=1.67u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 kohm: damps the 2 nH} -740 70 0 0 0.15 0.15 {}
N -640 60 -540 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 -60 -540 60 {}
N -500 -30 -500 30 {}
N -500 -60 -500 -200 {}
N -500 60 -500 200 {}
N -500 0 -400 0 {}
C {lab_wire.sym} -450 0 0 0 {name=l3 lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -60 -400 60 {}
N -360 -30 -360 30 {}
N -360 -60 -360 -200 {}
N -360 60 -360 200 {}
T {cb, c: each about 20 fF of gates} -560 110 0 0 0.15 0.15 {}
N -450 0 -450 185 {}
N -450 185 -1000 185 {}
N -360 0 -300 0 {}
C {lab_wire.sym} -330 0 0 0 {name=l4 lab=c}
N -300 0 -300 170 {}
N -300 170 0 170 {}
N -300 170 -970 170 {}
C {lab_pin.sym} -200 -160 0 0 {name=l5 lab=ph2}
C {sg13g2_pr/rppd.sym} -200 -130 0 0 {name=R1 w=0.5u l=82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -200 -70 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -40 0 0 {name=l6 lab=vss}
T {42 kohm, 100 fF: ph2 to ph1 gap, 3 ns at ff_hot} -330 -20 0 0 0.15 0.15 {}
N -200 -100 -120 -100 {}
N -120 -100 -120 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reader: PMOS strong, trips on the falling RC near mid-rail} -140 100 0 0 0.15 0.15 {}
N -120 -60 -120 60 {}
N -80 -30 -80 30 {}
N -80 -60 -80 -200 {}
N -80 60 -80 200 {}
N -80 0 40 0 {}
C {lab_wire.sym} -60 0 0 0 {name=l7 lab=r2b}
N -40 0 -40 155 {}
N -40 155 -940 155 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 120 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 40 0 0 {name=l8 lab=vss}
N 80 -60 80 -200 {}
N 160 -60 160 -200 {}
N 80 -30 80 10 {}
N 80 -30 160 -30 {}
N 80 70 80 90 {}
N 80 120 80 200 {}
N 40 -60 40 40 {}
N 120 -60 120 -120 {}
N 120 -120 0 -120 {}
N 0 -120 0 120 {}
N 0 120 40 120 {}
N 0 170 0 120 {}
T {ph1e core: c and r2b} 20 210 0 0 0.15 0.15 {}
N 160 -30 260 -30 {}
C {lab_wire.sym} 200 -30 0 0 {name=l9 lab=ph1eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=M11 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ph1e driver: 1 pF, under 1 ns at ss_cold} 220 100 0 0 0.15 0.15 {}
N 260 -60 260 60 {}
N 300 -30 300 30 {}
N 300 -60 300 -200 {}
N 300 60 300 200 {}
N 300 0 340 0 {}
N 340 0 340 -170 {}
N 340 -170 3000 -170 {}
C {opin.sym} 3000 -170 0 0 {name=p5 lab=ph1e}
N 220 -30 220 140 {}
N 220 140 440 140 {}
N 440 140 440 120 {}
N 220 140 220 192 {}
N 220 192 -910 192 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 0 {name=l10 lab=vss}
N 520 -60 520 -200 {}
N 600 -60 600 -200 {}
N 520 -30 520 10 {}
N 520 -30 600 -30 {}
N 520 70 520 90 {}
N 520 120 520 200 {}
N 480 -60 480 40 {}
N 560 -60 560 -120 {}
N 560 -120 440 -120 {}
N 440 -120 440 120 {}
N 440 120 480 120 {}
N -850 -185 480 -185 {}
N 480 -185 480 -60 {}
T {ckq = ph1e core inverted, two light stages: moves with ph1e; low in reset} 420 210 0 0 0.15 0.15 {}
N 600 -30 700 -30 {}
C {lab_wire.sym} 640 -30 0 0 {name=l11 lab=ckqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 -60 700 60 {}
N 740 -30 740 30 {}
N 740 -60 740 -200 {}
N 740 60 740 200 {}
N 740 0 3000 0 {}
C {opin.sym} 3000 0 0 0 {name=p6 lab=ckq}
N 660 -30 660 178 {}
N 660 178 -880 178 {}
C {lab_wire.sym} -590 60 0 0 {name=l12 lab=clki}
C {lab_wire.sym} -160 -100 0 0 {name=l13 lab=nr2}
T {trunks: cb, c, r2b, ph1eb, ckqb, rstb} -1100 220 0 0 0.15 0.15 {}
N -1000 185 -1000 1920 {}
N -970 170 -970 2010 {}
N -940 155 -940 2060 {}
N -910 192 -910 2740 {}
N -880 178 -880 1780 {}
N -850 -185 -850 2790 {}
T {ph1 (falls after ph1e) and its parity copies} -700 340 0 0 0.3 0.3 {}
N -700 400 1500 400 {}
C {lab_pin.sym} -700 400 0 0 {name=l14 lab=vdd}
N -700 800 1500 800 {}
C {lab_pin.sym} -700 800 0 0 {name=l15 lab=vss}
N -1000 430 -640 430 {}
C {sg13g2_pr/rppd.sym} -640 460 0 0 {name=R2 w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -640 520 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -640 550 0 0 {name=l16 lab=vss}
T {24 kohm, 100 fF: ph1e leads ph1 by 1.5 ns at ff_hot} -760 570 0 0 0.15 0.15 {}
N -640 490 -540 490 {}
C {lab_wire.sym} -590 490 0 0 {name=l17 lab=ncs}
N -540 490 -540 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 540 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 660 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reader: NMOS strong, trips on the rising RC} -560 700 0 0 0.15 0.15 {}
N -540 540 -540 660 {}
N -500 570 -500 630 {}
N -500 540 -500 400 {}
N -500 660 -500 800 {}
N -500 600 -320 600 {}
C {lab_wire.sym} -420 600 0 0 {name=l18 lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 540 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 540 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 640 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 640 0 0 {name=l19 lab=vss}
T {ph1 core: cs and r2b} -340 810 0 0 0.15 0.15 {}
N -280 540 -280 400 {}
N -200 540 -200 400 {}
N -280 570 -280 610 {}
N -280 570 -200 570 {}
N -280 670 -280 690 {}
N -280 720 -280 800 {}
N -320 540 -320 640 {}
N -240 540 -240 480 {}
N -240 480 -360 480 {}
N -360 480 -360 720 {}
N -360 720 -320 720 {}
N -940 760 -360 760 {}
N -360 760 -360 720 {}
N -200 570 -100 570 {}
C {lab_wire.sym} -180 570 0 0 {name=l20 lab=ph1b}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 540 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 660 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 pF} -60 700 0 0 0.15 0.15 {}
N -100 540 -100 660 {}
N -60 570 -60 630 {}
N -60 540 -60 400 {}
N -60 660 -60 800 {}
N -60 600 -20 600 {}
N -20 600 -20 430 {}
N -20 430 3000 430 {}
C {opin.sym} 3000 430 0 0 {name=p7 lab=ph1}
N -150 570 -150 770 {}
N -150 770 80 770 {}
N 80 770 80 660 {}
N 80 770 360 770 {}
N 360 770 360 660 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M27 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 560 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=M29 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 660 0 0 {name=M30 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 560 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 480 0 0 {name=l22 lab=par}
C {lab_pin.sym} 160 660 0 0 {name=l23 lab=par}
T {ph1p0 = ph1 and not par: 0.5 pF, rises with ph1} 60 810 0 0 0.15 0.15 {}
N 120 480 120 400 {}
N 120 510 120 530 {}
N 120 590 120 630 {}
N 120 630 200 630 {}
N 120 660 120 800 {}
N 200 660 200 800 {}
N 80 560 80 660 {}
N 200 630 240 630 {}
N 240 630 240 785 {}
N 240 785 3000 785 {}
C {opin.sym} 3000 785 0 0 {name=p8 lab=ph1p0}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 480 0 0 {name=M31 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 560 0 0 {name=M32 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 660 0 0 {name=M33 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=M34 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 560 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 360 480 0 0 {name=l25 lab=parb}
C {lab_pin.sym} 440 660 0 0 {name=l26 lab=parb}
T {ph1p1 = ph1 and par} 340 810 0 0 0.15 0.15 {}
N 400 480 400 400 {}
N 400 510 400 530 {}
N 400 590 400 630 {}
N 400 630 480 630 {}
N 400 660 400 800 {}
N 480 660 480 800 {}
N 360 560 360 660 {}
N 480 630 3000 630 {}
C {opin.sym} 3000 630 0 0 {name=p9 lab=ph1p1}
T {ph2 (10 ns after ph1), its parity copies and clk_d} -700 940 0 0 0.3 0.3 {}
N -700 1000 1500 1000 {}
C {lab_pin.sym} -700 1000 0 0 {name=l27 lab=vdd}
N -700 1400 1500 1400 {}
C {lab_pin.sym} -700 1400 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -640 1030 0 0 {name=l29 lab=ph1}
C {sg13g2_pr/rppd.sym} -640 1060 0 0 {name=R3 w=0.5u l=159u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -640 1120 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} -640 1150 0 0 {name=l30 lab=vss}
T {82 kohm, 200 fF: ph1 to ph2 gap, 10 ns at ff_hot} -760 1170 0 0 0.15 0.15 {}
N -640 1090 -540 1090 {}
C {lab_wire.sym} -590 1090 0 0 {name=l31 lab=nr1}
N -540 1090 -540 1140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1140 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1260 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reader, as for r2b} -560 1300 0 0 0.15 0.15 {}
N -540 1140 -540 1260 {}
N -500 1170 -500 1230 {}
N -500 1140 -500 1000 {}
N -500 1260 -500 1400 {}
N -500 1200 -320 1200 {}
C {lab_wire.sym} -420 1200 0 0 {name=l32 lab=r1b}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1140 0 0 {name=M37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1140 0 0 {name=M38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1240 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1320 0 0 {name=M40 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1240 0 0 {name=l33 lab=vss}
T {ph2 core: cb and r1b} -340 1410 0 0 0.15 0.15 {}
N -280 1140 -280 1000 {}
N -200 1140 -200 1000 {}
N -280 1170 -280 1210 {}
N -280 1170 -200 1170 {}
N -280 1270 -280 1290 {}
N -280 1320 -280 1400 {}
N -320 1140 -320 1240 {}
N -240 1140 -240 1080 {}
N -240 1080 -360 1080 {}
N -360 1080 -360 1320 {}
N -360 1320 -320 1320 {}
N -1000 1360 -360 1360 {}
N -360 1360 -360 1320 {}
N -200 1170 -100 1170 {}
C {lab_wire.sym} -180 1170 0 0 {name=l34 lab=ph2b}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1140 0 0 {name=M41 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1260 0 0 {name=M42 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 pF} -60 1300 0 0 0.15 0.15 {}
N -100 1140 -100 1260 {}
N -60 1170 -60 1230 {}
N -60 1140 -60 1000 {}
N -60 1260 -60 1400 {}
N -60 1200 -20 1200 {}
N -20 1200 -20 1030 {}
N -20 1030 3000 1030 {}
C {opin.sym} 3000 1030 0 0 {name=p10 lab=ph2}
N -150 1170 -150 1370 {}
N -150 1370 80 1370 {}
N 80 1370 80 1260 {}
N 80 1370 360 1370 {}
N 360 1370 360 1260 {}
N 360 1370 640 1370 {}
N 640 1370 640 1340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1080 0 0 {name=M43 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=M44 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=M45 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1260 0 0 {name=M46 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1160 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 80 1080 0 0 {name=l36 lab=par}
C {lab_pin.sym} 160 1260 0 0 {name=l37 lab=par}
T {ph2p0 = ph2 and not par} 60 1410 0 0 0.15 0.15 {}
N 120 1080 120 1000 {}
N 120 1110 120 1130 {}
N 120 1190 120 1230 {}
N 120 1230 200 1230 {}
N 120 1260 120 1400 {}
N 200 1260 200 1400 {}
N 80 1160 80 1260 {}
N 200 1230 240 1230 {}
N 240 1230 240 1385 {}
N 240 1385 3000 1385 {}
C {opin.sym} 3000 1385 0 0 {name=p11 lab=ph2p0}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1080 0 0 {name=M47 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=M48 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1260 0 0 {name=M49 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1260 0 0 {name=M50 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1160 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 360 1080 0 0 {name=l39 lab=parb}
C {lab_pin.sym} 440 1260 0 0 {name=l40 lab=parb}
T {ph2p1 = ph2 and par} 340 1410 0 0 0.15 0.15 {}
N 400 1080 400 1000 {}
N 400 1110 400 1130 {}
N 400 1190 400 1230 {}
N 400 1230 480 1230 {}
N 400 1260 400 1400 {}
N 480 1260 480 1400 {}
N 360 1160 360 1260 {}
N 480 1230 520 1230 {}
N 520 1230 520 1045 {}
N 520 1045 3000 1045 {}
C {opin.sym} 3000 1045 0 0 {name=p12 lab=ph2p1}
C {sg13g2_pr/rppd.sym} 640 1310 0 0 {name=R4 w=0.5u l=72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 1310 0 0 {name=C4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1340 0 0 {name=l41 lab=vss}
T {37 kohm, 100 fF: clk_d 2 to 5 ns after ph2} 600 1410 0 0 0.15 0.15 {}
N 640 1280 720 1280 {}
C {lab_wire.sym} 680 1280 0 0 {name=l42 lab=ncd}
N 720 1280 800 1280 {}
N 800 1280 800 1200 {}
N 800 1200 840 1200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1140 0 0 {name=M51 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1260 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reader drives clk_d (50 fF)} 820 1300 0 0 0.15 0.15 {}
N 840 1140 840 1260 {}
N 880 1170 880 1230 {}
N 880 1140 880 1000 {}
N 880 1260 880 1400 {}
N 880 1200 3000 1200 {}
C {opin.sym} 3000 1200 0 0 {name=p13 lab=clk_d}
T {divider: par_q latch (open from the ckq rise to the clk rise) and the parity latch (open between ph2 fall and ph1 rise)} -700 1560 0 0 0.3 0.3 {}
N -700 1640 1800 1640 {}
C {lab_pin.sym} -700 1640 0 0 {name=l43 lab=vdd}
N -700 2100 1800 2100 {}
C {lab_pin.sym} -700 2100 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1840 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1920 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1840 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1920 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1840 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -580 1920 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -480 1840 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -480 1920 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -620 1840 0 0 {name=l49 lab=ckq}
T {open while ckq is high and clk low: par is still} -660 2130 0 0 0.15 0.15 {}
T {while it is open, so par_q moves only at the ckq rise} -660 2150 0 0 0.15 0.15 {}
N -580 1870 -580 1890 {}
N -480 1870 -480 1890 {}
N -580 1810 -480 1810 {}
N -580 1950 -480 1950 {}
N -580 1950 -580 1990 {}
C {lab_pin.sym} -580 1990 0 0 {name=l50 lab=parb}
N -1000 1920 -620 1920 {}
N -880 1780 -540 1780 {}
N -540 1780 -540 1840 {}
N -540 1840 -520 1840 {}
N -970 2010 -540 2010 {}
N -540 2010 -540 1920 {}
N -540 1920 -520 1920 {}
N -480 1810 -400 1810 {}
C {lab_wire.sym} -440 1810 0 0 {name=l51 lab=xq}
N -400 1810 -400 1900 {}
N -400 1900 -320 1900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1780 0 0 {name=M57 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1860 0 0 {name=M58 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1960 0 0 {name=M59 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1960 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1860 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -320 1780 0 0 {name=l53 lab=rst}
C {lab_pin.sym} -240 1960 0 0 {name=l54 lab=rst}
T {par_q = not xq, 0 in reset; its gates give xq 10 fF} -340 2130 0 0 0.15 0.15 {}
N -280 1780 -280 1640 {}
N -280 1810 -280 1830 {}
N -280 1890 -280 1930 {}
N -280 1930 -200 1930 {}
N -280 1960 -280 2100 {}
N -200 1960 -200 2100 {}
N -320 1860 -320 1960 {}
N -200 1930 -160 1930 {}
N -160 1930 -160 1900 {}
N -160 1900 -120 1900 {}
N -160 1900 -160 1670 {}
N -160 1670 900 1670 {}
N 900 1670 3000 1670 {}
C {opin.sym} 3000 1670 0 0 {name=p14 lab=par_q}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1840 0 0 {name=M61 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1960 0 0 {name=M62 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper: weak, the latch input overrides it} -140 2000 0 0 0.15 0.15 {}
N -120 1840 -120 1960 {}
N -80 1870 -80 1930 {}
N -80 1840 -80 1640 {}
N -80 1960 -80 2100 {}
N -80 1900 -40 1900 {}
N -40 1900 -40 1700 {}
N -40 1700 -440 1700 {}
N -440 1700 -440 1810 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1710 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1780 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1960 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1960 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1960 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1780 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 1850 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 280 1710 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 440 1960 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 280 1780 0 0 {name=l59 lab=ph2}
C {lab_pin.sym} 360 1960 0 0 {name=l60 lab=ph2}
T {window w: ph2 down, r2b not yet up, not in reset} 260 2130 0 0 0.15 0.15 {}
N 320 1710 320 1640 {}
N 320 1740 320 1750 {}
N 320 1810 320 1820 {}
N 320 1880 320 1930 {}
N 320 1930 480 1930 {}
N 320 1960 320 2100 {}
N 400 1960 400 2100 {}
N 480 1960 480 2100 {}
N 280 1850 280 1960 {}
N -940 2060 280 2060 {}
N 280 2060 280 1960 {}
N 480 1930 580 1930 {}
C {lab_wire.sym} 510 1930 0 0 {name=l61 lab=w}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1840 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1960 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1840 580 1960 {}
N 620 1870 620 1930 {}
N 620 1840 620 1640 {}
N 620 1960 620 2100 {}
N 530 1930 530 2040 {}
N 530 2040 720 2040 {}
N 720 2040 720 1940 {}
N 720 1940 740 1940 {}
N 620 1900 800 1900 {}
C {lab_wire.sym} 660 1900 0 0 {name=l62 lab=wb}
N 800 1900 800 1940 {}
N 800 1940 820 1940 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1940 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1940 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1940 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 860 1940 0 0 {name=l64 lab=vdd}
T {takes par_q in the window} 740 2000 0 0 0.15 0.15 {}
N 780 1910 860 1910 {}
N 860 1910 900 1910 {}
N 900 1670 900 1910 {}
N 780 1970 860 1970 {}
N 860 1970 1000 1970 {}
C {lab_wire.sym} 930 1970 0 0 {name=l65 lab=xs}
N 1000 1970 1000 1910 {}
N 1000 1910 1080 1910 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1780 0 0 {name=M73 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1860 0 0 {name=M74 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1960 0 0 {name=M75 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1960 0 0 {name=M76 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1860 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1080 1780 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 1160 1960 0 0 {name=l68 lab=rst}
T {next par = not par_q, 0 in reset} 1060 2130 0 0 0.15 0.15 {}
N 1120 1780 1120 1640 {}
N 1120 1810 1120 1830 {}
N 1120 1890 1120 1930 {}
N 1120 1930 1200 1930 {}
N 1120 1960 1120 2100 {}
N 1200 1960 1200 2100 {}
N 1080 1860 1080 1960 {}
N 1200 1930 1300 1930 {}
C {lab_wire.sym} 1230 1930 0 0 {name=l69 lab=pari}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1840 0 0 {name=M77 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1960 0 0 {name=M78 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper} 1300 2000 0 0 0.15 0.15 {}
N 1300 1840 1300 1960 {}
N 1340 1870 1340 1930 {}
N 1340 1840 1340 1640 {}
N 1340 1960 1340 2100 {}
N 1340 1900 1380 1900 {}
N 1380 1900 1380 2050 {}
N 1380 2050 960 2050 {}
N 960 2050 960 1970 {}
N 1380 2050 1460 2050 {}
N 1460 2050 1460 1960 {}
N 1460 1960 1480 1960 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1840 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1960 0 0 {name=M80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {par, 0.5 pF} 1480 2000 0 0 0.15 0.15 {}
N 1480 1840 1480 1960 {}
N 1520 1870 1520 1930 {}
N 1520 1840 1520 1640 {}
N 1520 1960 1520 2100 {}
N 1520 1900 1560 1900 {}
N 1560 1900 1560 1685 {}
N 1560 1685 3000 1685 {}
C {opin.sym} 3000 1685 0 0 {name=p15 lab=par}
N 1250 1930 1250 2075 {}
N 1250 2075 1640 2075 {}
N 1640 2075 1640 1960 {}
N 1640 1960 1680 1960 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1840 0 0 {name=M81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1960 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parb, 0.5 pF} 1680 2000 0 0 0.15 0.15 {}
N 1680 1840 1680 1960 {}
N 1720 1870 1720 1930 {}
N 1720 1840 1720 1640 {}
N 1720 1960 1720 2100 {}
N 1720 1900 3000 1900 {}
C {opin.sym} 3000 1900 0 0 {name=p16 lab=parb}
T {reset: L0 sets in ph2 once rstn is high, L1 passes it in ph1e, so rst falls at the ph1e rise after a clk rise} -700 2340 0 0 0.3 0.3 {}
N -700 2400 800 2400 {}
C {lab_pin.sym} -700 2400 0 0 {name=l70 lab=vdd}
N -700 2800 800 2800 {}
C {lab_pin.sym} -700 2800 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 2520 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2640 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2720 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 2520 0 0 {name=l72 lab=rstn}
C {lab_pin.sym} -620 2640 0 0 {name=l73 lab=ph2}
C {lab_pin.sym} -620 2720 0 0 {name=l74 lab=rstn}
C {lab_pin.sym} -580 2640 0 0 {name=l75 lab=vss}
T {x0 high in reset; pulled low in ph2 once rstn is high} -660 2830 0 0 0.15 0.15 {}
N -580 2520 -580 2400 {}
N -580 2550 -580 2610 {}
N -580 2670 -580 2690 {}
N -580 2720 -580 2800 {}
N -580 2580 -420 2580 {}
C {lab_wire.sym} -540 2580 0 0 {name=l76 lab=x0}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2540 0 0 {name=M86 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2660 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -420 2540 -420 2660 {}
N -380 2570 -380 2630 {}
N -380 2540 -380 2400 {}
N -380 2660 -380 2800 {}
N -380 2600 -260 2600 {}
C {lab_wire.sym} -290 2600 0 0 {name=l77 lab=y0}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 2540 0 0 {name=M88 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 2660 0 0 {name=M89 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper} -260 2700 0 0 0.15 0.15 {}
N -260 2540 -260 2660 {}
N -220 2570 -220 2630 {}
N -220 2540 -220 2400 {}
N -220 2660 -220 2800 {}
N -220 2600 -180 2600 {}
N -180 2600 -180 2460 {}
N -180 2460 -500 2460 {}
N -500 2460 -500 2580 {}
N -320 2600 -320 2560 {}
N -320 2560 20 2560 {}
N 20 2560 20 2610 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2640 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2640 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 100 2640 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l80 lab=ph1e}
T {PMOS opens first (ph1eb) and passes the rising y0} -40 2830 0 0 0.15 0.15 {}
N 20 2610 100 2610 {}
N 20 2670 100 2670 {}
N -910 2740 40 2740 {}
N 40 2740 40 2640 {}
N 40 2640 60 2640 {}
N 100 2670 180 2670 {}
C {lab_wire.sym} 130 2670 0 0 {name=l81 lab=x1}
N 180 2670 180 2600 {}
N 180 2600 240 2600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2540 0 0 {name=M92 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2540 0 0 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2640 0 0 {name=M94 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2720 0 0 {name=M95 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2640 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 2540 0 0 {name=l83 lab=rstn}
C {lab_pin.sym} 240 2720 0 0 {name=l84 lab=rstn}
T {rst = not (x1 and rstn): drives 0.5 pF, high at once when rstn falls} 200 2830 0 0 0.15 0.15 {}
N 280 2540 280 2400 {}
N 360 2540 360 2400 {}
N 280 2570 280 2610 {}
N 280 2570 360 2570 {}
N 280 2670 280 2690 {}
N 280 2720 280 2800 {}
N 240 2540 240 2640 {}
N 360 2570 400 2570 {}
N 400 2570 400 2430 {}
N 400 2430 3000 2430 {}
C {opin.sym} 3000 2430 0 0 {name=p17 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2540 0 0 {name=M96 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2660 0 0 {name=M97 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2540 0 0 {name=l85 lab=rst}
T {keeper} 520 2700 0 0 0.15 0.15 {}
N 520 2540 520 2660 {}
N 560 2570 560 2630 {}
N 560 2540 560 2400 {}
N 560 2660 560 2800 {}
N 560 2600 600 2600 {}
N 600 2600 600 2780 {}
N 600 2780 140 2780 {}
N 140 2780 140 2670 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2540 0 0 {name=M98 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2660 0 0 {name=M99 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2540 0 0 {name=l86 lab=rst}
T {rstb for ckq} 700 2700 0 0 0.15 0.15 {}
N 700 2540 700 2660 {}
N 740 2570 740 2630 {}
N 740 2540 740 2400 {}
N 740 2660 740 2800 {}
N 740 2600 780 2600 {}
C {lab_wire.sym} 760 2600 0 0 {name=l87 lab=rstb}
N 780 2600 780 2790 {}
N 780 2790 -850 2790 {}
