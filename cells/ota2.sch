v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------} -400 -1060 0 0 0.3 0.3 {}
T {ota2.sch    Biquad OTA with local and output CM loops} -400 -1030 0 0 0.3 0.3 {}
T {------------------------------------------------------------------------------} -400 -1000 0 0 0.3 0.3 {}
T {Gm = gm1 R gm5 (R at hs 1, R + 13 kohm at hs 0). Units of ib: 0.44 uA at hs 1 (ib 1.75 uA into OTA2). The ota cell at OTA2's current, with its bias legs and R resized.} -400 -960 0 0 0.2 0.2 {}
T {OTA2 at tt, hs 1: tail 16.7 uA, loads 8.3 uA and output branches 7.9 uA each, sense tails 2 x 2.0 uA, replica 2.0 uA, bias legs 0.9 and 1.0 uA: 42 uA in all.} -400 -935 0 0 0.2 0.2 {}
T {Output CM: the replica MTF/MYF sets 1/2 of each output source, the loop (y, MY, MCP/MCN) the other 1/2; CFP/CFN feed the output CM forward to y.} -400 -910 0 0 0.2 0.2 {}
T {Keep node y and its gates on MCP/MCN: the CM loop bench breaks the loop there.} -400 -885 0 0 0.2 0.2 {}

C {iopin.sym} -400 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 800 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=inn}
C {opin.sym} 3800 -100 0 0 {name=p5 lab=outp}
C {opin.sym} 3800 -60 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -640 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=vcmo}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=hs}

N -400 -800 3700 -800 {}
N -400 800 3700 800 {}

T {bias} 0 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MB l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {ib diode: 4 units} 130 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -700 0 1 {name=l1 lab=vdd}
N 120 -800 120 -730 {}
N 80 -700 60 -700 {}
N 60 -700 60 -640 {}
N 120 -670 120 -640 {}
N -400 -640 380 -640 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 260 -700 0 0 {name=MPB l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {vbc leg 2 units, 0.9 uA} 290 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -700 0 1 {name=l2 lab=vdd}
N 280 -800 280 -730 {}
N 240 -700 220 -700 {}
N 220 -700 220 -640 {}
N 280 -670 280 -560 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -700 0 0 {name=MSL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -700 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -700 0 0 {name=l4 lab=hs}
N 440 -800 440 -730 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=MPBL l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {four more units at hs 0:} 470 -650 0 0 0.15 0.15 {}
T {leg stays near 0.7 uA} 470 -635 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -600 0 1 {name=l5 lab=vdd}
N 440 -670 440 -630 {}
N 400 -600 380 -600 {}
N 380 -600 380 -640 {}
N 440 -570 440 -560 {}
N 280 -560 460 -560 {}
C {lab_wire.sym} 330 -560 0 0 {name=l6 lab=vbc}

C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RC w=0.5u l=260u model=rppd body=vss spiceprefix=X b=0 m=1}
T {134 kohm: VDS of M5 about I RC,} 380 -420 0 0 0.15 0.15 {}
T {PTAT as its saturation voltage} 380 -405 0 0 0.15 0.15 {}
N 360 -560 360 -430 {}
N 360 -370 360 640 {}
N 360 640 360 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 700 0 0 {name=MBC l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode-density diode} 200 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 700 0 1 {name=l7 lab=vss}
N 320 700 300 700 {}
N 300 700 300 640 {}
N 300 640 500 640 {}
N 360 730 360 800 {}
C {lab_wire.sym} 440 640 0 0 {name=l8 lab=rc}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 700 0 0 {name=MT3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbp leg 0.9 uA} 580 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 700 0 1 {name=l9 lab=vss}
N 520 700 500 700 {}
N 500 700 500 640 {}
N 560 730 560 800 {}

C {sg13g2_pr/rppd.sym} 560 -700 0 0 {name=RP w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
T {103 kohm: output sources keep} 580 -760 0 0 0.15 0.15 {}
T {VSD about I RP (0.09 V at tt)} 580 -745 0 0 0.15 0.15 {}
N 560 -800 560 -730 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -600 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -600 0 1 {name=l10 lab=vdd}
N 560 -670 560 -630 {}
N 520 -600 500 -600 {}
N 500 -600 500 -540 {}
N 560 -570 560 -540 {}
N 500 -540 560 -540 {}
N 560 -540 560 670 {}
C {lab_wire.sym} 560 -200 0 0 {name=l11 lab=vbp}

N 460 -560 460 460 {}
N 460 460 2640 460 {}
N 560 -380 2240 -380 {}

T {input pair and loads} 860 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MT l=1u w=2u ng=1 m=38 model=sg13_lv_pmos spiceprefix=X}
T {tail 38 units: gm1 430 uS at tt} 1130 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -700 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1060 -700 0 0 {name=l13 lab=ib}
N 1120 -800 1120 -730 {}
N 1080 -700 1060 -700 {}
N 1120 -670 1120 -600 {}
N 900 -600 1340 -600 {}
C {lab_wire.sym} 1000 -600 0 0 {name=l14 lab=t}

C {sg13g2_pr/sg13_lv_pmos.sym} 880 -520 0 0 {name=M1 l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {160 um2 for flicker; weak} 700 -590 0 0 0.15 0.15 {}
T {inversion; 5u fingers} 700 -575 0 0 0.15 0.15 {}
N 900 -600 900 -550 {}
N 900 -550 900 -520 {}
N 860 -520 840 -520 {}
C {lab_pin.sym} 840 -520 0 0 {name=l15 lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -520 0 1 {name=M2 l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1340 -600 1340 -550 {}
N 1340 -550 1340 -520 {}
N 1380 -520 1400 -520 {}
C {lab_pin.sym} 1400 -520 0 1 {name=l16 lab=inn}

N 900 -490 900 670 {}
N 1340 -490 1340 670 {}
C {lab_wire.sym} 900 100 0 0 {name=l17 lab=a}
C {lab_wire.sym} 1340 100 0 0 {name=l18 lab=b}

C {sg13g2_pr/rppd.sym} 960 300 1 0 {name=RA1 w=0.5u l=16.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1050 300 1 0 {name=RA2 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1190 300 1 0 {name=RB2 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 300 1 0 {name=RB1 w=0.5u l=16.96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R 9 kohm: gain at under half OTA1's current; OTA2's ph1 margin has room} 940 230 0 0 0.15 0.15 {}
T {13 kohm more at hs 0 (2.4 R)} 940 245 0 0 0.15 0.15 {}
N 900 300 930 300 {}
N 990 300 1020 300 {}
N 1080 300 1160 300 {}
N 1220 300 1250 300 {}
N 1310 300 1340 300 {}
N 1120 300 1120 700 {}
C {lab_wire.sym} 1120 520 0 0 {name=l19 lab=c}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts 6.5k at hs 1} 940 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 400 0 1 {name=l20 lab=vss}
N 1020 300 1020 370 {}
N 1020 430 1120 430 {}
N 980 400 960 400 {}
C {lab_pin.sym} 960 400 0 0 {name=l21 lab=hs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 1 {name=MSB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 400 0 0 {name=l22 lab=vss}
N 1220 300 1220 370 {}
N 1220 430 1120 430 {}
N 1260 400 1280 400 {}
C {lab_pin.sym} 1280 400 0 1 {name=l23 lab=hs}

C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 1 {name=M3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load 19 uA; L 2u for flicker} 740 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 700 0 0 {name=l24 lab=vss}
N 900 730 900 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 700 0 0 {name=M4 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 700 0 1 {name=l25 lab=vss}
N 1340 730 1340 800 {}
N 940 700 1300 700 {}

N 900 560 1840 560 {}
N 1840 560 1840 700 {}
N 1840 700 1860 700 {}
N 1340 600 2240 600 {}
N 2240 600 2240 700 {}
N 2240 700 2260 700 {}
N 1120 650 3340 650 {}

T {output stage} 1860 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -700 0 0 {name=MFP l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed source 2 x MYF; L 2u: flicker} 1700 -780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 -700 0 1 {name=l26 lab=vdd}
N 1900 -800 1900 -730 {}
N 1900 -670 1900 -330 {}
C {lab_wire.sym} 1900 -420 0 0 {name=l27 lab=pp}
N 1860 -700 1840 -700 {}
N 1840 -700 1840 -620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -700 0 0 {name=MCP l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CM-loop source 2 x MY: loop gain holds W at vcm} 1990 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2060 -700 0 1 {name=l28 lab=vdd}
N 2060 -800 2060 -730 {}
N 2060 -670 2060 -460 {}
N 2060 -460 1900 -460 {}
N 2020 -700 2000 -700 {}
N 2000 -700 2000 -580 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=MFN l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -700 0 1 {name=l29 lab=vdd}
N 2300 -800 2300 -730 {}
N 2300 -670 2300 -330 {}
C {lab_wire.sym} 2300 -420 0 0 {name=l30 lab=pn}
N 2260 -700 2240 -700 {}
N 2240 -700 2240 -620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -700 0 0 {name=MCN l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -700 0 1 {name=l31 lab=vdd}
N 2460 -800 2460 -730 {}
N 2460 -670 2460 -460 {}
N 2460 -460 2300 -460 {}
N 2420 -700 2400 -700 {}
N 2400 -700 2400 -580 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=MQP l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode, 5u fingers} 1700 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 -300 0 1 {name=l32 lab=vdd}
N 1860 -300 1840 -300 {}
N 1840 -300 1840 -380 {}
N 1900 -270 1900 370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -300 0 0 {name=MQN l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -300 0 1 {name=l33 lab=vdd}
N 2260 -300 2240 -300 {}
N 2240 -300 2240 -380 {}
N 2300 -270 2300 370 {}

N 1900 -100 3800 -100 {}
N 2300 -60 3800 -60 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=M5C l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode} 1700 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 400 0 1 {name=l34 lab=vss}
N 1860 400 1840 400 {}
N 1840 400 1840 460 {}
N 1900 430 1900 670 {}
C {lab_wire.sym} 1900 520 0 0 {name=l35 lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 400 0 0 {name=M6C l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 400 0 1 {name=l36 lab=vss}
N 2260 400 2240 400 {}
N 2240 400 2240 460 {}
N 2300 430 2300 670 {}
C {lab_wire.sym} 2300 520 0 0 {name=l37 lab=db}

C {sg13g2_pr/sg13_lv_nmos.sym} 1880 700 0 0 {name=M5 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 with M3: 19 uA, slew} 1700 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 700 0 1 {name=l38 lab=vss}
N 1900 730 1900 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 700 0 0 {name=M6 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 700 0 1 {name=l39 lab=vss}
N 2300 730 2300 800 {}

T {CM replica and sense} 2640 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -700 0 0 {name=MYF l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the fixed sources} 2560 -780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 -700 0 1 {name=l40 lab=vdd}
N 2700 -800 2700 -730 {}
N 2660 -700 2640 -700 {}
N 2640 -700 2640 -620 {}
N 2700 -670 2700 -620 {}
N 1840 -620 2700 -620 {}
C {lab_wire.sym} 2560 -620 0 0 {name=l41 lab=yf}
N 2700 -620 2700 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=MTFC l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {at M5C's finger density} 2720 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 400 0 1 {name=l42 lab=vss}
N 2660 400 2640 400 {}
N 2640 400 2640 460 {}
N 2700 430 2700 670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 700 0 0 {name=MTF l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 / 4} 2720 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2700 700 0 1 {name=l43 lab=vss}
N 2700 730 2700 800 {}
N 2640 650 2640 700 {}
N 2640 700 2660 700 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -700 0 0 {name=MY l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CM loop diode} 2910 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 -700 0 1 {name=l44 lab=vdd}
N 2900 -800 2900 -730 {}
N 2860 -700 2840 -700 {}
N 2840 -700 2840 -580 {}
N 2900 -670 2900 -580 {}
N 2000 -580 2900 -580 {}
C {lab_wire.sym} 2560 -580 0 0 {name=l45 lab=y}
N 2900 -580 2900 270 {}
N 2900 200 3500 200 {}
N 3500 200 3500 270 {}

C {sg13g2_pr/cap_cmim.sym} 2780 -200 0 0 {name=CFP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2820 -200 0 0 {name=CFN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {95 fF each: output CM straight to y,} 2560 -300 0 0 0.15 0.15 {}
T {a zero near the light-load crossover} 2560 -285 0 0 0.15 0.15 {}
N 2780 -230 2780 -580 {}
N 2780 -170 2780 -100 {}
N 2820 -230 2820 -580 {}
N 2820 -170 2820 -60 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -700 0 0 {name=MX l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MY} 3210 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 -700 0 1 {name=l46 lab=vdd}
N 3200 -800 3200 -730 {}
N 3160 -700 3140 -700 {}
N 3140 -700 3140 -620 {}
N 3200 -670 3200 -620 {}
N 3140 -620 3200 -620 {}
N 3200 -620 3200 100 {}
N 3100 100 3300 100 {}
N 3100 100 3100 270 {}
N 3300 100 3300 270 {}
C {lab_wire.sym} 3260 100 0 0 {name=l47 lab=x}

C {sg13g2_pr/sg13_lv_nmos.sym} 2880 300 0 0 {name=MSR1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 300 0 1 {name=l48 lab=vss}
N 2860 300 2840 300 {}
C {lab_pin.sym} 2840 300 0 0 {name=l49 lab=vcmo}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 300 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u: low VGS, tail headroom} 3110 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 3100 300 0 1 {name=l50 lab=vss}
N 3040 -100 3040 300 {}
N 3040 300 3060 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 300 0 0 {name=MSN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 300 0 1 {name=l51 lab=vss}
N 3240 -60 3240 300 {}
N 3240 300 3260 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 300 0 0 {name=MSR2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 300 0 1 {name=l52 lab=vss}
N 3460 300 3440 300 {}
C {lab_pin.sym} 3440 300 0 0 {name=l53 lab=vcmo}

C {sg13g2_pr/rppd.sym} 2900 420 0 0 {name=RDR1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 420 0 0 {name=RDP w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3300 420 0 0 {name=RDN w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3500 420 0 0 {name=RDR2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {41 kohm: sense linear past 0.1 V a side at -40 C} 3540 400 0 0 0.15 0.15 {}
N 2900 330 2900 390 {}
N 3100 330 3100 390 {}
N 3300 330 3300 390 {}
N 3500 330 3500 390 {}
N 2900 450 2900 480 {}
N 3100 450 3100 480 {}
N 2900 480 3100 480 {}
N 3300 450 3300 480 {}
N 3500 450 3500 480 {}
N 3300 480 3500 480 {}
C {lab_wire.sym} 2960 480 0 0 {name=l54 lab=t1}
C {lab_wire.sym} 3460 480 0 0 {name=l55 lab=t2}

C {sg13g2_pr/sg13_lv_nmos.sym} 2980 700 0 0 {name=MT1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 / 4, as MTF} 3020 760 0 0 0.15 0.15 {}
C {lab_pin.sym} 3000 700 0 1 {name=l56 lab=vss}
N 3000 480 3000 670 {}
N 3000 730 3000 800 {}
N 2960 700 2940 700 {}
N 2940 700 2940 650 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 700 0 0 {name=MT2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 700 0 1 {name=l57 lab=vss}
N 3400 480 3400 670 {}
N 3400 730 3400 800 {}
N 3360 700 3340 700 {}
N 3340 700 3340 650 {}
