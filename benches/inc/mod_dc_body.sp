*------------------------------------------------------------------------------
* mod_dc_body.sp    Whole modulator from reset at a DC input
*------------------------------------------------------------------------------
* Needs .param nmeas: 16 start-up periods, then nmeas measured, one to spare.
.param xin = 0
.include benches/inc/core_sources.sp
.csparam nmeas = {nmeas}

*------------------------------------------------------------------------------
* input: common mode 0.6 V, xin of the 0.8 V differential peak
*------------------------------------------------------------------------------
vinp  inp   0  {0.6 + 0.4 * xin}
vinn  inn   0  {0.6 - 0.4 * xin}

*------------------------------------------------------------------------------
* element 3 under calibration, held (no engine here)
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

.tran {T / 20} {t0 + (nmeas + 17) * T} 0 {tmax}

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(par_q) v(xdut.i1p) v(xdut.i1n) i(vdd) i(vrp) i(vrn)
run
rusage everything

* the run must reach its end, or every figure fails
let tstop = t0 + (nmeas + 17) * T
let tlast = time[length(time) - 1]
let power_mw = 1e6
if tlast > tstop - 1e-9
  let ta = t0 + 16 * T
  let tb = t0 + (nmeas + 16) * T
  let ivdd = 1e6
  let irp = 1e6
  let irn = 1e6
  meas tran ivdd avg i(vdd) from=$&ta to=$&tb
  meas tran irp avg i(vrp) from=$&ta to=$&tb
  meas tran irn avg i(vrn) from=$&ta to=$&tb
  if abs(ivdd) < 1 and abs(irp) < 1 and abs(irn) < 1
    let power_mw = -1e3 * (vddv * ivdd + 1.0 * irp + 0.2 * irn)
  end
  print power_mw
  linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
  set wr_singlescale
  set wr_vecnames
  wrdata codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
else
  echo "# the run ended at $&tlast s, before its end at $&tstop s"
  print power_mw
end
.endc
.end
