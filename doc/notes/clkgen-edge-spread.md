# clkgen: gaps and ckq skew that moved by a factor of two over the corners

**What failed.** With the first sizing of the new clkgen, the ph1-to-ph2 gap was 18 ns at tt and
below 10 ns at ff_hot, and the ph2-to-ph1 gap 6.7 ns at tt. ckq rose 0.6 ns after the ph1e fall at
ss_cold, and par_q fell 1.5 ns after the ckq rise there.

**Cause.** The RC delays were read by weak inverters (L 0.5 um, PMOS 0.6 um): their threshold sat
well below mid-rail at ss_cold and above it at ff_hot, and their slow output added 1 to 2 ns at
the slow corners, so each gap spread like a gate chain instead of like the RC (plus or minus 20 %).
ckq was a NOR of the ph1e output, one stage behind a 1 pF edge. The par_q latch opened its PMOS
side on ph1e, later than its NMOS side, and an NMOS passes a rising input slowly.

**Fix.** Readers of L 0.13 um with the PMOS twice the NMOS (1.5 / 3 um) for the falling RC nodes
and the NMOS stronger for the rising one (cs); RC values set for the minima at ff_hot. ckq is the
ph1e core inverted through two light stages (NAND with rstb, inverter), so it moves with ph1e at
every corner. The par_q latch opens its PMOS side on ckqb, the complement of ckq, with 1 um
devices.

**Result.** At ff_hot the gaps are 3.2 and 10.5 ns and the ph1e lead 1.6 ns; at ss_cold 5.7 and
17.1 ns and 3.4 ns. ckq is within 0.15 ns of ph1e at every corner. The gate delays still
stretch cluster B at the slow corners (26.7 ns from the clk fall to the clk_d rise at ss_cold).
