* cf1_cap
*------------------------------------------------------------------------------
* cf1_cap.sp    Drawn Cf1 against 24 kit units
*------------------------------------------------------------------------------
* The same ramp drives b of the drawn cell and of 24 schematic units while a is
* held: the charge into a counts only what lies between the plates.

*------------------------------------------------------------------------------
* supplies and the switch, held off
*------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vss   vss   0  0
vrst  rst   0  0
vvr   vr    0  0.35

*------------------------------------------------------------------------------
* drawn cell
*------------------------------------------------------------------------------
xdut  vdd vss a b rst vr cf1
va    a     0  0.35
vb    b     0  pwl(0 0.2 10n 0.2 1.01u 1.0)

*------------------------------------------------------------------------------
* 24 kit units, each its own instance
*------------------------------------------------------------------------------
varef aref  0  0.35
vbref bref  0  pwl(0 0.2 10n 0.2 1.01u 1.0)
xr0   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr1   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr2   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr3   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr4   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr5   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr6   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr7   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr8   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr9   aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr10  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr11  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr12  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr13  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr14  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr15  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr16  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr17  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr18  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr19  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr20  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr21  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr22  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6
xr23  aref  bref  cap_cmim w=8.2e-6 l=8.2e-6

.tran 2n 1.02u

.control
set num_threads=1
let qdut = 0
let qref = 1
run
meas tran qdut integ i(va) from=10n to=1.01u
meas tran qref integ i(varef) from=10n to=1.01u

* an unfinished run or a failed measure prints 0
let cf1_ratio = 0
if length(time) > 0
  if time[length(time) - 1] > 1.019u
    let cf1_ratio = qdut / qref
  end
end
let cf1_ff = abs(qdut) / 0.8 * 1e15
print cf1_ratio cf1_ff
.endc
.end
