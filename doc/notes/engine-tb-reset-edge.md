# engine_tb: cal_sel unknown at the first clk_d rise

**What failed.** The first engine_tb run printed unknown_outputs = 16 for every case, all of
them cal_sel at the first clk_d rise.

**Cause.** The bench declared rst_n with 0 as its initial value, so no falling edge ever
reached the asynchronous resets. The rising-edge flops took their reset branch at the first
clk_d rise, but cal_sel, on the clk_d fall, stayed x until the first fall.

**Fix.** rst_n starts at 1 and falls at time 0 with the first row of the case, as a reset
pulse would. A case whose first rows withhold reset now prints 42,364 unknown output bits.
