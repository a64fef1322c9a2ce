* quant_dev: the quantizer (ladder, fifteen comparator latches and the par latch), with clkgen and DAC2.
* Run 1 (hs 1, ideal latch clock and par, clkgen idle): a slow differential ramp of W from -15.3 to +15.3 units,
* 0.3 unit a period, gives each threshold's trip point (midpoint of the last 0 and the first 1 decision) and
* checks that the code stays thermometer and monotonic. Run 2 (hs 1) and run 3 (hs 0), clocked by clkgen from
* reset (rstn low for 1.4 periods): W a square wave between -15.5 and +15.5 units (codes 0 and 15 in turn) gives DAC2's full-scale step
* settling 100 ns after the decision and at the end of ph2 (half a period less 15 ns after it), par_q against
* par at each clk_d edge, and the supply currents.
* References come from ideal sources through 50 ohm and 2 nH; W from ideal sources at common mode 0.6 V.
* Trip points carry the ramp's step (+-0.15 unit); run with mismatch (--samples), trip_rms_err_mv estimates the
* latch offset (with the ladder's own mismatch, about 0.25 mV, inside it).
.param hs=1
.param T={hs > 0.5 ? 390.625n : 1562.5n}
.param t0=10n
.param unit=13.3333m
.param real=0
.param nramp=102
.include spice/quantizer.spice
vddq vddq 0 {vdd}
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vrp vrp_s 0 1.0
rrp vrp_s vrp_l 50
* 0.2 pF where the bond wire leaves the source (a pad); without it the 50 ohm - 2 nH node has no capacitance and
* the time step can collapse there when sixteen latches switch at once
cpp vrp_l 0 0.2p
lrp vrp_l vrefp 2n
vrn vrn_s 0 0.2
rrn vrn_s vrn_l 50
cpn vrn_l 0 0.2p
lrn vrn_l vrefn 2n
* clkgen: clocked only in runs 2 and 3 (real = 1)
vclk clk_s 0 pulse(0 {vdd*real} {t0} 1n 1n {T/2-1n} {T})
rclk clk_s clk_l 50
cpc clk_l 0 0.2p
lclk clk_l clk 2n
vrstn rstn 0 pwl(0 0 {t0+1.4*T} 0 {t0+1.4*T+1n} {vdd})
xc vddc 0 clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq clkgen
c1 ph1 0 0.5p
c2 ph1e 0 0.5p
c3 ph2 0 0.5p
c4 par 0 0.5p
c5 parb 0 0.5p
c6 ph1p0 0 0.5p
c7 ph1p1 0 0.5p
c8 ph2p0 0 0.5p
c9 ph2p1 0 0.5p
c10 rst 0 0.5p
c11 clk_d 0 0.5p
c12 ckq 0 50f
* run 1: ideal latch clock (ckq's timing: from 14 ns after the ph1 rise to the ph1 fall) and par toggling at each period start
vcki cki 0 pulse(0 {vdd} {t0+20n} 0.5n 0.5n {T/2-18n} {T})
vpari pari 0 pulse(0 {vdd} {t0+T+2n} 0.5n 0.5n {T-0.5n} {2*T})
vsampi sampi 0 pulse(0 {vdd} {t0+T/2+25n} 0.5n 0.5n 10n {T})
bck ckx 0 v = {real} > 0.5 ? v(ckq) : v(cki)
bpar parx 0 v = {real} > 0.5 ? v(par) : v(pari)
bparb parbx 0 v = {real} > 0.5 ? v(parb) : {vdd} - v(pari)
bsamp samp 0 v = {real} > 0.5 ? v(clk_d) : v(sampi)
* W in units: the ramp starts at period 3; the square wave flips at mid ph2 of each period
bw w 0 v = {real} > 0.5 ? 15.5*(1 - 2*(floor((time - {t0} - 0.75*{T})/{T}) - 2*floor((time - {t0} - 0.75*{T})/(2*{T})))) : -15.3 + 30.6*min(max((time - {t0} - 3*{T})/({nramp}*{T}), 0), 1)
bwp wp 0 v = 0.6 + 0.5*{unit}*v(w)
bwn wn 0 v = 0.6 - 0.5*{unit}*v(w)
xq vddq 0 wp wn vrefp vrefn ckx parx parbx vcm vcmi
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q quantizer
xd vdda 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1 vcm
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 dacp dacn dac2
* DAC2 drives C1 and C2Y of the biquad, about 0.5 pF a side
cdp dacp 0 0.5p
cdn dacn 0 0.5p
.control
set num_threads=1
save v(w) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(parx) v(ckx) v(samp) v(dacp) v(dacn) v(tp15) v(tm15) v(vcm) v(vcmi) i(vddq) i(vddc) i(vdda)
* ---------------- run 1: ramp, hs 1 ----------------
let tper = 390.625n
let ncyc = 102
let tend = 10n + (3 + ncyc + 1)*tper
tran 2n $&tend 0 20n
meas tran vmx max v(ckx)
let h = vmx/2
let last0 = vector(15)
let first1 = vector(15)
let k = 0
while k < 15
  let last0[k] = -99
  let first1[k] = 99
  let k = k + 1
end
let nonmono = 0
let nontherm = 0
let parerr = 0
let n = 3
while n < 3 + ncyc + 1
  let tn = 10n + n*tper
  meas tran tdec when v(ckx)=$&h rise=1 td=$&tn
  meas tran wd find v(w) at=$&tdec
  meas tran tsamp when v(samp)=$&h rise=1 td=$&tdec
  let prevd = 1
  let k = 0
  while k < 15
    meas tran dk find v(d$&k) at=$&tsamp
    if dk > h
      if first1[k] > 98
        let first1[k] = wd
      end
      let dbit = 1
    else
      let last0[k] = wd
      if first1[k] < 98
        let nonmono = nonmono + 1
      end
      let dbit = 0
    end
    if dbit > prevd
      let nontherm = nontherm + 1
    end
    let prevd = dbit
    let k = k + 1
  end
  meas tran pq find v(par_q) at=$&tsamp
  meas tran pp find v(parx) at=$&tdec
  if abs(pq - pp) > h
    let parerr = parerr + 1
  end
  let n = n + 1
end
let worst = 0
let sumsq = 0
let k = 0
while k < 15
  let thr = 2*k - 14
  let trip = (last0[k] + first1[k])/2
  let err = trip - thr
  if first1[k] > 98
    let err = 99
  end
  if last0[k] < -98
    let err = 99
  end
  echo "trip_$&k = $&trip"
  let worst = max(worst, abs(err))
  let sumsq = sumsq + err*err
  let k = k + 1
end
let rms_units = sqrt(sumsq/15)
let rms_mv = rms_units*13.3333
let worst_mv = worst*13.3333
echo "trip_worst_err_units = $&worst"
echo "trip_worst_err_mv = $&worst_mv"
echo "trip_rms_err_units = $&rms_units"
echo "trip_rms_err_mv = $&rms_mv"
echo "code_nonmonotonic_count = $&nonmono"
echo "code_nonthermometer_count = $&nontherm"
echo "par_q_mismatch_ramp_count = $&parerr"
let ta = 10n + 3*tper
meas tran iq1 avg i(vddq) from=$&ta to=$&tend
let i_latch = -iq1*1e6/16
echo "i_latch_ua_ramp_hs1 = $&i_latch"
meas tran vt15 avg v(tp15) from=$&ta to=$&tend
meas tran vtm15 avg v(tm15) from=$&ta to=$&tend
meas tran vcmm avg v(vcm) from=$&ta to=$&tend
meas tran vcmim avg v(vcmi) from=$&ta to=$&tend
echo "tap_p15_v = $&vt15"
echo "tap_m15_v = $&vtm15"
echo "vcm_v = $&vcmm"
echo "vcmi_v = $&vcmim"
* ---------------- runs 2 and 3: clkgen, square wave, DAC2 settling and currents ----------------
setplot const
let rr = 0
while rr < 2
  alterparam real=1
  if rr = 0
    alterparam hs=1
    let tper = 390.625n
  else
    alterparam hs=0
    let tper = 1562.5n
  end
  let rate = 1 - rr
  reset
  let tend = 10n + (5 - rr)*tper
  tran 1n $&tend 0 10n
  meas tran vmx max v(ckx)
  let h = vmx/2
  let vdiff = v(dacp) - v(dacn)
  let fails = 0
  let worst_settle = 0
  let worst_settle2 = 0
  let worst_static = 0
  let parerr = 0
  let n = 3
  while n < 5 - rr
    let tn = 10n + n*tper
    meas tran tdec when v(ckx)=$&h rise=1 td=$&tn
    let t100 = tdec + 100n
    let tend2 = tdec + tper/2 - 15n
    let tfin = tn + tper - 2n
    let tprev = tn - 2n
    meas tran v100 find vdiff at=$&t100
    meas tran vend2 find vdiff at=$&tend2
    meas tran vfin find vdiff at=$&tfin
    meas tran vpre find vdiff at=$&tprev
    let step = vfin - vpre
    let serr = abs(v100 - vfin)/abs(step)*100
    let worst_settle = max(worst_settle, serr)
    let serr2 = abs(vend2 - vfin)/abs(step)*100
    let worst_settle2 = max(worst_settle2, serr2)
    let sterr = (abs(vfin) - 15*13.3333m)*1000
    let worst_static = max(worst_static, abs(sterr))
    if abs(step) < 0.3
      let fails = fails + 1
    end
    meas tran tsamp when v(samp)=$&h rise=1 td=$&tdec
    meas tran pq find v(par_q) at=$&tsamp
    meas tran pp find v(parx) at=$&tdec
    if abs(pq - pp) > h
      let parerr = parerr + 1
    end
    let n = n + 1
  end
  echo "dac2_settle_100ns_err_pct_hs$&rate = $&worst_settle"
  echo "dac2_settle_ph2end_err_pct_hs$&rate = $&worst_settle2"
  echo "dac2_fullscale_err_mv_hs$&rate = $&worst_static"
  echo "par_q_mismatch_count_hs$&rate = $&parerr"
  let ta = 10n + 3*tper
  meas tran iq avg i(vddq) from=$&ta to=$&tend
  meas tran ia avg i(vdda) from=$&ta to=$&tend
  let i_latch = -iq*1e6/16
  let i_dac = -ia*1e6
  echo "i_latch_ua_toggle_hs$&rate = $&i_latch"
  echo "i_dac2_ua_toggle_hs$&rate = $&i_dac"
  echo "dac2_step_fails_hs$&rate = $&fails"
  setplot const
  let rr = rr + 1
end
rusage all
.endc
.end
