* bq_dev
*------------------------------------------------------------------------------
* bq_dev.sp    Biquad alone: the slope of W
*------------------------------------------------------------------------------
* bq_dev: the biquad alone, design bench. Ideal clock phases (the implementation contract's
* clocking), ideal vcm, vcmi and taps, the bias cell for OTA2's current. I1 held at +2 units and
* the code at y = +1, so U = +1 every period and each path of W(n+1) = W(n-1) + 1.4 U(n) -
* 0.6 U(n-1) climbs 0.8 units every two periods: W(n) = 0.4 n after release. Prints W at the end
* of each ph1 and the slope's error (a wrong C2 sign gives a slope of 1.0, a lost path 0.7 or 0).
.param hs = 1
.param T = {hs > 0.5 ? 390.625e-9 : 1562.5e-9}
.param u = {0.8 / 60}
.csparam T = {T}
.include spice/biquad.spice
vdd vdd 0 {vdd}
vhs hs 0 {hs * vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.353
vi1p i1p 0 {0.6 + 1.0 * u}
vi1n i1n 0 {0.6 - 1.0 * u}
* DAC2 at the code y = +1: tap(+1) and tap(-1)
vdacp dacp 0 {0.6 + u / 2}
vdacn dacn 0 {0.6 - u / 2}
* phases: ph1 in the first half, ph2 10 ns after the ph1 fall; par(n) = n mod 2
vph1 ph1 0 pulse(0 {vdd} 3n 1n 1n {T/2 - 5n} {T})
vph1e ph1e 0 pulse(0 {vdd} 3n 1n 1n {T/2 - 7n} {T})
vph2 ph2 0 pulse(0 {vdd} {T/2 + 10n} 1n 1n {T/2 - 16n} {T})
vph1p0 ph1p0 0 pulse(0 {vdd} 3n 1n 1n {T/2 - 5n} {2*T})
vph1p1 ph1p1 0 pulse(0 {vdd} {T + 3n} 1n 1n {T/2 - 5n} {2*T})
vph2p0 ph2p0 0 pulse(0 {vdd} {T/2 + 10n} 1n 1n {T/2 - 16n} {2*T})
vph2p1 ph2p1 0 pulse(0 {vdd} {1.5*T + 10n} 1n 1n {T/2 - 16n} {2*T})
* reset for the first two periods
vrst rst 0 pwl(0 {vdd} {2*T} {vdd} {2*T + 1n} 0)
xbias vdd 0 hs ib1 ib2 bias
* OTA1's reference is not used here: a dummy load like an OTA's PMOS diode
xdl ib1 ib1 vdd vdd sg13_lv_pmos w=2u l=1u
xbq vdd 0 i1p i1n vcm vcmi ib2 hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst
+ dacp dacn wp wn biquad
.tran {T/40} {22*T} 0 {T/40}
.control
set num_threads=1
save v(wp) v(wn) v(xbq.sa) v(xbq.sb) i(vdd)
run
let k = 0
let wlast = 0
while k < 20
  let tk = (k + 2 + 0.48) * T
  meas tran wpk find v(wp) at=$&tk
  meas tran wnk find v(wn) at=$&tk
  meas tran sak find v(xbq.sa) at=$&tk
  let w = (wpk - wnk) / (0.8 / 60)
  echo "n $&k W_units $&w sa_cm_V $&sak"
  if k = 18
    let w18 = w
  end
  if k = 4
    let w4 = w
  end
  let k = k + 1
end
let slope = (w18 - w4) / 14
let slope_err_pct = 100 * (slope / 0.4 - 1)
print slope slope_err_pct
meas tran iavg avg i(vdd) from=$&T to=$&tk
print iavg
rusage totiter traniter tranpoints tranaccept tranrejected trantime
.endc
.end
