# alongcal: how the first cut is built

This page is the implementation's own contract: cell ports, signal names, clocking and the
conventions every cell and bench follows. The plan it implements is the alongcal
architecture (sections cited by number); the specification's rows are in
`signoff/alongcal.limits.toml`.

## Conventions

- Supply `vdd` (from the corner: 1.08 / 1.2 / 1.32 V) and `vss` (0 V). Only the 1.2 V MOS
  devices `sg13_lv_nmos` and `sg13_lv_pmos`, `rppd` and `cap_cmim`.
- Logic is 0 / vdd. Every switch cell takes one active-high enable and makes its own
  complement, unless the cell says otherwise.
- Differential signals are `NAMEp` / `NAMEn`; a normalized unit is 13.33 mV differential on
  internal nodes (Vref/60, architecture section 1) and 53.3 mV at the input.
- Voltages: input common mode 0.6 V; `vrefp` 1.0 V and `vrefn` 0.2 V from the bench through
  50 ohm and 2 nH; `vcm` 0.6 V (ladder middle tap), also the output common mode of both OTAs;
  `vcmi` 0.353 V (ladder tap 23 R above vrefn), the OTA input (summing node) common mode.

## Leaf cells (xschem, `cells/NAME.sch` and `cells/NAME.sym`)

| cell | ports, in this order | job |
|---|---|---|
| bias | vdd vss hs ib1 ib2 | beta multiplier on rppd with a start-up leg that lets go; `ib1`, `ib2` sink the OTA1 and OTA2 reference currents (drawn from each OTA's PMOS diode); x4 legs switched by hs |
| ota | vdd vss inp inn outp outn ib vcmo hs | one-stage OTA after the source paper's section 4.1, PMOS input pair at about vcmi, NMOS loads with rppd local CMFB switched R (hs 1) / 4R (hs 0), output common mode held at `vcmo` by its own loop. `ib` is the bias current input |
| bootsw | vdd vss in out en | bootstrapped input switch, one per side, on while `en` is high (int1 drives it from elemmux's g1 = ph1 and not rst) |
| dac1 | vdd vss vrefp vrefn vcm vcmi busp busn sump sumn ph1e ph2 g2 g2b h1b rstb v0 .. v16 vb0 .. vb16 | 17 differential elements of one cap_cmim unit (8.2 um square, 102 fF) per half, each unit its own instance, with their switches and the top-plate switches |
| cf1 | vdd vss a b rst vr | Cf1 = 24 Cu as 24 unit instances between a (summing node) and b (output), with a reset switch from a to vr (vcmi), on while rst is high |
| elemmux | vdd vss ph1 ph2 par rst d0 .. d14 cal0 .. cal15 g1 g2 g2b h1b rstb v0 .. v16 vb0 .. vb16 | thermometer onto the in-service elements, chop drives of j and the reference, neutral drives in reset |
| latch | vdd vss inp inn refp refn ck q qb | double-pair dynamic latch with SR hold: resets while ck is low, decides (inp - inn) > (refp - refn) at the ck rising edge; q and qb change only at that edge |
| ladder | vrefp vrefn vss vcm vcmi tm15 .. tm1 tp1 .. tp15 | rppd string 45R + 30R + 45R (R about 700 ohm): tap `tpK` / `tmK` at vcm +/- K x 6.67 mV; `vcmi` 23 R above vrefn; vrefp, vrefn, vcm and vcmi decoupled over 5 pF each to vss |
| clkgen | vdd vss clk rstn ph1 ph1e ph2 par parb ph1p0 ph1p1 ph2p0 ph2p1 rst clk_d ckq | see Clocking; ckq is the quantizer's latch clock |
| dac2 | vdd vss d[14:0] (as d0 .. d14) tm15 .. tp15 dacp dacn | static tap multiplexer: `dacp` = tap y, `dacn` = tap -y, y = 2 popcount(d) - 15 |
| tgate | vdd vss a b en | transmission gate with its own inverter, for the biquad |

## Levels (hand-written SPICE, `spice/NAME.spice`)

- `int1`: bootsw x2, dac1, cf1 x2 (one per side), elemmux, ota, and a tgate that shorts the
  outputs in reset. Ports:
  `vdd vss inp inn vrefp vrefn vcm vcmi ib hs ph1 ph1e ph2 par rst d0..d14 cal0..cal15 i1p i1n`.
- `biquad`: ota, tgate, dac2, and the capacitors C1 (350 fF), C2I and C2Y (150 fF, one pair
  per parity) and CfA/CfB (250 fF) as cap_cmim, with NMOS switches where a plate sits at vcmi.
  The -0.6 U(n-1) path holds I1(n-1) and y(n-1) on two capacitors (C2I, C2Y), since the two are
  valid at different times. Ports:
  `vdd vss i1p i1n vcm vcmi ib hs ph1 ph1e ph2 ph1p0 ph1p1 ph2p0 ph2p1 rst d0..d14 taps wp wn`.
- `quantizer`: ladder, 15 latch for d0..d14 (d_k decides W > threshold t_k = 2k - 14 units:
  refp = tap t_k, refn = tap -t_k), one latch for par (inp = par, inn = parb, refp = refn = vcm).
- `alongcal` (top): `vdd vss inp inn vrefp vrefn clk hs rstn cal0..cal15 d0..d14 par_q clk_d`.

## Clocking (clkgen)

Period n starts at the rising edge of `clk`: `clk` high makes ph1, `clk` low makes ph2. Every
edge of the core falls into one of two short clusters, one after each `clk` edge, so the
simulator cuts its step there and takes long steps in between. The whole-core benches put a
breakpoint on each edge of both clusters (`benches/inc/core_sources.sp`).

| cluster | order of edges |
|---|---|
| A, after the `clk` rise | ph2, ph2p0 and ph2p1 fall; clk_d falls; par and parb toggle; ph1, ph1p0, ph1p1 and ph1e rise at least 3 ns after ph2 fell, and ckq falls with ph1e |
| B, after the `clk` fall | ph1e falls and ckq rises together (the latches decide while OTA2 still holds W(n) in its ph1 loop; the par_q flop takes par); ph1 and its gated copies fall at least 1.5 ns later; the codes settle, then the element drives and DAC2; ph2 and its gated copies rise at least 10 ns after ph1 fell; clk_d rises 2 to 5 ns after ph2 |

| signal | rule |
|---|---|
| ckq | high from the ph1e fall to the next ph1e rise, low through ph1 and while rst is high |
| d, hi, lo | 0 while ckq is low; valid about 2 ns after ckq rises, held through ph2 and the gap |
| par, parb | constant from the rise of ph1(n) to the fall of ph2(n); 0 in reset and in the first period after release |
| par_q | par of period n, taken by a flop on the ckq rise of period n and held until the next; 0 in reset |
| rst | high while rstn is low; released at a rising edge of clk |
| clk_d | ph2 delayed 2 to 5 ns: the calibration engine samples d and par_q on its rising edge |

Reset, for both integrators: the summing nodes go to vcmi and the OTA outputs are shorted
together (the output-CM loop holds them at vcm), so each feedback capacitor keeps no
differential charge and exactly the common-mode charge of operation.

## DAC1 and elemmux

Element e = 0 .. 15 rotate; element 16 is the reference. Each element has a p half (its
bottom plate `bp<e>`) and an n half (`bn<e>`); all p-half top plates join at `topp`, all n-half
top plates at `topn` (the first integrator's summing-node side of the array, switched to vcmi
in ph1e and to the OTA inputs in ph2).

Drives: one per element, `v<e>` and its complement `vb<e>`, and shared rails that carry the
phase. Each bottom plate has exactly two switches: to its bus rail (`busp` for a p half,
`busn` for an n half) when v = 1, and to its other rail (`rbp`, `rbn`) when v = 0, so it is
always on exactly one rail:
- `busp`: the input through bootsw in ph1 (g1 = ph1 and not rst), vrefp in ph2 (g2), vcm in reset;
- `rbp`: vcm in ph1 and in reset (h1b), vrefn in ph2;
- `busn`, `rbn`: the same with vrefp and vrefn swapped.
In ph1, v is 1 for the in-service elements and 0 for j and the reference; in ph2 it is the code
bit of the element's rank, not par for j and par for the reference. In reset every rail sits on
vcm.

Element rule (architecture section 2): element i of the sixteen is thermometer bit k = i when
i < j and k = i - 1 when i > j; in-service element i takes up when d[k] = 1, dn when d[k] = 0.
Element j: cm in ph1; in ph2 up when par = 0, dn when par = 1. The reference: cm in ph1; in ph2
the opposite of j. cal_sel is latched in elemmux while ph1 is high and held from the ph1 fall
on: the engine may change it in ph2 and the drives follow from the next ph1.

Sign: with d all 1 (y = +15) the DAC pulls I1 down by 15 x 2.5 units: I1(n+1) = I1(n) +
2.5 (x(n) - y(n)).

## Benches

Plain ngspice decks in `benches/`, each run by `signoff sim signoff/alongcal.toml BENCH
--corner tt`. Each deck takes `{vdd}` and, where a row sets it, `{hs}`; `set num_threads=1`;
`.options method=gear reltol=1e-4` come from the configuration. References and clock come
from ideal sources behind 50 ohm and 2 nH; clock edges 1 ns; the core starts from reset
(rstn low for two clock periods with the clock running). A bench prints `name = number`, and
prints a failing figure when the circuit did not do what the figure assumes.

Periods: hs 1: T = 390.625 ns (2.56 MHz); hs 0: T = 1562.5 ns (640 kHz).
