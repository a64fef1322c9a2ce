* clk_dev: clkgen from reset at both clock rates: gaps, par, rst release, clk_d, ckq and supply current;
* and the tgate cell's on-resistance at the switch voltages of the biquad.
* Each output carries 0.5 pF (a switch-gate load across the core); ckq carries 50 fF (16 latch clock inputs).
* ckq: rises some 14 ns after ph1 rises (the quantizer decides inside ph1) and falls with ph1; low all through ph2.
.param hs=1
.param T={hs > 0.5 ? 390.625n : 1562.5n}
.param t0=10n
vdd vdd 0 {vdd}
* clock from an ideal source through 50 ohm and 2 nH, 1 ns edges; period n starts at t0 + n T
vclk clk_s 0 pulse(0 {vdd} {t0} 1n 1n {T/2-1n} {T})
rclk clk_s clk_l 50
lclk clk_l clk 2n
* rstn low for two periods and a bit (released between clock edges), then high
vrstn rstn 0 pwl(0 0 {t0+2.4*T} 0 {t0+2.4*T+1n} {vdd})
xc vdd 0 clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq clkgen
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
* tgate check (its own supply): on-resistance at the voltages the biquad switches, en high
vddt vddt 0 {vdd}
vta ta 0 0.6
vtb tb 0 0.59
xt vddt 0 ta tb vddt tgate
.control
set num_threads=1
save v(xc.ph2core) v(xc.fckn) v(xc.fck) v(xc.fsl) v(xc.fslb) v(xc.fpm) v(xc.fpmb) v(xc.fps) v(xc.dp) v(clk) v(rstn) v(ph1) v(ph1e) v(ph2) v(par) v(parb) v(ph1p0) v(ph1p1) v(ph2p0) v(ph2p1) v(rst) v(clk_d) v(ckq) i(vdd)
let fails = 0
let rr = 0
while rr < 2
  if rr = 0
    alterparam hs=1
    let tper = 390.625n
  else
    alterparam hs=0
    let tper = 1562.5n
  end
  let rate = 1 - rr
  reset
  let tend = 10n + 12*tper
  tran 0.2n $&tend 0 2n
  let vsv = v(vdd)
  let vsup = vsv[0]
  let h = vsup/2
  * rst: high until the first clk rise after release (period 3)
  let tc3 = 10n + 3*tper
  let tbefore = tc3 - 2n
  meas tran rst_pre find v(rst) at=$&tbefore
  meas tran trst when v(rst)=$&h fall=1
  let rst_rel_ns = (trst - tc3)*1e9
  echo "rst_before_release_v_hs$&rate = $&rst_pre"
  echo "rst_release_after_clk_ns_hs$&rate = $&rst_rel_ns"
  if rst_pre < h
    let fails = fails + 1
  end
  if rst_rel_ns < 0
    let fails = fails + 1
  end
  if rst_rel_ns > 20
    let fails = fails + 1
  end
  let g12 = 1e9
  let g21 = 1e9
  let lead = 1e9
  let erise = 0
  let pa = 1e9
  let pb = 1e9
  let cdr = 1e9
  let cdmax = 0
  let cqr = 1e9
  let cqf = -1e9
  let n = 1
  while n < 11
    let tn = 10n + n*tper
    let tm = tn - 3n
    meas tran f2 when v(ph2)=$&h fall=1 td=$&tm
    meas tran r1 when v(ph1)=$&h rise=1 td=$&tn
    meas tran r1e when v(ph1e)=$&h rise=1 td=$&tn
    meas tran f1e when v(ph1e)=$&h fall=1 td=$&tn
    meas tran f1 when v(ph1)=$&h fall=1 td=$&tn
    meas tran r2 when v(ph2)=$&h rise=1 td=$&tn
    meas tran rcd when v(clk_d)=$&h rise=1 td=$&tn
    meas tran rcq when v(ckq)=$&h rise=1 td=$&tn
    meas tran fcq when v(ckq)=$&h fall=1 td=$&rcq
    * par during ph1 and ph2 of this period, and its level just after ph2 falls and just before ph1 rises
    let tnext = tn + tper
    let tmid1 = (r1 + f1)/2
    let tmid2 = (r2 + tn + tper)/2
    meas tran p1 find v(par) at=$&tmid1
    meas tran p2 find v(par) at=$&tmid2
    meas tran pb1 find v(parb) at=$&tmid1
    * gated phases: the active one of each pair follows ph1 / ph2, the other stays low
    meas tran a10 max v(ph1p0) from=$&r1 to=$&f1
    meas tran a11 max v(ph1p1) from=$&r1 to=$&f1
    meas tran a20 max v(ph2p0) from=$&r2 to=$&tnext
    meas tran a21 max v(ph2p1) from=$&r2 to=$&tnext
    * the latest ph1-type fall and the earliest ph2-type rise, and vice versa
    if p1 > h
      meas tran f1g when v(ph1p1)=$&h fall=1 td=$&tn
      meas tran r2g when v(ph2p1)=$&h rise=1 td=$&tn
      meas tran r1g when v(ph1p1)=$&h rise=1 td=$&tn
      let act1 = a11
      let idle1 = a10
      let act2 = a21
      let idle2 = a20
    else
      meas tran f1g when v(ph1p0)=$&h fall=1 td=$&tn
      meas tran r2g when v(ph2p0)=$&h rise=1 td=$&tn
      meas tran r1g when v(ph1p0)=$&h rise=1 td=$&tn
      let act1 = a10
      let idle1 = a11
      let act2 = a20
      let idle2 = a21
    end
    * gate fall of ph2 type that precedes this period's ph1 rise: the gated ph2 of the previous period
    let tq = tn - 3n
    meas tran vq0 find v(ph2p0) at=$&tq
    if vq0 > h
      meas tran f2g when v(ph2p0)=$&h fall=1 td=$&tq
    else
      meas tran f2g when v(ph2p1)=$&h fall=1 td=$&tq
    end
    let lastf1 = max(f1, f1g)
    let firstr2 = min(r2, r2g)
    let lastf2 = max(f2, f2g)
    let firstr1 = min(min(r1, r1e), r1g)
    let gap12 = (firstr2 - lastf1)*1e9
    let gap21 = (firstr1 - lastf2)*1e9
    let ld = (f1 - f1e)*1e9
    let er = abs(r1e - r1)*1e9
    * par edge of this period: between the ph2 fall and the ph1 rise
    meas tran tpar when v(par)=$&h cross=1 td=$&tm
    let pmargin_a = (tpar - lastf2)*1e9
    let pmargin_b = (firstr1 - tpar)*1e9
    let cd = (rcd - r2)*1e9
    let cq1 = (rcq - r1)*1e9
    let cq2 = (fcq - f1)*1e9
    meas tran cqph2 max v(ckq) from=$&r2 to=$&tnext
    echo "  period $&n: gap12 $&gap12 gap21 $&gap21 ph1e_lead $&ld ph1e_rise_skew $&er par $&p1 $&p2 parb $&pb1 gated act $&act1 $&act2 idle $&idle1 $&idle2 clk_d $&cd ckq $&cq1 $&cq2 ckq_in_ph2 $&cqph2"
    if n > 2
      let g12 = min(g12, gap12)
      let g21 = min(g21, gap21)
      let lead = min(lead, ld)
      let erise = max(erise, er)
      let cdr = min(cdr, cd)
      let cdmax = max(cdmax, cd)
      let cqr = min(cqr, cq1)
      let cqf = max(cqf, cq2)
      if cqph2 > 0.1*vsup
        let fails = fails + 1
      end
      * par: 0 in period 3 (first after release), then alternating; constant over the period; parb its complement
      let want = (n - 3) - 2*floor((n - 3)/2)
      if abs(p1/vsup - want) > 0.1
        let fails = fails + 1
      end
      if abs(p2/vsup - want) > 0.1
        let fails = fails + 1
      end
      if abs(pb1/vsup - 1 + want) > 0.1
        let fails = fails + 1
      end
      if idle1 > 0.1*vsup
        let fails = fails + 1
      end
      if idle2 > 0.1*vsup
        let fails = fails + 1
      end
      if act1 < 0.9*vsup
        let fails = fails + 1
      end
      if act2 < 0.9*vsup
        let fails = fails + 1
      end
    end
    if n > 3
      let pa = min(pa, pmargin_a)
      let pb = min(pb, pmargin_b)
    end
    if n < 3
      if p1 > h
        let fails = fails + 1
      end
    end
    let n = n + 1
  end
  echo "gap_ph1_ph2_ns_hs$&rate = $&g12"
  echo "gap_ph2_ph1_ns_hs$&rate = $&g21"
  echo "ph1e_lead_ns_hs$&rate = $&lead"
  echo "ph1e_rise_skew_ns_hs$&rate = $&erise"
  echo "par_after_ph2_fall_ns_hs$&rate = $&pa"
  echo "par_before_ph1_rise_ns_hs$&rate = $&pb"
  echo "clk_d_after_ph2_rise_min_ns_hs$&rate = $&cdr"
  echo "clk_d_after_ph2_rise_max_ns_hs$&rate = $&cdmax"
  echo "ckq_rise_after_ph1_rise_ns_hs$&rate = $&cqr"
  echo "ckq_fall_after_ph1_fall_ns_hs$&rate = $&cqf"
  * edges (10% to 90%) into 0.5 pF and phase widths, period 5
  let t5 = 10n + 5*tper
  let lo = 0.1*vsup
  let hi = 0.9*vsup
  meas tran e1r trig v(ph1) val=$&lo rise=1 td=$&t5 targ v(ph1) val=$&hi rise=1 td=$&t5
  meas tran e1f trig v(ph1) val=$&hi fall=1 td=$&t5 targ v(ph1) val=$&lo fall=1 td=$&t5
  meas tran e2r trig v(ph2) val=$&lo rise=1 td=$&t5 targ v(ph2) val=$&hi rise=1 td=$&t5
  meas tran e2f trig v(ph2) val=$&hi fall=1 td=$&t5 targ v(ph2) val=$&lo fall=1 td=$&t5
  meas tran epr trig v(par) val=$&lo rise=1 td=$&t5 targ v(par) val=$&hi rise=1 td=$&t5
  let emax = max(max(max(e1r, e1f), max(e2r, e2f)), epr)*1e9
  echo "edge_10_90_max_ns_hs$&rate = $&emax"
  meas tran w1a when v(ph1)=$&h rise=1 td=$&t5
  meas tran w1b when v(ph1)=$&h fall=1 td=$&t5
  meas tran w2a when v(ph2)=$&h rise=1 td=$&t5
  meas tran w2b when v(ph2)=$&h fall=1 td=$&w2a
  let wid1 = (w1b - w1a)*1e9
  let wid2 = (w2b - w2a)*1e9
  echo "ph1_width_ns_hs$&rate = $&wid1"
  echo "ph2_width_ns_hs$&rate = $&wid2"
  let tcf = t5 + tper/2 + 0.5n
  let d1f = (w1b - tcf)*1e9
  echo "ph1_fall_after_clk_fall_ns_hs$&rate = $&d1f"
  let ta = 10n + 4*tper
  let tb = 10n + 12*tper
  meas tran iav avg i(vdd) from=$&ta to=$&tb
  let i_ua = -iav*1e6
  echo "i_clkgen_ua_hs$&rate = $&i_ua"
  let rr = rr + 1
end
echo "clk_fails = $&fails"
meas tran tpx when v(par)=0.6 cross=2
let t0d = tpx - 3n
let kk = 0
while kk < 16
  let tq = t0d + kk*0.25n
  foreach nd xc.ph2core ph2 xc.fckn xc.fck xc.fsl xc.fslb xc.fpm xc.fpmb xc.fps par xc.dp
    meas tran zz find v($nd) at=$&tq
    echo "dbg2 $&kk $nd $&zz"
  end
  let kk = kk + 1
end
let kk = 1
while kk < 14
  meas tran tpx when v(par)=0.6 cross=$&kk
  let per = (tpx - 10n)/1562.5n
  echo "dbg par cross $&kk at period $&per"
  let kk = kk + 1
end
save all
* tgate on-resistance (10 mV across it) at 0.35 V (vcmi), 0.5, 0.6 and 0.7 V
foreach vt 0.35 0.5 0.6 0.7
  alter vta dc = $vt
  let vb = $vt - 0.01
  alter vtb dc = $&vb
  op
  let ron = 0.01/abs(vtb#branch)/1000
  echo "tgate_ron_kohm_at_$vt = $&ron"
  let tau = ron*1000*300f*1e9
  echo "tgate_tau_300ff_ns_at_$vt = $&tau"
end
rusage all
.endc
.end
