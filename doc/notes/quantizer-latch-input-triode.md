# quantizer: latches whose input devices stayed in triode had no accuracy

**What failed.** Three latches with the input devices on vss, their channels formed in both
clock states, were tried before the one in use. Monte Carlo on twelve latches, tt, ideal inputs:

| latch | offsets |
|---|---|
| PMOS header on the cross pair, NMOS resets hold the outputs at 0, inputs 4u/1u under the cross NMOS | 11 of 12 beyond +-30 mV |
| the same with weak inputs (1u/4u) and 4u/0.5u cross NMOS | all beyond +-120 mV; with long 1u/2u PMOS no decision at all (a static balance at 0.38 V) |
| clock switches between the cross NMOS and x, y, outputs precharged high, no charge on the switch nodes | all beyond +-40 mV |

**Cause.** In reset x and y sit at 0, so at the clock edge the input devices start in triode.
In each latch above, x and y rose by only 10 to 50 mV during the decision: the charge that lifts
them comes through the cross pair, and the input drains carry about 40 fF of gate-drain
capacitance each. The inputs then change the discharge current only by (delta V / 2 Vov) times a
small share of it, and the cross pair's mismatch, referred to the input, grows by 2 Vov / x
(about 15 at x = 50 mV). With a PMOS header the PMOS pair conducts from the first instant and its
mismatch, divided by the input's gm, dominated instead.

**Fix.** Clock switches sit between the cross NMOS sources (zx, zy) and x, y. While ck is low the
cross NMOS precharge zx and zy to vdd - Vt, and each carries a 100 fF cmim. At the ck rise zx and
zy share their charge into x and y, which jump to about 0.45 V: the inputs start in saturation
and discharge them, as in a StrongARM whose tail never switches. The cross PMOS stay off until
the outputs have dropped. The latch alone has an offset of 4.0 mV rms at tt (24 latches, ideal
inputs), of which 2.8 mV is the 8 um2 input devices.
