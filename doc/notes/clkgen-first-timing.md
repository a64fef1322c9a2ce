# clkgen: gaps 1.7 times too long, and par changing 0.3 ns after the gated ph2 fell

**What failed.** The first clkgen at tt gave a ph1-to-ph2 gap of 24 ns and a ph2-to-ph1 gap of
9.4 ns against the planned 14 and 5 ns (ph2 lost 10 ns of its settling time), and par changed
only 0.3 ns after the fall of the gated ph2 copies (ph2p0, ph2p1) it must follow.

**Cause.** Each gap is an rppd-cap_cmim delay read by a weak, long-channel inverter (to keep
crowbar current low on the slow edge). With equal NMOS and PMOS widths that inverter's threshold
sat well below mid-rail, and the gaps are timed on falling edges, so each RC took about 1.1 RC
instead of 0.7 RC to cross it. The divider flop was clocked from the ph2 core signal, ahead of
the output drivers, so par's driver and the gated ph2 drivers raced.

**Fix.** The reading inverter's PMOS is twice its NMOS (threshold near mid-rail) and the
resistors are 18, 60 and 33 kohm (ph1e lead, ph1-to-ph2, ph2-to-ph1). Both flops take the fall
of the ph2 output itself (buffered), so par moves 1.5 ns after every ph2-type output has fallen
and 4 ns before ph1 rises at tt. clk_dev at tt: gaps 13.8 and 5.5 ns, ph1e lead 2.6 ns; at
ff_hot 11.6, 4.5 and 2.2 ns; at ss_cold 16.9, 7.4 and 3.2 ns.

**Bench.** The first clk_dev also started its running minima at 1 (ns) and printed 1 for every
gap; it starts them at 1e9 now and prints each period's values in its log.
