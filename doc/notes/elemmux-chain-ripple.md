# elemmux: the thermometer of j still rippled 9 ns into ph1 at ss_cold

**What failed.** In the first cut of the new elemmux, elemmux_dev at ss_cold found v1 and vb1
moving 12 ns after the clk rise in the period where j went from 0 to 15 (hold_errors = 2). t2
reached its new value 8.1 ns after ph1 rose, and vb1 settled 9.4 ns after ph1 rose, well outside
cluster A. At tt the same ripple ended inside the cluster, so the bench passed there.

**Cause.** The cal latches were open in ph1, as in the old elemmux, so a new j entered the
thermometer chain only at the ph1 rise. The chain was a plain Manchester chain: thirteen
transmission gates in series with no buffer, whose delay grows with the square of its length.
While the 1 rippled down from t15, element 1 saw its a-select (t2, from the chain) still low and
its b-select (tb1 = s0, straight from latch 0) already low. Its mux node floated at the value the
code line had left there in the gap (vb1 = 1) until the ripple arrived.

**Fix.** Two changes, no device added.

1. cal enters the chain before ph1 rises. The calibration engine now changes cal only at the
   clk_d fall, in cluster A, and elemmux takes it with no latch, so the ripple starts in the gap
   instead of at the ph1 rise.
2. The chain alternates between t stages (PMOS pull-up on sb) and tb stages (NMOS pull-down on s).
   Each stage takes its input from the inverter of the stage above, which it needs anyway for the
   complement, so the ripple is rebuffered at every stage and its delay grows linearly.

After the fix, elemmux_dev at ss_cold, with cal settling only as ph1 rises and the longest
ripples (j from 0 to 15 and from 15 to 1), reports hold_errors = 0. The last drive move comes
7.6 ns after the clk rise, 3.1 ns after ph1 starts to rise.
