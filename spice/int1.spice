* alongcal int1: the first integrator, I1(n+1) = I1(n) + 2.5 (x(n) - y(n)) (the alongcal
* architecture, sections 1 to 3). Cs = 15 Cu of the 17 dac1 elements per side against
* Cf1 = 24 Cu: 15/24 = 2.5/4, so I1 carries 13.33 mV differential a unit, the input 53.3 mV.
*
* ph1(n): the in-service bottom plates track inp/inn through the bootstrapped switches (busp,
*         busn), element j and the reference sit on vcm, the top plates on vcmi (ph1e opens
*         first); OTA1 holds I1(n) on Cf1.
* ph2(n): bottom plates to vrefp/vrefn by the code and the chop, top plates to the summing
*         nodes sp/sn: I1(n+1).
* Reset (design review R3): rst puts each summing node on vcmi (cf1's reset switch) and shorts
* the OTA outputs together (the output-CM loop holds them at vcm), so Cf1 keeps no differential
* charge and exactly the common-mode charge of operation; every rail of dac1 sits on vcm, so every
* bottom plate sits on vcm in both phases; the bootstrapped switches stay off.
*
* OTA1 wiring: outp - outn = A (inp - inn). Cf1 runs from i1p to sp (= OTA inn) and from i1n to
* sn (= OTA inp); the p halves of dac1 feed sp. With the code all 1 (y = +15) every p half goes
* from the input to vrefp and I1 falls by 37.5 units less 2.5 x (the sign of the architecture).
*
* Inner nodes a bench may name (xint1 being this instance): xint1.xdac.bp<e> and
* xint1.xdac.bn<e>, the bottom plates of element e's p and n halves (e = 0..15 rotate, 16 is
* the reference); xint1.xdac.topp and xint1.xdac.topn, the top-plate buses; xint1.busp and
* xint1.busn, the input buses; xint1.sp and xint1.sn, the summing nodes.

.subckt int1 vdd vss inp inn vrefp vrefn vcm vcmi ib hs ph1 ph1e ph2 par rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ i1p i1n

xbsp vdd vss inp busp g1 bootsw
xbsn vdd vss inn busn g1 bootsw

xmux vdd vss ph1 ph2 par rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ g1 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 elemmux

xdac vdd vss vrefp vrefn vcm vcmi busp busn sp sn ph1e ph2 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 dac1

xcfp vdd vss sp i1p rst vcmi cf1
xcfn vdd vss sn i1n rst vcmi cf1
* reset: the outputs shorted, so OTA1 drives no differential output into Cf1
xrsto vdd vss i1p i1n rst tgate

xota vdd vss sn sp i1p i1n ib vcm hs ota
.ends int1
