# alongcal implementation contract

This page is the implementation's own contract: cell ports, signal names, clocking and the
conventions that every cell and bench follows. The plan it implements is the alongcal
architecture (sections cited by number). The specification's rows are in
`signoff/alongcal.limits.toml`.

## 1. Conventions

- Supply `vdd` (1.08, 1.2 or 1.32 V by corner) and `vss` (0 V). Only `sg13_lv_nmos`,
  `sg13_lv_pmos`, `rppd` and `cap_cmim`.
- Logic is 0 / vdd. Differential signals are `NAMEp` / `NAMEn`. A normalized unit is 13.33 mV
  differential on internal nodes (Vref/60, architecture section 1) and 53.3 mV at the input.
- Input common mode 0.6 V. `vrefp` 1.0 V and `vrefn` 0.2 V come from the bench through 50 ohm
  and 2 nH. `vcm` is 0.6 V (the ladder's middle tap) and is the output common mode of both OTAs;
  `vcmi` is 0.353 V (23 R above vrefn), the common mode of both summing nodes.

## 2. Leaf cells

The leaf cells are xschem schematics, `cells/NAME.sch` and `.sym`, netlisted by the Makefile.
bootsw and dac1 are still written by the generators in `cells/gen/`; the others are
drawn, and `make compare-drawings` matches each redrawn cell against its netlist as signed off.

| cell | ports, in order | job |
|---|---|---|
| bias | vdd vss hs ib1 ib2 | beta multiplier on rppd with a start-up leg that lets go; `ib1`, `ib2` sink the OTA1 and OTA2 reference currents; x4 legs switched by hs |
| ota | vdd vss inp inn outp outn ib vcmo hs | one-stage OTA (source paper, section 4.1): PMOS input pair, NMOS loads with rppd local CMFB of R at hs 1 and about 2.4 R at hs 0, 1:1 output branches with cascodes, own output-CM loop to `vcmo` compensated by 95 fF from each output to its control node y |
| ota2 | vdd vss inp inn outp outn ib vcmo hs | OTA2, the ota circuit at OTA2's current: local CMFB of 2 R (2.4 x 2 R at hs 0) and bias legs of two ib units, so its cascodes stay in saturation from 1.08 V at ff and 125 C |
| bootsw | vdd vss in out en | bootstrapped input switch, one per side, on while `en` is high |
| dac1 | vdd vss vrefp vrefn vcm vcmi busp busn sump sumn ph1e ph2 g2 g2b h1b rstb v0..v16 vb0..vb16 | 17 differential elements of one 102 fF cap_cmim unit per half, each unit its own instance, with their switches and the top-plate switches |
| cf1 | vdd vss a b rst vr | Cf1 = 24 units between a (summing node) and b (output), reset switch from a to vr |
| elemslice, elemend | see `spice/elemmux.spice` | one element's drive: code line above or below j, or the chop line at j |
| elemchain, elemchainb | see `spice/elemmux.spice` | one stage of the thermometer t(e) = (j >= e), alternating polarity |
| elemctl | see `spice/elemmux.spice` | g1, g2, g2b, h1b, rstb, the chop line and the reference drive |
| latch | vdd vss inp inn refp refn ck hi lo hib lob | double-pair comparator, inputs always on vss; decides (inp - inn) > (refp - refn) at the ck rise and holds until ck falls; `hi`, `lo` both 0 while ck is low |
| dac2 | vdd vss tap out hi lo hib lob | one DAC2 level: tap to out while hi and lo are both 1 |
| ladder | vrefp vrefn vss vcm vcmi tm15..tm1 tp1..tp15 | 33 rppd in the string (9.5 uA from the references) and 100 kohm filters on the fourteen comparator taps: tap K at vcm +/- K x 6.67 mV, vcmi; vrefp, vrefn, vcm and vcmi decoupled by 5.8 pF each |
| clkgen | vdd vss clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq par_q | section 4 |
| passgate | vdd vss a b en enb | NMOS and PMOS switch with an inverted enable from outside |
| inv | vdd vss a y | inverter for the biquad's shared inverted phases |
| tgate | vdd vss a b en | switch with its own inverter (int1's output short in reset) |

## 3. Levels

The levels above the leaf cells are hand-written SPICE in `spice/`.

| level | contents | ports |
|---|---|---|
| elemmux | 14 elemslice, 2 elemend, 13 chain stages, elemctl | vdd vss ph1 ph2 par rst lo0..lo14 cal0..cal15 g1 g2 g2b h1b rstb v0..v16 vb0..vb16 |
| int1 | bootsw x2, elemmux, dac1, cf1 x2, tgate, ota | vdd vss inp inn vrefp vrefn vcm vcmi ib hs ph1 ph1e ph2 par rst lo0..lo14 cal0..cal15 i1p i1n |
| biquad | ota2, C1 (350 fF), C2I and C2Y (150 fF, one pair a parity), CfA and CfB (250 fF), passgates, seven inverters | vdd vss i1p i1n vcm vcmi ib hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst dacp dacn wp wn |
| quantizer | ladder, W sampling switch, 15 latch, DAC2 (30 dac2 and four end switches) | vdd vss wp wn vrefp vrefn ckq vcm vcmi d0..d14 lo0..lo14 dacp dacn |
| alongcal | clkgen, bias, int1, biquad, quantizer | vdd vss inp inn vrefp vrefn clk hs rstn cal0..cal15 d0..d14 par_q clk_d |

## 4. Clocking

Period n starts at the rising edge of `clk`: `clk` high makes ph1, `clk` low makes ph2. Every
edge of the core falls into one of two short clusters, one after each `clk` edge. The table
gives their order; clk_dev prints the delays at each corner.

| cluster | order of edges |
|---|---|
| A, after the `clk` rise | ph2, ph2p0 and ph2p1 fall; par and parb toggle; clk_d falls; ckq falls with the ph1e rise; ph1, ph1p0, ph1p1 and ph1e rise at least 3 ns after ph2 fell |
| B, after the `clk` fall | ph1e falls and ckq rises together (the latches decide while OTA2 still holds W(n) in its ph1 loop); par_q takes par; ph1 and its gated copies fall at least 1.5 ns later; the codes settle, then the element drives and DAC2; ph2 and its gated copies rise at least 10 ns after ph1 fell; clk_d rises 2 to 5 ns after ph2 |

The signals follow these rules.

| signal | rule |
|---|---|
| ckq | high from the ph1e fall to the next ph1e rise; low through ph1 and while rst is high |
| d, lo | 0 while ckq is low; valid about 2 ns after ckq rises and held through ph2 and the gap |
| par, parb | constant from the rise of ph1(n) to the fall of ph2(n); par = 0 in reset and in the first period after release |
| par_q | par of period n from the ckq rise of period n to the next; 0 in reset |
| rst | high while rstn is low; released at a rising edge of clk |
| clk_d | ph2 delayed 2 to 5 ns: the calibration engine samples d and par_q on its rising edge |
| cal0..cal15 | one-hot j; the engine changes it only at the falling edge of clk_d, in the gap before ph1 |

In reset the summing nodes of both integrators go to vcmi and the OTA outputs are shorted
together, so each feedback capacitor keeps no differential charge and the common-mode charge
of operation.

## 5. DAC1 and elemmux

Elements 0 to 15 rotate and element 16 is the reference. Each element has a p half (bottom
plate `bp<e>`) and an n half (`bn<e>`). The p-half top plates join at `topp` and the n-half top
plates at `topn`, which go to vcmi in ph1e and to the summing nodes in ph2.

Each bottom plate has two switches. It goes to its bus rail (`busp` or `busn`) when its drive
v = 1 and to its other rail (`rbp` or `rbn`) when v = 0. `busp` carries the input in ph1
(g1 = ph1 and not rst), vrefp in ph2 (g2) and vcm in reset; `rbp` carries vcm in ph1 and in
reset (h1b) and vrefn in ph2. `busn` and `rbn` are the same with vrefp and vrefn swapped.

The element rule (architecture section 2) maps element i to thermometer bit k = i when i < j and
k = i - 1 when i > j. In ph1 the in-service elements take v = 1, and j and the reference v = 0.
In ph2 an in-service element takes d<k>, j takes not par and the reference par. elemmux works
on vb: each mux node is the element's vb, and the code lines are the latches' `lo` outputs,
which are 0 through ph1 and not d afterwards, so ph1 needs no gate of its own. elemmux holds no
copy of j, because the engine moves cal only in the gap before ph1; a new j ripples through the
chain in the gap and the first nanoseconds of ph1, while the top plates are still on vcmi.

With d all 1 (y = +15) DAC1 pulls I1 down by 15 x 2.5 units: I1(n+1) = I1(n) + 2.5 (x(n) - y(n)).

## 6. Quantizer and DAC2

W reaches the fifteen latches through a sampling switch (wp to wqp, wn to wqn) that opens on
the ckq rise, before the latches' own clock, so the latches' decision charge stays on wqp and
wqn and does not reach OTA2. Latch k decides W > t_k with t_k = 2k - 14 units: refp = tap(t_k),
refn = tap(-t_k), tap(0) = vcm. The latch's input devices sit on vss, and its cross-coupled NMOS
reach them through clocked switches whose nodes are precharged to vdd - Vt and carry 100 fF
each, so the inputs start every decision in saturation.

DAC2 puts tap(y) on dacp and tap(-y) on dacn, y = 2 popcount(d) - 15, on the odd taps. Level p
conducts while hi<p-1> and lo<p> are both 1, so exactly one level conducts for a thermometer
code and none while the latches reset.

## 7. Wire loads

Until a block is drawn, its level carries an estimate of its wiring: 50 fF from each OTA output
and each summing node to vss, 50 fF on wp and wn, and 100 fF on the first integrator's input
buses and on dacp and dacn. The OTA benches (ota1_ac, int1_loop, bq_loop) carry the same 50 fF on
their OTA outputs and summing nodes.

## 8. Benches

Plain ngspice decks in `benches/`, each run by `signoff sim signoff/alongcal.toml BENCH
--corner CORNER`; one case of a row with `--at hs=1 --at xin=0.5`. Each deck takes `{vdd}` and
the row's parameters; `set num_threads=1`. The configuration sets `method=gear reltol=1e-4
rshunt=1e12`. References and clock come from ideal sources behind 50 ohm and 2 nH, clock edges
1 ns, and the core starts from reset (rstn low through the first three clock periods, with the clock running). A
bench prints `name = number`, and prints a failing figure when its run did not reach its end or
the circuit did not do what the figure assumes.

The whole-core benches (mod_dc, cal_tone, recovery) share `benches/inc/core_sources.sp`. It sets
`reltol=1e-3 chgtol=1e-13 abstol=1e-10` and puts a ladder of simulator breakpoints through both
edge clusters (section 4), so no time step spans a latch decision or a phase edge.

Periods: hs 1: T = 390.625 ns (2.56 MHz); hs 0: T = 1562.5 ns (640 kHz).

## 9. Model

The model (`model/`) is the command bench `model`. At each corner and mismatch seed it runs
eight short decks on the cells of that run, builds one die from them, and runs the loop of
architecture section 1 at both speeds with the engine's own arithmetic (`model/engine.py`) and
the decimation filter. Each parameter is printed beside the figures, with the suffix of its
speed. The decks are listed in the following table.

| deck | circuit | parameters |
|---|---|---|
| model_caps | dac1 into ideal integrators, one element a window; cf1 and the biquad's caps at AC | 17 element capacitances per half, Cf1, C1, C2 and CfA/B |
| model_latch | ladder, taps buffered, 15 latches; seven single decisions | each latch's trip point against its threshold |
| model_ota_hs1, _hs0 | both OTAs on the bias cell, output forced by a servo | DC curve, gain and output limits of each OTA |
| model_ota_noise_hs1, _hs0 | OTA1 in its ph2 network, open at AC and closed through Cf1 | OTA1's in-band input noise and its sampled thermal noise (estimates from .noise) |
| model_step_hs1, _hs0 | bootsw, dac1, cf1, tgate, elemctl and ota on ideal phases: reset, preset, full-scale step | slew rate, time constant and delay of the first integrator |

The loop solves each integrator by charge with the OTA's DC curve (finite gain as leakage,
clipping at the output limits), keeps the first integrator's settling residual, samples the
input on the in-service set, trips each latch at its offset, and adds kT/C at the corner's
temperature and OTA1's noise as samples. The input is a tone of 29 periods in 65,536 codes
(1.13 kHz at hs 1, 283 Hz at hs 0) at -3 dBFS. The engine runs with len = 13 from reset; after
17 dumps (one discarded, sixteen valid) the record of 65,536 codes is decimated by 32 and its
SNDR and SFDR are read up to fs/128, with the calibrated codes (y_corr) and, for the figure
before calibration, the raw codes of the same record (y_raw). The run checks that a +5% element
reads T = +0.050 units and prints whether calibration beat the raw codes. It takes about
one minute of CPU.

## 10. Calibration engine

The engine (`rtl/alongcal_engine.sv`) runs on the core's `clk_d`. It samples `d` and `par_q`
at the clk_d rise, demodulates the codes at fs/2 in an integrate-and-dump of 2^len periods,
stores each element's error and corrects every code from a table by code. Its arithmetic is
`model/engine.py`, bit for bit. Fixed-point values are in units (one DAC1 element) times 2^16.

The ports are given in the following table.

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | clk_d |
| rst_n | in | 1 | asynchronous reset, active low; released inside at the second clk_d rise |
| d | in | 15 | thermometer code of the latches |
| par_q | in | 1 | par of the code's own period |
| len | in | 5 | dump length 2^len periods, 4 to 16 (values outside are taken as 4 or 16); read at the first sample of each dump |
| cal_sel | out | 16 | one-hot j, the element under calibration; changes only after the clk_d fall |
| y_corr | out | 22, signed | corrected code, units x 2^16 |
| y_raw | out | 5, signed | y = 2 popcount(d) - 15 of the same code |
| tbl_addr | out | 4 | table entry shown on tbl_data, stepping 0 to 15 each period |
| tbl_data | out | 18, signed | corr(tbl_addr), units x 2^16 |
| done | out | 1 | 16 valid dumps taken; high with the first corrected code |
| ovl | out | 1 | the code on y_raw ends an unbroken run of more than 8 codes at \|y\| = 15 |

A code sampled at clk_d rise n appears on y_raw, y_corr, done and ovl after rise n + 2. The
last sample of a dump is taken at rise n; j steps at that edge and cal_sel follows at the
clk_d fall that ends period n, so the code of period n + 1 is the first made with the new j,
and elemmux takes it in the gap before ph1 (section 4). With the reset synchronizer, the first
code after rst_n rises is sampled at the third clk_d rise.

For each code, y = 2 popcount(d) - 15 and acc += y (par_q = 0) or -y (par_q = 1). At the end
of a dump T = -acc / (5 x 2^len), rounded to 2^-16 of a unit, so T estimates e_j - e_ref with
its sign (design review R1). A dump is discarded and T[j] kept when it is the first after
reset, when ovl was high on any of its codes, or when |T| exceeds 0.1 unit (6554). j then steps
whether the dump was kept or not. Reset clears every T.

After each dump the table is rebuilt for the new j: corr(m) = sum of T over the elements that
drive the m lowest thermometer bits, less the sum over the other in-service elements. Each
code is then corrected as

    c      = y + corr(popcount(d))
    y_corr = c + c x G,  G = (16 T[j] - sum T) x 0x1111 / 2^16, in units x 2^20

where G is (T[j] - mean T)/15 (design review R4), with 1/15 taken as 0x1111 / 2^16. Until 16
dumps have been kept, y_corr = y x 2^16. The table is by popcount, so a code with a bubble is
corrected as its thermometer equivalent, off by at most twice the difference of two elements'
T.

ovl needs a run of more than 8 codes at |y| = 15. The model's ideal loop, with DC inputs
ramped in up to 0.93 FS, shows runs of at most 5 (second review, case 1).

The engine's timing is closed through the kit's stock OpenROAD flow (`make flow`) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate. clk_d is constrained at the
core's own period at high speed, 390.625 ns, high for 170 ns, with 1 ns of setup uncertainty.
No faster clock ever drives it, so no tighter period is set, and the margin stands as slack on
the paths. The budgets that bind come from section 4 and are given in the following table.

| path | budget | routed, worst corner |
|---|---|---|
| d, par_q to the sampling flops | settled 10 ns before the clk_d rise | 9.25 ns slack, slow |
| clk_d fall to cal_sel at the pins | 20 ns | 1.32 ns, 17.7 ns slack, slow |
| register to register | 390.6 ns | 22.3 ns longest (d0 to sum_t), slow |
| hold, register to register | 0 | 0.13 ns slack, fast |
| d, par_q hold after the clk_d rise | held until after the clk_d fall, taken as 20 ns | 19.7 ns slack, fast |

The routed block holds 9,577 cells on 121,868 um2 of cell area, with no routing violation.
The flow's `make lvs` fails as installed, so the flow's LVS is not run.
