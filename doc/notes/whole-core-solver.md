# The whole core stops in ngspice at a clock edge

**What failed.** No whole-core run of the first cut reached its end: every one stopped with
"Timestep too small ... trouble with node vrp_r". The first note on it blamed the reference's
2 nH and Sparse 1.3's pivoting, and took KLU as the cure. That explanation is withdrawn. The
node that ngspice names has nothing to do with the stop, and KLU moved it without removing it.

**Cause.** A Newton attempt at a clock edge runs away, and every retry starts from its last
iterate. In the first cut one step swallowed the latch clock edge, the par latch (a comparator
with its inputs at the rails) diverged and the supply branch went to NaN. The kit's PSP103 and
r3_cmc models reach ngspice through OSDI with no voltage limiting, and ngspice-45 retries from
the failed iterate with at least 100 iterations an attempt, so the step shrinks to 1e-20 s. An
ngspice changed to restore the last accepted solution before a retry ran through (the review's
trace), but signoff runs the machine's own ngspice.

**Fix, in the circuit and the benches.**
- par_q comes from clkgen's divider, a latch on the latches' clock (no comparator at the rails).
- The latches hold no decision in reset (ckq low), their regenerating nodes are precharged
  every cycle, and clkgen's latches are static, reset and clocked by phases that never overlap.
- The core's edges gather into two clusters after the clk edges, and the whole-core fixture puts
  a ladder of breakpoints through each (`benches/inc/core_sources.sp`).
- 1,104 MOS in place of 1,398 (elemmux 248, clkgen 99, latches 20 each, DAC2 120, biquad 137).

**Where it stands.** The loop now works on transistors: in core_dev at tt, hs 1, xin 0.5 the
codes settle to 7 and 9 in turn within 10 periods, par_q alternates, and I1 follows
I1(n+1) = I1(n) + 2.5 (x - y(n)) to 0.1 unit. The runs still stop, later and at random. These
design runs (mod_dc's deck, run outside CI, up to six at once) are the three recorded attempts:

| attempt | tolerances and breakpoints | run | stopped after |
|---|---|---|---|
| 1 | reltol 1e-3, breakpoints on four clkgen edges | tt hs 1, 20 periods | 5.5 periods, at the ph2 rise |
| 2 | reltol 1e-3, breakpoints around the ph1 and ph2 rises | tt hs 1 xin 0.5 | 66.5 periods |
| 2 | the same with chgtol 1e-13, abstol 1e-10 | tt hs 1 xin 0.5 | 46.5 periods, at the latch decision |
| 3 | chgtol 1e-13, abstol 1e-10, breakpoint ladder through both clusters | tt hs 1 xin 0.5 | 166 periods, 0.65 ns into the clk rise |
| 3 | the same | tt hs 0 xin 0.5 | 175.5 periods |
| 3 | the same | ss_hot hs 1 xin 0.5 | reached its end: 0.067 %FS, 0.189 mW |

The stops fall on different edges and move with the step history, and a retry from the NaN
iterate never recovers. In the CI run of 2026-12-20 all 24 mod_dc runs stopped, between 4.5 and
175 periods, and each stand-in run that stopped did so at the same time as the mod_dc run of its
case: for a given deck the stop is fixed, not random. A looser trtol (10 to 40) cost half the iterations but left the
lowest code bit at 0 through two of four 12-period runs, so it is not used. The rows that need the full runs stand
on the pending list with a reason that starts with 'tool:', and mod_dc_short (64 periods at
typical) stands in for them.

**Further attempts (design runs outside CI, mod_dc's deck cut to 30 periods).** Nine cases
of the CI run stop within 23 periods (ff_hot hs 1 xin -0.5 at 3.5 periods, tt hs 0 xin 0 at 0.5,
ss_hot hs 0 xin 0 at 8.5, ...). Each change below was run on eight of them; since any change
moves the stops, a change counts only if most of the eight reach 30 periods.

| attempt | change | of eight, stopped within 30 periods |
|---|---|---|
| 4 | trapezoidal integration in place of Gear | 3 (one during reset, at the rstn edge) |
| 4 | step bound T/200 (tt hs 1 only) | stopped at 14.5 periods |
| 4 | breakpoints every 0.5 ns through both clusters (tt hs 1 only) | stopped at 0.5 periods |
| 5 | rshunt 1e9 (1 nS on every node) | 4 |
| 5 | pivrel 0.1 (Sparse pivots) | 3, two more with no operating point |
| 6 | the biquad's vcmi from an ideal 0.352 V source | 1 |
| 6 | the same through 1 kohm and 5.8 pF | 3 |

Cutting the circuit down on the case that stopped at the rstn edge under trapezoidal
integration (16 s a run) located the stop in the biquad's use of vcmi, the OTA input common
mode that the ladder makes through about 8 kohm: the stop stays with the rppd resistors made
ideal, without the reference inductors, without the first integrator, the latches or DAC2, and
with 58 pF on vcmi; it goes with the biquad's vcmi on an ideal source, but not with that source
behind 100 ohm. So no physical impedance at vcmi removes it: what matters is that vcmi is an
unknown of the Newton solve, shared by the biquad's ten top-plate switches and its reset
switches. No change of the circuit came out of it, and the rows stay 'tool:' rows.

**Lead.** The stops of the CI run sit in the first 5 ns after a clk fall: tt hs 1 xin 0 at 0.8 ns
(the ckq rise, the latches deciding), ff_hot hs 1 xin -0.5 at 2.4 ns and tt hs 0 xin 0 at 3.1 ns
(the ph1 fall), ss_hot hs 1 xin -0.5 at 2.6 ns. In a rerun of the tt hs 0 xin 0 deck with every
node saved, the last accepted step (0.26 ns) spanned the whole ph1 fall: ph1p0 from 1.21 to
0.17 V and elemmux's inverted ph1 from 0 to 1.08 V in one step, and the next step never
converged. At that edge the bootstrapped switches let go of their boosted gates (about 1.88 V,
PMOS wells on the floating boost node), elemmux's drives move and the latch outputs settle.
Breakpoints on each of these edges at every corner, and the bootstrapped switch's turn-off, are
the next things to try.

**Cost.** About 6 s a period at tt and at ss_hot, hs 1 (about 180 accepted and 25 rejected
points and 950 Newton iterations a period, 5 to 7 ms an iteration with several runs at once),
against the review's 3 s.

**Order of the extracted elements.** Two CI runs of 2026-12-21 (04:41 and 06:55 UTC) simulated
the same circuit, but Magic wrote the extracted ota's capacitors in another order and under
other internal node names in each build (the same elements: the sorted lists agree). The stops
moved with it: mod_dc_short at tt, hs 1, xin 0 stopped at 4.3 us in one run and at 9.2 us in the
other, and a different three of its six cases reached their end in each. A stop is repeatable
for one netlist text, not for one circuit; a build that writes the extraction in a fixed order
would make the stops repeatable from build to build.
