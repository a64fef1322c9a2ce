* int1
*------------------------------------------------------------------------------
* int1.spice    First integrator: bootstrapped inputs, DAC1, Cf1, OTA1
*------------------------------------------------------------------------------
* I1(n+1) = I1(n) + 2.5 (x(n) - y(n)). Cs = 15 Cu against Cf1 = 24 Cu, so I1
* carries 13.33 mV differential a unit and the input 53.3 mV.
*
* ph1(n): in-service bottom plates track inp/inn through bootsw; j and the
*         reference sit on vcm; top plates on vcmi (ph1e opens first); OTA1
*         holds I1(n) on Cf1.
* ph2(n): bottom plates to vrefp/vrefn by the code and the chop, top plates to
*         the summing nodes sp/sn: I1(n+1).
* Reset: each summing node on vcmi and the OTA outputs shorted, so Cf1 keeps
* no differential charge and the common-mode charge of operation; every rail
* of dac1 on vcm; the bootstrapped switches off.
*
* lo0..lo14 are the quantizer's lower outputs: 1 where W is below threshold k,
* 0 while the latches reset (all of ph1). elemmux takes them as the code lines.
*
* OTA1: outp - outn = A (inp - inn); Cf1 from i1p to sp (= OTA inn) and from
* i1n to sn (= OTA inp); the p halves of dac1 feed sp. With the code all 1
* every p half goes from the input to vrefp and I1 falls by 37.5 units less
* 2.5 x.
*
* Inner nodes a bench may name (xint1 this instance): xint1.xdac.bp<e> and
* xint1.xdac.bn<e>, bottom plates of element e (16 is the reference);
* xint1.xdac.topp, xint1.xdac.topn; xint1.busp, xint1.busn; xint1.sp, xint1.sn.

.include spice/elemmux.spice

.subckt int1 vdd vss inp inn vrefp vrefn vcm vcmi ib hs ph1 ph1e ph2 par rst
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ i1p i1n

*------------------------------------------------------------------------------
* input switches
*------------------------------------------------------------------------------
xbsp vdd vss inp busp g1 bootsw
xbsn vdd vss inn busn g1 bootsw

*------------------------------------------------------------------------------
* element drives and DAC1
*------------------------------------------------------------------------------
xmux vdd vss ph1 ph2 par rst
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ g1 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 elemmux

xdac vdd vss vrefp vrefn vcm vcmi busp busn sp sn ph1e ph2 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 dac1

*------------------------------------------------------------------------------
* Cf1, reset, OTA1
*------------------------------------------------------------------------------
xcfp vdd vss sp i1p rst vcmi cf1
xcfn vdd vss sn i1n rst vcmi cf1
xrsto vdd vss i1p i1n rst tgate
xota vdd vss sn sp i1p i1n ib vcm hs ota

*------------------------------------------------------------------------------
* wire loads until the first integrator is drawn (the implementation contract)
*------------------------------------------------------------------------------
cwsp   sp   vss 50f
cwsn   sn   vss 50f
cwi1p  i1p  vss 50f
cwi1n  i1n  vss 50f
cwbusp busp vss 100f
cwbusn busn vss 100f
.ends int1
