*------------------------------------------------------------------------------
* biquad.spice    Pseudo-two-path biquad with OTA2
*------------------------------------------------------------------------------
* alongcal biquad: the pseudo-two-path second stage, W(n+1) = W(n-1) + 1.4 U(n) - 0.6 U(n-1),
* U(n) = I1(n) - y(n) (the alongcal architecture, sections 1 and 3). One OTA, no extra amplifier.
*
* Scale: I1, W and the DAC2 taps all carry 13.33 mV differential per normalized unit, so the
* coefficients are plain capacitor ratios: C1/Cf = 1.4, C2I/Cf = C2Y/Cf = 0.6.
*
* Timing, period n with par(n) = P:
*  ph1(n)  C1 samples I1(n) (top on vcmi by ph1e, bottom-plate sampling); C2I_P samples I1(n);
*          OTA2 holds W(n) on Cf_P.
*  ph2(n)  C1's bottom goes to the DAC2 tap of y(n): 1.4 U(n) into the summing node.
*          C2Y_P samples the DAC2 tap of y(n) against vcmi.
*          The caps of the other parity (sampled in period n-1) deliver -0.6 U(n-1):
*          C2I_!P crossed (-0.6 I1(n-1)), C2Y_!P straight (+0.6 y(n-1)), bottoms to vcm.
*          All of it lands on Cf_!P, which held W(n-1): W(n+1). OTA2's output jumps from W(n)
*          to W(n-1) at the ph2 edge and settles from there.
*  Cf_P is in the loop in ph1 when par = P and in ph2 when par = !P.
* U(n-1) is split into I1(n-1) and y(n-1) on two capacitors because the two are valid at
* different times (I1 in ph1, y from the ph1 fall on) and one floating capacitor cannot
* subtract them.
*
* Reset (design review R3): rst puts both summing nodes on vcmi and shorts the outputs (the
* output-CM loop holds them at vcm). The clocks keep running and par stays 0 in reset, so CfA
* (ph1) and CfB (ph2) each take, once a period, no differential charge and exactly the
* common-mode charge of operation; C1 and the C2 caps sample the cleared I1 and the reset code.
*
* Switches: top plates and the summing-node side of Cf sit at vcmi (0.35 V), where one NMOS at
* full gate drive conducts well at ss_cold; bottom plates and Cf's output side swing about 0.6 V
* and take NMOS and PMOS pairs (passgate cell), which share one inverted phase per enable.
*
* OTA2 wiring: outp - outn = A (inp - inn); Cf from wp to sa (= inn) and from wn to sb (= inp).

.subckt biquad vdd vss i1p i1n vcm vcmi ib hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst
+ dacp dacn wp wn

xota vdd vss sb sa wp wn ib vcm hs ota2

* ---- inverted phases, one for every passgate on that phase
xiv1  vdd vss ph1   ph1b   inv
xiv2  vdd vss ph2   ph2b   inv
xiv3  vdd vss ph1p0 ph1p0b inv
xiv4  vdd vss ph1p1 ph1p1b inv
xiv5  vdd vss ph2p0 ph2p0b inv
xiv6  vdd vss ph2p1 ph2p1b inv
xiv7  vdd vss rst   rstb   inv

* ---- C1 = 1.4 Cf = 350 fF per side (15.1 um square cap_cmim, 1.52 fF/um2 with its edge)
xc1p t1p b1p cap_cmim w=15.1e-6 l=15.1e-6
xc1n t1n b1n cap_cmim w=15.1e-6 l=15.1e-6
xs1pa vdd vss i1p b1p ph1 ph1b passgate
xs1pb vdd vss dacp b1p ph2 ph2b passgate
xs1na vdd vss i1n b1n ph1 ph1b passgate
xs1nb vdd vss dacn b1n ph2 ph2b passgate
* top plates: 1u/0.13u NMOS, about 3 kohm at 0.35 V and ss_cold: 1 ns against 350 fF
xm1pa t1p ph1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xm1pb t1p ph2 sa vss sg13_lv_nmos w=1u l=0.13u
xm1na t1n ph1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xm1nb t1n ph2 sb vss sg13_lv_nmos w=1u l=0.13u

* ---- C2I_P and C2Y_P = 0.6 Cf = 150 fF per side (9.9 um square), P = 0 and 1
* parity 0: samples in ph1p0 / ph2p0, delivers in ph2p1
xc2i0p ti0p bi0p cap_cmim w=9.9e-6 l=9.9e-6
xc2i0n ti0n bi0n cap_cmim w=9.9e-6 l=9.9e-6
xsi0pa vdd vss i1p bi0p ph1p0 ph1p0b passgate
xsi0pb vdd vss vcm bi0p ph2p1 ph2p1b passgate
xsi0na vdd vss i1n bi0n ph1p0 ph1p0b passgate
xsi0nb vdd vss vcm bi0n ph2p1 ph2p1b passgate
xmi0pa ti0p ph1p0 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmi0pb ti0p ph2p1 sb vss sg13_lv_nmos w=0.5u l=0.13u
xmi0na ti0n ph1p0 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmi0nb ti0n ph2p1 sa vss sg13_lv_nmos w=0.5u l=0.13u
xc2y0p ty0p by0p cap_cmim w=9.9e-6 l=9.9e-6
xc2y0n ty0n by0n cap_cmim w=9.9e-6 l=9.9e-6
xsy0pa vdd vss dacp by0p ph2p0 ph2p0b passgate
xsy0pb vdd vss vcm by0p ph2p1 ph2p1b passgate
xsy0na vdd vss dacn by0n ph2p0 ph2p0b passgate
xsy0nb vdd vss vcm by0n ph2p1 ph2p1b passgate
xmy0pa ty0p ph2p0 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmy0pb ty0p ph2p1 sa vss sg13_lv_nmos w=0.5u l=0.13u
xmy0na ty0n ph2p0 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmy0nb ty0n ph2p1 sb vss sg13_lv_nmos w=0.5u l=0.13u
* parity 1: samples in ph1p1 / ph2p1, delivers in ph2p0
xc2i1p ti1p bi1p cap_cmim w=9.9e-6 l=9.9e-6
xc2i1n ti1n bi1n cap_cmim w=9.9e-6 l=9.9e-6
xsi1pa vdd vss i1p bi1p ph1p1 ph1p1b passgate
xsi1pb vdd vss vcm bi1p ph2p0 ph2p0b passgate
xsi1na vdd vss i1n bi1n ph1p1 ph1p1b passgate
xsi1nb vdd vss vcm bi1n ph2p0 ph2p0b passgate
xmi1pa ti1p ph1p1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmi1pb ti1p ph2p0 sb vss sg13_lv_nmos w=0.5u l=0.13u
xmi1na ti1n ph1p1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmi1nb ti1n ph2p0 sa vss sg13_lv_nmos w=0.5u l=0.13u
xc2y1p ty1p by1p cap_cmim w=9.9e-6 l=9.9e-6
xc2y1n ty1n by1n cap_cmim w=9.9e-6 l=9.9e-6
xsy1pa vdd vss dacp by1p ph2p1 ph2p1b passgate
xsy1pb vdd vss vcm by1p ph2p0 ph2p0b passgate
xsy1na vdd vss dacn by1n ph2p1 ph2p1b passgate
xsy1nb vdd vss vcm by1n ph2p0 ph2p0b passgate
xmy1pa ty1p ph2p1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmy1pb ty1p ph2p0 sa vss sg13_lv_nmos w=0.5u l=0.13u
xmy1na ty1n ph2p1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u
xmy1nb ty1n ph2p0 sb vss sg13_lv_nmos w=0.5u l=0.13u

* ---- Cf_P = 250 fF per side (12.8 um square); CfA is P = 0, CfB is P = 1
* CfA: in the loop in ph1p0 and ph2p1
xcfap fap gap cap_cmim w=12.8e-6 l=12.8e-6
xcfan fan gan cap_cmim w=12.8e-6 l=12.8e-6
xmfap1 fap ph1p0 sa vss sg13_lv_nmos w=1u l=0.13u
xmfap2 fap ph2p1 sa vss sg13_lv_nmos w=1u l=0.13u
xmfan1 fan ph1p0 sb vss sg13_lv_nmos w=1u l=0.13u
xmfan2 fan ph2p1 sb vss sg13_lv_nmos w=1u l=0.13u
xsgap1 vdd vss gap wp ph1p0 ph1p0b passgate
xsgap2 vdd vss gap wp ph2p1 ph2p1b passgate
xsgan1 vdd vss gan wn ph1p0 ph1p0b passgate
xsgan2 vdd vss gan wn ph2p1 ph2p1b passgate
* CfB: in the loop in ph1p1 and ph2p0
xcfbp fbp gbp cap_cmim w=12.8e-6 l=12.8e-6
xcfbn fbn gbn cap_cmim w=12.8e-6 l=12.8e-6
xmfbp1 fbp ph1p1 sa vss sg13_lv_nmos w=1u l=0.13u
xmfbp2 fbp ph2p0 sa vss sg13_lv_nmos w=1u l=0.13u
xmfbn1 fbn ph1p1 sb vss sg13_lv_nmos w=1u l=0.13u
xmfbn2 fbn ph2p0 sb vss sg13_lv_nmos w=1u l=0.13u
xsgbp1 vdd vss gbp wp ph1p1 ph1p1b passgate
xsgbp2 vdd vss gbp wp ph2p0 ph2p0b passgate
xsgbn1 vdd vss gbn wn ph1p1 ph1p1b passgate
xsgbn2 vdd vss gbn wn ph2p0 ph2p0b passgate
* ---- reset: summing nodes to vcmi (NMOS at 0.35 V), outputs shorted (transmission gate)
xmrsa sa rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xmrsb sb rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xrsw vdd vss wp wn rst rstb passgate

* ---- wire loads until the biquad is drawn (the implementation contract)
cwsa   sa   vss 50f
cwsb   sb   vss 50f
cwwp   wp   vss 50f
cwwn   wn   vss 50f
cwdacp dacp vss 100f
cwdacn dacn vss 100f
.ends biquad
