* dac1_elem
*------------------------------------------------------------------------------
* dac1_elem.sp    Charge of each DAC1 element into the summing nodes
*------------------------------------------------------------------------------
.options reltol=1e-5 vntol=1e-9 abstol=1e-13
.param t0=100n tw=100n cf=1p

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vrp   vrefp 0  1.0
vrn   vrefn 0  0.2
vcm   vcm   0  0.6
vcmi  vcmi  0  0.353

*------------------------------------------------------------------------------
* phases: ph2 with the references on the rails, reset switches off
*------------------------------------------------------------------------------
vph1e ph1e  0  0
vph2  ph2   0  {vdd}
vg2   g2    0  {vdd}
vg2b  g2b   0  0
vh1b  h1b   0  {vdd}
vrstb rstb  0  {vdd}

*------------------------------------------------------------------------------
* element drives
*------------------------------------------------------------------------------
* Every element starts at v = 0 (plates on the rb rails) and element e steps
* to v = 1 at t0 + e tw, so each window holds exactly one element's charge.
vv0   v0   0  pwl(0 0 {t0+0*tw} 0 {t0+0*tw+1n} {vdd})
vvb0  vb0  0  pwl(0 {vdd} {t0+0*tw} {vdd} {t0+0*tw+1n} 0)
vv1   v1   0  pwl(0 0 {t0+1*tw} 0 {t0+1*tw+1n} {vdd})
vvb1  vb1  0  pwl(0 {vdd} {t0+1*tw} {vdd} {t0+1*tw+1n} 0)
vv2   v2   0  pwl(0 0 {t0+2*tw} 0 {t0+2*tw+1n} {vdd})
vvb2  vb2  0  pwl(0 {vdd} {t0+2*tw} {vdd} {t0+2*tw+1n} 0)
vv3   v3   0  pwl(0 0 {t0+3*tw} 0 {t0+3*tw+1n} {vdd})
vvb3  vb3  0  pwl(0 {vdd} {t0+3*tw} {vdd} {t0+3*tw+1n} 0)
vv4   v4   0  pwl(0 0 {t0+4*tw} 0 {t0+4*tw+1n} {vdd})
vvb4  vb4  0  pwl(0 {vdd} {t0+4*tw} {vdd} {t0+4*tw+1n} 0)
vv5   v5   0  pwl(0 0 {t0+5*tw} 0 {t0+5*tw+1n} {vdd})
vvb5  vb5  0  pwl(0 {vdd} {t0+5*tw} {vdd} {t0+5*tw+1n} 0)
vv6   v6   0  pwl(0 0 {t0+6*tw} 0 {t0+6*tw+1n} {vdd})
vvb6  vb6  0  pwl(0 {vdd} {t0+6*tw} {vdd} {t0+6*tw+1n} 0)
vv7   v7   0  pwl(0 0 {t0+7*tw} 0 {t0+7*tw+1n} {vdd})
vvb7  vb7  0  pwl(0 {vdd} {t0+7*tw} {vdd} {t0+7*tw+1n} 0)
vv8   v8   0  pwl(0 0 {t0+8*tw} 0 {t0+8*tw+1n} {vdd})
vvb8  vb8  0  pwl(0 {vdd} {t0+8*tw} {vdd} {t0+8*tw+1n} 0)
vv9   v9   0  pwl(0 0 {t0+9*tw} 0 {t0+9*tw+1n} {vdd})
vvb9  vb9  0  pwl(0 {vdd} {t0+9*tw} {vdd} {t0+9*tw+1n} 0)
vv10  v10  0  pwl(0 0 {t0+10*tw} 0 {t0+10*tw+1n} {vdd})
vvb10 vb10 0  pwl(0 {vdd} {t0+10*tw} {vdd} {t0+10*tw+1n} 0)
vv11  v11  0  pwl(0 0 {t0+11*tw} 0 {t0+11*tw+1n} {vdd})
vvb11 vb11 0  pwl(0 {vdd} {t0+11*tw} {vdd} {t0+11*tw+1n} 0)
vv12  v12  0  pwl(0 0 {t0+12*tw} 0 {t0+12*tw+1n} {vdd})
vvb12 vb12 0  pwl(0 {vdd} {t0+12*tw} {vdd} {t0+12*tw+1n} 0)
vv13  v13  0  pwl(0 0 {t0+13*tw} 0 {t0+13*tw+1n} {vdd})
vvb13 vb13 0  pwl(0 {vdd} {t0+13*tw} {vdd} {t0+13*tw+1n} 0)
vv14  v14  0  pwl(0 0 {t0+14*tw} 0 {t0+14*tw+1n} {vdd})
vvb14 vb14 0  pwl(0 {vdd} {t0+14*tw} {vdd} {t0+14*tw+1n} 0)
vv15  v15  0  pwl(0 0 {t0+15*tw} 0 {t0+15*tw+1n} {vdd})
vvb15 vb15 0  pwl(0 {vdd} {t0+15*tw} {vdd} {t0+15*tw+1n} 0)
vv16  v16  0  pwl(0 0 {t0+16*tw} 0 {t0+16*tw+1n} {vdd})
vvb16 vb16 0  pwl(0 {vdd} {t0+16*tw} {vdd} {t0+16*tw+1n} 0)

*------------------------------------------------------------------------------
* device
*------------------------------------------------------------------------------
xdut vdd 0 vrefp vrefn vcm vcmi busp busn sump sumn ph1e ph2 g2 g2b h1b rstb v0 v1 v2 v3 v4 v5 v6 v7
+ v8 v9 v10 v11 v12 v13 v14 v15 v16 vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14
+ vb15 vb16 dac1

*------------------------------------------------------------------------------
* ideal integrators on the summing nodes
*------------------------------------------------------------------------------
* Each summing node is a virtual ground at vcmi; the charge lands on cf.
* The reset switch defines the operating point and opens at 50 ns.
vrst  rst   0  pwl(0 1 50n 1 51n 0)
eop   opp   0  vcmi sump 1e6
eon   opn   0  vcmi sumn 1e6
cfp   sump  opp {cf}
cfn   sumn  opn {cf}
srp   sump  opp rst 0 swreset
srn   sumn  opn rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1 roff=1e16
bvd   vd    0  v=v(opp)-v(opn)

.tran 0.1n {t0+17*tw} 0 0.5n

*------------------------------------------------------------------------------
* charge per element
*------------------------------------------------------------------------------
* vd(k) is the integrators' differential output 2 ns before element k steps
* (k = 17: the end of the run); element e's charge is cf (vd(e+1) - vd(e)).
.control
set num_threads=1
save v(vd)
run
let t0 = 100n
let tw = 100n
let vd0 = -1e6
let vd1 = -1e6
let vd2 = -1e6
let vd3 = -1e6
let vd4 = -1e6
let vd5 = -1e6
let vd6 = -1e6
let vd7 = -1e6
let vd8 = -1e6
let vd9 = -1e6
let vd10 = -1e6
let vd11 = -1e6
let vd12 = -1e6
let vd13 = -1e6
let vd14 = -1e6
let vd15 = -1e6
let vd16 = -1e6
let vd17 = -1e6
let tm = t0 + 0*tw - 2n
meas tran vd0 find v(vd) at=$&tm
let tm = t0 + 1*tw - 2n
meas tran vd1 find v(vd) at=$&tm
let tm = t0 + 2*tw - 2n
meas tran vd2 find v(vd) at=$&tm
let tm = t0 + 3*tw - 2n
meas tran vd3 find v(vd) at=$&tm
let tm = t0 + 4*tw - 2n
meas tran vd4 find v(vd) at=$&tm
let tm = t0 + 5*tw - 2n
meas tran vd5 find v(vd) at=$&tm
let tm = t0 + 6*tw - 2n
meas tran vd6 find v(vd) at=$&tm
let tm = t0 + 7*tw - 2n
meas tran vd7 find v(vd) at=$&tm
let tm = t0 + 8*tw - 2n
meas tran vd8 find v(vd) at=$&tm
let tm = t0 + 9*tw - 2n
meas tran vd9 find v(vd) at=$&tm
let tm = t0 + 10*tw - 2n
meas tran vd10 find v(vd) at=$&tm
let tm = t0 + 11*tw - 2n
meas tran vd11 find v(vd) at=$&tm
let tm = t0 + 12*tw - 2n
meas tran vd12 find v(vd) at=$&tm
let tm = t0 + 13*tw - 2n
meas tran vd13 find v(vd) at=$&tm
let tm = t0 + 14*tw - 2n
meas tran vd14 find v(vd) at=$&tm
let tm = t0 + 15*tw - 2n
meas tran vd15 find v(vd) at=$&tm
let tm = t0 + 16*tw - 2n
meas tran vd16 find v(vd) at=$&tm
let tm = t0 + 17*tw - 2n
meas tran vd17 find v(vd) at=$&tm
* settling guard: the last window moves by under 1 uV in its last 10 ns
let vdlate = -1e6
let tm = t0 + 17*tw - 12n
meas tran vdlate find v(vd) at=$&tm
compose vd values vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9 vd10 vd11 vd12 vd13 vd14 vd15 vd16 vd17
let ok = 1
if vecmin(vd) lt -1e5
  let ok = 0
end
if vdlate lt -1e5
  let ok = 0
end
if abs(vd17 - vdlate) gt 1e-6
  let ok = 0
end
let q = vd[1,17] - vd[0,16]
let qm = mean(q)
let elem_spread_pct = 100 * vecmax(abs(q / qm - 1))
* mean unit capacitance: one element is two units swung by 0.8 V each
let cu_ff = abs(qm) * 1e-12 / 1.6 * 1e15
if cu_ff lt 50
  let ok = 0
end
if ok lt 0.5
  let elem_spread_pct = 1e3
  let cu_ff = 0
end
print elem_spread_pct cu_ff
.endc
.end
