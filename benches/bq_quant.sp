* bq_quant
*------------------------------------------------------------------------------
* bq_quant.sp    Biquad holding W while the quantizer decides, whole range
*------------------------------------------------------------------------------
.param hs = 1
.param T = {hs > 0.5 ? 390.625n : 1562.5n}
.param t0 = {2*T + 10n}
.param u = {0.8/60}
.param np = 33
.csparam T = {T}
.csparam t0 = {t0}
.csparam np = {np}
.csparam u = {u}
.csparam vdd = {vdd}
.include spice/biquad.spice
.include spice/quantizer.spice

*------------------------------------------------------------------------------
* supply, references, bias
*------------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vhs   hs     0      {hs*vdd}
vrp   vrp_s  0      1.0
rrp   vrp_s  vrp_l  50
cpp   vrp_l  0      0.2p
lrp   vrp_l  vrefp  2n
vrn   vrn_s  0      0.2
rrn   vrn_s  vrn_l  50
cpn   vrn_l  0      0.2p
lrn   vrn_l  vrefn  2n
xbias vdd 0 hs ib1 ib2 bias
* OTA1's reference current into a diode like OTA1's own
xdl   ib1 ib1 vdd vdd sg13_lv_pmos w=2u l=1u m=4

*------------------------------------------------------------------------------
* clock phases, period n from t0 + nT
*------------------------------------------------------------------------------
* cluster A: ph2 falls at +1 ns, par toggles at +3 ns, ph1 and ph1e rise at +5 ns
* with the ckq fall; cluster B: ph1e falls with the ckq rise at T/2 + 0.5 ns, ph1
* at T/2 + 2.5 ns, ph2 rises at T/2 + 13.5 ns. Edges 1 ns. Reset holds the two
* periods before t0 with the phases running and ckq low.
vph1  ph1   0 pulse(0 {vdd} {t0 - 2*T + 5n} 1n 1n {T/2 - 3.5n} {T})
vph1e ph1e  0 pulse(0 {vdd} {t0 - 2*T + 5n} 1n 1n {T/2 - 5.5n} {T})
vph2  ph2   0 pulse(0 {vdd} {t0 - 2*T + T/2 + 13.5n} 1n 1n {T/2 - 13.5n} {T})
vpar  par   0 pulse(0 {vdd} {t0 + T + 3n} 1n 1n {T - 1n} {2*T})
vckq  ckq   0 pulse(0 {vdd} {t0 + T/2 + 0.5n} 1n 1n {T/2 + 3.5n} {T})
vrst  rst   0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
bp1p0 ph1p0 0 v = v(ph1)*(1 - v(par)/{vdd})
bp1p1 ph1p1 0 v = v(ph1)*v(par)/{vdd}
bp2p0 ph2p0 0 v = v(ph2)*(1 - v(par)/{vdd})
bp2p1 ph2p1 0 v = v(ph2)*v(par)/{vdd}

*------------------------------------------------------------------------------
* I1 and the code, one value a period
*------------------------------------------------------------------------------
* The plan puts W(n) on odd units, one unit from both neighbouring thresholds,
* from 0 up to +15.5, down to -15.5 and back up, with y(n) the ideal code of the
* planned W(n). I1(n) = U(n) + y(n), U from W(n+1) = W(n-1) + 1.4 U(n) - 0.6 U(n-1).
*   n     0   1   2   3   4   5   6   7   8   9    10  11  12  13  14  15  16
*   W(n)  0   1   3   5   7   9   11  13  15  15.5 13  11  9   7   5   3   1
*   n     17  18  19  20  21  22  23  24  25    26  27  28  29  30  31  32
*   W(n)  -1  -3  -5  -7  -9  -11 -13 -15 -15.5 -13 -11 -9  -7  -5  -3  -1
* I1(n) holds from the middle of ph2(n-1) through ph1(n); y(n) from 6 ns after
* the ckq rise of period n, so C1 and C2Y take it in ph2(n). Both are 0 in reset.
bi1  i1u  0 v = pwl((time - {t0 - T/2 + 30n})/{T},
+ -1000,0,
+ 0,0, 0.001,1.714, 1,1.714, 1.001,3.449, 2,3.449, 2.001,6.907,
+ 3,6.907, 3.001,9.531, 4,9.531, 4.001,11.8, 5,11.8, 5.001,13.91,
+ 6,13.91, 6.001,15.96, 7,15.96, 7.001,17.98, 8,17.98, 8.001,18.92,
+ 9,18.92, 9.001,15.25, 10,15.25, 10.001,9.894, 11,9.894, 11.001,6.812,
+ 12,6.812, 12.001,4.348, 13,4.348, 13.001,2.149, 14,2.149, 14.001,0.06389,
+ 15,0.06389, 15.001,-1.973, 16,-1.973, 16.001,-3.988, 17,-3.988, 17.001,-5.995,
+ 18,-5.995, 18.001,-7.998, 19,-7.998, 19.001,-9.999, 20,-9.999, 20.001,-12,
+ 21,-12, 21.001,-14, 22,-14, 22.001,-16, 23,-16, 23.001,-18,
+ 24,-18, 24.001,-18.93, 25,-18.93, 25.001,-15.26, 26,-15.26, 26.001,-9.895,
+ 27,-9.895, 27.001,-6.812, 28,-6.812, 28.001,-4.348, 29,-4.348, 29.001,-2.149,
+ 30,-2.149, 30.001,-0.06393, 31,-0.06393, 31.001,1.973, 32,1.973, 32.001,3.631,
+ 1000,3.631)
by   yu   0 v = pwl((time - {t0 + T/2 + 6n})/{T},
+ -1000,0,
+ 0,0, 0.001,1, 1,1, 1.001,1, 2,1, 2.001,3,
+ 3,3, 3.001,5, 4,5, 4.001,7, 5,7, 5.001,9,
+ 6,9, 6.001,11, 7,11, 7.001,13, 8,13, 8.001,15,
+ 9,15, 9.001,15, 10,15, 10.001,13, 11,13, 11.001,11,
+ 12,11, 12.001,9, 13,9, 13.001,7, 14,7, 14.001,5,
+ 15,5, 15.001,3, 16,3, 16.001,1, 17,1, 17.001,-1,
+ 18,-1, 18.001,-3, 19,-3, 19.001,-5, 20,-5, 20.001,-7,
+ 21,-7, 21.001,-9, 22,-9, 22.001,-11, 23,-11, 23.001,-13,
+ 24,-13, 24.001,-15, 25,-15, 25.001,-15, 26,-15, 26.001,-13,
+ 27,-13, 27.001,-11, 28,-11, 28.001,-9, 29,-9, 29.001,-7,
+ 30,-7, 30.001,-5, 31,-5, 31.001,-3, 32,-3, 32.001,-1,
+ 1000,-1)
bi1p i1p  0 v = v(vcm) + {u/2}*v(i1u)
bi1n i1n  0 v = v(vcm) - {u/2}*v(i1u)
bdp  dacp 0 v = v(vcm) + {u/2}*v(yu)
bdn  dacn 0 v = v(vcm) - {u/2}*v(yu)

*------------------------------------------------------------------------------
* biquad and quantizer
*------------------------------------------------------------------------------
* The biquad takes the ideal code above; the quantizer's own DAC2 drives a load
* like the biquad's C1 and C2Y, and its vcm and vcmi feed the biquad.
xbq vdd 0 i1p i1n vcm vcmi ib2 hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst
+ dacp dacn wp wn biquad
xq  vdd 0 wp wn vrefp vrefn ckq vcm vcmi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 qdp qdn quantizer
cqp qdp 0 0.5p
cqn qdn 0 0.5p

.tran 1n {t0 + np*T} 0 {T/40}
.control
set num_threads=1
save v(wp) v(wn) v(vcm)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
run
let fail = 1e6
let ones_err = fail
let w_cm_move_mv = fail
let tend = t0 + np*T
if time[length(time)-1] < tend - 1n
  echo "run stopped at $&time[length(time)-1] s"
  goto done
end
let h = vdd/2
let ones = (v(d0) gt h) + (v(d1) gt h) + (v(d2) gt h) + (v(d3) gt h) + (v(d4) gt h)
let ones = ones + (v(d5) gt h) + (v(d6) gt h) + (v(d7) gt h) + (v(d8) gt h) + (v(d9) gt h)
let ones = ones + (v(d10) gt h) + (v(d11) gt h) + (v(d12) gt h) + (v(d13) gt h) + (v(d14) gt h)
let wu = (v(wp) - v(wn))/u
let wcm = (v(wp) + v(wn))/2

* Each period: W held just before the ckq rise, the count of ones 12 ns after it,
* and W's common mode from the ckq rise until ph1 starts to fall 2 ns later.
* A period whose W lies within 0.3 unit of a threshold is not judged.
let nerr = 0
let njudged = 0
let nmeas = 0
let cmmax = 0
let n = 0
while n < np
  let tdec = t0 + n*T + T/2 + 0.5n
  let thold = tdec - 0.2n
  let tread = tdec + 12n
  let twin = tdec + 2n
  let wn_ = 1e9
  let cm0 = 1e9
  let cmhi = 1e9
  let cmlo = -1e9
  let on_ = 1e9
  meas tran wn_ find wu at=$&thold
  meas tran cm0 find wcm at=$&thold
  meas tran cmhi max wcm from=$&tdec to=$&twin
  meas tran cmlo min wcm from=$&tdec to=$&twin
  meas tran on_ find ones at=$&tread
  if wn_ > 1e8 or cm0 > 1e8 or cmhi > 1e8 or cmlo < -1e8 or on_ > 1e8
    let nmeas = nmeas + 1
  end
  let ideal = 0
  let gap = 99
  let k = 0
  while k < 15
    let thr = 2*k - 14
    if wn_ > thr
      let ideal = ideal + 1
    end
    if abs(wn_ - thr) < gap
      let gap = abs(wn_ - thr)
    end
    let k = k + 1
  end
  let mv = 1000*(cmhi - cm0)
  if cm0 - cmlo > cmhi - cm0
    let mv = 1000*(cm0 - cmlo)
  end
  if mv > cmmax
    let cmmax = mv
  end
  if gap > 0.3
    let njudged = njudged + 1
    if abs(on_ - ideal) > 0.5
      let nerr = nerr + 1
    end
  end
  echo "n $&n W $&wn_ ones $&on_ ideal $&ideal w_cm_move_mv $&mv"
  let n = n + 1
end
echo "periods_judged = $&njudged"
if nmeas = 0 and njudged > 24
  let ones_err = nerr
  let w_cm_move_mv = cmmax
end
label done
echo "ones_err = $&ones_err"
echo "w_cm_move_mv = $&w_cm_move_mv"
rusage totiter traniter tranpoints trantime
.endc
.end
