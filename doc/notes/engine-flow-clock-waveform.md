# engine: the flow lost clk_d's waveform after global routing

**What failed.** The first routed run's slack report put the clk_d fall at 195.31 ns, half
the period, where the constraints put it at 170 ns (clk_d is ph2 delayed, high for less than
half the period). The SDC of every step from global routing on held `create_clock -period
390.625` with no waveform.

**Cause.** The flow's global-route step writes a reference SDC: it redefines the clock with a
trial period and then again with the old period, both times with no waveform, and every later
step inherits the 50% clock. Only the paths from the clk_d rise to the cal_sel flops on the
fall were judged wrong, by 25 ns of their 190 ns slack.

**Fix.** slack.tcl reads the constraints again before it measures, so the figures use the
170 ns high time and propagated clocks. The repairs after global routing still saw the 50%
clock; the paths it moves have more than 190 ns of slack.
