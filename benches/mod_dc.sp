* mod_dc: the whole modulator on transistors from reset, DC input xin of the 0.8 V
* differential full-scale peak (the specification, "How each bench measures its figure",
* mod_dc; design review R3 and R9). 16 start-up cycles, then 200 measured cycles.
* The deck prints power_mw (average power from the supply and both references over the 200
* cycles) and writes the codes, par_q and I1 on a grid of 20 points a period; the post script
* benches/mod_dc.py samples the codes once a period and prints err_pct_fs, peak |I1| and the
* fs/2 code amplitude, and fails a stuck stream.
.param xin = 0
.include benches/inc/core_sources.sp

* input: common mode 0.6 V, xin x 0.4 V on each side
vinp inp 0 {0.6 + 0.4 * xin}
vinn inn 0 {0.6 - 0.4 * xin}

* element 3 under calibration, held there (no engine in this bench)
vcal0 cal0 0 0
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 {vdd}
vcal4 cal4 0 0
vcal5 cal5 0 0
vcal6 cal6 0 0
vcal7 cal7 0 0
vcal8 cal8 0 0
vcal9 cal9 0 0
vcal10 cal10 0 0
vcal11 cal11 0 0
vcal12 cal12 0 0
vcal13 cal13 0 0
vcal14 cal14 0 0
vcal15 cal15 0 0

* 217 periods after t0: 16 start-up, 200 measured, one to spare. TSTEP T/20 is the grid the
* codes are written on; TMAX T/40 bounds the step between clock edges.
.tran {T / 20} {t0 + 217 * T} 0 {T / 40}

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
+ v(par_q) v(xdut.i1p) v(xdut.i1n) i(vdd) i(vrp) i(vrn)
run
let ta = t0 + 16 * T
let tb = t0 + 216 * T
meas tran ivdd avg i(vdd) from=$&ta to=$&tb
meas tran irp avg i(vrp) from=$&ta to=$&tb
meas tran irn avg i(vrn) from=$&ta to=$&tb
let power_mw = -1e3 * (vddv * ivdd + 1.0 * irp + 0.2 * irn)
print power_mw
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(par_q) v(xdut.i1p) v(xdut.i1n)
.endc
.end
