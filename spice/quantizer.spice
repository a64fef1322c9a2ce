*------------------------------------------------------------------------------
* quantizer.spice    Ladder, fifteen latches and DAC2
*------------------------------------------------------------------------------
* W reaches the latches through a switch that opens on the ckq rise, before the
* latch clock: each decision kicks the latch inputs by about 0.1 V for a
* nanosecond, and that charge must not reach OTA2.

.subckt quantizer vdd vss wp wn vrefp vrefn ckq vcm vcmi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+ dacp dacn

*------------------------------------------------------------------------------
* ladder: 47 rppd, 9.5 uA from the references
*------------------------------------------------------------------------------
xlad vrefp vrefn vss vcm vcmi
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 ladder

*------------------------------------------------------------------------------
* latch clock
*------------------------------------------------------------------------------
* ck follows ckq by two inverters, so the sampling switch, on ckq and ckb, is
* open before any latch starts.
xckbn ckb ckq vss vss sg13_lv_nmos w=1u l=0.13u    $ drives 2 gates and xckn/p
xckbp ckb ckq vdd vdd sg13_lv_pmos w=2u l=0.13u
xckn  ck  ckb vss vss sg13_lv_nmos w=4u l=0.13u    $ 0.7 pF: fifteen latches
xckp  ck  ckb vdd vdd sg13_lv_pmos w=8u l=0.13u    $ edge about 0.3 ns

*------------------------------------------------------------------------------
* W sampling switch
*------------------------------------------------------------------------------
* on while ckq is low: 18 kohm worst (ss_cold) into 1.3 pF of latch inputs,
* tau 23 ns against the 190 ns of ph1. The NMOS opens last and is half the
* PMOS, so its charge on W stays small.
xswpn wp ckb wqp vss sg13_lv_nmos w=1u l=0.3u
xswpp wp ckq wqp vdd sg13_lv_pmos w=2u l=0.3u
xswnn wn ckb wqn vss sg13_lv_nmos w=1u l=0.3u
xswnp wn ckq wqn vdd sg13_lv_pmos w=2u l=0.3u

*------------------------------------------------------------------------------
* latches
*------------------------------------------------------------------------------
*    vdd vss inp inn refp refn ck hi  lo   hib   lob          threshold
xl0  vdd vss wqp wqn tm14 tp14 ck d0  lo0  hb0   lb0   latch  $ W > -14
xl1  vdd vss wqp wqn tm12 tp12 ck d1  lo1  hb1   lb1   latch  $ W > -12
xl2  vdd vss wqp wqn tm10 tp10 ck d2  lo2  hb2   lb2   latch  $ W > -10
xl3  vdd vss wqp wqn tm8  tp8  ck d3  lo3  hb3   lb3   latch  $ W > -8
xl4  vdd vss wqp wqn tm6  tp6  ck d4  lo4  hb4   lb4   latch  $ W > -6
xl5  vdd vss wqp wqn tm4  tp4  ck d5  lo5  hb5   lb5   latch  $ W > -4
xl6  vdd vss wqp wqn tm2  tp2  ck d6  lo6  hb6   lb6   latch  $ W > -2
xl7  vdd vss wqp wqn vcm  vcm  ck d7  lo7  hb7   lb7   latch  $ W > 0
xl8  vdd vss wqp wqn tp2  tm2  ck d8  lo8  hb8   lb8   latch  $ W > +2
xl9  vdd vss wqp wqn tp4  tm4  ck d9  lo9  hb9   lb9   latch  $ W > +4
xl10 vdd vss wqp wqn tp6  tm6  ck d10 lo10 hb10  lb10  latch  $ W > +6
xl11 vdd vss wqp wqn tp8  tm8  ck d11 lo11 hb11  lb11  latch  $ W > +8
xl12 vdd vss wqp wqn tp10 tm10 ck d12 lo12 hb12  lb12  latch  $ W > +10
xl13 vdd vss wqp wqn tp12 tm12 ck d13 lo13 hb13  lb13  latch  $ W > +12
xl14 vdd vss wqp wqn tp14 tm14 ck d14 lo14 hb14  lb14  latch  $ W > +14

*------------------------------------------------------------------------------
* DAC2, dacp side: level p puts tap(2p - 15) on dacp
*------------------------------------------------------------------------------
* levels 0 and 15 have a single condition (lo0, hi14) and one switch pair
xdp0n  tm15 lo0 dacp vss sg13_lv_nmos w=4u l=0.3u
xdp0p  tm15 lb0 dacp vdd sg13_lv_pmos w=4u l=0.3u
*      vdd vss tap  out  hi  lo   hib  lob
xdp1   vdd vss tm13 dacp d0  lo1  hb0  lb1   dac2
xdp2   vdd vss tm11 dacp d1  lo2  hb1  lb2   dac2
xdp3   vdd vss tm9  dacp d2  lo3  hb2  lb3   dac2
xdp4   vdd vss tm7  dacp d3  lo4  hb3  lb4   dac2
xdp5   vdd vss tm5  dacp d4  lo5  hb4  lb5   dac2
xdp6   vdd vss tm3  dacp d5  lo6  hb5  lb6   dac2
xdp7   vdd vss tm1  dacp d6  lo7  hb6  lb7   dac2
xdp8   vdd vss tp1  dacp d7  lo8  hb7  lb8   dac2
xdp9   vdd vss tp3  dacp d8  lo9  hb8  lb9   dac2
xdp10  vdd vss tp5  dacp d9  lo10 hb9  lb10  dac2
xdp11  vdd vss tp7  dacp d10 lo11 hb10 lb11  dac2
xdp12  vdd vss tp9  dacp d11 lo12 hb11 lb12  dac2
xdp13  vdd vss tp11 dacp d12 lo13 hb12 lb13  dac2
xdp14  vdd vss tp13 dacp d13 lo14 hb13 lb14  dac2
xdp15n tp15 d14 dacp vss sg13_lv_nmos w=4u l=0.3u
xdp15p tp15 hb14 dacp vdd sg13_lv_pmos w=4u l=0.3u

*------------------------------------------------------------------------------
* DAC2, dacn side: level p puts tap(15 - 2p) on dacn
*------------------------------------------------------------------------------
xdn0n  tp15 lo0 dacn vss sg13_lv_nmos w=4u l=0.3u
xdn0p  tp15 lb0 dacn vdd sg13_lv_pmos w=4u l=0.3u
xdn1   vdd vss tp13 dacn d0  lo1  hb0  lb1   dac2
xdn2   vdd vss tp11 dacn d1  lo2  hb1  lb2   dac2
xdn3   vdd vss tp9  dacn d2  lo3  hb2  lb3   dac2
xdn4   vdd vss tp7  dacn d3  lo4  hb3  lb4   dac2
xdn5   vdd vss tp5  dacn d4  lo5  hb4  lb5   dac2
xdn6   vdd vss tp3  dacn d5  lo6  hb5  lb6   dac2
xdn7   vdd vss tp1  dacn d6  lo7  hb6  lb7   dac2
xdn8   vdd vss tm1  dacn d7  lo8  hb7  lb8   dac2
xdn9   vdd vss tm3  dacn d8  lo9  hb8  lb9   dac2
xdn10  vdd vss tm5  dacn d9  lo10 hb9  lb10  dac2
xdn11  vdd vss tm7  dacn d10 lo11 hb10 lb11  dac2
xdn12  vdd vss tm9  dacn d11 lo12 hb11 lb12  dac2
xdn13  vdd vss tm11 dacn d12 lo13 hb12 lb13  dac2
xdn14  vdd vss tm13 dacn d13 lo14 hb13 lb14  dac2
xdn15n tm15 d14 dacn vss sg13_lv_nmos w=4u l=0.3u
xdn15p tm15 hb14 dacn vdd sg13_lv_pmos w=4u l=0.3u
.ends quantizer
