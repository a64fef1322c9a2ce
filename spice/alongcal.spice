* alongcal
*------------------------------------------------------------------------------
* alongcal.spice    The whole modulator, top level
*------------------------------------------------------------------------------
* vrefp, vrefn and clk come from outside through their source impedance; vcm
* and vcmi are ladder taps, decoupled inside the ladder. The calibration engine
* samples d and par_q on the rising edge of clk_d and may change cal0..cal15
* then; elemmux holds them from the ph1 fall to the next ph1.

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
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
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
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 dacp dacn quantizer
.ends alongcal
