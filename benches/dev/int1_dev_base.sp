* int1_dev_base
*------------------------------------------------------------------------------
* int1_dev_base.sp    First-integrator design bench, base deck
*------------------------------------------------------------------------------
* int1_dev: design bench for the first integrator's own cells (bootsw, dac1, cf1, elemmux).
* Free form; no row reads it. Pick the case with the parameters below:
*  mode 0  the int1_step protocol (two reset periods, a preset period to -0.25 V, a full-scale
*          step to +0.25 V, ph2 held) on the int1 level wired out here with a supply per block,
*          so each block's current reads alone; it also prints the excursions of the floating
*          top and bottom plates. use_ota = 0: a behavioural OTA1 stand-in (gm 150 / 37.5 uS,
*          gain 630, +/-12 / 3 uA out, ideal CM loop); use_ota = 1: the ota cell with an ideal
*          4 / 1 uA reference sink.
*  mode 1  elemmux alone against the element rule: 24 periods, j changed in ph2, par
*          alternating, seeded d patterns; prints rule_errors (drives at mid-ph1, 9.5 ns after the
*          ph1 fall and at the end of ph2 against the rule), complement_errors and imux_ua.
*  mode 2  bootsw alone: on-resistance and the largest device voltages against the input level.
*  mode 3  the ota cell with Cf1 alone (the ph1 network): cf1 reset for 200 ns, then floating.
.param hs=1
.param use_ota=0
.param mode=0
.param T = {hs > 0.5 ? 390.625e-9 : 1562.5e-9}
.param thold = {hs > 0.5 ? 2e-6 : 6e-6}
.param tstop = {3.5*T + 10n + thold}
.csparam T = {T}
.csparam tstop = {tstop}
.csparam vddv = {vdd}
.csparam mode = {mode}

* behavioural OTA1: gm 150 uS (hs 1) or 37.5 uS (hs 0), gain 630, +/-12 uA (3 uA) out per side
.subckt ota_beh vdd vss inp inn outp outn ib vcmo hs
.param gmb = {hs > 0.5 ? 150u : 37.5u}
.param imx = {hs > 0.5 ? 12u : 3u}
bp vss outp i = {imx} * tanh({gmb} / (2 * {imx}) * (v(inp) - v(inn)))
bn vss outn i = -{imx} * tanh({gmb} / (2 * {imx}) * (v(inp) - v(inn)))
ecm cmx vss vcmo vss 1
rp outp cmx {630 / gmb}
rn outn cmx {630 / gmb}
bcm vss outp i = 100u * (v(vcmo) - (v(outp) + v(outn)) / 2)
bcn vss outn i = 100u * (v(vcmo) - (v(outp) + v(outn)) / 2)
cop outp vss 0.2p
con outn vss 0.2p
cip inp vss 60f
cin inn vss 60f
.ends

* supplies, one per block
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddm vddm 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}
vhs hs 0 {hs * vdd}

* references: ideal source, 50 ohm, 2 nH; the ladder stand-in: 60R + 37R + 23R (R = 700 ohm)
* with 5 pF on vrefp, vrefn, vcm and vcmi (alongcal implementation contract, Leaf cells, ladder)
vrp vrp_s 0 1.0
rrp vrp_s vrp_r 50
lrp vrp_r vrefp 2n
vrn vrn_s 0 0.2
rrn vrn_s vrn_r 50
lrn vrn_r vrefn 2n
rl1 vrefp vcm 42k
rl2 vcm vcmi 25.9k
rl3 vcmi vrefn 16.1k
cdp vrefp 0 5p
cdn vrefn 0 5p
cdm vcm 0 5p
cdi vcmi 0 5p

* ---- mode 0: the int1_step protocol
.if (mode == 0)
* clock phases (1 ns edges): period n starts at n T; ph1 from n T + 2 ns to n T + T/2 - 1 ns,
* ph1e 2 ns shorter, ph2 from n T + T/2 + 10 ns to (n + 1) T - 3 ns; the step period's ph2 is held
vph1 ph1 0 pwl(0 {vdd} {T/2-2n} {vdd} {T/2-1n} 0 {T+2n} 0 {T+3n} {vdd} {1.5*T-2n} {vdd} {1.5*T-1n} 0
+ {2*T+2n} 0 {2*T+3n} {vdd} {2.5*T-2n} {vdd} {2.5*T-1n} 0 {3*T+2n} 0 {3*T+3n} {vdd} {3.5*T-2n} {vdd} {3.5*T-1n} 0)
vph1e ph1e 0 pwl(0 {vdd} {T/2-4n} {vdd} {T/2-3n} 0 {T+2n} 0 {T+3n} {vdd} {1.5*T-4n} {vdd} {1.5*T-3n} 0
+ {2*T+2n} 0 {2*T+3n} {vdd} {2.5*T-4n} {vdd} {2.5*T-3n} 0 {3*T+2n} 0 {3*T+3n} {vdd} {3.5*T-4n} {vdd} {3.5*T-3n} 0)
vph2 ph2 0 pwl(0 0 {T/2+10n} 0 {T/2+11n} {vdd} {T-4n} {vdd} {T-3n} 0
+ {1.5*T+10n} 0 {1.5*T+11n} {vdd} {2*T-4n} {vdd} {2*T-3n} 0
+ {2.5*T+10n} 0 {2.5*T+11n} {vdd} {3*T-4n} {vdd} {3*T-3n} 0 {3.5*T+10n} 0 {3.5*T+11n} {vdd})
vrst rst 0 pwl(0 {vdd} {2*T} {vdd} {2*T+1n} 0)
vpar par 0 0
* code: all 1 from 5 ns after the preset period's ph1 fall, all 0 from 5 ns after the step's
vd dd 0 pwl(0 0 {2.5*T+4n} 0 {2.5*T+5n} {vdd} {3.5*T+4n} {vdd} {3.5*T+5n} 0)
* input: +0.4 V differential sampled in the preset period, common mode otherwise
vinp inp 0 pwl(0 0.6 {1.5*T+20n} 0.6 {1.5*T+21n} 0.8 {2.5*T+20n} 0.8 {2.5*T+21n} 0.6)
vinn inn 0 pwl(0 0.6 {1.5*T+20n} 0.6 {1.5*T+21n} 0.4 {2.5*T+20n} 0.4 {2.5*T+21n} 0.6)
vcal0 c1 0 {vdd}

* the int1 level, wired out with a supply per block (as spice/int1.spice)
xbsp vddb 0 inp busp g1 bootsw
xbsn vddb 0 inn busn g1 bootsw
xmux vddm 0 ph1 ph2 par rst dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd
+ c1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g1 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 elemmux
xdac vddd 0 vrefp vrefn vcm vcmi busp busn sp sn ph1e ph2 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 dac1
xcfp vddc 0 sp i1p rst cf1
xcfn vddc 0 sn i1n rst cf1
.if (use_ota > 0.5)
xota vddo 0 sn sp i1p i1n ib vcm hs ota
iib ib 0 {hs > 0.5 ? 4u : 1u}
.else
xota vddo 0 sn sp i1p i1n ib vcm hs ota_beh
.endif

.tran 0.2n {tstop} 0 {hs > 0.5 ? 1n : 2n}
.endif


* ---- mode 2: bootsw alone: on-resistance and device voltages against the input level
* (1.8 pF load, 1 uA drawn from out while on; en at the clock's ph1)
.if (mode == 2)
vin bin 0 0.6
ven ben 0 pulse(0 {vdd} 2n 1n 1n {T/2-5n} {T})
xbs vddb 0 bin bout ben bootsw
cbl bout 0 1.8p
ibl bout 0 1u
.tran 0.1n {2*T} 0 0.5n
.endif


* ---- mode 3: the ota cell with Cf1 alone (the ph1 network of the first integrator): cf1 reset
* for 200 ns, then each summing node floats on Cf1, as in ph1
.if (mode == 3)
vr3 r3 0 pwl(0 {vdd} 200n {vdd} 201n 0)
xc3p vddc 0 sp i1p r3 cf1
xc3n vddc 0 sn i1n r3 cf1
xo3 vddo 0 sn sp i1p i1n ib cmo3 hs ota
vcmo3 cmo3 0 0.6
iib3 ib 0 {hs > 0.5 ? 4u : 1u}
.tran 0.1n 1u 0 0.5n
.endif

@LOGIC@

.control
set num_threads=1
if mode = 0
  save v(i1p) v(i1n) v(sp) v(sn) v(busp) v(busn) v(xdac.bp0) v(xdac.bp1) v(xdac.bp16) v(xdac.bn1)
  + v(xdac.topp) v(xdac.topn) v(v0) v(v1) v(v16) v(g1) v(g2) v(ph1) v(ph2) v(vcm) v(vcmi) v(vrefp) v(vrefn)
  + i(vddb) i(vddm) i(vddd) i(vddc) i(vddo) i(vrp) i(vrn)
  run
  let i1 = v(i1p) - v(i1n)
  let tpre = 3*T - 5n
  let tbef = 3.5*T + 9n
  let tedge = 3.5*T + 10.5n
  meas tran i1_preset find i1 at=$&tpre
  meas tran i1_before find i1 at=$&tbef
  let tfin = tstop - 1n
  meas tran i1_final find i1 at=$&tfin
  meas tran cm_sum find v(sp) at=$&tbef
  let step_v = i1_final - i1_before
  print i1_preset i1_before i1_final step_v cm_sum
  * settling: last exit from a band of 0.05 % of the step about the final value
  let band = 0.0005 * abs(step_v)
  if band gt 0.25m
    let band = 0.25m
  end
  let err = abs(i1 - i1_final)
  let idx = vector(length(time))
  let late = (time gt tedge) * (err gt band)
  let lastidx = vecmax(late * idx)
  let t_a = time[lastidx]
  let t_b = time[lastidx + 1]
  let e_a = err[lastidx]
  let e_b = err[lastidx + 1]
  let t_x = t_a + (t_b - t_a) * (e_a - band) / (e_a - e_b)
  let settle_ns = (t_x - tedge) * 1e9
  print settle_ns
  * supply currents averaged over the two reset periods' second one and over the preset period
  let ta = T
  let tb = 2*T
  meas tran ib_rst avg i(vddb) from=$&ta to=$&tb
  let ta = 2*T
  let tb = 3*T
  meas tran ib_run avg i(vddb) from=$&ta to=$&tb
  meas tran im_run avg i(vddm) from=$&ta to=$&tb
  meas tran id_run avg i(vddd) from=$&ta to=$&tb
  meas tran ic_run avg i(vddc) from=$&ta to=$&tb
  meas tran io_run avg i(vddo) from=$&ta to=$&tb
  meas tran irp_run avg i(vrp) from=$&ta to=$&tb
  meas tran irn_run avg i(vrn) from=$&ta to=$&tb
  set wr_singlescale
  let top_min = vecmin(v(xdac.topp))
  let topn_min = vecmin(v(xdac.topn))
  let bn_min = vecmin(v(xdac.bn1))
  let bp_max = vecmax(v(xdac.bp1))
  print top_min topn_min bn_min bp_max
  wrdata int1_dev.dat i1 v(vcm) v(vcmi) v(sp) v(sn) v(busp) v(busn) v(xdac.bp0) v(xdac.bp1) v(xdac.bp16) v(xdac.bn1) v(xdac.topp) v(xdac.topn) v(v0) v(v1) v(v16) v(g1) v(g2) v(ph1) v(ph2)
end
if mode = 2
  save all
  foreach vi 0.2 0.4 0.6 0.8 1.0
    alter vin dc = $vi
    run
    let ta = T + T/2 - 10n
    meas tran vo find v(bout) at=$&ta
    let ron = ($vi - vo) / 1u
    let vgs_on = v(xbs.g) - v(bin)
    let vgs_ms = vecmax(v(xbs.g) - v(bin))
    let vgd_ms = vecmax(v(xbs.g) - v(bout))
    let vsg_mpg = vecmax(v(xbs.p) - v(xbs.x))
    let vds_mg0 = vecmax(v(xbs.g) - v(xbs.k))
    let vsd_mp0 = vecmax(v(xbs.p) - vddv)
    let vcb = vecmax(v(xbs.p) - v(xbs.q))
    meas tran vboost find vgs_on at=$&ta
    echo "vin = $vi"
    print ron vboost vgs_ms vgd_ms vsg_mpg vds_mg0 vsd_mp0 vcb
    let ta = 0
    let tb = 2*T
    meas tran ibs avg i(vddb) from=$&ta to=$&tb
  end
end
if mode = 3
  save all
  run
  wrdata int1_dev.dat v(sp) v(sn) v(i1p) v(i1n)
end
@LOGICCTL@
.endc
.end
