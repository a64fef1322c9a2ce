# bias: the start-up leg kept drawing current at ff_hot

**What failed.** bias_ramp printed start_ratio = 0 at ff_hot: the start-up leg carried 2.2% of the
core current 20 us after the ramps, over the 1% that the design review (R12) allows. An earlier
sense leg (an NMOS pull-down on the start-up node with its gate on vdd, 0.15u/40u) drew 0.6 uA at
tt, close to the 0.68 uA core current that had to overcome it.

**Cause.** The 1.2 V NMOS leaks in weak inversion at 125 C: a 0.5u/0.5u device at VGS = 6 mV
carried 14 nA, and a 0.15u/1u pair stacked still 7.5 nA. A long NMOS with its gate on vdd is no
weak load at ff_hot.

**Fix.** The sense node st is pulled up by a 0.15u/60u PMOS (about 0.1 uA) and pulled down by a
six-unit mirror of the core (about 0.8 uA) once the core runs; the start-up leg is two stacked
0.15u/3u NMOS: 0.47% of the core at ff_hot, under 0.02% elsewhere. With the leg removed, the
1 us ramp at ss_cold does not start and bias_start reads 0 there.
