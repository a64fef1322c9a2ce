# clkgen: flops that a long time step flipped, and held nodes with no state at the operating point

**What failed.** In the first cut, par toggled at the ph2 rising edge in every whole-core run
and rose before rst was released. On clkgen alone it came and went with the maximum time step.
At the operating point both nodes of each flop's pair sat high, an illegal state that the
first clock edge resolved as a race. The par_q bit came from a comparator latch with its inputs
at the rails.

**Cause.** Master and slave latches were transmission-gate latches clocked by a signal and its
inverse one gate apart, so both conducted for a moment at each edge. A step that spanned the
edge solved the whole cascade at once and could settle on the wrong side. The held nodes carried
a few fF and had no reset.

**Fix.** The new clkgen has three latch pairs, each clocked by phases that never overlap, and
each latch is a static latch whose forward gate is a NOR or NAND with the reset:

| latch pair | first latch open | second latch open | gap between them |
|---|---|---|---|
| divider | par_q latch: ckq high and clk low | parity latch: ph2 down, r2b not yet up, not rst | clk rise to ph2 fall, then 3 ns to the ph1 rise |
| reset | L0: ph2 high and rstn high | L1: ph1e high | at least 3 ns and 10 ns |

The par_q latch is the divider's first stage. par is still while it is open (par moves only in
the window after the ph2 fall), so par_q changes only at the ckq rise and holds the par of its
period until the next one. The window that opens the parity latch is gated by rst, so in reset
nothing is written and each keeper agrees with its forced output. Every held node is forced by
rst, rstn or the latch's own open input at the operating point.

**Result.** clk_dev at tt: 0 violations at hs 1 and hs 0, with a 20 ns and with a 0.5 ns maximum
step (par changes once a period 0.7 ns after the last ph2-type fall and 3.3 ns before the first
ph1-type rise, par_q 0.2 ns after the ckq rise).
