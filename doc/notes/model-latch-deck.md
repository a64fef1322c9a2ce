# model: the latch deck read the ladder's kick, then stopped in ngspice

**What failed.** The model's first latch deck put each of the fifteen latches on its own ideal
input (W = t_k plus one common ramp) and on the ladder's filtered taps. At tt with no mismatch
the outer latches tripped far from their thresholds: latch 3 at W = -9.4, latch 11 at +9.4,
latches 0, 1, 13 and 14 never within +-2.4 units, about 17% of the threshold. Run as a ramp it
also cost 22 s for twelve decisions and 2 min 18 s for 48 at the core's period. After the fix,
one mismatch draw (tt, seed 14) stopped with "timestep too small" at 0.94 ns after a clock rise,
in latch 0.

**Cause.** Each decision draws charge from the gates it sees. In the quantizer the input side
and the reference side both sit on capacitance (the W sampling switch opens before the clock,
the taps sit on 6 pF behind 100 kohm) and the two kicks nearly cancel; with stiff inputs only
the taps moved, by an amount that grows with the tap's distance from vcm. The stop is the
latches' known solver weakness at the decision (a step that spans it).

**Fix.** The model's deck buffers each tap into its latch with a unity source, so the
thresholds are the ladder's DC values with the kit's mismatch, and finds each trip point by a
successive approximation of seven single decisions, all latches at once (0.05 unit). A source
that drives nothing puts breakpoints through the first 10 ns after the clock rise. The deck
takes about 5 s. The kick of the taps is left to bq_quant, which drives the real quantizer.
