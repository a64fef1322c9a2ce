v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: the reference ladder (alongcal implementation contract, Leaf cells; architecture, sections 1 and 4).} 0 -400 0 0 0.3 0.3 {}
T {rppd string of 120 equal units: 45 R + 30 R + 45 R between vrefn (0.2 V) and vrefp (1.0 V), 9.5 uA, R about 700 ohm.} 0 -378 0 0 0.3 0.3 {}
T {Ports: vrefp vrefn vss vcm vcmi tm15 .. tm1 tp1 .. tp15. Thevenin resistance at tap 15: about 7.9 kohm; at vcm 21 kohm (decoupled).} 0 -356 0 0 0.3 0.3 {}
C {iopin.sym} -200 -900 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -200 -880 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -200 -860 0 0 {name=p3 lab=vss}
C {opin.sym} -100 -840 0 0 {name=p4 lab=vcm}
C {opin.sym} -100 -820 0 0 {name=p5 lab=vcmi}
C {opin.sym} -100 -800 0 0 {name=p6 lab=tm15}
C {opin.sym} -100 -780 0 0 {name=p7 lab=tm14}
C {opin.sym} -100 -760 0 0 {name=p8 lab=tm13}
C {opin.sym} -100 -740 0 0 {name=p9 lab=tm12}
C {opin.sym} -100 -720 0 0 {name=p10 lab=tm11}
C {opin.sym} -100 -700 0 0 {name=p11 lab=tm10}
C {opin.sym} -100 -680 0 0 {name=p12 lab=tm9}
C {opin.sym} -100 -660 0 0 {name=p13 lab=tm8}
C {opin.sym} -100 -640 0 0 {name=p14 lab=tm7}
C {opin.sym} -100 -620 0 0 {name=p15 lab=tm6}
C {opin.sym} -100 -600 0 0 {name=p16 lab=tm5}
C {opin.sym} -100 -580 0 0 {name=p17 lab=tm4}
C {opin.sym} -100 -560 0 0 {name=p18 lab=tm3}
C {opin.sym} -100 -540 0 0 {name=p19 lab=tm2}
C {opin.sym} -100 -520 0 0 {name=p20 lab=tm1}
C {opin.sym} -100 -500 0 0 {name=p21 lab=tp1}
C {opin.sym} -100 -480 0 0 {name=p22 lab=tp2}
C {opin.sym} -100 -460 0 0 {name=p23 lab=tp3}
C {opin.sym} -100 -440 0 0 {name=p24 lab=tp4}
C {opin.sym} -100 -420 0 0 {name=p25 lab=tp5}
C {opin.sym} -100 -400 0 0 {name=p26 lab=tp6}
C {opin.sym} -100 -380 0 0 {name=p27 lab=tp7}
C {opin.sym} -100 -360 0 0 {name=p28 lab=tp8}
C {opin.sym} -100 -340 0 0 {name=p29 lab=tp9}
C {opin.sym} -100 -320 0 0 {name=p30 lab=tp10}
C {opin.sym} -100 -300 0 0 {name=p31 lab=tp11}
C {opin.sym} -100 -280 0 0 {name=p32 lab=tp12}
C {opin.sym} -100 -260 0 0 {name=p33 lab=tp13}
C {opin.sym} -100 -240 0 0 {name=p34 lab=tp14}
C {opin.sym} -100 -220 0 0 {name=p35 lab=tp15}
T {Lower 45 R: vrefn (0.2 V) to tm15 (0.5 V); vcmi at 23 R (0.353 V). Each unit rppd w 1u l 2.44u = 700 ohm, 6.67 mV at 9.5 uA; its own instance so every unit draws its own mismatch (about 1% each)} 200 40 0 0 0.3 0.3 {}
T {Tap string, 30 R: tm15 (0.5 V) .. vcm (0.6 V, middle) .. tp15 (0.7 V); tap K at vcm +/- K x 6.67 mV, so tap(t) - tap(-t) = t x 13.33 mV, one normalized unit} 200 1040 0 0 0.3 0.3 {}
T {Upper 45 R: tp15 (0.7 V) to vrefp (1.0 V)} 200 1640 0 0 0.3 0.3 {}
T {Comparator taps (even K, the thresholds): each string node feeds its port through 12 kohm onto a 3 pF MOS capacitor. A latch decision draws a few fC of} 200 2592 0 0 0.3 0.3 {}
T {gate charge; on the bare string (7.5 kohm, about 0.1 pF) that moved the taps by tens of mV and pulled the outer thresholds in by up to half. The odd taps (DAC2)} 200 2616 0 0 0.3 0.3 {}
T {stay bare: DAC2's 100 fC steps settle in ns on the string and reach these capacitors only through 12 kohm (tau 160 ns); the latches see the string's DC value.} 200 2640 0 0 0.3 0.3 {}
T {Decoupling, at least 5 pF each to vss (5.8 pF typical, 5.2 pF at the bcs corner): holds the references and the two common modes against switched-capacitor charge} 200 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=nl1}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=vrefn}
T {unit 700 ohm} 160 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=R2 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l3 lab=nl2}
C {lab_pin.sym} 360 130 0 0 {name=l4 lab=nl1}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=R3 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=nl3}
C {lab_pin.sym} 520 130 0 0 {name=l6 lab=nl2}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=R4 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 70 0 0 {name=l7 lab=nl4}
C {lab_pin.sym} 680 130 0 0 {name=l8 lab=nl3}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R5 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=nl5}
C {lab_pin.sym} 840 130 0 0 {name=l10 lab=nl4}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R6 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l11 lab=nl6}
C {lab_pin.sym} 1000 130 0 0 {name=l12 lab=nl5}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=R7 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 0 {name=l13 lab=nl7}
C {lab_pin.sym} 1160 130 0 0 {name=l14 lab=nl6}
C {sg13g2_pr/rppd.sym} 1320 100 0 0 {name=R8 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 70 0 0 {name=l15 lab=nl8}
C {lab_pin.sym} 1320 130 0 0 {name=l16 lab=nl7}
C {sg13g2_pr/rppd.sym} 1480 100 0 0 {name=R9 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 70 0 0 {name=l17 lab=nl9}
C {lab_pin.sym} 1480 130 0 0 {name=l18 lab=nl8}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=R10 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=l19 lab=nl10}
C {lab_pin.sym} 1640 130 0 0 {name=l20 lab=nl9}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R11 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l21 lab=nl11}
C {lab_pin.sym} 200 330 0 0 {name=l22 lab=nl10}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=R12 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l23 lab=nl12}
C {lab_pin.sym} 360 330 0 0 {name=l24 lab=nl11}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R13 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l25 lab=nl13}
C {lab_pin.sym} 520 330 0 0 {name=l26 lab=nl12}
C {sg13g2_pr/rppd.sym} 680 300 0 0 {name=R14 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l27 lab=nl14}
C {lab_pin.sym} 680 330 0 0 {name=l28 lab=nl13}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R15 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 0 {name=l29 lab=nl15}
C {lab_pin.sym} 840 330 0 0 {name=l30 lab=nl14}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R16 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l31 lab=nl16}
C {lab_pin.sym} 1000 330 0 0 {name=l32 lab=nl15}
C {sg13g2_pr/rppd.sym} 1160 300 0 0 {name=R17 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 270 0 0 {name=l33 lab=nl17}
C {lab_pin.sym} 1160 330 0 0 {name=l34 lab=nl16}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=R18 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 270 0 0 {name=l35 lab=nl18}
C {lab_pin.sym} 1320 330 0 0 {name=l36 lab=nl17}
C {sg13g2_pr/rppd.sym} 1480 300 0 0 {name=R19 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 270 0 0 {name=l37 lab=nl19}
C {lab_pin.sym} 1480 330 0 0 {name=l38 lab=nl18}
C {sg13g2_pr/rppd.sym} 1640 300 0 0 {name=R20 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 270 0 0 {name=l39 lab=nl20}
C {lab_pin.sym} 1640 330 0 0 {name=l40 lab=nl19}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R21 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l41 lab=nl21}
C {lab_pin.sym} 200 530 0 0 {name=l42 lab=nl20}
C {sg13g2_pr/rppd.sym} 360 500 0 0 {name=R22 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 470 0 0 {name=l43 lab=nl22}
C {lab_pin.sym} 360 530 0 0 {name=l44 lab=nl21}
C {sg13g2_pr/rppd.sym} 520 500 0 0 {name=R23 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 470 0 0 {name=l45 lab=vcmi}
C {lab_pin.sym} 520 530 0 0 {name=l46 lab=nl22}
C {sg13g2_pr/rppd.sym} 680 500 0 0 {name=R24 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 470 0 0 {name=l47 lab=nl24}
C {lab_pin.sym} 680 530 0 0 {name=l48 lab=vcmi}
C {sg13g2_pr/rppd.sym} 840 500 0 0 {name=R25 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 470 0 0 {name=l49 lab=nl25}
C {lab_pin.sym} 840 530 0 0 {name=l50 lab=nl24}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R26 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l51 lab=nl26}
C {lab_pin.sym} 1000 530 0 0 {name=l52 lab=nl25}
C {sg13g2_pr/rppd.sym} 1160 500 0 0 {name=R27 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 470 0 0 {name=l53 lab=nl27}
C {lab_pin.sym} 1160 530 0 0 {name=l54 lab=nl26}
C {sg13g2_pr/rppd.sym} 1320 500 0 0 {name=R28 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 470 0 0 {name=l55 lab=nl28}
C {lab_pin.sym} 1320 530 0 0 {name=l56 lab=nl27}
C {sg13g2_pr/rppd.sym} 1480 500 0 0 {name=R29 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 470 0 0 {name=l57 lab=nl29}
C {lab_pin.sym} 1480 530 0 0 {name=l58 lab=nl28}
C {sg13g2_pr/rppd.sym} 1640 500 0 0 {name=R30 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 470 0 0 {name=l59 lab=nl30}
C {lab_pin.sym} 1640 530 0 0 {name=l60 lab=nl29}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R31 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l61 lab=nl31}
C {lab_pin.sym} 200 730 0 0 {name=l62 lab=nl30}
C {sg13g2_pr/rppd.sym} 360 700 0 0 {name=R32 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 670 0 0 {name=l63 lab=nl32}
C {lab_pin.sym} 360 730 0 0 {name=l64 lab=nl31}
C {sg13g2_pr/rppd.sym} 520 700 0 0 {name=R33 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 670 0 0 {name=l65 lab=nl33}
C {lab_pin.sym} 520 730 0 0 {name=l66 lab=nl32}
C {sg13g2_pr/rppd.sym} 680 700 0 0 {name=R34 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 670 0 0 {name=l67 lab=nl34}
C {lab_pin.sym} 680 730 0 0 {name=l68 lab=nl33}
C {sg13g2_pr/rppd.sym} 840 700 0 0 {name=R35 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 670 0 0 {name=l69 lab=nl35}
C {lab_pin.sym} 840 730 0 0 {name=l70 lab=nl34}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=R36 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l71 lab=nl36}
C {lab_pin.sym} 1000 730 0 0 {name=l72 lab=nl35}
C {sg13g2_pr/rppd.sym} 1160 700 0 0 {name=R37 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 670 0 0 {name=l73 lab=nl37}
C {lab_pin.sym} 1160 730 0 0 {name=l74 lab=nl36}
C {sg13g2_pr/rppd.sym} 1320 700 0 0 {name=R38 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 670 0 0 {name=l75 lab=nl38}
C {lab_pin.sym} 1320 730 0 0 {name=l76 lab=nl37}
C {sg13g2_pr/rppd.sym} 1480 700 0 0 {name=R39 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 670 0 0 {name=l77 lab=nl39}
C {lab_pin.sym} 1480 730 0 0 {name=l78 lab=nl38}
C {sg13g2_pr/rppd.sym} 1640 700 0 0 {name=R40 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 670 0 0 {name=l79 lab=nl40}
C {lab_pin.sym} 1640 730 0 0 {name=l80 lab=nl39}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R41 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l81 lab=nl41}
C {lab_pin.sym} 200 930 0 0 {name=l82 lab=nl40}
C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=R42 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 870 0 0 {name=l83 lab=nl42}
C {lab_pin.sym} 360 930 0 0 {name=l84 lab=nl41}
C {sg13g2_pr/rppd.sym} 520 900 0 0 {name=R43 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 870 0 0 {name=l85 lab=nl43}
C {lab_pin.sym} 520 930 0 0 {name=l86 lab=nl42}
C {sg13g2_pr/rppd.sym} 680 900 0 0 {name=R44 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 870 0 0 {name=l87 lab=nl44}
C {lab_pin.sym} 680 930 0 0 {name=l88 lab=nl43}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R45 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 0 {name=l89 lab=tm15}
C {lab_pin.sym} 840 930 0 0 {name=l90 lab=nl44}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R46 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l91 lab=stm14}
C {lab_pin.sym} 200 1130 0 0 {name=l92 lab=tm15}
T {unit 700 ohm} 160 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 1100 0 0 {name=R47 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1070 0 0 {name=l93 lab=tm13}
C {lab_pin.sym} 360 1130 0 0 {name=l94 lab=stm14}
C {sg13g2_pr/rppd.sym} 520 1100 0 0 {name=R48 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1070 0 0 {name=l95 lab=stm12}
C {lab_pin.sym} 520 1130 0 0 {name=l96 lab=tm13}
C {sg13g2_pr/rppd.sym} 680 1100 0 0 {name=R49 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1070 0 0 {name=l97 lab=tm11}
C {lab_pin.sym} 680 1130 0 0 {name=l98 lab=stm12}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=R50 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1070 0 0 {name=l99 lab=stm10}
C {lab_pin.sym} 840 1130 0 0 {name=l100 lab=tm11}
C {sg13g2_pr/rppd.sym} 1000 1100 0 0 {name=R51 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l101 lab=tm9}
C {lab_pin.sym} 1000 1130 0 0 {name=l102 lab=stm10}
C {sg13g2_pr/rppd.sym} 1160 1100 0 0 {name=R52 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1070 0 0 {name=l103 lab=stm8}
C {lab_pin.sym} 1160 1130 0 0 {name=l104 lab=tm9}
C {sg13g2_pr/rppd.sym} 1320 1100 0 0 {name=R53 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l105 lab=tm7}
C {lab_pin.sym} 1320 1130 0 0 {name=l106 lab=stm8}
C {sg13g2_pr/rppd.sym} 1480 1100 0 0 {name=R54 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1070 0 0 {name=l107 lab=stm6}
C {lab_pin.sym} 1480 1130 0 0 {name=l108 lab=tm7}
C {sg13g2_pr/rppd.sym} 1640 1100 0 0 {name=R55 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1070 0 0 {name=l109 lab=tm5}
C {lab_pin.sym} 1640 1130 0 0 {name=l110 lab=stm6}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R56 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l111 lab=stm4}
C {lab_pin.sym} 200 1330 0 0 {name=l112 lab=tm5}
C {sg13g2_pr/rppd.sym} 360 1300 0 0 {name=R57 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l113 lab=tm3}
C {lab_pin.sym} 360 1330 0 0 {name=l114 lab=stm4}
C {sg13g2_pr/rppd.sym} 520 1300 0 0 {name=R58 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1270 0 0 {name=l115 lab=stm2}
C {lab_pin.sym} 520 1330 0 0 {name=l116 lab=tm3}
C {sg13g2_pr/rppd.sym} 680 1300 0 0 {name=R59 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1270 0 0 {name=l117 lab=tm1}
C {lab_pin.sym} 680 1330 0 0 {name=l118 lab=stm2}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=R60 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 840 1330 0 0 {name=l120 lab=tm1}
C {sg13g2_pr/rppd.sym} 1000 1300 0 0 {name=R61 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l121 lab=tp1}
C {lab_pin.sym} 1000 1330 0 0 {name=l122 lab=vcm}
C {sg13g2_pr/rppd.sym} 1160 1300 0 0 {name=R62 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1270 0 0 {name=l123 lab=stp2}
C {lab_pin.sym} 1160 1330 0 0 {name=l124 lab=tp1}
C {sg13g2_pr/rppd.sym} 1320 1300 0 0 {name=R63 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1270 0 0 {name=l125 lab=tp3}
C {lab_pin.sym} 1320 1330 0 0 {name=l126 lab=stp2}
C {sg13g2_pr/rppd.sym} 1480 1300 0 0 {name=R64 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1270 0 0 {name=l127 lab=stp4}
C {lab_pin.sym} 1480 1330 0 0 {name=l128 lab=tp3}
C {sg13g2_pr/rppd.sym} 1640 1300 0 0 {name=R65 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1270 0 0 {name=l129 lab=tp5}
C {lab_pin.sym} 1640 1330 0 0 {name=l130 lab=stp4}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=R66 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l131 lab=stp6}
C {lab_pin.sym} 200 1530 0 0 {name=l132 lab=tp5}
C {sg13g2_pr/rppd.sym} 360 1500 0 0 {name=R67 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l133 lab=tp7}
C {lab_pin.sym} 360 1530 0 0 {name=l134 lab=stp6}
C {sg13g2_pr/rppd.sym} 520 1500 0 0 {name=R68 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1470 0 0 {name=l135 lab=stp8}
C {lab_pin.sym} 520 1530 0 0 {name=l136 lab=tp7}
C {sg13g2_pr/rppd.sym} 680 1500 0 0 {name=R69 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1470 0 0 {name=l137 lab=tp9}
C {lab_pin.sym} 680 1530 0 0 {name=l138 lab=stp8}
C {sg13g2_pr/rppd.sym} 840 1500 0 0 {name=R70 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1470 0 0 {name=l139 lab=stp10}
C {lab_pin.sym} 840 1530 0 0 {name=l140 lab=tp9}
C {sg13g2_pr/rppd.sym} 1000 1500 0 0 {name=R71 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l141 lab=tp11}
C {lab_pin.sym} 1000 1530 0 0 {name=l142 lab=stp10}
C {sg13g2_pr/rppd.sym} 1160 1500 0 0 {name=R72 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1470 0 0 {name=l143 lab=stp12}
C {lab_pin.sym} 1160 1530 0 0 {name=l144 lab=tp11}
C {sg13g2_pr/rppd.sym} 1320 1500 0 0 {name=R73 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1470 0 0 {name=l145 lab=tp13}
C {lab_pin.sym} 1320 1530 0 0 {name=l146 lab=stp12}
C {sg13g2_pr/rppd.sym} 1480 1500 0 0 {name=R74 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1470 0 0 {name=l147 lab=stp14}
C {lab_pin.sym} 1480 1530 0 0 {name=l148 lab=tp13}
C {sg13g2_pr/rppd.sym} 1640 1500 0 0 {name=R75 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1470 0 0 {name=l149 lab=tp15}
C {lab_pin.sym} 1640 1530 0 0 {name=l150 lab=stp14}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=R76 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l151 lab=nh1}
C {lab_pin.sym} 200 1730 0 0 {name=l152 lab=tp15}
T {unit 700 ohm} 160 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 1700 0 0 {name=R77 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1670 0 0 {name=l153 lab=nh2}
C {lab_pin.sym} 360 1730 0 0 {name=l154 lab=nh1}
C {sg13g2_pr/rppd.sym} 520 1700 0 0 {name=R78 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1670 0 0 {name=l155 lab=nh3}
C {lab_pin.sym} 520 1730 0 0 {name=l156 lab=nh2}
C {sg13g2_pr/rppd.sym} 680 1700 0 0 {name=R79 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1670 0 0 {name=l157 lab=nh4}
C {lab_pin.sym} 680 1730 0 0 {name=l158 lab=nh3}
C {sg13g2_pr/rppd.sym} 840 1700 0 0 {name=R80 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1670 0 0 {name=l159 lab=nh5}
C {lab_pin.sym} 840 1730 0 0 {name=l160 lab=nh4}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=R81 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l161 lab=nh6}
C {lab_pin.sym} 1000 1730 0 0 {name=l162 lab=nh5}
C {sg13g2_pr/rppd.sym} 1160 1700 0 0 {name=R82 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1670 0 0 {name=l163 lab=nh7}
C {lab_pin.sym} 1160 1730 0 0 {name=l164 lab=nh6}
C {sg13g2_pr/rppd.sym} 1320 1700 0 0 {name=R83 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1670 0 0 {name=l165 lab=nh8}
C {lab_pin.sym} 1320 1730 0 0 {name=l166 lab=nh7}
C {sg13g2_pr/rppd.sym} 1480 1700 0 0 {name=R84 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1670 0 0 {name=l167 lab=nh9}
C {lab_pin.sym} 1480 1730 0 0 {name=l168 lab=nh8}
C {sg13g2_pr/rppd.sym} 1640 1700 0 0 {name=R85 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1670 0 0 {name=l169 lab=nh10}
C {lab_pin.sym} 1640 1730 0 0 {name=l170 lab=nh9}
C {sg13g2_pr/rppd.sym} 200 1900 0 0 {name=R86 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1870 0 0 {name=l171 lab=nh11}
C {lab_pin.sym} 200 1930 0 0 {name=l172 lab=nh10}
C {sg13g2_pr/rppd.sym} 360 1900 0 0 {name=R87 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1870 0 0 {name=l173 lab=nh12}
C {lab_pin.sym} 360 1930 0 0 {name=l174 lab=nh11}
C {sg13g2_pr/rppd.sym} 520 1900 0 0 {name=R88 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1870 0 0 {name=l175 lab=nh13}
C {lab_pin.sym} 520 1930 0 0 {name=l176 lab=nh12}
C {sg13g2_pr/rppd.sym} 680 1900 0 0 {name=R89 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1870 0 0 {name=l177 lab=nh14}
C {lab_pin.sym} 680 1930 0 0 {name=l178 lab=nh13}
C {sg13g2_pr/rppd.sym} 840 1900 0 0 {name=R90 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1870 0 0 {name=l179 lab=nh15}
C {lab_pin.sym} 840 1930 0 0 {name=l180 lab=nh14}
C {sg13g2_pr/rppd.sym} 1000 1900 0 0 {name=R91 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l181 lab=nh16}
C {lab_pin.sym} 1000 1930 0 0 {name=l182 lab=nh15}
C {sg13g2_pr/rppd.sym} 1160 1900 0 0 {name=R92 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1870 0 0 {name=l183 lab=nh17}
C {lab_pin.sym} 1160 1930 0 0 {name=l184 lab=nh16}
C {sg13g2_pr/rppd.sym} 1320 1900 0 0 {name=R93 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1870 0 0 {name=l185 lab=nh18}
C {lab_pin.sym} 1320 1930 0 0 {name=l186 lab=nh17}
C {sg13g2_pr/rppd.sym} 1480 1900 0 0 {name=R94 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1870 0 0 {name=l187 lab=nh19}
C {lab_pin.sym} 1480 1930 0 0 {name=l188 lab=nh18}
C {sg13g2_pr/rppd.sym} 1640 1900 0 0 {name=R95 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1870 0 0 {name=l189 lab=nh20}
C {lab_pin.sym} 1640 1930 0 0 {name=l190 lab=nh19}
C {sg13g2_pr/rppd.sym} 200 2100 0 0 {name=R96 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2070 0 0 {name=l191 lab=nh21}
C {lab_pin.sym} 200 2130 0 0 {name=l192 lab=nh20}
C {sg13g2_pr/rppd.sym} 360 2100 0 0 {name=R97 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2070 0 0 {name=l193 lab=nh22}
C {lab_pin.sym} 360 2130 0 0 {name=l194 lab=nh21}
C {sg13g2_pr/rppd.sym} 520 2100 0 0 {name=R98 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2070 0 0 {name=l195 lab=nh23}
C {lab_pin.sym} 520 2130 0 0 {name=l196 lab=nh22}
C {sg13g2_pr/rppd.sym} 680 2100 0 0 {name=R99 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2070 0 0 {name=l197 lab=nh24}
C {lab_pin.sym} 680 2130 0 0 {name=l198 lab=nh23}
C {sg13g2_pr/rppd.sym} 840 2100 0 0 {name=R100 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2070 0 0 {name=l199 lab=nh25}
C {lab_pin.sym} 840 2130 0 0 {name=l200 lab=nh24}
C {sg13g2_pr/rppd.sym} 1000 2100 0 0 {name=R101 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l201 lab=nh26}
C {lab_pin.sym} 1000 2130 0 0 {name=l202 lab=nh25}
C {sg13g2_pr/rppd.sym} 1160 2100 0 0 {name=R102 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2070 0 0 {name=l203 lab=nh27}
C {lab_pin.sym} 1160 2130 0 0 {name=l204 lab=nh26}
C {sg13g2_pr/rppd.sym} 1320 2100 0 0 {name=R103 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2070 0 0 {name=l205 lab=nh28}
C {lab_pin.sym} 1320 2130 0 0 {name=l206 lab=nh27}
C {sg13g2_pr/rppd.sym} 1480 2100 0 0 {name=R104 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2070 0 0 {name=l207 lab=nh29}
C {lab_pin.sym} 1480 2130 0 0 {name=l208 lab=nh28}
C {sg13g2_pr/rppd.sym} 1640 2100 0 0 {name=R105 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 2070 0 0 {name=l209 lab=nh30}
C {lab_pin.sym} 1640 2130 0 0 {name=l210 lab=nh29}
C {sg13g2_pr/rppd.sym} 200 2300 0 0 {name=R106 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2270 0 0 {name=l211 lab=nh31}
C {lab_pin.sym} 200 2330 0 0 {name=l212 lab=nh30}
C {sg13g2_pr/rppd.sym} 360 2300 0 0 {name=R107 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l213 lab=nh32}
C {lab_pin.sym} 360 2330 0 0 {name=l214 lab=nh31}
C {sg13g2_pr/rppd.sym} 520 2300 0 0 {name=R108 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2270 0 0 {name=l215 lab=nh33}
C {lab_pin.sym} 520 2330 0 0 {name=l216 lab=nh32}
C {sg13g2_pr/rppd.sym} 680 2300 0 0 {name=R109 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2270 0 0 {name=l217 lab=nh34}
C {lab_pin.sym} 680 2330 0 0 {name=l218 lab=nh33}
C {sg13g2_pr/rppd.sym} 840 2300 0 0 {name=R110 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2270 0 0 {name=l219 lab=nh35}
C {lab_pin.sym} 840 2330 0 0 {name=l220 lab=nh34}
C {sg13g2_pr/rppd.sym} 1000 2300 0 0 {name=R111 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2270 0 0 {name=l221 lab=nh36}
C {lab_pin.sym} 1000 2330 0 0 {name=l222 lab=nh35}
C {sg13g2_pr/rppd.sym} 1160 2300 0 0 {name=R112 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2270 0 0 {name=l223 lab=nh37}
C {lab_pin.sym} 1160 2330 0 0 {name=l224 lab=nh36}
C {sg13g2_pr/rppd.sym} 1320 2300 0 0 {name=R113 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2270 0 0 {name=l225 lab=nh38}
C {lab_pin.sym} 1320 2330 0 0 {name=l226 lab=nh37}
C {sg13g2_pr/rppd.sym} 1480 2300 0 0 {name=R114 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2270 0 0 {name=l227 lab=nh39}
C {lab_pin.sym} 1480 2330 0 0 {name=l228 lab=nh38}
C {sg13g2_pr/rppd.sym} 1640 2300 0 0 {name=R115 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 2270 0 0 {name=l229 lab=nh40}
C {lab_pin.sym} 1640 2330 0 0 {name=l230 lab=nh39}
C {sg13g2_pr/rppd.sym} 200 2500 0 0 {name=R116 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2470 0 0 {name=l231 lab=nh41}
C {lab_pin.sym} 200 2530 0 0 {name=l232 lab=nh40}
C {sg13g2_pr/rppd.sym} 360 2500 0 0 {name=R117 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2470 0 0 {name=l233 lab=nh42}
C {lab_pin.sym} 360 2530 0 0 {name=l234 lab=nh41}
C {sg13g2_pr/rppd.sym} 520 2500 0 0 {name=R118 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2470 0 0 {name=l235 lab=nh43}
C {lab_pin.sym} 520 2530 0 0 {name=l236 lab=nh42}
C {sg13g2_pr/rppd.sym} 680 2500 0 0 {name=R119 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2470 0 0 {name=l237 lab=nh44}
C {lab_pin.sym} 680 2530 0 0 {name=l238 lab=nh43}
C {sg13g2_pr/rppd.sym} 840 2500 0 0 {name=R120 w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2470 0 0 {name=l239 lab=vrefp}
C {lab_pin.sym} 840 2530 0 0 {name=l240 lab=nh44}
C {sg13g2_pr/rppd.sym} 200 2700 0 0 {name=Rftm2 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2670 0 0 {name=l241 lab=stm2}
C {lab_pin.sym} 200 2730 0 0 {name=l242 lab=tm2}
T {12 kohm} 160 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2700 0 0 {name=Mctm2 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2670 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 340 2700 0 0 {name=l244 lab=tm2}
C {lab_pin.sym} 380 2730 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l246 lab=vss}
T {3 pF PMOS gate capacitor, well and diffusions on vss: depletion, 400 times less gate leakage than an NMOS in inversion} 320 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 2700 0 0 {name=Rftp2 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2670 0 0 {name=l247 lab=stp2}
C {lab_pin.sym} 520 2730 0 0 {name=l248 lab=tp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2700 0 0 {name=Mctp2 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2670 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 660 2700 0 0 {name=l250 lab=tp2}
C {lab_pin.sym} 700 2730 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 700 2700 0 0 {name=l252 lab=vss}
C {sg13g2_pr/rppd.sym} 840 2700 0 0 {name=Rftm4 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2670 0 0 {name=l253 lab=stm4}
C {lab_pin.sym} 840 2730 0 0 {name=l254 lab=tm4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2700 0 0 {name=Mctm4 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 980 2700 0 0 {name=l256 lab=tm4}
C {lab_pin.sym} 1020 2730 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1020 2700 0 0 {name=l258 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 2700 0 0 {name=Rftp4 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2670 0 0 {name=l259 lab=stp4}
C {lab_pin.sym} 1160 2730 0 0 {name=l260 lab=tp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2700 0 0 {name=Mctp4 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1300 2700 0 0 {name=l262 lab=tp4}
C {lab_pin.sym} 1340 2730 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1340 2700 0 0 {name=l264 lab=vss}
C {sg13g2_pr/rppd.sym} 1480 2700 0 0 {name=Rftm6 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2670 0 0 {name=l265 lab=stm6}
C {lab_pin.sym} 1480 2730 0 0 {name=l266 lab=tm6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2700 0 0 {name=Mctm6 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2670 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l268 lab=tm6}
C {lab_pin.sym} 1660 2730 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1660 2700 0 0 {name=l270 lab=vss}
C {sg13g2_pr/rppd.sym} 200 2900 0 0 {name=Rftp6 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2870 0 0 {name=l271 lab=stp6}
C {lab_pin.sym} 200 2930 0 0 {name=l272 lab=tp6}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2900 0 0 {name=Mctp6 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2870 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 340 2900 0 0 {name=l274 lab=tp6}
C {lab_pin.sym} 380 2930 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 380 2900 0 0 {name=l276 lab=vss}
C {sg13g2_pr/rppd.sym} 520 2900 0 0 {name=Rftm8 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2870 0 0 {name=l277 lab=stm8}
C {lab_pin.sym} 520 2930 0 0 {name=l278 lab=tm8}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2900 0 0 {name=Mctm8 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2870 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 660 2900 0 0 {name=l280 lab=tm8}
C {lab_pin.sym} 700 2930 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 700 2900 0 0 {name=l282 lab=vss}
C {sg13g2_pr/rppd.sym} 840 2900 0 0 {name=Rftp8 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2870 0 0 {name=l283 lab=stp8}
C {lab_pin.sym} 840 2930 0 0 {name=l284 lab=tp8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2900 0 0 {name=Mctp8 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2870 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 980 2900 0 0 {name=l286 lab=tp8}
C {lab_pin.sym} 1020 2930 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1020 2900 0 0 {name=l288 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 2900 0 0 {name=Rftm10 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2870 0 0 {name=l289 lab=stm10}
C {lab_pin.sym} 1160 2930 0 0 {name=l290 lab=tm10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2900 0 0 {name=Mctm10 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2870 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1300 2900 0 0 {name=l292 lab=tm10}
C {lab_pin.sym} 1340 2930 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1340 2900 0 0 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 1480 2900 0 0 {name=Rftp10 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2870 0 0 {name=l295 lab=stp10}
C {lab_pin.sym} 1480 2930 0 0 {name=l296 lab=tp10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2900 0 0 {name=Mctp10 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2870 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1620 2900 0 0 {name=l298 lab=tp10}
C {lab_pin.sym} 1660 2930 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1660 2900 0 0 {name=l300 lab=vss}
C {sg13g2_pr/rppd.sym} 200 3100 0 0 {name=Rftm12 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3070 0 0 {name=l301 lab=stm12}
C {lab_pin.sym} 200 3130 0 0 {name=l302 lab=tm12}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3100 0 0 {name=Mctm12 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3070 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 340 3100 0 0 {name=l304 lab=tm12}
C {lab_pin.sym} 380 3130 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 380 3100 0 0 {name=l306 lab=vss}
C {sg13g2_pr/rppd.sym} 520 3100 0 0 {name=Rftp12 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3070 0 0 {name=l307 lab=stp12}
C {lab_pin.sym} 520 3130 0 0 {name=l308 lab=tp12}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3100 0 0 {name=Mctp12 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3070 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 660 3100 0 0 {name=l310 lab=tp12}
C {lab_pin.sym} 700 3130 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 700 3100 0 0 {name=l312 lab=vss}
C {sg13g2_pr/rppd.sym} 840 3100 0 0 {name=Rftm14 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3070 0 0 {name=l313 lab=stm14}
C {lab_pin.sym} 840 3130 0 0 {name=l314 lab=tm14}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3100 0 0 {name=Mctm14 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 980 3100 0 0 {name=l316 lab=tm14}
C {lab_pin.sym} 1020 3130 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1020 3100 0 0 {name=l318 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 3100 0 0 {name=Rftp14 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 3070 0 0 {name=l319 lab=stp14}
C {lab_pin.sym} 1160 3130 0 0 {name=l320 lab=tp14}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3100 0 0 {name=Mctp14 l=28u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3070 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1300 3100 0 0 {name=l322 lab=tp14}
C {lab_pin.sym} 1340 3130 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1340 3100 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 3300 0 0 {name=C1 model=cap_cmim w=44u l=44u m=2 spiceprefix=X}
C {lab_pin.sym} 200 3270 0 0 {name=l325 lab=vrefp}
C {lab_pin.sym} 200 3330 0 0 {name=l326 lab=vss}
T {vrefp decoupling: 2 x 44 um x 44 um} 160 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 3300 0 0 {name=C2 model=cap_cmim w=44u l=44u m=2 spiceprefix=X}
C {lab_pin.sym} 360 3270 0 0 {name=l327 lab=vrefn}
C {lab_pin.sym} 360 3330 0 0 {name=l328 lab=vss}
T {vrefn decoupling: 2 x 44 um x 44 um} 320 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 3300 0 0 {name=C3 model=cap_cmim w=44u l=44u m=2 spiceprefix=X}
C {lab_pin.sym} 520 3270 0 0 {name=l329 lab=vcm}
C {lab_pin.sym} 520 3330 0 0 {name=l330 lab=vss}
T {vcm decoupling: 2 x 44 um x 44 um} 480 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 680 3300 0 0 {name=C4 model=cap_cmim w=44u l=44u m=2 spiceprefix=X}
C {lab_pin.sym} 680 3270 0 0 {name=l331 lab=vcmi}
C {lab_pin.sym} 680 3330 0 0 {name=l332 lab=vss}
T {vcmi decoupling: 2 x 44 um x 44 um} 640 3345 0 0 0.15 0.15 {}
