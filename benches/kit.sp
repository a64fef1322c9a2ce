* kit
*------------------------------------------------------------------------------
* kit.sp    Which kit models each corner loaded
*------------------------------------------------------------------------------
* kit: which models this corner loaded. One rppd, one cap_cmim unit and one NMOS, measured
* alone, so the run shows the corner's MOS, resistor and capacitor models by their effect.
* (the supply {vdd} and the temperature come from the corner; {hs} is not used.)
vdd vdd 0 {vdd}
xr r 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
vr r 0 dc 0.1
xc c 0 cap_cmim w=8.2e-6 l=8.2e-6
vc c 0 dc 0 ac 1
xn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
vgn gn 0 0.6
vdn dn 0 0.6
.control
set num_threads=1
op
let rppd_kohm = 0.1 / abs(i(vr)) / 1e3
let nmos_ua = abs(i(vdn)) * 1e6
print rppd_kohm nmos_ua
ac lin 1 1e6 1e6
let cmim_ff = abs(i(vc)) / (2 * pi * 1e6) * 1e15
print cmim_ff
.endc
.end
