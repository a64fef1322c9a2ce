# The whole core stopped with 'timestep too small' at the reference's series node

**What failed.** The first whole-core run (mod_dc, tt, hs 1, xin 0) first failed its operating
point (gmin and source stepping, then the transient operating point, every node NaN). With
`rshunt=1e12` in the configuration's options the transient operating point converged, but the
transient then stopped with "Timestep too small ... trouble with node vrp_r" (the node between
the vrefp source's 50 ohm and its 2 nH), at a different time for each tolerance and option
tried: 4.1 us at reltol 1e-4, 0.60 us at reltol 1e-3, 0.39 us with trap in place of gear,
1.18 us with rshunt 1e9, 1.77 us with gmin 1e-11, 2.16 us with itl4 50. Each block's own bench
(int1_step, quant_dev, bq_dev) ran clean.

**Cause.** Not the circuit: every voltage was sane up to the failure (references within 0.5 mV,
the first integrator and the summing nodes where they belong), and the stop moved with the step
history. The whole core's matrix, with the references' inductor branches beside 1,400 MOS,
defeated Sparse 1.3's pivoting at the latches' reset edge.

**Fix.** The whole-core decks (benches/inc/core_sources.sp) use KLU (`.options klu`): the same
deck then ran through. `rshunt=1e12` (1 Tohm from every node to ground: 0.6 pA at 0.6 V) stays
in the configuration for the operating point of the nodes that only capacitors and off switches
touch. The same decks use reltol 1e-3: at 1e-4 the whole core took about 600 timepoints and
7.6 Newton iterations a period (about 15 s a period at 1,400 MOS), which does not fit the run
budget of design review R11 for 28 whole-core runs; the settling and loop benches keep 1e-4.

**Where it stands.** KLU did not cure it: the whole-core decks with KLU and reltol 1e-3 still
stopped the same way (tt, hs 1: at 0.99 us for xin 0 and 0.98 us for xin 0.5; hs 0 at 2.35 us),
and so did a 2 ns bound on the step (0.79 us). Backward Euler (`maxord=1`) ran 16 periods of
tt clean, but at about 30 s a period. At ss_hot, hs 1, xin 0 the KLU deck ran 23.5 periods
(19.5 after reset) in 4.5 minutes, about 5.2 periods a minute, before it stopped at 9.2 us.
Those 19 codes are the first sign of the loop on transistors: codes of +-1 and +-3 about 0, and
I1 held in each ph1 follows I1(n+1) = I1(n) - 2.5 y(n) to within 0.02 units in 17 of 18
periods. Two faults show in them: in one period I1 moved by 5 codes' worth where the code read
+3 (a latch still deciding when ph2 rose, at ss_hot), and par_q did not alternate (the par
latch or par itself; the quantizer's and clkgen's owners to look at). These runs were design
runs of this session (decks under /tmp, from the configuration's own netlist), not CI runs.

**Next.** At about 5 periods a minute the whole core needs some 40 minutes for mod_dc's 216
periods and an hour for cal_tone's 320, against the run budget's 30 minutes a run and 100
minutes for all of CI (design review R11). The levers left: fewer devices on the clock edges
(elemmux 369, dac2 178, the sixteen latches 368 MOS of the 1,410), fewer distinct events per
edge in clkgen, and the convergence fault itself, which no solver option removed.

**Lead for the next session.** In the CI run of this session every whole-core run at hs 1 but
one stopped between 0.39 and 1.2 us, most at 0.395 to 0.41 us: just after the clock's first
rising edge (T = 390.6 ns), while rstn is still low. At the operating point the clkgen flops'
paired nodes sit both high (frm and frmb, frs and frsf, fps and fpsf all at 1.2 V): a state no
clocked latch can hold, which the first clock edge resolves as a race. A clear that leaves
each flop in a legal state (one node of each pair high, the other low) is the first thing to
try; the timestep failures at later times (hs 0, up to 30 us) may have another cause.
