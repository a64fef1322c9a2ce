*------------------------------------------------------------------------------
* core_sources.sp    Whole-core fixture: supply, references, clock, reset
*------------------------------------------------------------------------------
* Shared by mod_dc, cal_tone and recovery. Needs .param hs and the nodes inp,
* inn from the including deck. Clock rising edges at k T; rstn rises at 3.25 T
* and clkgen releases its reset at 4 T, which starts period n = 0 with ph1.
.include spice/alongcal.spice

* Whole-core decks run at reltol 1e-3, chgtol 0.1 fC and abstol 0.1 nA: their
* figures are 200-code means and an fs/2 estimate, while the settling and loop
* benches keep the configuration's tolerances. A looser trtol let the latches
* stall undecided (doc/notes/whole-core-solver.md).
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10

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
* breakpoints around clkgen's delayed edges
*------------------------------------------------------------------------------
* This source drives nothing. Its corners bracket the two edges that come late
* after a clk edge, the ph1 rise and the ph2 rise, so no long step runs into
* them: after a breakpoint ngspice takes at most a tenth of the way to the next.
* Breakpoints cost points, so the clk edges themselves carry none beyond the
* clock source's own. Times after each clk edge are clk_dev's, by supply (ss
* corners at 1.08 V, ff at 1.32 V).
.param ba1 = {vdd < 1.1 ? 6.2n  : (vdd > 1.3 ? 3.4n  : 4.4n)}
.param ba2 = {vdd < 1.1 ? 8.5n  : (vdd > 1.3 ? 5.2n  : 6.3n)}
.param bb1 = {vdd < 1.1 ? 20.3n : (vdd > 1.3 ? 12.0n : 15.3n)}
.param bb2 = {vdd < 1.1 ? 22.5n : (vdd > 1.3 ? 14.0n : 17.3n)}
vbp bp 0 pulse(0 1 {T + ba1} {ba2 - ba1} {bb2 - bb1} {T/2 + bb1 - ba2} {T})
rbp bp 0 1meg

*------------------------------------------------------------------------------
* the core
*------------------------------------------------------------------------------
xdut vdd 0 inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d alongcal
