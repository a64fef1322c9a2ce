* ota1_ac
*------------------------------------------------------------------------------
* ota1_ac.sp    OTA1 DC gain and noise at its ph2 load
*------------------------------------------------------------------------------
* ota1_ac: DC gain of OTA1's differential path at its operating point, with its ph2 load
* (alongcal specification, "How each bench measures its figure"; architecture, section 4).
* OTA1 takes ib1 from the bias generator (ib2 sinks into a diode like OTA2's). ph2 load: the cf1
* cell (24 units, 2.4 pF) from each output to the opposite summing node, 17 unit cap_cmim of DAC
* top plates from each summing node to ground. The loop is closed at DC only: the summing nodes sit at vcmi, with
* the differential output fed back through 1 MH (open above a few Hz); the AC drive comes through
* 1 F. gain_db = |(outp - outn) / (inp - inn)| at 1 Hz. The operating point is checked first: the
* output common mode within 50 mV of vcm, and every stage with at least 0.1 V across it (tail,
* input pair, loads, M5, both cascodes, the output sources, the CM sense tails); if not, gain_db = 0.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vhs hs 0 {hs*vdd}
vcm vcm 0 0.6
vci vcmi 0 0.353
xb vdd 0 hs ib1 ib2 bias
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xota vdda 0 inp inn outp outn ib1 vcm hs ota
* Cf1 as drawn; the 17 DAC top plates as kit units
xcfp vdd 0 inn outp 0 vcmi cf1
xcfn vdd 0 inp outn 0 vcmi cf1
xdtp inp 0 cap_cmim w=8.2e-6 l=8.2e-6 m=17
xdtn inn 0 cap_cmim w=8.2e-6 l=8.2e-6 m=17
* wire loads: 50 fF on each output and summing node (the implementation contract)
cwop outp 0 50f
cwon outn 0 50f
cwip inp 0 50f
cwin inn 0 50f
bsp dcp 0 v='v(vcmi)+0.5*(v(outp)-v(outn))'
bsn dcn 0 v='v(vcmi)-0.5*(v(outp)-v(outn))'
lfp dcp inn 1e6
lfn dcn inp 1e6
cip inp acp 1
cin inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
.csparam fband = {hs > 0.5 ? 20e3 : 5e3}
.control
set num_threads=1
op
let vd = v(vdda)
let cm = (v(outp)+v(outn))/2
let iota = -i(vdda)
* headroom of each stage (V); the least is printed
let h_tail = vd - v(xota.t)
let h_in = v(xota.t) - v(xota.a)
let h_load = v(xota.a)
let h_m5 = v(xota.da)
let h_nc = v(outp) - v(xota.da)
let h_ps = vd - v(xota.pp)
let h_pc = v(xota.pp) - v(outp)
let h_st = v(xota.t1)
let hmin = h_tail
if h_in < hmin
  let hmin = h_in
end
if h_load < hmin
  let hmin = h_load
end
if h_m5 < hmin
  let hmin = h_m5
end
if h_nc < hmin
  let hmin = h_nc
end
if h_ps < hmin
  let hmin = h_ps
end
if h_pc < hmin
  let hmin = h_pc
end
if h_st < hmin
  let hmin = h_st
end
let ok = 1
if abs(cm - 0.6) > 0.05
  let ok = 0
end
if hmin < 0.1
  let ok = 0
end
echo out_cm = $&cm
echo headroom_min = $&hmin
echo headrooms tail $&h_tail in $&h_in load $&h_load m5 $&h_m5 ncasc $&h_nc psrc $&h_ps pcasc $&h_pc stail $&h_st
echo ota1_supply_ua = $&iota
ac dec 10 1 100
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let g = db(mag(a[0]))
let gd = g*op1.ok
let okk = op1.ok
echo op_ok = $&okk
echo gain_raw_db = $&g
echo gain_db = $&gd

* input-referred noise of the differential path, an estimate from .noise: the
* continuous-time density, and its integral over the band of the speed (20 kHz
* at hs 1, 5 kHz at hs 0)
noise v(outp, outn) vacp dec 20 10 1meg
setplot noise1
let fin = frequency
let sq = inoise_spectrum * inoise_spectrum
let n1k = -1
let n10k = -1
let acc = 0
let k = 1
while k < length(fin)
  if real(fin[k]) <= fband * 1.0001
    let acc = acc + 0.5 * (sq[k] + sq[k-1]) * (real(fin[k]) - real(fin[k-1]))
  end
  if abs(real(fin[k]) / 1e3 - 1) < 1e-3
    let n1k = inoise_spectrum[k]
  end
  if abs(real(fin[k]) / 1e4 - 1) < 1e-3
    let n10k = inoise_spectrum[k]
  end
  let k = k + 1
end
let vn1k_nv = real(n1k) * 1e9
let vn10k_nv = real(n10k) * 1e9
let vn_band_uv = sqrt(real(acc)) * 1e6
echo noise_in_1k_nv_rthz = $&vn1k_nv
echo noise_in_10k_nv_rthz = $&vn10k_nv
echo noise_in_band_uv = $&vn_band_uv
.endc
.end
