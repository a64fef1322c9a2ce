* bias_ramp
*------------------------------------------------------------------------------
* bias_ramp.sp    Bias generator start-up on supply ramps
*------------------------------------------------------------------------------
* bias_ramp: the bias generator starts on a 1 us and on a 1 ms supply ramp (alongcal
* specification, "How each bench measures its figure"; design review R12).
* Three copies: xa on a 1 us ramp, xb on a 1 ms ramp, xc on the supply from t = 0 and held on
* by an initial condition on its core. ib1 and ib2 of each copy sink into a PMOS diode like the
* OTA's reference diode (2u/1u x 4). start_ratio = min(I_1us, I_1ms) / I_on, read 20 us after each
* ramp ends, for ib1 and ib2, the worse of the two; it is 0 when any copy's start-up leg (the NMOS
* that pulls the core's PMOS diode down) still carries over 1% of the core current then. The leg and
* core currents are read from replicas: same devices, terminals forced to the cell's nodes.
* After start, hs steps 1, 0, 1 and the currents are printed at each step.
.param tr1=1u tr2=1m
va vdda 0 pwl(0 0 {tr1} {vdd})
vb vddb 0 pwl(0 0 {tr2} {vdd})
vc vddc 0 {vdd}
* hs: the row's value through start-up and the reads, then 1, 0, 1
vhs hs 0 pwl(0 {hs*vdd} 1.03m {hs*vdd} 1.031m {vdd} 1.06m {vdd} 1.061m 0 1.09m 0 1.091m {vdd})
* hs follows each copy's own supply while it ramps
bhsa hsa 0 v='min(v(hs), v(vdda))'
bhsb hsb 0 v='min(v(hs), v(vddb))'
bhsc hsc 0 v='min(v(hs), v(vddc))'

xa vdda 0 hsa ib1a ib2a bias
xb vddb 0 hsb ib1b ib2b bias
xc vddc 0 hsc ib1c ib2c bias

* loads: the OTA's reference diode, current read through 0 V sources
.subckt refdiode vdd ib
xm ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
.ends
vm1a ib1a l1a 0
vm2a ib2a l2a 0
vm1b ib1b l1b 0
vm2b ib2b l2b 0
vm1c ib1c l1c 0
vm2c ib2c l2c 0
xl1a vdda l1a refdiode
xl2a vdda l2a refdiode
xl1b vddb l1b refdiode
xl2b vddb l2b refdiode
xl1c vddc l1c refdiode
xl2c vddc l2c refdiode

* replicas of the start-up leg (two stacked NMOS 0.15u/3u, gates st, drain np, source vss) and of the core
* mirror (PMOS 2u/4u, gate np, drain ng, source vdd) of each copy
.subckt replica vdd st np ng iss icc
ess s1 0 vdd 0 1
egs g1 0 st 0 1
edn d1 0 np 0 1
vis d1 dx 0
xsu dx g1 sx 0 sg13_lv_nmos w=0.15u l=3u ng=1 m=1
xsu2 sx g1 0 0 sg13_lv_nmos w=0.15u l=3u ng=1 m=1
egp g2 0 np 0 1
edg d2 0 ng 0 1
vic d2 dy 0
xcm dy g2 s1 s1 sg13_lv_pmos w=2u l=4u ng=1 m=1
biss iss 0 v='i(vis)'
bicc icc 0 v='i(vic)'
.ends
xra vdda xa.st xa.np xa.ng issa icca replica
xrb vddb xb.st xb.np xb.ng issb iccb replica
xrc vddc xc.st xc.np xc.ng issc iccc replica

.ic v(xc.ng)=0.25 v(xc.np)=0.75
.control
set num_threads=1
tran 50n 1.12m
meas tran i1a find i(vm1a) at=21u
meas tran i2a find i(vm2a) at=21u
meas tran sua find v(issa) at=21u
meas tran cca find v(icca) at=21u
meas tran i1b find i(vm1b) at=1.02m
meas tran i2b find i(vm2b) at=1.02m
meas tran sub find v(issb) at=1.02m
meas tran ccb find v(iccb) at=1.02m
meas tran i1c find i(vm1c) at=1.02m
meas tran i2c find i(vm2c) at=1.02m
meas tran suc find v(issc) at=1.02m
meas tran ccc find v(iccc) at=1.02m
meas tran ivc_h1 find i(vc) at=1.055m
meas tran ivc_h0 find i(vc) at=1.085m
meas tran i1c_h1 find i(vm1c) at=1.055m
meas tran i1c_h0 find i(vm1c) at=1.085m
meas tran i1c_h1b find i(vm1c) at=1.115m
meas tran i2c_h1 find i(vm2c) at=1.055m
meas tran i2c_h0 find i(vm2c) at=1.085m
meas tran i2c_h1b find i(vm2c) at=1.115m
let r1 = min(i1a, i1b)/i1c
let r2 = min(i2a, i2b)/i2c
let r = r1
if abs(r2 - 1) > abs(r1 - 1)
  let r = r2
end
* start-up legs: each must carry under 1% of its core current at the read
let fa = abs(sua)/abs(cca)
let fb = abs(sub)/abs(ccb)
let fc = abs(suc)/abs(ccc)
let fmax = fa
if fb > fmax
  let fmax = fb
end
if fc > fmax
  let fmax = fc
end
if fmax > 0.01
  let r = 0
end
* a dead copy: ib1 of the reference must be a real bias current
if abs(i1c) < 0.1u
  let r = 0
end
let a1a = abs(i1a)
let a1b = abs(i1b)
let a1c = abs(i1c)
let a2a = abs(i2a)
let a2b = abs(i2b)
let a2c = abs(i2c)
let acc = abs(ccc)
echo ib1_1us = $&a1a
echo ib1_1ms = $&a1b
echo ib1_on = $&a1c
echo ib2_1us = $&a2a
echo ib2_1ms = $&a2b
echo ib2_on = $&a2c
echo core_on = $&acc
echo startup_leg_frac_max = $&fmax
echo ratio_ib1 = $&r1
echo ratio_ib2 = $&r2
echo start_ratio = $&r
let own1 = abs(ivc_h1) - abs(i1c_h1) - abs(i2c_h1)
let own0 = abs(ivc_h0) - abs(i1c_h0) - abs(i2c_h0)
echo bias_own_hs1 = $&own1
echo bias_own_hs0 = $&own0
let h01 = i1c_h0/i1c_h1
let h02 = i2c_h0/i2c_h1
let b1 = abs(i1c_h1)
let b0 = abs(i1c_h0)
let b1b = abs(i1c_h1b)
let c1 = abs(i2c_h1)
let c0 = abs(i2c_h0)
let c1b = abs(i2c_h1b)
echo ib1_hs1 = $&b1
echo ib1_hs0 = $&b0
echo ib1_hs1_again = $&b1b
echo ib2_hs1 = $&c1
echo ib2_hs0 = $&c0
echo ib2_hs1_again = $&c1b
echo ib1_hs0_over_hs1 = $&h01
echo ib2_hs0_over_hs1 = $&h02
.endc
.end
