v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: reference string for the thresholds and DAC2 levels} 0 -200 0 0 0.4 0.4 {}
T {120 R of 697 ohm, 9.5 uA; tap K at vcm +/- K x 6.67 mV, vcmi 23 R above vrefn} 0 -160 0 0 0.2 0.2 {}
T {45 R} 430 35 0 0 0.2 0.2 {}
T {100 kohm, 0.5u x 195.5u: each comparator tap} 540 195 0 0 0.15 0.15 {}
T {floats with its latch inputs during a decision} 540 208 0 0 0.15 0.15 {}
T {1 R each, tp15 .. tm15} 430 115 0 0 0.2 0.2 {}
T {units 8u x 21.2u: contacts 1.3% of R,} -420 600 0 0 0.2 0.2 {}
T {so the span holds its ratio to the long} -420 620 0 0 0.2 0.2 {}
T {resistors over corners (0.1%)} -420 640 0 0 0.2 0.2 {}
T {22 R} 430 2515 0 0 0.2 0.2 {}
T {23 R} 430 2595 0 0 0.2 0.2 {}
T {5.8 pF} 120 40 0 0 0.2 0.2 {}
T {5.8 pF} 120 1320 0 0 0.2 0.2 {}
T {5.8 pF} 120 2600 0 0 0.2 0.2 {}
T {5.8 pF} 120 2680 0 0 0.2 0.2 {}
N 100 0 250 0 {lab=vrefp}
N 250 0 400 0 {lab=vrefp}
N 400 0 400 10 {lab=vrefp}
N 400 70 400 80 {lab=tp15}
N 400 80 400 90 {lab=tp15}
N 400 80 700 80 {lab=tp15}
N 400 150 400 160 {lab=stp14}
N 400 160 400 170 {lab=stp14}
N 400 160 520 160 {lab=stp14}
N 520 220 700 220 {lab=tp14}
N 400 230 400 240 {lab=tp13}
N 400 240 400 250 {lab=tp13}
N 400 240 700 240 {lab=tp13}
N 400 310 400 320 {lab=stp12}
N 400 320 400 330 {lab=stp12}
N 400 320 520 320 {lab=stp12}
N 520 380 700 380 {lab=tp12}
N 400 390 400 400 {lab=tp11}
N 400 400 400 410 {lab=tp11}
N 400 400 700 400 {lab=tp11}
N 400 470 400 480 {lab=stp10}
N 400 480 400 490 {lab=stp10}
N 400 480 520 480 {lab=stp10}
N 520 540 700 540 {lab=tp10}
N 400 550 400 560 {lab=tp9}
N 400 560 400 570 {lab=tp9}
N 400 560 700 560 {lab=tp9}
N 400 630 400 640 {lab=stp8}
N 400 640 400 650 {lab=stp8}
N 400 640 520 640 {lab=stp8}
N 520 700 700 700 {lab=tp8}
N 400 710 400 720 {lab=tp7}
N 400 720 400 730 {lab=tp7}
N 400 720 700 720 {lab=tp7}
N 400 790 400 800 {lab=stp6}
N 400 800 400 810 {lab=stp6}
N 400 800 520 800 {lab=stp6}
N 520 860 700 860 {lab=tp6}
N 400 870 400 880 {lab=tp5}
N 400 880 400 890 {lab=tp5}
N 400 880 700 880 {lab=tp5}
N 400 950 400 960 {lab=stp4}
N 400 960 400 970 {lab=stp4}
N 400 960 520 960 {lab=stp4}
N 520 1020 700 1020 {lab=tp4}
N 400 1030 400 1040 {lab=tp3}
N 400 1040 400 1050 {lab=tp3}
N 400 1040 700 1040 {lab=tp3}
N 400 1110 400 1120 {lab=stp2}
N 400 1120 400 1130 {lab=stp2}
N 400 1120 520 1120 {lab=stp2}
N 520 1180 700 1180 {lab=tp2}
N 400 1190 400 1200 {lab=tp1}
N 400 1200 400 1210 {lab=tp1}
N 400 1200 700 1200 {lab=tp1}
N 400 1270 400 1280 {lab=vcm}
N 400 1280 400 1290 {lab=vcm}
N 400 1280 700 1280 {lab=vcm}
N 250 1280 400 1280 {lab=vcm}
N 400 1350 400 1360 {lab=tm1}
N 400 1360 400 1370 {lab=tm1}
N 400 1360 700 1360 {lab=tm1}
N 400 1430 400 1440 {lab=stm2}
N 400 1440 400 1450 {lab=stm2}
N 400 1440 520 1440 {lab=stm2}
N 520 1500 700 1500 {lab=tm2}
N 400 1510 400 1520 {lab=tm3}
N 400 1520 400 1530 {lab=tm3}
N 400 1520 700 1520 {lab=tm3}
N 400 1590 400 1600 {lab=stm4}
N 400 1600 400 1610 {lab=stm4}
N 400 1600 520 1600 {lab=stm4}
N 520 1660 700 1660 {lab=tm4}
N 400 1670 400 1680 {lab=tm5}
N 400 1680 400 1690 {lab=tm5}
N 400 1680 700 1680 {lab=tm5}
N 400 1750 400 1760 {lab=stm6}
N 400 1760 400 1770 {lab=stm6}
N 400 1760 520 1760 {lab=stm6}
N 520 1820 700 1820 {lab=tm6}
N 400 1830 400 1840 {lab=tm7}
N 400 1840 400 1850 {lab=tm7}
N 400 1840 700 1840 {lab=tm7}
N 400 1910 400 1920 {lab=stm8}
N 400 1920 400 1930 {lab=stm8}
N 400 1920 520 1920 {lab=stm8}
N 520 1980 700 1980 {lab=tm8}
N 400 1990 400 2000 {lab=tm9}
N 400 2000 400 2010 {lab=tm9}
N 400 2000 700 2000 {lab=tm9}
N 400 2070 400 2080 {lab=stm10}
N 400 2080 400 2090 {lab=stm10}
N 400 2080 520 2080 {lab=stm10}
N 520 2140 700 2140 {lab=tm10}
N 400 2150 400 2160 {lab=tm11}
N 400 2160 400 2170 {lab=tm11}
N 400 2160 700 2160 {lab=tm11}
N 400 2230 400 2240 {lab=stm12}
N 400 2240 400 2250 {lab=stm12}
N 400 2240 520 2240 {lab=stm12}
N 520 2300 700 2300 {lab=tm12}
N 400 2310 400 2320 {lab=tm13}
N 400 2320 400 2330 {lab=tm13}
N 400 2320 700 2320 {lab=tm13}
N 400 2390 400 2400 {lab=stm14}
N 400 2400 400 2410 {lab=stm14}
N 400 2400 520 2400 {lab=stm14}
N 520 2460 700 2460 {lab=tm14}
N 400 2470 400 2480 {lab=tm15}
N 400 2480 400 2490 {lab=tm15}
N 400 2480 700 2480 {lab=tm15}
N 400 2550 400 2560 {lab=vcmi}
N 400 2560 400 2570 {lab=vcmi}
N 400 2560 700 2560 {lab=vcmi}
N 250 2560 400 2560 {lab=vcmi}
N 400 2630 400 2640 {lab=vrefn}
N 250 2640 400 2640 {lab=vrefn}
N 100 2640 250 2640 {lab=vrefn}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vrefp}
C {iopin.sym} 100 2640 0 1 {name=p2 lab=vrefn}
C {iopin.sym} 100 2800 0 1 {name=p3 lab=vss}
C {opin.sym} 700 1280 0 0 {name=p4 lab=vcm}
C {opin.sym} 700 2560 0 0 {name=p5 lab=vcmi}
C {opin.sym} 700 2480 0 0 {name=p6 lab=tm15}
C {opin.sym} 700 2460 0 0 {name=p7 lab=tm14}
C {opin.sym} 700 2320 0 0 {name=p8 lab=tm13}
C {opin.sym} 700 2300 0 0 {name=p9 lab=tm12}
C {opin.sym} 700 2160 0 0 {name=p10 lab=tm11}
C {opin.sym} 700 2140 0 0 {name=p11 lab=tm10}
C {opin.sym} 700 2000 0 0 {name=p12 lab=tm9}
C {opin.sym} 700 1980 0 0 {name=p13 lab=tm8}
C {opin.sym} 700 1840 0 0 {name=p14 lab=tm7}
C {opin.sym} 700 1820 0 0 {name=p15 lab=tm6}
C {opin.sym} 700 1680 0 0 {name=p16 lab=tm5}
C {opin.sym} 700 1660 0 0 {name=p17 lab=tm4}
C {opin.sym} 700 1520 0 0 {name=p18 lab=tm3}
C {opin.sym} 700 1500 0 0 {name=p19 lab=tm2}
C {opin.sym} 700 1360 0 0 {name=p20 lab=tm1}
C {opin.sym} 700 1200 0 0 {name=p21 lab=tp1}
C {opin.sym} 700 1180 0 0 {name=p22 lab=tp2}
C {opin.sym} 700 1040 0 0 {name=p23 lab=tp3}
C {opin.sym} 700 1020 0 0 {name=p24 lab=tp4}
C {opin.sym} 700 880 0 0 {name=p25 lab=tp5}
C {opin.sym} 700 860 0 0 {name=p26 lab=tp6}
C {opin.sym} 700 720 0 0 {name=p27 lab=tp7}
C {opin.sym} 700 700 0 0 {name=p28 lab=tp8}
C {opin.sym} 700 560 0 0 {name=p29 lab=tp9}
C {opin.sym} 700 540 0 0 {name=p30 lab=tp10}
C {opin.sym} 700 400 0 0 {name=p31 lab=tp11}
C {opin.sym} 700 380 0 0 {name=p32 lab=tp12}
C {opin.sym} 700 240 0 0 {name=p33 lab=tp13}
C {opin.sym} 700 220 0 0 {name=p34 lab=tp14}
C {opin.sym} 700 80 0 0 {name=p35 lab=tp15}
C {sg13g2_pr/cap_cmim.sym} 250 30 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 250 60 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 1310 0 0 {name=C3 model=cap_cmim w=44e-6 l=44e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 250 1340 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 2590 0 0 {name=C4 model=cap_cmim w=44e-6 l=44e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 250 2620 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 2670 0 0 {name=C2 model=cap_cmim w=44e-6 l=44e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 250 2700 0 0 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 400 40 0 0 {name=R1 w=1u l=121.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=R2 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R3 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R4 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=R5 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=R6 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=R7 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R8 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 680 0 0 {name=R9 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 760 0 0 {name=R10 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 840 0 0 {name=R11 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 920 0 0 {name=R12 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R13 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1080 0 0 {name=R14 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1160 0 0 {name=R15 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1240 0 0 {name=R16 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1320 0 0 {name=R17 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=R18 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1480 0 0 {name=R19 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1560 0 0 {name=R20 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1640 0 0 {name=R21 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1720 0 0 {name=R22 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R23 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1880 0 0 {name=R24 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1960 0 0 {name=R25 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2040 0 0 {name=R26 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2120 0 0 {name=R27 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2200 0 0 {name=R28 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2280 0 0 {name=R29 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2360 0 0 {name=R30 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2440 0 0 {name=R31 w=8u l=21.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2520 0 0 {name=R32 w=1u l=59.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2600 0 0 {name=R33 w=1u l=62.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 190 0 0 {name=R34 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 350 0 0 {name=R35 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 510 0 0 {name=R36 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 670 0 0 {name=R37 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 830 0 0 {name=R38 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 990 0 0 {name=R39 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 1150 0 0 {name=R40 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 1470 0 0 {name=R41 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 1630 0 0 {name=R42 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 1790 0 0 {name=R43 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 1950 0 0 {name=R44 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 2110 0 0 {name=R45 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 2270 0 0 {name=R46 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 2430 0 0 {name=R47 w=0.5u l=195.5u model=rppd body=vss spiceprefix=X b=0 m=1}
