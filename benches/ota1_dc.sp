* ota1_dc
*------------------------------------------------------------------------------
* ota1_dc.sp    OTA1 input-referred offset, first-integrator set-up
*------------------------------------------------------------------------------
* Bias and common modes as in ota1_ac: ib1 from the bias generator, outputs
* on vcm, summing nodes at vcmi. The differential output is fed back to the
* inputs at DC, so outp - outn = k (vx + vos) with k = A/(1 + A); two
* operating points, at vx = 0 and 1 mV, give k and vos. The output common
* mode moves by about 15 mV rms with mismatch, so the guard on it is 0.1 V.
vdd   vdd   0 {vdd}
vdda  vdda  0 {vdd}
vhs   hs    0 {hs*vdd}
vcm   vcm   0 0.6
vci   vcmi  0 0.353
xb vdd 0 hs ib1 ib2 bias
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xota vdda 0 inp inn outp outn ib1 vcm hs ota

*------------------------------------------------------------------------------
* unity feedback at DC, vx in series
*------------------------------------------------------------------------------
vx    vxp   0 0
bfp   inp   0 v = v(vcmi) + 0.5*(v(vxp) - v(outp) + v(outn))
bfn   inn   0 v = v(vcmi) - 0.5*(v(vxp) - v(outp) + v(outn))

.control
set num_threads=1
let fail = 1e6
op
let vod0 = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let vd = v(vdda)
let h_tail = vd - v(xota.t)
let h_in = v(xota.t) - v(xota.a)
let h_load = v(xota.a)
let h_m5 = v(xota.da)
let h_nc = v(outp) - v(xota.da)
let h_ps = vd - v(xota.pp)
let h_pc = v(xota.pp) - v(outp)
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
alter vx dc = 1m
op
let vod1 = op2.v(outp) - op2.v(outn)
let k = (vod1 - op1.vod0)/1m
let offset_mv = 1000*op1.vod0/k
let ok = 1
if abs(op1.cm - 0.6) > 0.1 or op1.hmin < 0.1 or k < 0.99
  let ok = 0
end
let cm = op1.cm
let hmin = op1.hmin
echo "out_cm = $&cm"
echo "headroom_min = $&hmin"
echo "loop_k = $&k"
if ok = 0
  let offset_mv = fail
end
echo "offset_mv = $&offset_mv"
let abs_offset_mv = abs(offset_mv)
echo "abs_offset_mv = $&abs_offset_mv"
.endc
.end
