* alongcal: the whole modulator (the alongcal architecture, section 2).
* Top ports: vdd vss inp inn vrefp vrefn clk hs rstn cal_sel[15:0] (cal0..cal15) d[14:0]
* (d0..d14) par_q clk_d. vrefp, vrefn and clk come from the bench through its source
* impedance; vcm and vcmi are the ladder's taps, decoupled inside the ladder.
* clk_d is the calibration engine's sampling clock (ph2 delayed): the engine samples d and
* par_q on its rising edge and may change cal_sel then; elemmux holds cal_sel from the ph1
* fall to the next ph1.

.include spice/int1.spice
.include spice/biquad.spice
.include spice/quantizer.spice

.subckt alongcal vdd vss inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d

xclk vdd vss clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq clkgen
xbias vdd vss hs ib1 ib2 bias

xint1 vdd vss inp inn vrefp vrefn vcm vcmi ib1 hs ph1 ph1e ph2 par rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ i1p i1n int1

xbq vdd vss i1p i1n vcm vcmi ib2 hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 wp wn biquad

xq vdd vss wp wn vrefp vrefn ckq par parb vcm vcmi
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q quantizer
.ends alongcal
