*------------------------------------------------------------------------------
* core_sources.sp    Whole-core fixture: supply, references, clock, reset
*------------------------------------------------------------------------------
* Shared by mod_dc, cal_tone and recovery. Needs .param hs and the nodes inp,
* inn from the including deck. Clock rising edges at k T; rstn rises at 3.25 T
* and clkgen releases its reset at 4 T, which starts period n = 0 with ph1.
.include spice/alongcal.spice

* Whole-core decks run at reltol 1e-3, chgtol 0.1 fC and abstol 0.1 nA: their
* figures are 200-code means and an fs/2 estimate, while the settling and loop
* benches keep the configuration's tolerances. A trtol of 10 or 40 left the
* lowest code bit at 0 through two 12-period design runs, so trtol stays at its
* default (doc/notes/whole-core-solver.md).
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
* breakpoints through both edge clusters
*------------------------------------------------------------------------------
* These sources drive nothing. Their corners form a ladder through each cluster,
* and after a breakpoint ngspice takes at most a tenth of the way to the next,
* so no step spans a latch decision or a phase edge. The times after each clk
* edge scale with clk_dev's cluster spread: by 1.35 at the ss corners (1.08 V)
* and 0.8 at ff (1.32 V).
.param bs = {vdd < 1.1 ? 1.35 : (vdd > 1.3 ? 0.8 : 1)}
vbpa bpa 0 pulse(0 1 {T + bs*2.5n} {bs*2n} {bs*2n} {bs*2n} {T})
rbpa bpa 0 1meg
vbpb bpb 0 pulse(0 1 {T + T/2 + bs*1.5n} {bs*1n} {bs*2n} {bs*1.5n} {T})
rbpb bpb 0 1meg
vbpc bpc 0 pulse(0 1 {T + T/2 + bs*9n} {bs*4n} {bs*2n} {bs*2.5n} {T})
rbpc bpc 0 1meg

*------------------------------------------------------------------------------
* the core
*------------------------------------------------------------------------------
xdut vdd 0 inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d alongcal
