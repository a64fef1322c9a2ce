# int1: I1 was lost in every ph1 with the first ota cell

**What failed.** int1_step at tt prints settle_ns = 1e6 at both speeds: the preset lands
(I1 = -0.249 V) but by the end of the next ph1 I1 has collapsed to about 0 (-0.0005 V at hs 1,
-0.011 V at hs 0), so the step reads 0.25 V, not 0.5 V, and the bench's guard fails the figure.
With a behavioural OTA in the same network (int1_dev, mode 0) the integrator holds I1 through ph1
and the step is 0.498 V at every corner.

**Cause.** In ph1 each summing node floats on Cf1 alone (dac1's top plates are on vcmi). The ota
cell's common mode then runs away: with the ota and cf1 alone (int1_dev, mode 3), 20 ns after cf1's
reset lets go both summing nodes and both outputs rise together, reaching 1.16 V and 1.20 V within
100 ns. Output common mode up moves the input common mode up through Cf1, which starves the PMOS
input pair and lifts the outputs further; the output-CM loop does not overcome it. In ph2 the
top plates (1.7 pF per side, bottoms driven) cut that feedback to 0.58 and the network recovers,
which is why the preset itself lands.

**Fix.** Not in the first integrator's cells: the ota needs its common mode stable with the
summing node floating on Cf1 (the ph1 network), as well as its differential phase margin. int1_dev
mode 3 shows it in 1 us of simulation.

**Outcome.** The ota's output-CM loop now drives a quarter of each output source
(doc/notes/ota-cm-loop-light-load.md), and reset puts the summing nodes on vcmi with the outputs
shorted in place of shorting each Cf1 (the implementation contract, Clocking). int1_step then
held I1 through ph1 and met both settling rows at tt (119.7 ns at hs 1, 195.5 ns at hs 0).
