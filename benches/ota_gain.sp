* ota_gain
*------------------------------------------------------------------------------
* ota_gain.sp    OTA open-loop differential gain at its integrator load
*------------------------------------------------------------------------------
* The loop is closed at DC only (1 MH from the output difference back to the
* inputs, as in ota1_ac), so the output common mode rests on vcmo and the inputs
* on vcmi; the AC drive comes through 1 F. gain_db is |vout / vin| at 1 Hz, and
* reads 0 unless the output common mode is within 50 mV of vcmo.
vdd   vdd   0     {vdd}
vhs   hs    0     {hs*vdd}
vcm   vcm   0     0.6
vci   vcmi  0     0.353
* ib1 of the bias generator: 4 uA at hs 1, 1 uA at hs 0
iib   ib    0     {hs > 0.5 ? 4u : 1u}
xota  vdd 0 inp inn outp outn ib vcm hs ota

*------------------------------------------------------------------------------
* load: Cf1 stands in as 2.4 pF to ground
*------------------------------------------------------------------------------
clp   outp  0     2.4p
cln   outn  0     2.4p

*------------------------------------------------------------------------------
* DC feedback and AC drive
*------------------------------------------------------------------------------
bsp   dcp   0     v='v(vcmi)+0.5*(v(outp)-v(outn))'
bsn   dcn   0     v='v(vcmi)-0.5*(v(outp)-v(outn))'
lfp   dcp   inn   1e6
lfn   dcn   inp   1e6
cip   inp   acp   1
cin   inn   acn   1
vacp  acp   0     dc 0 ac 0.5
vacn  acn   0     dc 0 ac -0.5

.control
set num_threads=1
op
let cm = (v(outp)+v(outn))/2
let ok = 1
if abs(cm - 0.6) > 0.05
  let ok = 0
end
echo out_cm = $&cm
ac dec 10 1 100
let a = (v(outp)-v(outn))/(v(inp)-v(inn))
let g = db(mag(a[0]))
let gd = g*op1.ok
echo gain_raw_db = $&g
echo gain_db = $&gd
.endc
.end
