* ota_dev
*------------------------------------------------------------------------------
* ota_dev.sp    OTA1 design bench at one corner
*------------------------------------------------------------------------------
* It reads device parameters by name, so run it with --schematic once ota is drawn.

.param vdd=1.2
.param hs=1
.param vdo=0
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vhs hs 0 {hs*vdd}
vcm vcm 0 0.6
vci vcmi 0 0.353
xb vdd 0 hs ib1 ib2 bias
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4

* ---- open loop: ph2 load, loop closed at DC only (output held at vdo differential)
xdut vdda 0 inp inn outp outn ib1 vcm hs ota
cfp outp inn 2.4p
cfn outn inp 2.4p
cdp inp 0 1.7p
cdn inn 0 1.7p
bp lsp 0 v='v(vcmi)+0.5*(v(outp)-v(outn)-vdo)'
bn lsn 0 v='v(vcmi)-0.5*(v(outp)-v(outn)-vdo)'
lfp lsp inn 1e6
lfn lsn inp 1e6
cip inp acp 1
cin inn acn 1
vac ac 0 dc 0 ac 1
eap acp 0 ac 0 0.5
ean acn 0 ac 0 -0.5

* ---- ph2 step: a second copy in the integrator, 15 of 17 DAC elements step by +/-0.4 V
vdds vdds 0 {vdd}
xbs vdd 0 hs ib1s ib2s bias
xd2s ib2s ib2s vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
xst vdds 0 sp sn stp stn ib1s vcm hs ota
cfsp stp sn 2.4p
cfsn stn sp 2.4p
vbp bp 0 pwl(0 0.6 10n 0.6 11n 1.0)
vbn bn 0 pwl(0 0.6 10n 0.6 11n 0.2)
cdsp sp bp 1.5p
cdsn sn bn 1.5p
cd2p sp 0 0.2p
cd2n sn 0 0.2p
* wiring estimate until int1 is drawn: 50 fF on each output and summing node
cwop stp 0 50f
cwon stn 0 50f
cwsp sp 0 50f
cwsn sn 0 50f
bsp dcp 0 v='v(vcmi)+0.5*(v(stp)-v(stn)+0.25)'
bsn dcn 0 v='v(vcmi)-0.5*(v(stp)-v(stn)+0.25)'
lsp dcp sn 1e6
lsn dcn sp 1e6
.nodeset v(stp)=0.475 v(stn)=0.725 v(sp)=0.353 v(sn)=0.353 v(outp)=0.6 v(outn)=0.6 v(inp)=0.353 v(inn)=0.353

.control
set num_threads=1
op
let iota = -i(vdda)
echo ota1_supply_a $&iota
echo op outp $&v(outp) outn $&v(outn) t $&v(xdut.t) a $&v(xdut.a) da $&v(xdut.da) pp $&v(xdut.pp) vbc $&v(xdut.vbc) vbp $&v(xdut.vbp) y $&v(xdut.y)
let gm1 = @n.xdut.xm1.nsg13_lv_pmos[gm]
let gm3 = @n.xdut.xm3.nsg13_lv_nmos[gm]
let gm5 = @n.xdut.xm5.nsg13_lv_nmos[gm]
let gmp = @n.xdut.xmfp.nsg13_lv_pmos[gm]
echo cur mfp $&@n.xdut.xmfp.nsg13_lv_pmos[ids] mcp $&@n.xdut.xmcp.nsg13_lv_pmos[ids] myf $&@n.xdut.xmyf.nsg13_lv_pmos[ids] mtf $&@n.xdut.xmtf.nsg13_lv_nmos[ids] my $&@n.xdut.xmy.nsg13_lv_pmos[ids] mt1 $&@n.xdut.xmt1.nsg13_lv_nmos[ids] m5 $&@n.xdut.xm5.nsg13_lv_nmos[ids] msp $&@n.xdut.xmsp.nsg13_lv_nmos[ids] msr1 $&@n.xdut.xmsr1.nsg13_lv_nmos[ids]
echo gm gm1 $&gm1 gm3 $&gm3 gm5 $&gm5 gmp $&gmp
* VDS over saturation voltage of each device in the signal path and the CM loop
let m_mt = abs(@n.xdut.xmt.nsg13_lv_pmos[vds]) - @n.xdut.xmt.nsg13_lv_pmos[vdss]
let m_m1 = abs(@n.xdut.xm1.nsg13_lv_pmos[vds]) - @n.xdut.xm1.nsg13_lv_pmos[vdss]
let m_m3 = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
let m_m5 = @n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss]
let m_m5c = @n.xdut.xm5c.nsg13_lv_nmos[vds] - @n.xdut.xm5c.nsg13_lv_nmos[vdss]
let m_mpp = abs(@n.xdut.xmfp.nsg13_lv_pmos[vds]) - @n.xdut.xmfp.nsg13_lv_pmos[vdss]
let m_mqp = abs(@n.xdut.xmqp.nsg13_lv_pmos[vds]) - @n.xdut.xmqp.nsg13_lv_pmos[vdss]
let m_mt1 = @n.xdut.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xmt1.nsg13_lv_nmos[vdss]
let m_msp = @n.xdut.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xmsp.nsg13_lv_nmos[vdss]
echo margin mt $&m_mt m1 $&m_m1 m3 $&m_m3 m5 $&m_m5 m5c $&m_m5c mpp $&m_mpp mqp $&m_mqp mt1 $&m_mt1 msp $&m_msp
* open-loop gain against output swing
foreach vd 0 0.3 0.42
  alterparam vdo=$vd
  reset
  ac dec 5 1 10
  let a = (v(outp)-v(outn))/(v(inp)-v(inn))
  let g0 = db(mag(a[0]))
  echo gain_at_vod $vd dB $&g0
end
alterparam vdo=0
reset
* input-referred noise, differential
noise v(outp,outn) vac dec 10 10 100meg
setplot previous
let sn = inoise_spectrum
let z100 = sn[10]
let z1k = sn[20]
let z10k = sn[30]
let z1m = sn[50]
let z10m = sn[60]
echo inoise_v_rthz 100 $&z100 1k $&z1k 10k $&z10k 1M $&z1m 10M $&z10m
* ph2 step
reset
tran 0.1n 0.7u
let vo = v(stp)-v(stn)
meas tran v0 find vo at=9n
meas tran vf find vo at=0.699u
let step = vf - v0
let band = 0.0005*abs(step)
let err = abs(vo - vf)
let n = length(time)
let k = n - 1
let tl = 0
while k > 0
  if err[k] > band
    let tl = time[k]
    break
  end
  let k = k - 1
end
let ts = (tl - 10n)*1e9
echo step_v $&step settle_ns $&ts
let cm = (v(stp)+v(stn))/2
meas tran cmmin min cm from=10n to=0.7u
.endc
.end
