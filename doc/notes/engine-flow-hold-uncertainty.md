# engine: the first flow run stopped in clock-tree repair

**What failed.** The first run of `make flow` stopped in CTS. repair_timing found 1,058
endpoints with hold violations (worst -0.74 ns at the fast corner), inserted 2,093 hold
buffers (26% more area) and gave up with RSZ-0060, max buffer count reached, with -0.34 ns
still left at rst_sync and valid. Setup had no violation.

**Cause.** The SDC set `set_clock_uncertainty 1.0` with no `-setup`, so it applied to hold
checks as well. Every flop-to-flop path then needed 1.1 ns of data delay (with the flow's
0.1 ns hold margin) against the 0.2 to 0.4 ns of a flop and a gate at the fast corner.

**Fix.** The uncertainty is set for setup only. Jitter of clk_d moves the next edge, while a
hold check compares one edge with itself, and the skew is in the propagated clock already.
