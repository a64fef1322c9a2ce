# clkgen: the clock input rang against the bench's 2 nH

**What failed.** clk_dev at ss_hot, low speed: ngspice stopped with "Timestep too small" at a
clk rising edge, with trouble at the buffered clock node.

**Cause.** The bench brings clk through 50 ohm and 2 nH (the specification's source), and
clkgen's input was a bare inverter gate of about 2 fF. 2 nH against 2 fF rings near 80 GHz with
a Q of about 20 (sqrt(L/C) = 1 kohm against 50 ohm), so each 1 ns edge left a long, fast ringing
on the gate that the time step had to follow.

**Fix.** A 1 kohm rppd in series with the input inside clkgen: with it the input loop is
overdamped, and it adds about 2 ps of delay. clk_dev then runs at every corner.
