# quantizer: outer thresholds 0.2 unit out at 125 C and a code lost at ff_hot

**What failed.** With bare comparator taps, quant_dev put the outer thresholds about 0.2 unit
too far out at ss_hot and ff_hot (trip points of +-10 .. +-14 between 0.1 and 0.3 unit beyond
their values, the middle ones within 0.1). In bq_quant at ff_hot and hs 0, where OTA2 holds W's
common mode 15 to 23 mV above vcm, W = 14.34 and 12.34 units each read one code low.

**Cause.** For the nanosecond of a decision wqp and wqn float behind the sampling switch and rise
by about 0.1 V with the input devices' kick, while the bare taps, a few kohm to the decoupled
nodes, barely move. The two input pairs of each latch then see different common modes, and the
threshold scales with the W pair's larger transconductance: about +0.2 unit at +-14 at 125 C,
and about 0.1 unit more for each 10 mV that W's common mode sits above vcm (a lower common mode
does not move the thresholds).

**Fix.** Each comparator tap leaves the ladder through 100 kohm (rppd 0.5u x 195.5u, 14 of
them, no capacitor). Its two latch gates, about 0.18 pF, give it a time constant of 18 ns: it
floats with the latch inputs during the decision and has recovered long before the next one. The
trip points are within 0.1 unit at every corner (quant_dev), and the ff_hot hs 0 periods read
right with 0.3 unit to spare. The same resistors cut the common-mode sensitivity by about 0.2
unit at 50 mV.
