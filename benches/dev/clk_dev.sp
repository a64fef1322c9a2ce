* clk_dev
*------------------------------------------------------------------------------
* clk_dev.sp    clkgen from reset: clocking contract, edge times, current
*------------------------------------------------------------------------------
* Four runs: each speed with a 20 ns and a 0.5 ns maximum step. A flop that
* flips with the long step only is a failure like any other. Edge times are
* printed in ns after the start of the source's 1 ns clk edge (the times the
* whole-core fixture's breakpoints take), from the short-step run.

.param hs = 1
.param T  = {hs > 0.5 ? 390.625n : 1562.5n}
.param t0 = 10n
.csparam vddv = {vdd}

*------------------------------------------------------------------------------
* supply, clock and reset
*------------------------------------------------------------------------------
vdd   vdd    0      {vdd}

* Clock rising edges start at t0 + k T. rstn rises at 2.4 T, so clkgen
* releases rst at the clk rise that starts bench period 3 (n eq 0).
vclk  clk_s  0      pulse(0 {vdd} {t0} 1n 1n {T/2 - 1n} {T})
rclk  clk_s  clk_l  50
cpad  clk_l  0      0.2p
lclk  clk_l  clk    2n
vrstn rstn   0      pwl(0 0 {t0 + 2.4*T} 0 {t0 + 2.4*T + 1n} {vdd})

*------------------------------------------------------------------------------
* clkgen and its loads in the core
*------------------------------------------------------------------------------
xc vdd 0 clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq par_q
+  clkgen

cph1   ph1    0  0.5p
cph1e  ph1e   0  1p
cph2   ph2    0  1p
cpar   par    0  0.5p
cparb  parb   0  0.5p
cph1p0 ph1p0  0  0.5p
cph1p1 ph1p1  0  0.5p
cph2p0 ph2p0  0  0.5p
cph2p1 ph2p1  0  0.5p
crst   rst    0  0.5p
cclkd  clk_d  0  50f
cckq   ckq    0  80f
cparq  par_q  0  50f

.control
set num_threads=1
save v(clk) v(ph1) v(ph1e) v(ph2) v(par) v(parb) v(ph1p0) v(ph1p1) v(ph2p0)
+ v(ph2p1) v(rst) v(clk_d) v(ckq) v(par_q) i(vdd)
let viol = 0
let run = 0

*------------------------------------------------------------------------------
* runs: hs 1 and hs 0, each with a long and a short maximum step
*------------------------------------------------------------------------------
while run < 4
  let rate = 1 - floor(run/2)
  let longstep = 1 - (run - 2*floor(run/2))
  if rate > 0.5
    alterparam hs = 1
    let tper = 390.625n
  else
    alterparam hs = 0
    let tper = 1562.5n
  end
  reset
  let tend = 10n + 12*tper
  if longstep > 0.5
    tran 0.2n $&tend 0 20n
  else
    tran 0.2n $&tend 0 0.5n
  end
  let tsv = time
  let tlast = tsv[length(tsv) - 1]
  if tlast < tend - 1n
    echo "violation: run $&run stopped at $&tlast"
    let viol = viol + 100
  end
  let vs = vddv
  let h = vs/2
  let lo = 0.1*vs
  let hi = 0.9*vs
  let trel = 10n + 3*tper

  *----------------------------------------------------------------------------
  * reset: rst high, ckq, par and par_q low until release; rst falls once
  *----------------------------------------------------------------------------
  let tq1 = trel + tper + tper/2
  meas tran rstmin min v(rst) from=2n to=$&trel
  meas tran ckqmax max v(ckq) from=2n to=$&trel
  let tp0 = trel + tper
  meas tran parmax max v(par) from=2n to=$&tp0
  meas tran parbmin min v(parb) from=2n to=$&tp0
  meas tran parqmax max v(par_q) from=2n to=$&tq1
  if rstmin < hi
    echo "violation: run $&run rst low before release ($&rstmin V)"
    let viol = viol + 1
  end
  if ckqmax > lo
    echo "violation: run $&run ckq rose in reset ($&ckqmax V)"
    let viol = viol + 1
  end
  if parmax > lo
    echo "violation: run $&run par high in reset or period 0 ($&parmax V)"
    let viol = viol + 1
  end
  if parbmin < hi
    echo "violation: run $&run parb low in reset or period 0 ($&parbmin V)"
    let viol = viol + 1
  end
  if parqmax > lo
    echo "violation: run $&run par_q high before period 1 ($&parqmax V)"
    let viol = viol + 1
  end
  let trf = 0
  meas tran trf when v(rst)=$&h fall=1
  let rstrel = (trf - trel)*1e9
  if rstrel < 0
    echo "violation: run $&run rst released before its clk rise ($&rstrel ns)"
    let viol = viol + 1
  end
  if rstrel > 8
    echo "violation: run $&run rst released $&rstrel ns after its clk rise"
    let viol = viol + 1
  end
  * level changes of each output from its time points (no measure can miss)
  let tv = time
  let np = length(tv)
  let t1 = tv[1,np-1]
  let dv = v(rst) gt h
  let tr = abs(dv[1,np-1] - dv[0,np-2])
  let nrst = floor(mean(tr)*length(tr) + 0.5)
  if nrst <> 1
    echo "violation: run $&run rst changed $&nrst times"
    let viol = viol + 1
  end

  *----------------------------------------------------------------------------
  * crossings of each output in each period (glitches, double toggles)
  *----------------------------------------------------------------------------
  let k = 1
  while k < 11
    let tk = 10n + k*tper
    let tk1 = tk + tper
    let n = k - 3
    * ph1 ph1e ph2 clk_d ckq par parb par_q ph1p0 ph1p1 ph2p0 ph2p1
    let cr = vector(12)
    let mk = (t1 ge tk) * (t1 lt tk1)
    let si = 0
    foreach sig ph1 ph1e ph2 clk_d ckq par parb par_q ph1p0 ph1p1 ph2p0 ph2p1
      let dv = v($sig) gt h
      let tr = abs(dv[1,np-1] - dv[0,np-2])*mk
      let cr[si] = floor(mean(tr)*length(tr) + 0.5)
      let si = si + 1
    end
    * wanted: two crossings a period for the phases and clk_d, ckq none in
    * reset and one in period 0, par, parb and par_q one from period 1 on
    let got = unitvec(9)
    let want = 2*unitvec(9)
    let want[4] = 2*(n gt 0) + (n eq 0)
    let want[5] = (n gt 0)
    let want[6] = (n gt 0)
    let want[7] = (n gt 0)
    let si = 0
    while si < 8
      let got[si] = cr[si]
      let si = si + 1
    end
    let got[8] = cr[8] + cr[9]
    let want[8] = 2
    let wantg2 = 2
    let gotg2 = cr[10] + cr[11]
    let si = 0
    foreach sig ph1 ph1e ph2 clk_d ckq par parb par_q ph1p0+ph1p1
      let g = got[si]
      let w = want[si]
      if g <> w
        echo "violation: run $&run k $&k $sig crossed $&g times, want $&w"
        let viol = viol + 1
      end
      let si = si + 1
    end
    if gotg2 <> wantg2
      echo "violation: run $&run k $&k ph2p0+ph2p1 crossed $&gotg2 times, want 2"
      let viol = viol + 1
    end
    let k = k + 1
  end

  *----------------------------------------------------------------------------
  * edges of each period against the contract
  *----------------------------------------------------------------------------
  let spanA = 0
  let spanB = 0
  let k = 1
  while k < 11
    let tk = 10n + k*tper
    let tb = tk + tper/2
    let tk1 = tk + tper
    let n = k - 3
    * par of this period (0 through period 0), read in mid ph1
    let want = 0
    if n > 0
      let want = n - 2*floor(n/2)
    end
    let tmid = tk + tper/4
    meas tran pnow find v(par) at=$&tmid
    meas tran pbnow find v(parb) at=$&tmid
    if abs(pnow/vs - want) > 0.1
      echo "violation: run $&run k $&k par $&pnow in ph1, want $&want"
      let viol = viol + 1
    end
    if abs(pbnow/vs - 1 + want) > 0.1
      echo "violation: run $&run k $&k parb $&pbnow in ph1"
      let viol = viol + 1
    end
    * par and parb steady from the ph1 rise to the end of the period
    let tpf = tk + tper/4
    let tpt = tk1 - 0.5n
    meas tran pmin min v(par) from=$&tpf to=$&tpt
    meas tran pmax max v(par) from=$&tpf to=$&tpt
    meas tran pbmin min v(parb) from=$&tpf to=$&tpt
    meas tran pbmax max v(parb) from=$&tpf to=$&tpt
    if want > 0.5
      let bad = (pmin lt hi) + (pbmax gt lo)
    else
      let bad = (pmax gt lo) + (pbmin lt hi)
    end
    if bad > 0
      echo "violation: run $&run k $&k par or parb moved in the period ($&pmin $&pmax $&pbmin $&pbmax V)"
      let viol = viol + 1
    end
    * the active gated copies of this period and of the ph2 that ends at tk
    let tprev = tk - 5n
    meas tran pprev find v(par) at=$&tprev
    * cluster A
    let f2 = tend
    let f2g = tend
    let fcd = tend
    let r1 = tend
    let r1e = tend
    let r1g = tend
    let fcq = tend
    meas tran f2 when v(ph2)=$&h fall=1 td=$&tk
    if pprev > h
      meas tran f2g when v(ph2p1)=$&h fall=1 td=$&tk
    else
      meas tran f2g when v(ph2p0)=$&h fall=1 td=$&tk
    end
    meas tran fcd when v(clk_d)=$&h fall=1 td=$&tk
    meas tran r1 when v(ph1)=$&h rise=1 td=$&tk
    meas tran r1e when v(ph1e)=$&h rise=1 td=$&tk
    if want > 0.5
      meas tran r1g when v(ph1p1)=$&h rise=1 td=$&tk
    else
      meas tran r1g when v(ph1p0)=$&h rise=1 td=$&tk
    end
    let lastf2 = max(f2, f2g)
    let firstr1 = min(min(r1, r1e), r1g)
    let lastr1 = max(max(r1, r1e), r1g)
    let gapA = (firstr1 - lastf2)*1e9
    if gapA < 3
      echo "violation: run $&run k $&k ph2 to ph1 gap $&gapA ns"
      let viol = viol + 1
    end
    let skew1 = (lastr1 - firstr1)*1e9
    if skew1 > 0.5
      echo "violation: run $&run k $&k ph1-type rises spread $&skew1 ns"
      let viol = viol + 1
    end
    if fcd < f2
      echo "violation: run $&run k $&k clk_d fell before ph2"
      let viol = viol + 1
    end
    if n > 0
      meas tran fcq when v(ckq)=$&h fall=1 td=$&tk
      let dcq = abs(fcq - r1e)*1e9
      if dcq > 0.5
        echo "violation: run $&run k $&k ckq fall $&dcq ns from the ph1e rise"
        let viol = viol + 1
      end
      let tpar = tend
      meas tran tpar when v(par)=$&h cross=1 td=$&tk
      let tparb = tend
      meas tran tparb when v(parb)=$&h cross=1 td=$&tk
      let pa = (min(tpar, tparb) - lastf2)*1e9
      let pb = (firstr1 - max(tpar, tparb))*1e9
      if pa < 0
        echo "violation: run $&run k $&k par moved $&pa ns after the last ph2 fall"
        let viol = viol + 1
      end
      if pb < 0
        echo "violation: run $&run k $&k par moved $&pb ns before the first ph1 rise"
        let viol = viol + 1
      end
    end
    if n > 0
      let endA = max(max(lastr1, fcd), max(fcq, max(tpar, tparb)))
    else
      let endA = max(lastr1, fcd)
    end
    let spanA = max(spanA, (endA - tk)*1e9)
    * ckq low through ph1, from 1 ns after the ph1e rise
    let tlow = r1e + 1n
    meas tran cqph1 max v(ckq) from=$&tlow to=$&tb
    if cqph1 > lo
      echo "violation: run $&run k $&k ckq high in ph1 ($&cqph1 V)"
      let viol = viol + 1
    end
    * cluster B
    let f1e = tend
    let f1 = tend
    let f1g = tend
    let r2 = tend
    let r2g = tend
    let rcd = tend
    meas tran f1e when v(ph1e)=$&h fall=1 td=$&tb
    meas tran f1 when v(ph1)=$&h fall=1 td=$&tb
    if want > 0.5
      meas tran f1g when v(ph1p1)=$&h fall=1 td=$&tb
      meas tran r2g when v(ph2p1)=$&h rise=1 td=$&tb
    else
      meas tran f1g when v(ph1p0)=$&h fall=1 td=$&tb
      meas tran r2g when v(ph2p0)=$&h rise=1 td=$&tb
    end
    meas tran r2 when v(ph2)=$&h rise=1 td=$&tb
    meas tran rcd when v(clk_d)=$&h rise=1 td=$&tb
    let lead = (min(f1, f1g) - f1e)*1e9
    if lead < 1.5
      echo "violation: run $&run k $&k ph1e leads ph1 by $&lead ns"
      let viol = viol + 1
    end
    let gapB = (min(r2, r2g) - max(f1, f1g))*1e9
    if gapB < 10
      echo "violation: run $&run k $&k ph1 to ph2 gap $&gapB ns"
      let viol = viol + 1
    end
    let cdd = (rcd - r2)*1e9
    if cdd < 2
      echo "violation: run $&run k $&k clk_d $&cdd ns after ph2"
      let viol = viol + 1
    end
    if cdd > 5
      echo "violation: run $&run k $&k clk_d $&cdd ns after ph2"
      let viol = viol + 1
    end
    let endB = max(rcd, max(r2, r2g))
    if n > -1
      let rcq = tend
      meas tran rcq when v(ckq)=$&h rise=1 td=$&tb
      let dcq = abs(rcq - f1e)*1e9
      if dcq > 0.5
        echo "violation: run $&run k $&k ckq rise $&dcq ns from the ph1e fall"
        let viol = viol + 1
      end
      * ckq high from its rise through ph2 to the next ph1e rise
      let tcq = rcq + 1n
      let tcq2 = tk1 - 0.5n
      meas tran cqmin min v(ckq) from=$&tcq to=$&tcq2
      if cqmin < hi
        echo "violation: run $&run k $&k ckq low after its rise ($&cqmin V)"
        let viol = viol + 1
      end
      * par_q: par of this period from 1 ns after the ckq rise to the next one
      let tnext = tk1 + tper/2
      meas tran pqmin min v(par_q) from=$&tcq to=$&tnext
      meas tran pqmax max v(par_q) from=$&tcq to=$&tnext
      if want > 0.5
        if pqmin < hi
          echo "violation: run $&run k $&k par_q low in its period ($&pqmin V)"
          let viol = viol + 1
        end
      else
        if pqmax > lo
          echo "violation: run $&run k $&k par_q high in its period ($&pqmax V)"
          let viol = viol + 1
        end
      end
      if n > 0
        let tpq = tend
        meas tran tpq when v(par_q)=$&h cross=1 td=$&tb
        let dpq = (tpq - rcq)*1e9
        if dpq < -0.5
          echo "violation: run $&run k $&k par_q moved $&dpq ns from the ckq rise"
          let viol = viol + 1
        end
        let endB = max(endB, tpq)
      end
    end
    let spanB = max(spanB, (endB - tb)*1e9)

    * edge times of period 6 (n = 3, par 1), short-step run
    if k = 6
      if longstep < 0.5
        let d = (f2 - tk)*1e9
        echo "a_ph2_fall_ns_hs$&rate = $&d"
        let d = (f2g - tk)*1e9
        echo "a_ph2p_fall_ns_hs$&rate = $&d"
        let d = (fcd - tk)*1e9
        echo "a_clk_d_fall_ns_hs$&rate = $&d"
        let d = (tpar - tk)*1e9
        echo "a_par_ns_hs$&rate = $&d"
        let d = (tparb - tk)*1e9
        echo "a_parb_ns_hs$&rate = $&d"
        let d = (r1e - tk)*1e9
        echo "a_ph1e_rise_ns_hs$&rate = $&d"
        let d = (r1 - tk)*1e9
        echo "a_ph1_rise_ns_hs$&rate = $&d"
        let d = (r1g - tk)*1e9
        echo "a_ph1p_rise_ns_hs$&rate = $&d"
        let d = (fcq - tk)*1e9
        echo "a_ckq_fall_ns_hs$&rate = $&d"
        let d = gapA
        echo "a_gap_ns_hs$&rate = $&d"
        let d = (f1e - tb)*1e9
        echo "b_ph1e_fall_ns_hs$&rate = $&d"
        let d = (rcq - tb)*1e9
        echo "b_ckq_rise_ns_hs$&rate = $&d"
        let d = (tpq - tb)*1e9
        echo "b_par_q_ns_hs$&rate = $&d"
        let d = (f1 - tb)*1e9
        echo "b_ph1_fall_ns_hs$&rate = $&d"
        let d = (f1g - tb)*1e9
        echo "b_ph1p_fall_ns_hs$&rate = $&d"
        let d = (r2 - tb)*1e9
        echo "b_ph2_rise_ns_hs$&rate = $&d"
        let d = (r2g - tb)*1e9
        echo "b_ph2p_rise_ns_hs$&rate = $&d"
        let d = (rcd - tb)*1e9
        echo "b_clk_d_rise_ns_hs$&rate = $&d"
        echo "b_ph1e_lead_ns_hs$&rate = $&lead"
        echo "b_gap_ns_hs$&rate = $&gapB"
        echo "b_clk_d_after_ph2_ns_hs$&rate = $&cdd"
      end
    end
    let k = k + 1
  end
  if longstep < 0.5
    echo "a_span_ns_hs$&rate = $&spanA"
    echo "b_span_ns_hs$&rate = $&spanB"
    echo "rst_release_ns_hs$&rate = $&rstrel"
    let ta = 10n + 4*tper
    let tb = 10n + 12*tper
    meas tran iav avg i(vdd) from=$&ta to=$&tb
    let iua = -iav*1e6
    echo "i_clkgen_ua_hs$&rate = $&iua"
  end
  if spanA > 8
    echo "violation: run $&run cluster A spans $&spanA ns"
    let viol = viol + 1
  end
  let run = run + 1
end
echo "clk_violations = $&viol"
rusage totiter traniter tranpoints trancuriters
.endc
.end
