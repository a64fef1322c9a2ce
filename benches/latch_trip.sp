* latch_trip
*------------------------------------------------------------------------------
* latch_trip.sp    Quantizer latch offsets by successive approximation
*------------------------------------------------------------------------------
.param T = 390.625n
.param t0 = 10n
.param u = {0.8/60}
.param nround = 6
.param np = {2 + 15*nround}
.param span = 1.5
.param tu = 100n
.csparam T = {T}
.csparam t0 = {t0}
.csparam u = {u}
.csparam np = {np}
.csparam span = {span}
.csparam vdd = {vdd}
.include spice/quantizer.spice

*------------------------------------------------------------------------------
* supply and references
*------------------------------------------------------------------------------
vddq  vddq   0      {vdd}
vrp   vrp_s  0      1.0
rrp   vrp_s  vrp_l  50
cpp   vrp_l  0      0.2p
lrp   vrp_l  vrefp  2n
vrn   vrn_s  0      0.2
rrn   vrn_s  vrn_l  50
cpn   vrn_l  0      0.2p
lrn   vrn_l  vrefn  2n

*------------------------------------------------------------------------------
* ckq of the clocking contract at hs 1, period n from t0 + nT
*------------------------------------------------------------------------------
vckq  ckq  0 pulse(0 {vdd} {t0 + T/2 + 0.5n} 1n 1n {T/2 + 3.5n} {T})

* These sources drive nothing. Their corners put breakpoints through the ckq
* rise, where the fifteen latch clocks share their switch-node charge at once,
* so no step spans it (a step that did stopped a nominal run in ngspice).
vbpa  bpa  0 pulse(0 1 {t0 + T/2 + 0.7n} 0.3n 0.3n 0.4n {T})
rbpa  bpa  0 1meg
vbpb  bpb  0 pulse(0 1 {t0 + T/2 + 0.85n} 0.35n 0.8n 1.2n {T})
rbpb  bpb  0 1meg

*------------------------------------------------------------------------------
* search schedule
*------------------------------------------------------------------------------
* Periods 0 and 1 hold W at -15.5 units. From period 2 on, period n tests latch
* k = (n - 2) mod 15 at W = t_k + s_k, round r = (n - 2) div 15. After the
* decision, s_k moves by the round's step against the latch's answer: down
* when hi is 1, up when it is 0. Six rounds of 0.75, 0.375, ... units reach
* 1.48 units (19.7 mV) and end within 0.023 unit (0.31 mV) of the switching
* point. A ramp at that resolution would take about 1,400 periods.
.param tg = {t0 + 2*T + 10n}
.param tw = {tg + T/2 + 30n}
vg0  g0  0 pulse(0 1 {tg +  0*T} 1n 1n {T - 1n} {15*T})
vg1  g1  0 pulse(0 1 {tg +  1*T} 1n 1n {T - 1n} {15*T})
vg2  g2  0 pulse(0 1 {tg +  2*T} 1n 1n {T - 1n} {15*T})
vg3  g3  0 pulse(0 1 {tg +  3*T} 1n 1n {T - 1n} {15*T})
vg4  g4  0 pulse(0 1 {tg +  4*T} 1n 1n {T - 1n} {15*T})
vg5  g5  0 pulse(0 1 {tg +  5*T} 1n 1n {T - 1n} {15*T})
vg6  g6  0 pulse(0 1 {tg +  6*T} 1n 1n {T - 1n} {15*T})
vg7  g7  0 pulse(0 1 {tg +  7*T} 1n 1n {T - 1n} {15*T})
vg8  g8  0 pulse(0 1 {tg +  8*T} 1n 1n {T - 1n} {15*T})
vg9  g9  0 pulse(0 1 {tg +  9*T} 1n 1n {T - 1n} {15*T})
vg10 g10 0 pulse(0 1 {tg + 10*T} 1n 1n {T - 1n} {15*T})
vg11 g11 0 pulse(0 1 {tg + 11*T} 1n 1n {T - 1n} {15*T})
vg12 g12 0 pulse(0 1 {tg + 12*T} 1n 1n {T - 1n} {15*T})
vg13 g13 0 pulse(0 1 {tg + 13*T} 1n 1n {T - 1n} {15*T})
vg14 g14 0 pulse(0 1 {tg + 14*T} 1n 1n {T - 1n} {15*T})
* update windows, tu long, inside ckq high after the decision
vu0  u0  0 pulse(0 1 {tw +  0*T} 1n 1n {tu - 1n} {15*T})
vu1  u1  0 pulse(0 1 {tw +  1*T} 1n 1n {tu - 1n} {15*T})
vu2  u2  0 pulse(0 1 {tw +  2*T} 1n 1n {tu - 1n} {15*T})
vu3  u3  0 pulse(0 1 {tw +  3*T} 1n 1n {tu - 1n} {15*T})
vu4  u4  0 pulse(0 1 {tw +  4*T} 1n 1n {tu - 1n} {15*T})
vu5  u5  0 pulse(0 1 {tw +  5*T} 1n 1n {tu - 1n} {15*T})
vu6  u6  0 pulse(0 1 {tw +  6*T} 1n 1n {tu - 1n} {15*T})
vu7  u7  0 pulse(0 1 {tw +  7*T} 1n 1n {tu - 1n} {15*T})
vu8  u8  0 pulse(0 1 {tw +  8*T} 1n 1n {tu - 1n} {15*T})
vu9  u9  0 pulse(0 1 {tw +  9*T} 1n 1n {tu - 1n} {15*T})
vu10 u10 0 pulse(0 1 {tw + 10*T} 1n 1n {tu - 1n} {15*T})
vu11 u11 0 pulse(0 1 {tw + 11*T} 1n 1n {tu - 1n} {15*T})
vu12 u12 0 pulse(0 1 {tw + 12*T} 1n 1n {tu - 1n} {15*T})
vu13 u13 0 pulse(0 1 {tw + 13*T} 1n 1n {tu - 1n} {15*T})
vu14 u14 0 pulse(0 1 {tw + 14*T} 1n 1n {tu - 1n} {15*T})
* step of each round, units
.param tr = {t0 + 2*T + 1n}
vstp stp 0 pwl(0 {span/2} {tr + 15*T} {span/2} {tr + 15*T + 1n} {span/4}
+ {tr + 30*T} {span/4} {tr + 30*T + 1n} {span/8} {tr + 45*T} {span/8}
+ {tr + 45*T + 1n} {span/16} {tr + 60*T} {span/16} {tr + 60*T + 1n} {span/32}
+ {tr + 75*T} {span/32} {tr + 75*T + 1n} {span/64} {tr + 90*T} {span/64}
+ {tr + 90*T + 1n} {span/128})

*------------------------------------------------------------------------------
* search state: s_k in units on 1 pF, ideal
*------------------------------------------------------------------------------
.param cs = 1p
.param ks = {cs/tu}
.func dir(x) {1 - 2*x/vdd}
cs0  s0  0 {cs}
cs1  s1  0 {cs}
cs2  s2  0 {cs}
cs3  s3  0 {cs}
cs4  s4  0 {cs}
cs5  s5  0 {cs}
cs6  s6  0 {cs}
cs7  s7  0 {cs}
cs8  s8  0 {cs}
cs9  s9  0 {cs}
cs10 s10 0 {cs}
cs11 s11 0 {cs}
cs12 s12 0 {cs}
cs13 s13 0 {cs}
cs14 s14 0 {cs}
bs0  0 s0  i = {ks}*v(u0)*v(stp)*dir(v(d0))
bs1  0 s1  i = {ks}*v(u1)*v(stp)*dir(v(d1))
bs2  0 s2  i = {ks}*v(u2)*v(stp)*dir(v(d2))
bs3  0 s3  i = {ks}*v(u3)*v(stp)*dir(v(d3))
bs4  0 s4  i = {ks}*v(u4)*v(stp)*dir(v(d4))
bs5  0 s5  i = {ks}*v(u5)*v(stp)*dir(v(d5))
bs6  0 s6  i = {ks}*v(u6)*v(stp)*dir(v(d6))
bs7  0 s7  i = {ks}*v(u7)*v(stp)*dir(v(d7))
bs8  0 s8  i = {ks}*v(u8)*v(stp)*dir(v(d8))
bs9  0 s9  i = {ks}*v(u9)*v(stp)*dir(v(d9))
bs10 0 s10 i = {ks}*v(u10)*v(stp)*dir(v(d10))
bs11 0 s11 i = {ks}*v(u11)*v(stp)*dir(v(d11))
bs12 0 s12 i = {ks}*v(u12)*v(stp)*dir(v(d12))
bs13 0 s13 i = {ks}*v(u13)*v(stp)*dir(v(d13))
bs14 0 s14 i = {ks}*v(u14)*v(stp)*dir(v(d14))

*------------------------------------------------------------------------------
* W, ideal, common mode 0.6 V
*------------------------------------------------------------------------------
bw w 0 v = -15.5*(1 - v(g0) - v(g1) - v(g2) - v(g3) - v(g4) - v(g5) - v(g6)
+ - v(g7) - v(g8) - v(g9) - v(g10) - v(g11) - v(g12) - v(g13) - v(g14))
+ + v(g0)*(-14 + v(s0)) + v(g1)*(-12 + v(s1)) + v(g2)*(-10 + v(s2))
+ + v(g3)*(-8 + v(s3)) + v(g4)*(-6 + v(s4)) + v(g5)*(-4 + v(s5))
+ + v(g6)*(-2 + v(s6)) + v(g7)*v(s7) + v(g8)*(2 + v(s8))
+ + v(g9)*(4 + v(s9)) + v(g10)*(6 + v(s10)) + v(g11)*(8 + v(s11))
+ + v(g12)*(10 + v(s12)) + v(g13)*(12 + v(s13)) + v(g14)*(14 + v(s14))
bwp wp 0 v = 0.6 + {u/2}*v(w)
bwn wn 0 v = 0.6 - {u/2}*v(w)

*------------------------------------------------------------------------------
* quantizer and its loads
*------------------------------------------------------------------------------
xq vddq 0 wp wn vrefp vrefn ckq vcm vcmi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 dacp dacn quantizer
* DAC2 into C1 + C2Y, d to the engine, lo to an elemmux node
cqp dacp 0 0.5p
cqn dacn 0 0.5p
cd0  d0  0 5f
cd1  d1  0 5f
cd2  d2  0 5f
cd3  d3  0 5f
cd4  d4  0 5f
cd5  d5  0 5f
cd6  d6  0 5f
cd7  d7  0 5f
cd8  d8  0 5f
cd9  d9  0 5f
cd10 d10 0 5f
cd11 d11 0 5f
cd12 d12 0 5f
cd13 d13 0 5f
cd14 d14 0 5f
cl0  lo0  0 30f
cl1  lo1  0 30f
cl2  lo2  0 30f
cl3  lo3  0 30f
cl4  lo4  0 30f
cl5  lo5  0 30f
cl6  lo6  0 30f
cl7  lo7  0 30f
cl8  lo8  0 30f
cl9  lo9  0 30f
cl10 lo10 0 30f
cl11 lo11 0 30f
cl12 lo12 0 30f
cl13 lo13 0 30f
cl14 lo14 0 30f

.ic v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(s6)=0 v(s7)=0
+ v(s8)=0 v(s9)=0 v(s10)=0 v(s11)=0 v(s12)=0 v(s13)=0 v(s14)=0
.tran 1n {t0 + np*T} 0 {T/4}
.control
set num_threads=1
save v(w) v(ckq)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lo10) v(lo11) v(lo12) v(lo13) v(lo14)
run
let fail = 1e6
let tend = t0 + np*T - 2n
let ok = 1
let tlast = time[length(time)-1]
if tlast < tend
  let ok = 0
  echo "run stopped at $&tlast s"
end
let h = vdd/2

* each test period: exactly one of hi and lo high before the update
let nbad = 0
let n = 2
while n < np
  if ok = 0
    break
  end
  let k = n - 2 - 15*floor((n - 2)/15)
  let tread = t0 + n*T + T/2 + 25n
  let dk = 1e9
  let lk = 1e9
  meas tran dk find v(d$&k) at=$&tread
  meas tran lk find v(lo$&k) at=$&tread
  if dk > 1e8 or lk > 1e8
    let ok = 0
  end
  let nhigh = (dk gt h) + (lk gt h)
  if nhigh ne 1
    let nbad = nbad + 1
    echo "no decision: period $&n latch $&k hi $&dk lo $&lk"
  end
  let n = n + 1
end
echo "decisions_bad = $&nbad"

* switching points against the ideal thresholds
let worst = 0
let sumsq = 0
let nsat = 0
let k = 0
while k < 15
  let sk = 1e9
  meas tran sk find v(s$&k) at=$&tend
  if sk > 1e8
    let ok = 0
  end
  if abs(sk) > 0.98*span
    let nsat = nsat + 1
  end
  let os = 1000*u*sk
  echo "offset_mv_$&k = $&os"
  if abs(os) > worst
    let worst = abs(os)
  end
  let sumsq = sumsq + os*os
  let k = k + 1
end
let worst_mv = worst
let rms_mv = sqrt(sumsq/15)
if ok = 0 or nbad > 0 or nsat > 0
  echo "saturated = $&nsat"
  let worst_mv = fail
  let rms_mv = fail
end
echo "worst_mv = $&worst_mv"
echo "rms_mv = $&rms_mv"
rusage totiter traniter tranpoints trantime
.endc
.end
