* recovery
*------------------------------------------------------------------------------
* recovery.sp    Reset released into 0.9 FS, then 0.5 FS (design review R3)
*------------------------------------------------------------------------------
* 100 periods at 0.9 FS, then 120 at 0.5 FS. benches/recovery.py reads the codes.
.param xhi = 0.9
.param xlo = 0.5
.include benches/inc/core_sources.sp

* the input steps in ph2 of period 99, before period 100 samples it
.param tsw = {t0 + 99.75 * T}
vinp  inp  0  pwl(0 {0.6 + 0.4 * xhi} {tsw} {0.6 + 0.4 * xhi} {tsw + 1n} {0.6 + 0.4 * xlo})
vinn  inn  0  pwl(0 {0.6 - 0.4 * xhi} {tsw} {0.6 - 0.4 * xhi} {tsw + 1n} {0.6 - 0.4 * xlo})

*------------------------------------------------------------------------------
* element 3 under calibration, held
*------------------------------------------------------------------------------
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

.tran {T / 20} {t0 + 221 * T} 0 {tmax}

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(par_q) v(xdut.i1p) v(xdut.i1n)
run
rusage everything

* codes are written only from a run that reached its end
let tstop = t0 + 221 * T
let tlast = time[length(time) - 1]
if tlast > tstop - 1e-9
  linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
  set wr_singlescale
  set wr_vecnames
  wrdata codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
else
  echo "# the run ended at $&tlast s, before its end at $&tstop s"
end
.endc
.end
