* int1_step
*------------------------------------------------------------------------------
* int1_step.sp    First-integrator settling after a DAC step
*------------------------------------------------------------------------------
* int1_step: settling of the first integrator after a full-scale DAC step (the specification,
* "How each bench measures its figure", int1_step; design review R8). The first integrator with
* its own cells (spice/int1.spice: bootsw, dac1, cf1, elemmux, ota) and the bias cell for ib1.
*
* Stimulus, period n from n T (T = 390.625 ns at hs 1, 1562.5 ns at hs 0):
*  periods 0, 1  rst high (Cf1 cleared, every bottom plate on vcm), clock running;
*  period 2      preset: the input sampled at +0.4 V differential (+7.5 units), code 15 (d all 1):
*                I1 -> 2.5 (7.5 - 15) = -18.75 units = -0.25 V;
*  period 3      step: the input sampled at common mode, code 0 (d all 0, all fifteen in-service
*                elements at -1): +37.5 units = +0.5 V, ending at +0.25 V. Its ph2 is held 2 us
*                (hs 1) or 6 us (hs 0) to read the final value.
* Element 0 is under calibration (cal0 = 1) and par = 0: it takes +1, the reference -1, which adds
* no differential charge.
* settle_ns: from the 50 % point of the step's ph2 edge to the last exit from a band of 0.05 % of
* the step (0.25 mV for the ideal 0.5 V) about the output's own final value. The bench prints
* settle_ns = 1e6 when the step is off 0.5 V by more than 2 % or I1 after preset is off -0.25 V by
* more than 2 % (a clipped or lost output cannot pass), or when a measure found no event.
.include spice/int1.spice

.param T = {hs > 0.5 ? 390.625e-9 : 1562.5e-9}
.param thold = {hs > 0.5 ? 2e-6 : 6e-6}
.param tstop = {3.5*T + 10n + thold}
.csparam T = {T}
.csparam tstop = {tstop}

vdd vdd 0 {vdd}
vhs hs 0 {hs * vdd}

* references: ideal source, 50 ohm, 2 nH. vcm and vcmi from a stand-in of the ladder: its
* string (60R, 37R, 23R, R = 700 ohm) and its 5 pF decoupling on vrefp, vrefn, vcm and vcmi
* (alongcal implementation contract, Leaf cells, ladder)
vrp vrp_s 0 1.0
rrp vrp_s vrp_r 50
lrp vrp_r vrefp 2n
vrn vrn_s 0 0.2
rrn vrn_s vrn_r 50
lrn vrn_r vrefn 2n
rl1 vrefp vcm 42k
rl2 vcm vcmi 25.9k
rl3 vcmi vrefn 16.1k
cdp vrefp 0 5p
cdn vrefn 0 5p
cdm vcm 0 5p
cdi vcmi 0 5p

* bias: ib1 is OTA1's reference; ib2 (OTA2's) sinks from a stand-in of OTA2's reference diode
xbias vdd 0 hs ib1 ib2 bias
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=3u l=3u ng=1 m=4

* clock phases, 1 ns edges (alongcal implementation contract, Clocking): ph1 from n T + 2 ns to
* n T + T/2 - 1 ns; ph1e falls 2 ns before ph1; ph2 from n T + T/2 + 10 ns (11 ns after ph1 is
* down) to (n + 1) T - 3 ns, 5 ns before the next ph1. Period 0 starts inside ph1.
vph1 ph1 0 pwl(0 {vdd} {T/2-2n} {vdd} {T/2-1n} 0 {T+2n} 0 {T+3n} {vdd} {1.5*T-2n} {vdd} {1.5*T-1n} 0
+ {2*T+2n} 0 {2*T+3n} {vdd} {2.5*T-2n} {vdd} {2.5*T-1n} 0 {3*T+2n} 0 {3*T+3n} {vdd} {3.5*T-2n} {vdd} {3.5*T-1n} 0)
vph1e ph1e 0 pwl(0 {vdd} {T/2-4n} {vdd} {T/2-3n} 0 {T+2n} 0 {T+3n} {vdd} {1.5*T-4n} {vdd} {1.5*T-3n} 0
+ {2*T+2n} 0 {2*T+3n} {vdd} {2.5*T-4n} {vdd} {2.5*T-3n} 0 {3*T+2n} 0 {3*T+3n} {vdd} {3.5*T-4n} {vdd} {3.5*T-3n} 0)
vph2 ph2 0 pwl(0 0 {T/2+10n} 0 {T/2+11n} {vdd} {T-4n} {vdd} {T-3n} 0
+ {1.5*T+10n} 0 {1.5*T+11n} {vdd} {2*T-4n} {vdd} {2*T-3n} 0
+ {2.5*T+10n} 0 {2.5*T+11n} {vdd} {3*T-4n} {vdd} {3*T-3n} 0 {3.5*T+10n} 0 {3.5*T+11n} {vdd})
vpar par 0 0
* rst released at the start of period 2 (a clock rising edge), before its ph1
vrst rst 0 pwl(0 {vdd} {2*T} {vdd} {2*T+1n} 0)
* code lines lo (1 below a threshold): the preset's code 15 keeps them all 0; the step's code 0
* sets them all 1 from 5 ns after its ph1 fall
vlo dd 0 pwl(0 0 {3.5*T+4n} 0 {3.5*T+5n} {vdd})
* input: +0.4 V differential in the preset period's ph1, common mode 0.6 V otherwise; it moves in
* ph2, while the bootstrapped switches are off
vinp inp 0 pwl(0 0.6 {1.5*T+20n} 0.6 {1.5*T+21n} 0.8 {2.5*T+20n} 0.8 {2.5*T+21n} 0.6)
vinn inn 0 pwl(0 0.6 {1.5*T+20n} 0.6 {1.5*T+21n} 0.4 {2.5*T+20n} 0.4 {2.5*T+21n} 0.6)
vcal cal0 0 {vdd}

xint1 vdd 0 inp inn vrefp vrefn vcm vcmi ib1 hs ph1 ph1e ph2 par rst
+ dd dd dd dd dd dd dd dd dd dd dd dd dd dd dd
+ cal0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ i1p i1n int1

.tran 0.2n {tstop} 0 {hs > 0.5 ? 1n : 2n}

.control
set num_threads=1
save v(i1p) v(i1n) i(vdd)
run
let i1 = v(i1p) - v(i1n)
let ok = 1
* I1 after preset (end of the preset period's ph2), just before the step edge, and final
let tpre = 3*T - 5n
let tbef = 3.5*T + 9n
let tedge = 3.5*T + 10.5n
let tfin = tstop - 1n
let i1_preset_v = -1e6
let i1_before = -1e6
let i1_final = -1e6
meas tran i1_preset_v find i1 at=$&tpre
meas tran i1_before find i1 at=$&tbef
meas tran i1_final find i1 at=$&tfin
if i1_final lt -1e5
  let ok = 0
end
if i1_before lt -1e5
  let ok = 0
end
let step_v = i1_final - i1_before
* guards: the step within 2 % of 0.5 V, the preset within 2 % of -0.25 V
if abs(step_v - 0.5) gt 0.01
  let ok = 0
end
if abs(i1_preset_v + 0.25) gt 0.005
  let ok = 0
end
* last exit from the band (interpolated between the two samples around it)
let band = 0.0005 * abs(step_v)
if band gt 0.25m
  let band = 0.25m
end
let err = abs(i1 - i1_final)
let idx = vector(length(time))
let late = (time gt tedge) * (err gt band)
let lastidx = vecmax(late * idx)
if lastidx lt 1
  let ok = 0
  let lastidx = 1
end
if lastidx gt length(time) - 2
  let ok = 0
  let lastidx = length(time) - 2
end
let t_a = time[lastidx]
let t_b = time[lastidx + 1]
let e_a = err[lastidx]
let e_b = err[lastidx + 1]
let t_x = t_a + (t_b - t_a) * (e_a - band) / (e_a - e_b)
let settle_ns = (t_x - tedge) * 1e9
if ok lt 0.5
  let settle_ns = 1e6
end
print settle_ns step_v i1_preset_v
.endc
.end
