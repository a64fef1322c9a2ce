* quant_dev
*------------------------------------------------------------------------------
* quant_dev.sp    Quantizer trip points, codes, decision time and DAC2
*------------------------------------------------------------------------------
.param hs = 1
.param T = {hs > 0.5 ? 390.625n : 1562.5n}
.param t0 = 10n
.param u = {0.8/60}
.param nramp = 156
.param ntot = {nramp + 7}
.csparam T = {T}
.csparam t0 = {t0}
.csparam u = {u}
.csparam vdd = {vdd}
.csparam nramp = {nramp}
.csparam ntot = {ntot}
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
* ckq and ph2 of the clocking contract, period n from t0 + nT
*------------------------------------------------------------------------------
vckq  ckq  0 pulse(0 {vdd} {t0 + T/2 + 0.5n} 1n 1n {T/2 + 3.5n} {T})
vph2  ph2  0 pulse(0 {vdd} {t0 + T/2 + 13.5n} 1n 1n {T/2 - 13.5n} {T})

*------------------------------------------------------------------------------
* W, ideal, at common mode 0.6 V
*------------------------------------------------------------------------------
* Periods 0 .. nramp-1: a ramp from -15.6 to +15.6 units, 0.2 unit a period.
* Then +1 mV and -1 mV (decision time of latch 7), exactly 0 (latch 7 with no
* input at all), and -15.5, +15.5, -15.5, +15.5 units (full-scale DAC2 steps).
.param tr0 = {t0 + 10n}
.param tr1 = {t0 + nramp*T + 10n}
vw  w 0 pwl(0 -15.6 {tr0} -15.6 {tr1} 15.6
+ {tr1 + 1n} {1m/u} {tr1 + T} {1m/u} {tr1 + T + 1n} {-1m/u}
+ {tr1 + 2*T} {-1m/u} {tr1 + 2*T + 1n} 0 {tr1 + 3*T} 0 {tr1 + 3*T + 1n} -15.5
+ {tr1 + 4*T} -15.5 {tr1 + 4*T + 1n} 15.5 {tr1 + 5*T} 15.5 {tr1 + 5*T + 1n} -15.5
+ {tr1 + 6*T} -15.5 {tr1 + 6*T + 1n} 15.5)
bwp wp 0 v = 0.6 + {u/2}*v(w)
bwn wn 0 v = 0.6 - {u/2}*v(w)

*------------------------------------------------------------------------------
* quantizer
*------------------------------------------------------------------------------
xq vddq 0 wp wn vrefp vrefn ckq vcm vcmi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14 dacp dacn quantizer

*------------------------------------------------------------------------------
* loads
*------------------------------------------------------------------------------
* DAC2 sees C1 + C2Y (0.5 pF a side) in ph2 only. Before each ph2 that load is
* set to the mirror, about vcm, of the level it took in the last ph2, so a code
* step from -15 to +15 is also a full-scale step on the load.
.model swl sw vt = {vdd/2} vh = 0.1 ron = 10 roff = 1e12
ehp  sp  0 dacp 0 1
ehn  sn  0 dacn 0 1
shp  sp  hp ph2 0 swl
shn  sn  hn ph2 0 swl
chp  hp  0 1p
chn  hn  0 1p
bmp  mp  0 v = 2*v(vcm) - v(hp)
bmn  mn  0 v = 2*v(vcm) - v(hn)
sdp  dacp lp ph2 0 swl
sdn  dacn ln ph2 0 swl
spp  lp   mp 0 ph2 swl
spn  ln   mn 0 ph2 swl
clp  lp   0  0.5p
cln  ln   0  0.5p
* d to the engine and elemmux, lo to elemmux (one mux node each)
cd0 d0 0 5f
cd7 d7 0 5f
cd14 d14 0 5f
clo0 lo0 0 30f
clo7 lo7 0 30f
clo14 lo14 0 30f

.tran 1n {t0 + ntot*T} 0 {T/40}
.control
set num_threads=1
save v(w) v(ckq) v(ph2) v(dacp) v(dacn) v(vcm) v(vcmi) v(xq.tp15) v(xq.tm15)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(lo7) i(vddq) i(vrp)
run
let fail = 1e6
let tend = t0 + ntot*T
let done_ok = 1
if time[length(time)-1] < tend - 1n
  let done_ok = 0
  echo "run stopped at $&time[length(time)-1] s"
end
let h = vdd/2

* ------------------------------------------------------------------ trip points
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
let n = 0
while n < nramp
  if done_ok = 0
    break
  end
  let tdec = t0 + n*T + T/2 + 1n
  let tread = tdec + 20n
  let wd = 1e9
  meas tran wd find v(w) at=$&tdec
  if wd > 1e8
    let done_ok = 0
  end
  let prev = 1
  let k = 0
  while k < 15
    let dk = 1e9
    meas tran dk find v(d$&k) at=$&tread
    if dk > 1e8
      let done_ok = 0
    end
    let bit = 0
    if dk > h
      let bit = 1
      if first1[k] > 98
        let first1[k] = wd
      end
    else
      let last0[k] = wd
      if first1[k] < 98
        let nonmono = nonmono + 1
      end
    end
    if bit > prev
      let nontherm = nontherm + 1
    end
    let prev = bit
    let k = k + 1
  end
  let n = n + 1
end
let worst = 0
let sumsq = 0
let k = 0
while k < 15
  let err = (last0[k] + first1[k])/2 - (2*k - 14)
  if first1[k] > 98 or last0[k] < -98 or done_ok = 0
    let err = fail
  end
  echo "trip_err_units_$&k = $&err"
  if abs(err) > worst
    let worst = abs(err)
  end
  let sumsq = sumsq + err*err
  let k = k + 1
end
let trip_worst_err_units = worst
let trip_rms_err_mv = 1000*u*sqrt(sumsq/15)
echo "trip_worst_err_units = $&trip_worst_err_units"
echo "trip_rms_err_mv = $&trip_rms_err_mv"
if done_ok = 0
  let nonmono = fail
  let nontherm = fail
end
echo "code_nonthermometer_count = $&nontherm"
echo "code_nonmonotonic_count = $&nonmono"

* ----------------------------------------------------- decision time, 1 mV on latch 7
let tdp = fail
let tdn = fail
if done_ok = 1
  let ta = t0 + nramp*T + T/2
  let tck1 = 0
  let td7 = 1
  meas tran tck1 when v(ckq)=$&h rise=1 from=$&ta
  meas tran td7 when v(d7)=$&h rise=1 from=$&ta
  let tdp = (td7 - tck1)*1e9
  let tb = ta + T
  let tck2 = 0
  let tl7 = 1
  meas tran tck2 when v(ckq)=$&h rise=1 from=$&tb
  meas tran tl7 when v(lo7)=$&h rise=1 from=$&tb
  let tdn = (tl7 - tck2)*1e9
end
echo "decision_time_1mv_d_ns = $&tdp"
echo "decision_time_1mv_lo_ns = $&tdn"

* --------------------------------------------------- DAC2 full-scale steps, settling
let vd = v(dacp) - v(dacn)
let dac2_settle_ns = 0
let dac2_settle1_ns = 0
let dac2_err_mv = 0
let nbad = 0
let m = 4
while m < 7
  if done_ok = 0
    let dac2_settle_ns = fail
    let dac2_settle1_ns = fail
    let dac2_err_mv = fail
    break
  end
  let tn = t0 + (nramp + m)*T
  let tp2 = tn + T/2 + 14n
  let tfin = tn + T - 2n
  let tpre = tn + T/2
  let vfin = 1e9
  let vpre = 1e9
  meas tran vfin find vd at=$&tfin
  meas tran vpre find vd at=$&tpre
  let yid = 15
  if m = 5
    let yid = -15
  end
  let e = abs(vfin - yid*u)*1000
  if e > dac2_err_mv
    let dac2_err_mv = e
  end
  if abs(vfin - vpre) < 0.3
    let nbad = nbad + 1
  end
  let ev = abs(vd - vfin)
  let tol = 0.001*30*u
  let tlast = 1
  meas tran tlast when ev=$&tol cross=last from=$&tp2 to=$&tfin
  let ts = (tlast - tp2)*1e9
  if ts > dac2_settle_ns
    let dac2_settle_ns = ts
  end
  let tol = 0.01*30*u
  let tlast = 1
  meas tran tlast when ev=$&tol cross=last from=$&tp2 to=$&tfin
  let ts = (tlast - tp2)*1e9
  if ts > dac2_settle1_ns
    let dac2_settle1_ns = ts
  end
  let m = m + 1
end
if nbad > 0
  let dac2_settle_ns = fail
  let dac2_settle1_ns = fail
end
echo "dac2_settle_1pct_ns = $&dac2_settle1_ns"
echo "dac2_settle_0p1pct_ns = $&dac2_settle_ns"
echo "dac2_level_err_mv = $&dac2_err_mv"

* ------------------------------------------------------------ ladder and supply
let ta = t0 + T
let tb = t0 + nramp*T
meas tran vt15 avg v(xq.tp15) from=$&ta to=$&tb
meas tran vtm15 avg v(xq.tm15) from=$&ta to=$&tb
meas tran vcmv avg v(vcm) from=$&ta to=$&tb
meas tran vcmiv avg v(vcmi) from=$&ta to=$&tb
meas tran iq avg i(vddq) from=$&ta to=$&tb
meas tran ir avg i(vrp) from=$&ta to=$&tb
let i_quant_ua = -1e6*iq
let i_ladder_ua = -1e6*ir
echo "tap_p15_v = $&vt15"
echo "tap_m15_v = $&vtm15"
echo "vcm_v = $&vcmv"
echo "vcmi_v = $&vcmiv"
echo "i_quant_ua = $&i_quant_ua"
echo "i_ladder_ua = $&i_ladder_ua"
rusage totiter traniter tranpoints trantime
.endc
.end
