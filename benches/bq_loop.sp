* bq_loop
*------------------------------------------------------------------------------
* bq_loop.sp    Loop gain of OTA2 in its biquad networks
*------------------------------------------------------------------------------
* bq_loop: loop gain of OTA2 in the biquad's networks, ph1 and ph2, hs from the row, and OTA2's
* DC gain (alongcal architecture, section 4; design review R6, R7). OTA2 is the ota2 cell on ib2
* from the bias generator. ph2: Cf = 250 fF per side from each output to the opposite summing
* node, C1 + C2 + C2 = 650 fF from each summing node to ground, 16 latch inputs (100 fF) per side
* on the output; ph1: Cf only on the summing node, same load. The OTA's own input capacitance
* (about 0.3 pF, sized for OTA1's flicker noise) is on the summing node too: beta about 0.2 in
* ph2 and 0.45 in ph1, under the plan's 0.27 and 0.85.
* The loop is broken at the OTA outputs by double injection (a series voltage source, then a shunt
* current source, each its own AC run); T = -H Z2 / (Z1 + Z2) is solved from the two runs, so both
* sides keep their loads. pm_deg is the worse phase; 0 when |T| never falls through 1, or when
* either copy's output common mode is off vcm by over 50 mV (gain_db2 likewise for its copy).
* gain_db2: a third copy with the ph2 load, loop closed at DC only, |(outp - outn) / (inp - inn)| at 1 Hz.
vdd vdd 0 {vdd}
vhs hs 0 {hs*vdd}
vcm vcm 0 0.6
vci vcmi 0 0.353
* each OTA2 copy takes ib2 from a bias generator of its own; ib1 sinks into a diode like OTA1's
xb1 vdd 0 hs ibx1 ib1 bias
xb2 vdd 0 hs ibx2 ib2 bias
xb3 vdd 0 hs ibx3 ib3 bias
xd1 ibx1 ibx1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xd2 ibx2 ibx2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xd3 ibx3 ibx3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4

* ---- ph2
x2 vdd 0 s2p s2n o2p o2n ib2 vcm hs ota2
cw2a o2p 0 50f
cw2b o2n 0 50f
cw2c s2p 0 50f
cw2d s2n 0 50f
vj2p o2p f2p dc 0 ac {vac/2}
vj2n o2n f2n dc 0 ac {-vac/2}
ij2p 0 f2p dc 0 ac {iac/2}
ij2n 0 f2n dc 0 ac {-iac/2}
cf2p f2p s2n 250f
cf2n f2n s2p 250f
cs2p s2p 0 650f
cs2n s2n 0 650f
cl2p f2p 0 100f
cl2n f2n 0 100f
bd2p d2p 0 v='v(vcmi)-0.5*(v(f2p)-v(f2n))'
bd2n d2n 0 v='v(vcmi)+0.5*(v(f2p)-v(f2n))'
ld2p d2p s2p 1e6
ld2n d2n s2n 1e6

* ---- ph1
x1 vdd 0 s1p s1n o1p o1n ib1 vcm hs ota2
cw1a o1p 0 50f
cw1b o1n 0 50f
cw1c s1p 0 50f
cw1d s1n 0 50f
vj1p o1p f1p dc 0 ac {vac/2}
vj1n o1n f1n dc 0 ac {-vac/2}
ij1p 0 f1p dc 0 ac {iac/2}
ij1n 0 f1n dc 0 ac {-iac/2}
cf1p f1p s1n 250f
cf1n f1n s1p 250f
cl1p f1p 0 100f
cl1n f1n 0 100f
bd1p d1p 0 v='v(vcmi)-0.5*(v(f1p)-v(f1n))'
bd1n d1n 0 v='v(vcmi)+0.5*(v(f1p)-v(f1n))'
ld1p d1p s1p 1e6
ld1n d1n s1n 1e6

* ---- DC gain, ph2 load
vdd3 vdd3 0 {vdd}
x3 vdd3 0 inp inn o3p o3n ib3 vcm hs ota2
cf3p o3p inn 250f
cf3n o3n inp 250f
cs3p inp 0 650f
cs3n inn 0 650f
cl3p o3p 0 100f
cl3n o3n 0 100f
bsp dcp 0 v='v(vcmi)+0.5*(v(o3p)-v(o3n))'
bsn dcn 0 v='v(vcmi)-0.5*(v(o3p)-v(o3n))'
lfp dcp inn 1e6
lfn dcn inp 1e6
cip inp acp 1
cin inn acn 1
vacp acp 0 dc 0 ac {vag/2}
vacn acn 0 dc 0 ac {-vag/2}

.param vac=0 iac=0 vag=0
.control
set num_threads=1
op
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
echo out_cm_ph1 = $&cm1
echo out_cm_ph2 = $&cm2
let i2 = -i(vdd3)
echo ota2_supply_ua = $&i2
alterparam vag=1
reset
ac dec 10 1 100
let a3 = (v(o3p)-v(o3n))/(v(inp)-v(inn))
let g3 = db(mag(a3[0]))
if abs((op1.v(o3p)+op1.v(o3n))/2 - 0.6) > 0.05
  let g3 = 0
end
alterparam vag=0
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10k 10g
let vo1a = v(o1p)-v(o1n)
let vf1a = v(f1p)-v(f1n)
let ip1a = i(vj1p)-i(vj1n)
let vo2a = v(o2p)-v(o2n)
let vf2a = v(f2p)-v(f2n)
let ip2a = i(vj2p)-i(vj2n)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 10g
let vf1b = v(f1p)-v(f1n)
let ip1b = i(vj1p)-i(vj1n)
let vf2b = v(f2p)-v(f2n)
let ip2b = i(vj2p)-i(vj2n)
let d1 = ac2.ip1a*vf1b - ac2.vf1a*ip1b
let t1 = -((ac2.ip1a*vf1b - ac2.vo1a*ip1b)/d1)*(ac2.vf1a/ac2.ip1a)/(vf1b*(ac2.vf1a-ac2.vo1a)/d1 + ac2.vf1a/ac2.ip1a)
let d2 = ac2.ip2a*vf2b - ac2.vf2a*ip2b
let t2 = -((ac2.ip2a*vf2b - ac2.vo2a*ip2b)/d2)*(ac2.vf2a/ac2.ip2a)/(vf2b*(ac2.vf2a-ac2.vo2a)/d2 + ac2.vf2a/ac2.ip2a)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let f = frequency
let n = length(f)
let pm1 = 0
let fu1 = 0
let pm2 = 0
let fu2 = 0
let k = 1
while k < n
  if m1[k-1] >= 1 and m1[k] < 1 and fu1 = 0
    let a = (log(m1[k-1]))/(log(m1[k-1])-log(m1[k]))
    let fu1 = real(f[k-1]) + a*(real(f[k])-real(f[k-1]))
    let pm1 = 180 + p1[k-1] + a*(p1[k]-p1[k-1])
  end
  if m2[k-1] >= 1 and m2[k] < 1 and fu2 = 0
    let a = (log(m2[k-1]))/(log(m2[k-1])-log(m2[k]))
    let fu2 = real(f[k-1]) + a*(real(f[k])-real(f[k-1]))
    let pm2 = 180 + p2[k-1] + a*(p2[k]-p2[k-1])
  end
  let k = k + 1
end
let t0_1 = db(m1[0])
let t0_2 = db(m2[0])
let gd2 = ac1.g3
echo gain_db2 = $&gd2
echo t0_ph1_db = $&t0_1
echo t0_ph2_db = $&t0_2
echo fu_ph1_hz = $&fu1
echo fu_ph2_hz = $&fu2
echo pm_ph1 = $&pm1
echo pm_ph2 = $&pm2
let pmw = pm1
if pm2 < pm1
  let pmw = pm2
end
* a copy whose output common mode is off by over 50 mV is not at its operating point
if abs(op1.cm1 - 0.6) > 0.05 or abs(op1.cm2 - 0.6) > 0.05
  let pmw = 0
end
echo pm_deg = $&pmw
.endc
.end
