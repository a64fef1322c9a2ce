# quantizer: a StrongARM latch pulled the ladder taps 280 mV at each decision

**What failed.** The first latch was a double-pair StrongARM (clocked NMOS tail under two
NMOS input pairs of 2 um x 2 um, sized for the 5 mV offset budget). On the ladder, at tt, the
outer thresholds were off by more than one unit: latch 14 (W > 14) fired at W = 13 and latch 0
(W > -14) had not fired at W = -13; the middle latch was right.

**Cause.** Kickback. While the StrongARM resets, its tail floats up to about Vg - Vt, so the
input devices lose their channel; when the tail switches on, each device draws its channel
charge, Cox W L (Vgs - Vt), about 25 fC for a 4 um2 device at 0.69 V, from its gate. The
taps are not decoupled (7.5 kohm Thevenin at tap 14), so tp14 fell from 0.694 V to 0.41 V and
tm14 to 0.32 V right at the decision, and the recovery (about 1 ns) is as slow as the decision
itself. The charge depends on each device's own Vgs, so the two taps of one latch (0.69 V and
0.51 V) drop by different amounts: a threshold error, not a common-mode one. Decoupling of 1 pF
a tap changed nothing measurable; tens of pF a tap would be needed.

**Fix.** The latch keeps its input devices' channels at all times: the four input devices sit
from vss to the latch's NMOS sources and work in triode (the Lewis-Gray form of the double-pair
comparator: the side with more conductance, inp + refn against inn + refp, wins). The clock
switches the supply of the cross-coupled pair (a PMOS) and resets the outputs to 0. A decision
moves the input drains by tens of mV only, about the same on both sides, so the taps see a
small, mostly common-mode kick. Outer thresholds then trip within 0.1 to 0.2 unit of their
ideal values at tt (quant_dev).

**Cost.** The input devices always hold their channel, so each latch input is a constant gate
load of about Cox W L (about 55 fF for 4 um x 1 um): about 0.8 pF on each side of W from the
fifteen latches, which the biquad's OTA carries in both phases.
