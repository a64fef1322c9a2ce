* core_dev
*------------------------------------------------------------------------------
* core_dev.sp    Whole core for a few periods: cost and first codes
*------------------------------------------------------------------------------
.param hs = 1
.param xin = 0.5
.param nper = 20
.include benches/inc/core_sources.sp

vinp  inp   0  {0.6 + 0.4 * xin}
vinn  inn   0  {0.6 - 0.4 * xin}

vcal0   cal0   0  0
vcal1   cal1   0  0
vcal2   cal2   0  0
vcal3   cal3   0  {vdd}
vcal4   cal4   0  0
vcal5   cal5   0  0
vcal6   cal6   0  0
vcal7   cal7   0  0
vcal8   cal8   0  0
vcal9   cal9   0  0
vcal10  cal10  0  0
vcal11  cal11  0  0
vcal12  cal12  0  0
vcal13  cal13  0  0
vcal14  cal14  0  0
vcal15  cal15  0  0

.csparam nper = {nper}
.tran {T / 20} {t0 + nper * T} 0 {tmax}

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(par_q) v(xdut.i1p) v(xdut.i1n) v(xdut.wp) v(xdut.wn) v(xdut.ph1) v(xdut.ph2) v(xdut.ckq)
run
rusage everything
let tlast = time[length(time) - 1]
let periods_run = (tlast - t0) / T
print periods_run
set wr_singlescale
set wr_vecnames
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n) v(xdut.wp) v(xdut.wn)
wrdata core.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n) v(xdut.wp) v(xdut.wn)
.endc
.end
