* dac1_charge
*------------------------------------------------------------------------------
* dac1_charge.sp    DAC1 element charge, one element a period
*------------------------------------------------------------------------------
.param T = 390.625n
.param t0 = 10n
.param np = 20
.csparam T = {T}
.csparam t0 = {t0}
.csparam np = {np}

*------------------------------------------------------------------------------
* supply, references, vcm and vcmi
*------------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vrp   vrp_s  0      1.0
rrp   vrp_s  vrp_l  50
lrp   vrp_l  vrefp  2n
vrn   vrn_s  0      0.2
rrn   vrn_s  vrn_l  50
lrn   vrn_l  vrefn  2n
* on-chip decoupling, as the ladder's
cdrp  vrefp  0      5.8p
cdrn  vrefn  0      5.8p
vcm   vcm    0      0.6
vcmi  vcmi   0      0.353

*------------------------------------------------------------------------------
* phases, period n from t0 + nT
*------------------------------------------------------------------------------
vph1  ph1   0 pulse(0 {vdd} {t0 + 5n} 1n 1n {T/2 - 3.5n} {T})
vph1e ph1e  0 pulse(0 {vdd} {t0 + 5n} 1n 1n {T/2 - 5.5n} {T})
vph2  ph2   0 pulse(0 {vdd} {t0 + T/2 + 13.5n} 1n 1n {T/2 - 13.5n} {T})
bg2b  g2b   0 v = {vdd} - v(ph2)
bh1b  h1b   0 v = {vdd} - v(ph1)
vrstb rstb  0 {vdd}

*------------------------------------------------------------------------------
* input bus in ph1: -15 units, so that an element on vrefn in ph2 does not move
*------------------------------------------------------------------------------
.model swi sw vt = {vdd/2} vh = 0.1 ron = 100 roff = 1e12
vinp  inp   0 0.2
vinn  inn   0 1.0
sbp   inp   busp ph1 0 swi
sbn   inn   busn ph1 0 swi

*------------------------------------------------------------------------------
* element drives
*------------------------------------------------------------------------------
* Every element samples the bus in ph1 and goes to vrefn (p half) and vrefp
* (n half) in ph2, so it moves by nothing. In period e + 2, element e stays on
* the bus, which carries vrefp (p half) and vrefn (n half) in ph2: a step of
* 0.8 V on each half. Periods 0, 1 and 19 move no element.
va1   a1    0 pulse(0 {vdd} {t0 + 6n} 1n 1n {T/2 - 2n} {T})
vs0  s0   0 pulse(0 {vdd} {t0 + 2*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs1  s1   0 pulse(0 {vdd} {t0 + 3*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs2  s2   0 pulse(0 {vdd} {t0 + 4*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs3  s3   0 pulse(0 {vdd} {t0 + 5*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs4  s4   0 pulse(0 {vdd} {t0 + 6*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs5  s5   0 pulse(0 {vdd} {t0 + 7*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs6  s6   0 pulse(0 {vdd} {t0 + 8*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs7  s7   0 pulse(0 {vdd} {t0 + 9*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs8  s8   0 pulse(0 {vdd} {t0 + 10*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs9  s9   0 pulse(0 {vdd} {t0 + 11*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs10 s10  0 pulse(0 {vdd} {t0 + 12*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs11 s11  0 pulse(0 {vdd} {t0 + 13*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs12 s12  0 pulse(0 {vdd} {t0 + 14*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs13 s13  0 pulse(0 {vdd} {t0 + 15*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs14 s14  0 pulse(0 {vdd} {t0 + 16*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs15 s15  0 pulse(0 {vdd} {t0 + 17*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
vs16 s16  0 pulse(0 {vdd} {t0 + 18*T + T/2 + 4n} 1n 1n {T/2 - 2n} {40*T})
bv0   v0    0 v = {vdd}*min(1, (v(a1) + v(s0))/{vdd})
bv1   v1    0 v = {vdd}*min(1, (v(a1) + v(s1))/{vdd})
bv2   v2    0 v = {vdd}*min(1, (v(a1) + v(s2))/{vdd})
bv3   v3    0 v = {vdd}*min(1, (v(a1) + v(s3))/{vdd})
bv4   v4    0 v = {vdd}*min(1, (v(a1) + v(s4))/{vdd})
bv5   v5    0 v = {vdd}*min(1, (v(a1) + v(s5))/{vdd})
bv6   v6    0 v = {vdd}*min(1, (v(a1) + v(s6))/{vdd})
bv7   v7    0 v = {vdd}*min(1, (v(a1) + v(s7))/{vdd})
bv8   v8    0 v = {vdd}*min(1, (v(a1) + v(s8))/{vdd})
bv9   v9    0 v = {vdd}*min(1, (v(a1) + v(s9))/{vdd})
bv10  v10   0 v = {vdd}*min(1, (v(a1) + v(s10))/{vdd})
bv11  v11   0 v = {vdd}*min(1, (v(a1) + v(s11))/{vdd})
bv12  v12   0 v = {vdd}*min(1, (v(a1) + v(s12))/{vdd})
bv13  v13   0 v = {vdd}*min(1, (v(a1) + v(s13))/{vdd})
bv14  v14   0 v = {vdd}*min(1, (v(a1) + v(s14))/{vdd})
bv15  v15   0 v = {vdd}*min(1, (v(a1) + v(s15))/{vdd})
bv16  v16   0 v = {vdd}*min(1, (v(a1) + v(s16))/{vdd})
bvb0  vb0   0 v = {vdd} - v(v0)
bvb1  vb1   0 v = {vdd} - v(v1)
bvb2  vb2   0 v = {vdd} - v(v2)
bvb3  vb3   0 v = {vdd} - v(v3)
bvb4  vb4   0 v = {vdd} - v(v4)
bvb5  vb5   0 v = {vdd} - v(v5)
bvb6  vb6   0 v = {vdd} - v(v6)
bvb7  vb7   0 v = {vdd} - v(v7)
bvb8  vb8   0 v = {vdd} - v(v8)
bvb9  vb9   0 v = {vdd} - v(v9)
bvb10 vb10  0 v = {vdd} - v(v10)
bvb11 vb11  0 v = {vdd} - v(v11)
bvb12 vb12  0 v = {vdd} - v(v12)
bvb13 vb13  0 v = {vdd} - v(v13)
bvb14 vb14  0 v = {vdd} - v(v14)
bvb15 vb15  0 v = {vdd} - v(v15)
bvb16 vb16  0 v = {vdd} - v(v16)

*------------------------------------------------------------------------------
* DAC1 with its summing nodes held at vcmi
*------------------------------------------------------------------------------
xdac vdd 0 vrefp vrefn vcm vcmi busp busn sump sumn ph1e ph2 ph2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 dac1
cwbp  busp  0 100f
cwbn  busn  0 100f
vsp   sump  0 0.353
vsn   sumn  0 0.353

*------------------------------------------------------------------------------
* charge into each summing node, integrated in ph2 on 0.1 pF
*------------------------------------------------------------------------------
* The integral is solved with the circuit, so it conserves charge as the
* circuit's capacitors do: with no mismatch the seventeen charges agree to
* 0.001%.
.model swr sw vt = {vdd/2} vh = 0.1 ron = 1 roff = 1e15
bqp   0     qp  i = i(vsp)
bqn   0     qn  i = i(vsn)
cqp   qp    0   0.1p
cqn   qn    0   0.1p
sqp   qp    0   ph1 0 swr
sqn   qn    0   ph1 0 swr

.tran 1n {t0 + np*T + 5n} 0 {T/20}
.control
set num_threads=1
save v(qp) v(qn)
run
let fail = 1e6
let tend = t0 + np*T + 1n
let ok = 1
let tlast = time[length(time)-1]
if tlast < tend
  let ok = 0
  echo "run stopped at $&tlast s"
end

* differential charge of each period, fC, read before the ph2 fall
let q = vector(np)
let n = 0
while n < np
  if ok = 0
    break
  end
  let tr = t0 + (n + 1)*T + 0.5n
  let qa = 1e9
  let qb = 1e9
  meas tran qa find v(qp) at=$&tr
  meas tran qb find v(qn) at=$&tr
  if qa > 1e8 or qb > 1e8
    let ok = 0
  end
  let q[n] = 100*(qa - qb)
  let n = n + 1
end

* element e against the mean of the quiet periods 1 and 19
let q0 = (q[1] + q[np - 1])/2
let qe = vector(17)
let e = 0
while e < 17
  let qe[e] = q[e + 2] - q0
  let e = e + 1
end
let unit_fc = mean(qe)
let err = 100*(qe/unit_fc - 1)
let e = 0
while e < 17
  let x = err[e]
  if ok = 0
    let x = fail
  end
  echo "err_pct_$&e = $&x"
  let e = e + 1
end
let sigma_pct = sqrt(mean(err*err))
let worst_pct = vecmax(abs(err))
let drift_fc = q[np - 1] - q[1]

* 17 units of about 102 fF a half, stepped by 0.8 V each
let ideal_fc = 2*0.8*102
if abs(unit_fc/ideal_fc - 1) > 0.05
  echo "unit charge $&unit_fc fC, expected about $&ideal_fc fC"
  let ok = 0
end
if ok = 0
  let sigma_pct = fail
  let worst_pct = fail
end
echo "unit_fc = $&unit_fc"
echo "quiet_drift_fc = $&drift_fc"
echo "sigma_pct = $&sigma_pct"
echo "worst_pct = $&worst_pct"
rusage totiter traniter tranpoints trantime
.endc
.end
