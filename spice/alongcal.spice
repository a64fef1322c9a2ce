* alongcal
*------------------------------------------------------------------------------
* alongcal.spice    The whole modulator, top level
*------------------------------------------------------------------------------
* vrefp, vrefn and clk come from outside through their source impedance; vcm
* and vcmi are ladder taps, decoupled inside the ladder. The calibration engine
* samples d and par_q on the rising edge of clk_d and changes cal0..cal15 only
* on its falling edge, in the gap before ph1: elemmux holds no copy of j.

.include spice/int1.spice
.include spice/biquad.spice
.include spice/quantizer.spice

.subckt alongcal vdd vss inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d

*------------------------------------------------------------------------------
* clocks and bias
*------------------------------------------------------------------------------
xclk  vdd vss clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq par_q
+     clkgen
xbias vdd vss hs ib1 ib2 bias

*------------------------------------------------------------------------------
* first integrator
*------------------------------------------------------------------------------
xint1 vdd vss inp inn vrefp vrefn vcm vcmi ib1 hs ph1 ph1e ph2 par rst
+     lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+     cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+     i1p i1n int1

*------------------------------------------------------------------------------
* biquad
*------------------------------------------------------------------------------
xbq   vdd vss i1p i1n vcm vcmi ib2 hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst
+     dacp dacn wp wn biquad

*------------------------------------------------------------------------------
* quantizer, ladder and DAC2
*------------------------------------------------------------------------------
xq    vdd vss wp wn vrefp vrefn ckq vcm vcmi
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+     lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 dacp dacn quantizer
.ends alongcal
