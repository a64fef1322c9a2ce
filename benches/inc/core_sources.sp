* alongcal whole-core bench fixture (shared by mod_dc, cal_tone and recovery).
* The specification's bench rules: references and clock from ideal sources behind 50 ohm and
* 2 nH each (vrefp 1.0 V, vrefn 0.2 V; clock edges of 1 ns); the supply from {vdd}; the core
* starts from reset: rstn low for two clock periods with the clock running.
* Needs .param hs and the nodes inp, inn from the including deck.
* Timing: clock rising edges at k T (k >= 1); rstn rises at 3.25 T; clkgen releases its reset
* at the next rising edge, 4 T, which starts period n = 0 (ph1 first).
.include spice/alongcal.spice

* Solver and tolerance for the whole core (doc/notes/whole-core-solver.md): KLU, because
* Sparse 1.3 stopped with 'timestep too small' at the reference's series node; reltol 1e-3,
* because the whole core's figures (a 200-code mean, an fs/2 estimate) need far less than the
* settling benches' 1e-4 and the run budget (design review R11) does not fit 1e-4.
.options klu reltol=1e-3

.param T = {hs > 0.5 ? 390.625e-9 : 1562.5e-9}
.param trel = {3.25 * T}
.param t0 = {4 * T}
* for the .control blocks
.csparam T = {T}
.csparam t0 = {t0}
.csparam vddv = {vdd}

vdd vdd 0 {vdd}
vhs hs 0 {hs * vdd}

* references: ideal source, 50 ohm, 2 nH
vrp vrp_s 0 1.0
rrp vrp_s vrp_r 50
lrp vrp_r vrefp 2n
vrn vrn_s 0 0.2
rrn vrn_s vrn_r 50
lrn vrn_r vrefn 2n

* clock: 50 % duty, 1 ns edges, through 50 ohm and 2 nH
vck ck_s 0 pulse(0 {vdd} {T} 1n 1n {T/2 - 1n} {T})
rck ck_s ck_r 50
lck ck_r clk 2n

vrst rstn 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})

xdut vdd 0 inp inn vrefp vrefn clk hs rstn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q clk_d alongcal
