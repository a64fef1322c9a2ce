v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: clocks and reset of alongcal (implementation contract, Clocking). Period n starts at the clk rise.} 0 -400 0 0 0.3 0.3 {}
T {ph1 inside clk high, ph2 inside clk low; ph2 rises >= 10 ns after ph1 falls, ph1 rises >= 3 ns after ph2 falls;} 0 -378 0 0 0.3 0.3 {}
T {ph1e falls >= 1.5 ns before ph1. par toggles between the ph2 fall and the ph1 rise, 0 in reset and in the first period} 0 -356 0 0 0.3 0.3 {}
T {after release. rst follows rstn low and is released at a clk rise. clk_d = ph2 delayed a few ns. ckq: the quantizer's} 0 -334 0 0 0.3 0.3 {}
T {latch clock, rising about 14 ns into ph1 and falling with ph1. Outputs drive about 0.5 pF with edges of a few ns.} 0 -312 0 0 0.3 0.3 {}
T {Gaps come from rppd/cap_cmim RC delays (about +-20% over the corners) rather than gate chains (a factor of 2 or more).} 0 -290 0 0 0.3 0.3 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -460 0 0 {name=p4 lab=rstn}
C {opin.sym} -100 -440 0 0 {name=p5 lab=ph1}
C {opin.sym} -100 -420 0 0 {name=p6 lab=ph1e}
C {opin.sym} -100 -400 0 0 {name=p7 lab=ph2}
C {opin.sym} -100 -380 0 0 {name=p8 lab=par}
C {opin.sym} -100 -360 0 0 {name=p9 lab=parb}
C {opin.sym} -100 -340 0 0 {name=p10 lab=ph1p0}
C {opin.sym} -100 -320 0 0 {name=p11 lab=ph1p1}
C {opin.sym} -100 -300 0 0 {name=p12 lab=ph2p0}
C {opin.sym} -100 -280 0 0 {name=p13 lab=ph2p1}
C {opin.sym} -100 -260 0 0 {name=p14 lab=rst}
C {opin.sym} -100 -240 0 0 {name=p15 lab=clk_d}
C {opin.sym} -100 -220 0 0 {name=p16 lab=ckq}
T {Input buffer: clk arrives through 50 ohm and 2 nH with 1 ns edges; cb = not clk, c = clk} 200 40 0 0 0.3 0.3 {}
T {Non-overlap core: ph1core = clk high and ph2 gone for a while (p2d); ph2core = clk low and ph1 gone for a while (p1d)} 200 240 0 0 0.3 0.3 {}
T {ph1e: rises with ph1, falls first. ph1: ph1core OR ph1core delayed by Rs Cs (about 2.5 ns): falls about 2.5 ns after ph1e} 200 440 0 0 0.3 0.3 {}
T {ph1 to ph2 gap: ph1 (the output itself) delayed by Rl Cl, about 14 ns at tt and 10 ns or more at every corner} 200 1040 0 0 0.3 0.3 {}
T {ph2 and its gated copies; the flops take the ph2 output's fall} 200 1240 0 0 0.3 0.3 {}
T {ph2 to ph1 gap and clk_d: ph2 (the output) delayed by Rm Cm, about 5 ns at tt and 3 ns or more at every corner} 200 1640 0 0 0.3 0.3 {}
T {ckq, the quantizer's latch clock: rises about 14 ns after ph1 (W(n) held by the biquad's closed loop, its switch transients over) and falls with ph1} 200 1840 0 0 0.3 0.3 {}
T {Reset: rstn buffered to clr / clrn; flop R (D = 1) is cleared by rstn and released at the first ph2 fall, which follows the clk rise} 200 2040 0 0 0.3 0.3 {}
T {Flop clock from the ph2 output itself: par changes only after ph2 (and its gated copies) has fallen} 200 2240 0 0 0.3 0.3 {}
T {Flop fr: rq = 1 from the first ph2 fall after rstn rises: rst is released at that clk rise} 200 2440 0 0 0.3 0.3 {}
T {Flop fp: the divider: par toggles at each ph2 fall, held 0 in reset} 200 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R0 w=0.5u l=1.67u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=clki}
T {1 kohm in series: damps the 2 nH against the few-fF gate (Q about 20 without it)} 160 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l3 lab=cb}
C {lab_pin.sym} 400 100 0 0 {name=l4 lab=clki}
C {lab_pin.sym} 440 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=vss}
T {clock input, about 2 fF} 380 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l8 lab=clki}
C {lab_pin.sym} 660 130 0 0 {name=l9 lab=cb}
C {lab_pin.sym} 660 100 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l11 lab=c}
C {lab_pin.sym} 840 100 0 0 {name=l12 lab=cb}
C {lab_pin.sym} 880 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1060 100 0 0 {name=l16 lab=cb}
C {lab_pin.sym} 1100 130 0 0 {name=l17 lab=c}
C {lab_pin.sym} 1100 100 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l19 lab=ph1core}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=cb}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l22 lab=vss}
T {ph1core: rises about 5 ns after ph2 falls} 160 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l23 lab=ph1core}
C {lab_pin.sym} 400 300 0 0 {name=l24 lab=p2d}
C {lab_pin.sym} 440 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=cb}
C {lab_pin.sym} 660 330 0 0 {name=l29 lab=ph1core_m}
C {lab_pin.sym} 660 300 0 0 {name=l30 lab=vdd}
T {series PMOS 3x the NMOS} 600 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 300 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l31 lab=ph1core_m}
C {lab_pin.sym} 840 300 0 0 {name=l32 lab=p2d}
C {lab_pin.sym} 880 330 0 0 {name=l33 lab=ph1core}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l35 lab=ph2core}
C {lab_pin.sym} 1060 300 0 0 {name=l36 lab=c}
C {lab_pin.sym} 1100 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1100 300 0 0 {name=l38 lab=vss}
T {ph2core: rises about 15 ns after ph1 falls} 1040 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l39 lab=ph2core}
C {lab_pin.sym} 1280 300 0 0 {name=l40 lab=p1d}
C {lab_pin.sym} 1320 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 300 0 0 {name=M11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 300 0 0 {name=l44 lab=c}
C {lab_pin.sym} 1540 330 0 0 {name=l45 lab=ph2core_m}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=vdd}
T {series PMOS 3x the NMOS} 1480 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 300 0 0 {name=M12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 270 0 0 {name=l47 lab=ph2core_m}
C {lab_pin.sym} 1720 300 0 0 {name=l48 lab=p1d}
C {lab_pin.sym} 1760 330 0 0 {name=l49 lab=ph2core}
C {lab_pin.sym} 1760 300 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l51 lab=e1}
C {lab_pin.sym} 180 500 0 0 {name=l52 lab=ph1core}
C {lab_pin.sym} 220 530 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l54 lab=vss}
T {pre-driver of ph1e} 160 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 500 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=l56 lab=ph1core}
C {lab_pin.sym} 440 530 0 0 {name=l57 lab=e1}
C {lab_pin.sym} 440 500 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 500 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 0 {name=l59 lab=ph1e}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=e1}
C {lab_pin.sym} 660 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 660 500 0 0 {name=l62 lab=vss}
T {driver: about 0.5 pF with 1 to 2 ns edges} 600 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 500 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 470 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 840 500 0 0 {name=l64 lab=e1}
C {lab_pin.sym} 880 530 0 0 {name=l65 lab=ph1e}
C {lab_pin.sym} 880 500 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/rppd.sym} 1080 500 0 0 {name=R1 w=0.5u l=34.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 470 0 0 {name=l67 lab=ph1core}
C {lab_pin.sym} 1080 530 0 0 {name=l68 lab=r1}
T {Rs 18 kohm: with Cs 100 fF} 1040 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l69 lab=r1}
C {lab_pin.sym} 1300 530 0 0 {name=l70 lab=vss}
T {Cs 100 fF} 1260 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 500 0 0 {name=M17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 470 0 0 {name=l71 lab=r1b}
C {lab_pin.sym} 1500 500 0 0 {name=l72 lab=r1}
C {lab_pin.sym} 1540 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1540 500 0 0 {name=l74 lab=vss}
T {weak, long: the slow RC edge crosses it with little crowbar current} 1480 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 500 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1720 500 0 0 {name=l76 lab=r1}
C {lab_pin.sym} 1760 530 0 0 {name=l77 lab=r1b}
C {lab_pin.sym} 1760 500 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l79 lab=p1ed}
C {lab_pin.sym} 180 700 0 0 {name=l80 lab=r1b}
C {lab_pin.sym} 220 730 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 400 700 0 0 {name=l84 lab=r1b}
C {lab_pin.sym} 440 730 0 0 {name=l85 lab=p1ed}
C {lab_pin.sym} 440 700 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 700 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 670 0 0 {name=l87 lab=p1lb}
C {lab_pin.sym} 620 700 0 0 {name=l88 lab=ph1core}
C {lab_pin.sym} 660 730 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 660 700 0 0 {name=l90 lab=vss}
T {p1lb = not ph1: drives three output stages} 600 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 700 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 670 0 0 {name=l91 lab=p1lb}
C {lab_pin.sym} 840 700 0 0 {name=l92 lab=p1ed}
C {lab_pin.sym} 880 730 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 880 700 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 700 0 0 {name=M23 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l96 lab=ph1core}
C {lab_pin.sym} 1100 730 0 0 {name=l97 lab=p1lb_m}
C {lab_pin.sym} 1100 700 0 0 {name=l98 lab=vdd}
T {series PMOS 3x the NMOS} 1040 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=M24 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l99 lab=p1lb_m}
C {lab_pin.sym} 1280 700 0 0 {name=l100 lab=p1ed}
C {lab_pin.sym} 1320 730 0 0 {name=l101 lab=p1lb}
C {lab_pin.sym} 1320 700 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 670 0 0 {name=l103 lab=ph1}
C {lab_pin.sym} 1500 700 0 0 {name=l104 lab=p1lb}
C {lab_pin.sym} 1540 730 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1540 700 0 0 {name=l106 lab=vss}
T {ph1 driver} 1480 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 700 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 670 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1720 700 0 0 {name=l108 lab=p1lb}
C {lab_pin.sym} 1760 730 0 0 {name=l109 lab=ph1}
C {lab_pin.sym} 1760 700 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l111 lab=ph1p0}
C {lab_pin.sym} 180 900 0 0 {name=l112 lab=p1lb}
C {lab_pin.sym} 220 930 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l114 lab=vss}
T {ph1p0 = ph1 and not par, one stage like ph1} 160 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l115 lab=ph1p0}
C {lab_pin.sym} 400 900 0 0 {name=l116 lab=par_i}
C {lab_pin.sym} 440 930 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l120 lab=p1lb}
C {lab_pin.sym} 660 930 0 0 {name=l121 lab=ph1p0_m}
C {lab_pin.sym} 660 900 0 0 {name=l122 lab=vdd}
T {series PMOS 3x the NMOS} 600 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 900 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 870 0 0 {name=l123 lab=ph1p0_m}
C {lab_pin.sym} 840 900 0 0 {name=l124 lab=par_i}
C {lab_pin.sym} 880 930 0 0 {name=l125 lab=ph1p0}
C {lab_pin.sym} 880 900 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l127 lab=ph1p1}
C {lab_pin.sym} 1060 900 0 0 {name=l128 lab=p1lb}
C {lab_pin.sym} 1100 930 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1100 900 0 0 {name=l130 lab=vss}
T {ph1p1 = ph1 and par} 1040 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l131 lab=ph1p1}
C {lab_pin.sym} 1280 900 0 0 {name=l132 lab=parb_i}
C {lab_pin.sym} 1320 930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 900 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 870 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1500 900 0 0 {name=l136 lab=p1lb}
C {lab_pin.sym} 1540 930 0 0 {name=l137 lab=ph1p1_m}
C {lab_pin.sym} 1540 900 0 0 {name=l138 lab=vdd}
T {series PMOS 3x the NMOS} 1480 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 900 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 870 0 0 {name=l139 lab=ph1p1_m}
C {lab_pin.sym} 1720 900 0 0 {name=l140 lab=parb_i}
C {lab_pin.sym} 1760 930 0 0 {name=l141 lab=ph1p1}
C {lab_pin.sym} 1760 900 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R2 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l143 lab=ph1}
C {lab_pin.sym} 200 1130 0 0 {name=l144 lab=r2}
T {Rl 60 kohm} 160 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l145 lab=r2}
C {lab_pin.sym} 420 1130 0 0 {name=l146 lab=vss}
T {Cl 200 fF} 380 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l147 lab=r2b}
C {lab_pin.sym} 620 1100 0 0 {name=l148 lab=r2}
C {lab_pin.sym} 660 1130 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 660 1100 0 0 {name=l150 lab=vss}
T {weak, long, as above} 600 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1100 0 0 {name=M36 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1070 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 840 1100 0 0 {name=l152 lab=r2}
C {lab_pin.sym} 880 1130 0 0 {name=l153 lab=r2b}
C {lab_pin.sym} 880 1100 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l155 lab=p1d}
C {lab_pin.sym} 1060 1100 0 0 {name=l156 lab=r2b}
C {lab_pin.sym} 1100 1130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1100 1100 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l160 lab=r2b}
C {lab_pin.sym} 1320 1130 0 0 {name=l161 lab=p1d}
C {lab_pin.sym} 1320 1100 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l163 lab=p2b}
C {lab_pin.sym} 180 1300 0 0 {name=l164 lab=ph2core}
C {lab_pin.sym} 220 1330 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l166 lab=vss}
T {pre-driver of ph2} 160 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l168 lab=ph2core}
C {lab_pin.sym} 440 1330 0 0 {name=l169 lab=p2b}
C {lab_pin.sym} 440 1300 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l171 lab=ph2}
C {lab_pin.sym} 620 1300 0 0 {name=l172 lab=p2b}
C {lab_pin.sym} 660 1330 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l174 lab=vss}
T {ph2 driver} 600 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1300 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1270 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 840 1300 0 0 {name=l176 lab=p2b}
C {lab_pin.sym} 880 1330 0 0 {name=l177 lab=ph2}
C {lab_pin.sym} 880 1300 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l179 lab=ph2p0}
C {lab_pin.sym} 1060 1300 0 0 {name=l180 lab=p2b}
C {lab_pin.sym} 1100 1330 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1100 1300 0 0 {name=l182 lab=vss}
T {ph2p0 = ph2 and not par} 1040 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l183 lab=ph2p0}
C {lab_pin.sym} 1280 1300 0 0 {name=l184 lab=par_i}
C {lab_pin.sym} 1320 1330 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1320 1300 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1300 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1500 1300 0 0 {name=l188 lab=p2b}
C {lab_pin.sym} 1540 1330 0 0 {name=l189 lab=ph2p0_m}
C {lab_pin.sym} 1540 1300 0 0 {name=l190 lab=vdd}
T {series PMOS 3x the NMOS} 1480 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1300 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1270 0 0 {name=l191 lab=ph2p0_m}
C {lab_pin.sym} 1720 1300 0 0 {name=l192 lab=par_i}
C {lab_pin.sym} 1760 1330 0 0 {name=l193 lab=ph2p0}
C {lab_pin.sym} 1760 1300 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l195 lab=ph2p1}
C {lab_pin.sym} 180 1500 0 0 {name=l196 lab=p2b}
C {lab_pin.sym} 220 1530 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l198 lab=vss}
T {ph2p1 = ph2 and par} 160 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l199 lab=ph2p1}
C {lab_pin.sym} 400 1500 0 0 {name=l200 lab=parb_i}
C {lab_pin.sym} 440 1530 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 440 1500 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1500 0 0 {name=M49 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l204 lab=p2b}
C {lab_pin.sym} 660 1530 0 0 {name=l205 lab=ph2p1_m}
C {lab_pin.sym} 660 1500 0 0 {name=l206 lab=vdd}
T {series PMOS 3x the NMOS} 600 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1500 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l207 lab=ph2p1_m}
C {lab_pin.sym} 840 1500 0 0 {name=l208 lab=parb_i}
C {lab_pin.sym} 880 1530 0 0 {name=l209 lab=ph2p1}
C {lab_pin.sym} 880 1500 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=R3 w=0.5u l=63u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=l211 lab=ph2}
C {lab_pin.sym} 200 1730 0 0 {name=l212 lab=r3}
T {Rm 33 kohm} 160 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1700 0 0 {name=C3 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l213 lab=r3}
C {lab_pin.sym} 420 1730 0 0 {name=l214 lab=vss}
T {Cm 100 fF} 380 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=M51 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1670 0 0 {name=l215 lab=r3b}
C {lab_pin.sym} 620 1700 0 0 {name=l216 lab=r3}
C {lab_pin.sym} 660 1730 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 660 1700 0 0 {name=l218 lab=vss}
T {weak, long, as above} 600 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1700 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1670 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 840 1700 0 0 {name=l220 lab=r3}
C {lab_pin.sym} 880 1730 0 0 {name=l221 lab=r3b}
C {lab_pin.sym} 880 1700 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1700 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1670 0 0 {name=l223 lab=p2d}
C {lab_pin.sym} 1060 1700 0 0 {name=l224 lab=r3b}
C {lab_pin.sym} 1100 1730 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1100 1700 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1700 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1280 1700 0 0 {name=l228 lab=r3b}
C {lab_pin.sym} 1320 1730 0 0 {name=l229 lab=p2d}
C {lab_pin.sym} 1320 1700 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1700 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1670 0 0 {name=l231 lab=clk_d}
C {lab_pin.sym} 1500 1700 0 0 {name=l232 lab=r3b}
C {lab_pin.sym} 1540 1730 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1540 1700 0 0 {name=l234 lab=vss}
T {clk_d: ph2 delayed about 5 ns, the engine's sampling edge} 1480 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1700 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1670 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1720 1700 0 0 {name=l236 lab=r3b}
C {lab_pin.sym} 1760 1730 0 0 {name=l237 lab=clk_d}
C {lab_pin.sym} 1760 1700 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l239 lab=ckq}
C {lab_pin.sym} 180 1900 0 0 {name=l240 lab=p1lb}
C {lab_pin.sym} 220 1930 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 220 1900 0 0 {name=l242 lab=vss}
T {ckq = ph1 and ph1 delayed by Rl Cl: drives 16 latch clock inputs, about 50 fF} 160 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1900 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l243 lab=ckq}
C {lab_pin.sym} 400 1900 0 0 {name=l244 lab=r2b}
C {lab_pin.sym} 440 1930 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 440 1900 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1900 0 0 {name=M59 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1870 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 620 1900 0 0 {name=l248 lab=p1lb}
C {lab_pin.sym} 660 1930 0 0 {name=l249 lab=ckq_m}
C {lab_pin.sym} 660 1900 0 0 {name=l250 lab=vdd}
T {series PMOS 3x the NMOS} 600 1945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1900 0 0 {name=M60 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1870 0 0 {name=l251 lab=ckq_m}
C {lab_pin.sym} 840 1900 0 0 {name=l252 lab=r2b}
C {lab_pin.sym} 880 1930 0 0 {name=l253 lab=ckq}
C {lab_pin.sym} 880 1900 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l255 lab=clr}
C {lab_pin.sym} 180 2100 0 0 {name=l256 lab=rstn}
C {lab_pin.sym} 220 2130 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l258 lab=vss}
T {clr = not rstn} 160 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 400 2100 0 0 {name=l260 lab=rstn}
C {lab_pin.sym} 440 2130 0 0 {name=l261 lab=clr}
C {lab_pin.sym} 440 2100 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 0 {name=l263 lab=clrn}
C {lab_pin.sym} 620 2100 0 0 {name=l264 lab=clr}
C {lab_pin.sym} 660 2130 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 660 2100 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2100 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2070 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 840 2100 0 0 {name=l268 lab=clr}
C {lab_pin.sym} 880 2130 0 0 {name=l269 lab=clrn}
C {lab_pin.sym} 880 2100 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l271 lab=fckn}
C {lab_pin.sym} 180 2300 0 0 {name=l272 lab=ph2}
C {lab_pin.sym} 220 2330 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 220 2300 0 0 {name=l274 lab=vss}
T {fckn = not ph2 output} 160 2345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2300 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2270 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 400 2300 0 0 {name=l276 lab=ph2}
C {lab_pin.sym} 440 2330 0 0 {name=l277 lab=fckn}
C {lab_pin.sym} 440 2300 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2300 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2270 0 0 {name=l279 lab=fck}
C {lab_pin.sym} 620 2300 0 0 {name=l280 lab=fckn}
C {lab_pin.sym} 660 2330 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 660 2300 0 0 {name=l282 lab=vss}
T {fck = ph2 output, buffered: the masters are open while it is high} 600 2345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2300 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2270 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 840 2300 0 0 {name=l284 lab=fckn}
C {lab_pin.sym} 880 2330 0 0 {name=l285 lab=fck}
C {lab_pin.sym} 880 2300 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 180 2500 0 0 {name=l288 lab=fck}
C {lab_pin.sym} 220 2530 0 0 {name=l289 lab=frm}
C {lab_pin.sym} 220 2500 0 0 {name=l290 lab=vss}
T {master input, open while ph2 is high} 160 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2500 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2470 0 0 {name=l291 lab=frm}
C {lab_pin.sym} 400 2500 0 0 {name=l292 lab=fckn}
C {lab_pin.sym} 440 2530 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 440 2500 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2500 0 0 {name=M71 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2470 0 0 {name=l295 lab=frmb}
C {lab_pin.sym} 620 2500 0 0 {name=l296 lab=frm}
C {lab_pin.sym} 660 2530 0 0 {name=l297 lab=frmb_m}
C {lab_pin.sym} 660 2500 0 0 {name=l298 lab=vss}
T {master: mb = not m, forced 1 in reset} 600 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2500 0 0 {name=M72 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2470 0 0 {name=l299 lab=frmb_m}
C {lab_pin.sym} 840 2500 0 0 {name=l300 lab=clrn}
C {lab_pin.sym} 880 2530 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 880 2500 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2500 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2470 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1060 2500 0 0 {name=l304 lab=frm}
C {lab_pin.sym} 1100 2530 0 0 {name=l305 lab=frmb}
C {lab_pin.sym} 1100 2500 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2500 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1280 2500 0 0 {name=l308 lab=clrn}
C {lab_pin.sym} 1320 2530 0 0 {name=l309 lab=frmb}
C {lab_pin.sym} 1320 2500 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2500 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2470 0 0 {name=l311 lab=frmf}
C {lab_pin.sym} 1500 2500 0 0 {name=l312 lab=frmb}
C {lab_pin.sym} 1540 2530 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1540 2500 0 0 {name=l314 lab=vss}
T {master feedback} 1480 2545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2500 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 2470 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1720 2500 0 0 {name=l316 lab=frmb}
C {lab_pin.sym} 1760 2530 0 0 {name=l317 lab=frmf}
C {lab_pin.sym} 1760 2500 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l319 lab=frmf}
C {lab_pin.sym} 180 2700 0 0 {name=l320 lab=fckn}
C {lab_pin.sym} 220 2730 0 0 {name=l321 lab=frm}
C {lab_pin.sym} 220 2700 0 0 {name=l322 lab=vss}
T {master hold} 160 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2700 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2670 0 0 {name=l323 lab=frm}
C {lab_pin.sym} 400 2700 0 0 {name=l324 lab=fck}
C {lab_pin.sym} 440 2730 0 0 {name=l325 lab=frmf}
C {lab_pin.sym} 440 2700 0 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2700 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2670 0 0 {name=l327 lab=frmb}
C {lab_pin.sym} 620 2700 0 0 {name=l328 lab=fckn}
C {lab_pin.sym} 660 2730 0 0 {name=l329 lab=frs}
C {lab_pin.sym} 660 2700 0 0 {name=l330 lab=vss}
T {slave input, open after the ph2 fall} 600 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2700 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2670 0 0 {name=l331 lab=frs}
C {lab_pin.sym} 840 2700 0 0 {name=l332 lab=fck}
C {lab_pin.sym} 880 2730 0 0 {name=l333 lab=frmb}
C {lab_pin.sym} 880 2700 0 0 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2700 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2670 0 0 {name=l335 lab=rq}
C {lab_pin.sym} 1060 2700 0 0 {name=l336 lab=frs}
C {lab_pin.sym} 1100 2730 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 1100 2700 0 0 {name=l338 lab=vss}
T {slave: q = not s, forced 0 in reset} 1040 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 0 {name=l339 lab=rq}
C {lab_pin.sym} 1280 2700 0 0 {name=l340 lab=clr}
C {lab_pin.sym} 1320 2730 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1320 2700 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2700 0 0 {name=M83 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2670 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1500 2700 0 0 {name=l344 lab=frs}
C {lab_pin.sym} 1540 2730 0 0 {name=l345 lab=rq_m}
C {lab_pin.sym} 1540 2700 0 0 {name=l346 lab=vdd}
T {series PMOS 3x the NMOS} 1480 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2700 0 0 {name=M84 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 2670 0 0 {name=l347 lab=rq_m}
C {lab_pin.sym} 1720 2700 0 0 {name=l348 lab=clr}
C {lab_pin.sym} 1760 2730 0 0 {name=l349 lab=rq}
C {lab_pin.sym} 1760 2700 0 0 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2900 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2870 0 0 {name=l351 lab=frsf}
C {lab_pin.sym} 180 2900 0 0 {name=l352 lab=rq}
C {lab_pin.sym} 220 2930 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 220 2900 0 0 {name=l354 lab=vss}
T {slave feedback} 160 2945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2900 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2870 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 400 2900 0 0 {name=l356 lab=rq}
C {lab_pin.sym} 440 2930 0 0 {name=l357 lab=frsf}
C {lab_pin.sym} 440 2900 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2900 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2870 0 0 {name=l359 lab=frsf}
C {lab_pin.sym} 620 2900 0 0 {name=l360 lab=fck}
C {lab_pin.sym} 660 2930 0 0 {name=l361 lab=frs}
C {lab_pin.sym} 660 2900 0 0 {name=l362 lab=vss}
T {slave hold} 600 2945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2900 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2870 0 0 {name=l363 lab=frs}
C {lab_pin.sym} 840 2900 0 0 {name=l364 lab=fckn}
C {lab_pin.sym} 880 2930 0 0 {name=l365 lab=frsf}
C {lab_pin.sym} 880 2900 0 0 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2900 0 0 {name=M89 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2870 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1060 2900 0 0 {name=l368 lab=frm}
C {lab_pin.sym} 1100 2930 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1100 2900 0 0 {name=l370 lab=vss}
T {20 fF on the held node: a flip there is then a charge step the time-step control sees} 1040 2945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2900 0 0 {name=M90 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2870 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1280 2900 0 0 {name=l372 lab=frs}
C {lab_pin.sym} 1320 2930 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 1320 2900 0 0 {name=l374 lab=vss}
T {20 fF, as above} 1260 2945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2900 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2870 0 0 {name=l375 lab=rst_i}
C {lab_pin.sym} 1500 2900 0 0 {name=l376 lab=rq}
C {lab_pin.sym} 1540 2930 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1540 2900 0 0 {name=l378 lab=vss}
T {rst, internal} 1480 2945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2900 0 0 {name=M92 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 2870 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1720 2900 0 0 {name=l380 lab=rq}
C {lab_pin.sym} 1760 2930 0 0 {name=l381 lab=rst_i}
C {lab_pin.sym} 1760 2900 0 0 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3100 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3070 0 0 {name=l383 lab=rst}
C {lab_pin.sym} 180 3100 0 0 {name=l384 lab=rq}
C {lab_pin.sym} 220 3130 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 220 3100 0 0 {name=l386 lab=vss}
T {rst driver} 160 3145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3100 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3070 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 400 3100 0 0 {name=l388 lab=rq}
C {lab_pin.sym} 440 3130 0 0 {name=l389 lab=rst}
C {lab_pin.sym} 440 3100 0 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=M95 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l391 lab=dp}
C {lab_pin.sym} 180 3300 0 0 {name=l392 lab=fck}
C {lab_pin.sym} 220 3330 0 0 {name=l393 lab=fpm}
C {lab_pin.sym} 220 3300 0 0 {name=l394 lab=vss}
T {master input, open while ph2 is high} 160 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3270 0 0 {name=l395 lab=fpm}
C {lab_pin.sym} 400 3300 0 0 {name=l396 lab=fckn}
C {lab_pin.sym} 440 3330 0 0 {name=l397 lab=dp}
C {lab_pin.sym} 440 3300 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3300 0 0 {name=M97 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3270 0 0 {name=l399 lab=fpmb}
C {lab_pin.sym} 620 3300 0 0 {name=l400 lab=fpm}
C {lab_pin.sym} 660 3330 0 0 {name=l401 lab=fpmb_m}
C {lab_pin.sym} 660 3300 0 0 {name=l402 lab=vss}
T {master: mb = not m, forced 1 in reset} 600 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3300 0 0 {name=M98 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3270 0 0 {name=l403 lab=fpmb_m}
C {lab_pin.sym} 840 3300 0 0 {name=l404 lab=clrn}
C {lab_pin.sym} 880 3330 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 880 3300 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3300 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3270 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1060 3300 0 0 {name=l408 lab=fpm}
C {lab_pin.sym} 1100 3330 0 0 {name=l409 lab=fpmb}
C {lab_pin.sym} 1100 3300 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3300 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3270 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1280 3300 0 0 {name=l412 lab=clrn}
C {lab_pin.sym} 1320 3330 0 0 {name=l413 lab=fpmb}
C {lab_pin.sym} 1320 3300 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3300 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3270 0 0 {name=l415 lab=fpmf}
C {lab_pin.sym} 1500 3300 0 0 {name=l416 lab=fpmb}
C {lab_pin.sym} 1540 3330 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 1540 3300 0 0 {name=l418 lab=vss}
T {master feedback} 1480 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3300 0 0 {name=M102 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3270 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 1720 3300 0 0 {name=l420 lab=fpmb}
C {lab_pin.sym} 1760 3330 0 0 {name=l421 lab=fpmf}
C {lab_pin.sym} 1760 3300 0 0 {name=l422 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=M103 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 0 {name=l423 lab=fpmf}
C {lab_pin.sym} 180 3500 0 0 {name=l424 lab=fckn}
C {lab_pin.sym} 220 3530 0 0 {name=l425 lab=fpm}
C {lab_pin.sym} 220 3500 0 0 {name=l426 lab=vss}
T {master hold} 160 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3500 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3470 0 0 {name=l427 lab=fpm}
C {lab_pin.sym} 400 3500 0 0 {name=l428 lab=fck}
C {lab_pin.sym} 440 3530 0 0 {name=l429 lab=fpmf}
C {lab_pin.sym} 440 3500 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3500 0 0 {name=M105 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3470 0 0 {name=l431 lab=fpmb}
C {lab_pin.sym} 620 3500 0 0 {name=l432 lab=fckn}
C {lab_pin.sym} 660 3530 0 0 {name=l433 lab=fps}
C {lab_pin.sym} 660 3500 0 0 {name=l434 lab=vss}
T {slave input, open after the ph2 fall} 600 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3500 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3470 0 0 {name=l435 lab=fps}
C {lab_pin.sym} 840 3500 0 0 {name=l436 lab=fck}
C {lab_pin.sym} 880 3530 0 0 {name=l437 lab=fpmb}
C {lab_pin.sym} 880 3500 0 0 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3500 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3470 0 0 {name=l439 lab=par_i}
C {lab_pin.sym} 1060 3500 0 0 {name=l440 lab=fps}
C {lab_pin.sym} 1100 3530 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 1100 3500 0 0 {name=l442 lab=vss}
T {slave: q = not s, forced 0 in reset} 1040 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3500 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3470 0 0 {name=l443 lab=par_i}
C {lab_pin.sym} 1280 3500 0 0 {name=l444 lab=clr}
C {lab_pin.sym} 1320 3530 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 1320 3500 0 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3500 0 0 {name=M109 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3470 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 1500 3500 0 0 {name=l448 lab=fps}
C {lab_pin.sym} 1540 3530 0 0 {name=l449 lab=par_i_m}
C {lab_pin.sym} 1540 3500 0 0 {name=l450 lab=vdd}
T {series PMOS 3x the NMOS} 1480 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3500 0 0 {name=M110 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3470 0 0 {name=l451 lab=par_i_m}
C {lab_pin.sym} 1720 3500 0 0 {name=l452 lab=clr}
C {lab_pin.sym} 1760 3530 0 0 {name=l453 lab=par_i}
C {lab_pin.sym} 1760 3500 0 0 {name=l454 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3700 0 0 {name=M111 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=l455 lab=fpsf}
C {lab_pin.sym} 180 3700 0 0 {name=l456 lab=par_i}
C {lab_pin.sym} 220 3730 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 220 3700 0 0 {name=l458 lab=vss}
T {slave feedback} 160 3745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3700 0 0 {name=M112 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3670 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 400 3700 0 0 {name=l460 lab=par_i}
C {lab_pin.sym} 440 3730 0 0 {name=l461 lab=fpsf}
C {lab_pin.sym} 440 3700 0 0 {name=l462 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3700 0 0 {name=M113 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3670 0 0 {name=l463 lab=fpsf}
C {lab_pin.sym} 620 3700 0 0 {name=l464 lab=fck}
C {lab_pin.sym} 660 3730 0 0 {name=l465 lab=fps}
C {lab_pin.sym} 660 3700 0 0 {name=l466 lab=vss}
T {slave hold} 600 3745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3700 0 0 {name=M114 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3670 0 0 {name=l467 lab=fps}
C {lab_pin.sym} 840 3700 0 0 {name=l468 lab=fckn}
C {lab_pin.sym} 880 3730 0 0 {name=l469 lab=fpsf}
C {lab_pin.sym} 880 3700 0 0 {name=l470 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3700 0 0 {name=M115 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3670 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 1060 3700 0 0 {name=l472 lab=fpm}
C {lab_pin.sym} 1100 3730 0 0 {name=l473 lab=vss}
C {lab_pin.sym} 1100 3700 0 0 {name=l474 lab=vss}
T {20 fF on the held node: a flip there is then a charge step the time-step control sees} 1040 3745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3700 0 0 {name=M116 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3670 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 1280 3700 0 0 {name=l476 lab=fps}
C {lab_pin.sym} 1320 3730 0 0 {name=l477 lab=vss}
C {lab_pin.sym} 1320 3700 0 0 {name=l478 lab=vss}
T {20 fF, as above} 1260 3745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3700 0 0 {name=M117 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3670 0 0 {name=l479 lab=dp}
C {lab_pin.sym} 1500 3700 0 0 {name=l480 lab=par_i}
C {lab_pin.sym} 1540 3730 0 0 {name=l481 lab=vss}
C {lab_pin.sym} 1540 3700 0 0 {name=l482 lab=vss}
T {dp = not par and not rst: par stays 0 in the period that starts at the release} 1480 3745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 3700 0 0 {name=M118 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 3670 0 0 {name=l483 lab=dp}
C {lab_pin.sym} 1720 3700 0 0 {name=l484 lab=rst_i}
C {lab_pin.sym} 1760 3730 0 0 {name=l485 lab=vss}
C {lab_pin.sym} 1760 3700 0 0 {name=l486 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3900 0 0 {name=M119 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 180 3900 0 0 {name=l488 lab=par_i}
C {lab_pin.sym} 220 3930 0 0 {name=l489 lab=dp_m}
C {lab_pin.sym} 220 3900 0 0 {name=l490 lab=vdd}
T {series PMOS 3x the NMOS} 160 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3900 0 0 {name=M120 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3870 0 0 {name=l491 lab=dp_m}
C {lab_pin.sym} 400 3900 0 0 {name=l492 lab=rst_i}
C {lab_pin.sym} 440 3930 0 0 {name=l493 lab=dp}
C {lab_pin.sym} 440 3900 0 0 {name=l494 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3900 0 0 {name=M121 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 0 {name=l495 lab=parb_i}
C {lab_pin.sym} 620 3900 0 0 {name=l496 lab=par_i}
C {lab_pin.sym} 660 3930 0 0 {name=l497 lab=vss}
C {lab_pin.sym} 660 3900 0 0 {name=l498 lab=vss}
T {parb, internal} 600 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3900 0 0 {name=M122 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3870 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 840 3900 0 0 {name=l500 lab=par_i}
C {lab_pin.sym} 880 3930 0 0 {name=l501 lab=parb_i}
C {lab_pin.sym} 880 3900 0 0 {name=l502 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3900 0 0 {name=M123 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3870 0 0 {name=l503 lab=par}
C {lab_pin.sym} 1060 3900 0 0 {name=l504 lab=parb_i}
C {lab_pin.sym} 1100 3930 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 1100 3900 0 0 {name=l506 lab=vss}
T {par driver} 1040 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3900 0 0 {name=M124 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3870 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 1280 3900 0 0 {name=l508 lab=parb_i}
C {lab_pin.sym} 1320 3930 0 0 {name=l509 lab=par}
C {lab_pin.sym} 1320 3900 0 0 {name=l510 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3900 0 0 {name=M125 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3870 0 0 {name=l511 lab=parb}
C {lab_pin.sym} 1500 3900 0 0 {name=l512 lab=par_i}
C {lab_pin.sym} 1540 3930 0 0 {name=l513 lab=vss}
C {lab_pin.sym} 1540 3900 0 0 {name=l514 lab=vss}
T {parb driver} 1480 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 3900 0 0 {name=M126 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 3870 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 1720 3900 0 0 {name=l516 lab=par_i}
C {lab_pin.sym} 1760 3930 0 0 {name=l517 lab=parb}
C {lab_pin.sym} 1760 3900 0 0 {name=l518 lab=vdd}
