* elemmux_dev
*------------------------------------------------------------------------------
* elemmux_dev.sp    elemmux against the element rule, clocking contract
*------------------------------------------------------------------------------
.include spice/elemmux.spice

.param hs=1
.param T={hs > 0.5 ? 390.625n : 1562.5n}
.param t0=10n
.param nper=28
.param tstop={t0 + nper*T + 10n}
.param tmax=0.5n
.csparam T={T}
.csparam t0={t0}
.csparam nper={nper}
.csparam tstop={tstop}
.csparam vsup={vdd}
.csparam tmax={tmax}

*------------------------------------------------------------------------------
* period n: j, code (bit k = d<k>), par, rst
*------------------------------------------------------------------------------
*   n      0 1     2 .. 9    10 .. 17   18 .. 25   26     27
*   j      5 5     0         15         7          15     1
*   code   7fff    pattern   pattern    pattern    2aaa   5555
*   par    0 0     0 1 0 1 ...
*   rst    1 1     0 ...
* pattern: 0 1 ff 7fff 1 0 7fff ff, so each code meets both par. In reset
* ckq is low, lo is 0 and the code reads 7fff. j of period 28 is 3. Period
* 27 has the longest ripple, with cb against lo1 until it ends.
.func pattern(i) {i < 0.5 ? 0 : i < 1.5 ? 1 : i < 2.5 ? 255 : i < 3.5 ? 32767 : i < 4.5 ? 1
+ : i < 5.5 ? 0 : i < 6.5 ? 32767 : 255}
* ngspice loses a .func called from a middle branch of a nested ternary, so
* pattern() sits in the last one.
.func code(m) {m < 1.5 ? 32767 : m > 26.5 ? 21845 : m > 25.5 ? 10922
+ : pattern(m - 2 - 8*floor((m - 2)/8))}
.func jof(m) {m < 1.5 ? 5 : m < 9.5 ? 0 : m < 17.5 ? 15 : m < 25.5 ? 7 : m < 26.5 ? 15
+ : m < 27.5 ? 1 : 3}
.func bit(m, p) {floor(m/p) - 2*floor(m/(2*p))}

*------------------------------------------------------------------------------
* phases (1 ns edges, period n from t0 + n T)
*------------------------------------------------------------------------------
* ph2 falls at +0.5 ns and par moves at +2 ns. cal settles at +4.5 ns as ph1
* rises, and ckq falls at +5 ns with ph1e. ckq rises at T/2 + 1 ns, ph1 falls
* at T/2 + 3 ns and ph2 rises at T/2 + 13.5 ns. ckq stays low until the first
* ph1e fall after reset.
vdd   vdd   0  {vdd}
vph1  ph1   0  pulse(0 {vdd} {t0+4.5n} 1n 1n {T/2-2.5n} {T})
vph2  ph2   0  pulse(0 {vdd} {t0+T/2+13.5n} 1n 1n {T/2-14n} {T})
vpar  par   0  pulse(0 {vdd} {t0+3*T+2n} 1n 1n {T-1n} {2*T})
vrst  rst   0  pwl(0 {vdd} {t0+2*T+0.5n} {vdd} {t0+2*T+1.5n} 0)
vckq  ckq   0  pulse(0 {vdd} {t0+2*T+T/2+1n} 1n 1n {T/2+3n} {T})

*------------------------------------------------------------------------------
* code lines: lo = not d once decided, 0 while ckq is low
*------------------------------------------------------------------------------
* Decided 1.5 ns after the ckq rise in odd periods (before ph1 falls) and
* 5 ns after it in even ones.
vdwo  dwo   0  pulse(0 1 {t0+T+T/2+2.5n} 1n 1n {T/2+3n} {2*T})
vdwe  dwe   0  pulse(0 1 {t0+T/2+6n} 1n 1n {T/2-0.5n} {2*T})
rdwo  dwo   0  1meg
rdwe  dwe   0  1meg
.func lo(w) {v(ckq) * (v(dwo) + v(dwe)) * (1 - bit(code(floor((time - t0 - 8n)/T)), w))}
blo0  lo0   0  v = lo(1)
blo1  lo1   0  v = lo(2)
blo2  lo2   0  v = lo(4)
blo3  lo3   0  v = lo(8)
blo4  lo4   0  v = lo(16)
blo5  lo5   0  v = lo(32)
blo6  lo6   0  v = lo(64)
blo7  lo7   0  v = lo(128)
blo8  lo8   0  v = lo(256)
blo9  lo9   0  v = lo(512)
blo10 lo10  0  v = lo(1024)
blo11 lo11  0  v = lo(2048)
blo12 lo12  0  v = lo(4096)
blo13 lo13  0  v = lo(8192)
blo14 lo14  0  v = lo(16384)

*------------------------------------------------------------------------------
* cal: one-hot of j, moved at the clk_d fall, 3 ns after ph2 (1 ns ramp)
*------------------------------------------------------------------------------
* vtick only puts breakpoints on the ramps.
vtick tick  0  pulse(0 1 {t0+3.5n} 1n 1n 5n {T})
rtick tick  0  1meg
.func nc() {floor((time - t0 - 3.5n)/T)}
.func ramp() {min(1, max(0, (time - t0 - nc()*T - 3.5n)/1n))}
.func hot(e) {vdd * ((jof(nc() - 1) == e) * (1 - ramp()) + (jof(nc()) == e) * ramp())}
bc0   cal0  0  v = hot(0)
bc1   cal1  0  v = hot(1)
bc2   cal2  0  v = hot(2)
bc3   cal3  0  v = hot(3)
bc4   cal4  0  v = hot(4)
bc5   cal5  0  v = hot(5)
bc6   cal6  0  v = hot(6)
bc7   cal7  0  v = hot(7)
bc8   cal8  0  v = hot(8)
bc9   cal9  0  v = hot(9)
bc10  cal10 0  v = hot(10)
bc11  cal11 0  v = hot(11)
bc12  cal12 0  v = hot(12)
bc13  cal13 0  v = hot(13)
bc14  cal14 0  v = hot(14)
bc15  cal15 0  v = hot(15)

*------------------------------------------------------------------------------
* elemmux and its loads
*------------------------------------------------------------------------------
xmux vdd 0 ph1 ph2 par rst
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ g1 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 elemmux

* dac1 switch gates: 30 fF a drive, 50 fF on the reference rails' gates
cv0   v0   0 30f
cv1   v1   0 30f
cv2   v2   0 30f
cv3   v3   0 30f
cv4   v4   0 30f
cv5   v5   0 30f
cv6   v6   0 30f
cv7   v7   0 30f
cv8   v8   0 30f
cv9   v9   0 30f
cv10  v10  0 30f
cv11  v11  0 30f
cv12  v12  0 30f
cv13  v13  0 30f
cv14  v14  0 30f
cv15  v15  0 30f
cv16  v16  0 30f
cvb0  vb0  0 30f
cvb1  vb1  0 30f
cvb2  vb2  0 30f
cvb3  vb3  0 30f
cvb4  vb4  0 30f
cvb5  vb5  0 30f
cvb6  vb6  0 30f
cvb7  vb7  0 30f
cvb8  vb8  0 30f
cvb9  vb9  0 30f
cvb10 vb10 0 30f
cvb11 vb11 0 30f
cvb12 vb12 0 30f
cvb13 vb13 0 30f
cvb14 vb14 0 30f
cvb15 vb15 0 30f
cvb16 vb16 0 30f
cg2   g2   0 50f
cg2b  g2b  0 50f
ch1b  h1b  0 50f
cg1   g1   0 20f
crstb rstb 0 20f

.control
set num_threads=1
save v(ph1) v(ph2) v(g1) v(g2) v(g2b) v(h1b) v(rstb) i(vdd)
+ v(v0) v(v1) v(v2) v(v3) v(v4) v(v5) v(v6) v(v7) v(v8) v(v9) v(v10) v(v11) v(v12)
+ v(v13) v(v14) v(v15) v(v16) v(vb0) v(vb1) v(vb2) v(vb3) v(vb4) v(vb5) v(vb6) v(vb7)
+ v(vb8) v(vb9) v(vb10) v(vb11) v(vb12) v(vb13) v(vb14) v(vb15) v(vb16)
tran 0.05n $&tstop 0 $&tmax

* a run that stopped short fails every figure
set runok = 0
let tlast = vecmax(time)
if tlast > tstop - 1n
  set runok = 1
  linearize
end
let fail = 1 - $runok

* the rule, period by period
compose jblock values 0 15 7
compose pat values 0 1 255 32767 1 0 32767 255
let errs = 0
let holds = 0
let gates = 0
let settle = -1
let alast = -1
let blast = -1
if fail = 0
  let dt = time[1] - time[0]
  let n = 0
  while n < nper
    let tn = t0 + n*T
    let jj = 5
    let cc = 32767
    let pp = 0
    let rr = 1
    if n > 1.5
      let rr = 0
      let pp = n - 2*floor(n/2)
      let b = floor((n - 2)/8)
      if b < 2.5
        let jj = jblock[b]
        let cc = pat[n - 2 - 8*b]
      else
        let jj = 15
        let cc = 10922
        if n > 26.5
          let jj = 1
          let cc = 21845
        end
      end
    end
    let k1 = floor((tn + T/4 - time[0])/dt + 0.5)
    let k2 = floor((tn + 3*T/4 - time[0])/dt + 0.5)
    let h1a = floor((tn + 12n - time[0])/dt + 0.5)
    let h1z = floor((tn + T/2 + 2.5n - time[0])/dt + 0.5)
    let h2a = floor((tn + T/2 + 17.5n - time[0])/dt + 0.5)
    let h2z = floor((tn + T + 0.5n - time[0])/dt + 0.5)
    let s1 = h1z
    let ka = floor((tn - time[0])/dt + 0.5)
    let kb = floor((tn + T/2 - time[0])/dt + 0.5)
    let s2 = floor((tn + T/2 + 13.5n - time[0])/dt + 0.5)
    let td = tn + T/2 + 6.5n
    if floor(n/2)*2 < n
      let td = tn + T/2 + 3n
    end
    let e = 0
    foreach nd v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16
      let el = e
      let inv = 0
      if e > 16.5
        let el = e - 17
        let inv = 1
      end
      * ph1: in service 1, j and the reference 0
      let x1 = 1
      if el > 15.5
        let x1 = 0
      end
      if abs(el - jj) < 0.5
        let x1 = 0
      end
      * ph2: code bit of the element's rank, not par at j, par at the reference
      if el > 15.5
        let x2 = pp
      else
        if abs(el - jj) < 0.5
          let x2 = 1 - pp
        else
          let kk = el
          if el > jj
            let kk = el - 1
          end
          let mm = cc
          let i = 0
          while i < kk
            let mm = floor(mm/2)
            let i = i + 1
          end
          let x2 = mm - 2*floor(mm/2)
        end
      end
      if inv > 0.5
        let x1 = 1 - x1
        let x2 = 1 - x2
      end
      let w = v($nd)
      let r1 = w[k1]
      let r2 = w[k2]
      if abs(r1/vsup - x1) gt 0.1
        let errs = errs + 1
        echo "error: $nd period $&n ph1 reads $&r1"
      end
      if abs(r2/vsup - x2) gt 0.1
        let errs = errs + 1
        echo "error: $nd period $&n ph2 reads $&r2"
      end
      * no move in ph1 after cluster A, none in ph2 after its first 3 ns
      let seg = w[h1a,h1z]
      if vecmax(abs(seg - r1)) gt 0.1*vsup
        let holds = holds + 1
        echo "error: $nd period $&n moves in ph1"
      end
      let seg = w[h2a,h2z]
      if vecmax(abs(seg - r2)) gt 0.1*vsup
        let holds = holds + 1
        echo "error: $nd period $&n moves in ph2"
      end
      * settling: last sample off its ph2 value by a tenth of the supply
      let seg = w[s1,s2]
      let ts = time[s1,s2]
      let lb = vecmax(ts * (abs(seg - w[s2]) gt 0.1*vsup)) - td
      if lb > settle
        let settle = lb
      end
      * the last move of each cluster, from its clk edge
      let seg = w[ka,k1]
      let ts = time[ka,k1]
      let la = vecmax(ts * (abs(seg - r1) gt 0.1*vsup)) - tn
      if la > alast
        let alast = la
      end
      let seg = w[kb,k2]
      let ts = time[kb,k2]
      let la = vecmax(ts * (abs(seg - r2) gt 0.1*vsup)) - tn - T/2
      if la > blast
        let blast = la
      end
      let e = e + 1
    end
    * rail gates: g1 = ph1 and not rst, g2 = ph2 and not rst, h1b = not (ph1 or rst)
    let ga = v(g1)
    let gb = v(g2)
    let gc = v(g2b)
    let gd = v(h1b)
    let ge = v(rstb)
    let bad = 0
    let bad = bad + (abs(ga[k1]/vsup - (1 - rr)) gt 0.1) + (abs(ga[k2]/vsup) gt 0.1)
    let bad = bad + (abs(gb[k1]/vsup) gt 0.1) + (abs(gb[k2]/vsup - (1 - rr)) gt 0.1)
    let bad = bad + (abs(gc[k1]/vsup - 1) gt 0.1) + (abs(gc[k2]/vsup - rr) gt 0.1)
    let bad = bad + (abs(gd[k1]/vsup) gt 0.1) + (abs(gd[k2]/vsup - (1 - rr)) gt 0.1)
    let bad = bad + (abs(ge[k1]/vsup - (1 - rr)) gt 0.1) + (abs(ge[k2]/vsup - (1 - rr)) gt 0.1)
    if bad > 0.5
      echo "error: rail gates period $&n"
    end
    let gates = gates + bad
    let n = n + 1
  end
end

* g2 must fall after ph2 (end of the last period)
let lag = -1
if fail = 0
  let ka = floor((t0 + nper*T - time[0])/dt + 0.5)
  let kz = floor((t0 + nper*T + 8n - time[0])/dt + 0.5)
  let ts = time[ka,kz]
  let ga = v(ph2)
  let gb = v(g2)
  let seg = ga[ka,kz]
  let tph2 = vecmin(ts + (seg gt vsup/2))
  let seg = gb[ka,kz]
  let tg2 = vecmin(ts + (seg gt vsup/2))
  let lag = (tg2 - tph2)*1e9
end

* supply current over the periods out of reset
let idd = 1e6
if fail = 0
  let ka = floor((t0 + 2*T - time[0])/dt + 0.5)
  let kz = floor((t0 + nper*T - time[0])/dt + 0.5)
  let seg = i(vdd)
  let idd = -mean(seg[ka,kz])*1e6
end

let drive_errors = errs + holds + gates
let v_settle_ns = settle*1e9
let g2_lag_ns = lag
let a_last_ns = alast*1e9
let b_last_ns = blast*1e9
if fail > 0.5
  let a_last_ns = 1e6
  let b_last_ns = 1e6
  let drive_errors = 1e6
  let v_settle_ns = 1e6
  let g2_lag_ns = -1e6
end
echo "rule_errors = $&errs"
echo "hold_errors = $&holds"
echo "gate_errors = $&gates"
echo "drive_errors = $&drive_errors"
echo "v_settle_ns = $&v_settle_ns"
echo "g2_lag_ns = $&g2_lag_ns"
echo "a_last_ns = $&a_last_ns"
echo "b_last_ns = $&b_last_ns"
echo "idd_ua = $&idd"
.endc
.end
