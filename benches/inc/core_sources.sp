*------------------------------------------------------------------------------
* core_sources.sp    Whole-core fixture: supply, references, clock, reset
*------------------------------------------------------------------------------
* Shared by mod_dc, cal_tone and recovery. Needs .param hs and the nodes inp,
* inn from the including deck. Clock rising edges at k T; rstn rises at 3.25 T
* and clkgen releases its reset at 4 T, which starts period n = 0 with ph1.
.include spice/alongcal.spice

* Whole-core decks run at reltol 1e-3: their figures are 200-code means and an
* fs/2 estimate, and the settling and loop benches keep the configuration's 1e-4.
.options reltol=1e-3

.param T    = {hs > 0.5 ? 390.625e-9 : 1562.5e-9}
.param trel = {3.25 * T}
.param t0   = {4 * T}
.param tmax = {T / 40}
.csparam T    = {T}
.csparam t0   = {t0}
.csparam vddv = {vdd}

*------------------------------------------------------------------------------
* supply and speed pin
*------------------------------------------------------------------------------
vdd  vdd  0  {vdd}
vhs  hs   0  {hs * vdd}

*------------------------------------------------------------------------------
* references: ideal source, 50 ohm, 2 nH
*------------------------------------------------------------------------------
vrp  vrp_s  0      1.0
rrp  vrp_s  vrp_r  50
lrp  vrp_r  vrefp  2n
vrn  vrn_s  0      0.2
rrn  vrn_s  vrn_r  50
lrn  vrn_r  vrefn  2n

*------------------------------------------------------------------------------
* clock: 50 % duty, 1 ns edges, through 50 ohm and 2 nH
*------------------------------------------------------------------------------
vck  ck_s  0      pulse(0 {vdd} {T} 1n 1n {T/2 - 1n} {T})
rck  ck_s  ck_r   50
lck  ck_r  clk    2n

vrst rstn  0      pwl(0 0 {trel} 0 {trel + 1n} {vdd})

*------------------------------------------------------------------------------
* breakpoints on clkgen's edge clusters
*------------------------------------------------------------------------------
* These sources drive nothing. Their corners make ngspice end a step on each
* main edge of clkgen, so no step spans an edge. Times after each clk edge are
* clk_dev's, chosen by the supply: ss corners at 1.08 V, ff at 1.32 V.
* A: ph2 fall, par, ckq fall, ph1 rise.  B: ckq rise, ph1 fall, ph2 rise, clk_d rise.
.param ba1 = {vdd < 1.1 ? 1.60n : (vdd > 1.3 ? 1.06n : 1.23n)}
.param ba2 = {vdd < 1.1 ? 2.85n : (vdd > 1.3 ? 1.60n : 2.01n)}
.param ba3 = {vdd < 1.1 ? 7.05n : (vdd > 1.3 ? 4.26n : 5.27n)}
.param ba4 = {vdd < 1.1 ? 7.45n : (vdd > 1.3 ? 4.39n : 5.50n)}
.param bb1 = {vdd < 1.1 ? 1.45n : (vdd > 1.3 ? 0.95n : 1.15n)}
.param bb2 = {vdd < 1.1 ? 4.85n : (vdd > 1.3 ? 2.69n : 3.50n)}
.param bb3 = {vdd < 1.1 ? 21.7n : (vdd > 1.3 ? 13.2n : 16.5n)}
.param bb4 = {vdd < 1.1 ? 25.8n : (vdd > 1.3 ? 15.4n : 19.5n)}
vbpa bpa 0 pulse(0 1 {T + ba1} {ba2 - ba1} {ba4 - ba3} {ba3 - ba2} {T})
rbpa bpa 0 1meg
vbpb bpb 0 pulse(0 1 {T + T/2 + bb1} {bb2 - bb1} {bb4 - bb3} {bb3 - bb2} {T})
rbpb bpb 0 1meg

*------------------------------------------------------------------------------
* the core
*------------------------------------------------------------------------------
xdut vdd 0 inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d alongcal
