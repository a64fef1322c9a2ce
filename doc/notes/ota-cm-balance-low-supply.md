# ota: doubled output branches left the output CM 45 to 60 mV low at ss_cold, and M5 in triode at ff_hot

**What failed.** With the output branches doubled, the output common mode sat at 0.54 to
0.556 V at ss_cold, hs 1 (the benches allow 50 mV), and the gain at ff_hot, hs 1 fell to 49 to
53 dB with M5 below its saturation voltage.

**Cause.** At 1.08 V the output sources kept only 0.125 V across them (saturation voltage
0.10 to 0.11 V): MCP carried 13% less than its diode MY, and the CM loop, whose gain at hs 1 is
only about 30 dB, had half the output resistance to work with. At ff_hot the bias current is
three times that of ss_cold; I RC put M5 at 0.26 V against 0.30 V of saturation voltage, and
MTFC (one finger per replica finger, half the density of M5C) gave the replica more VDS than M5.

**Fix.** RP 145 to 175 kohm and MPD 1u/0.5u (the sources keep 0.15 V at ss_cold), MY/MCP L 1u
(less DIBL between the diode and its copy), sense degeneration 15 kohm (more CM loop gain at
hs 1), RC 140 to 210 kohm, and MTFC at M5C's finger density. The output CM is within 26 mV of
vcm for OTA1 and 18 mV for OTA2 at every corner and speed; the gain is 56.5 dB worst (ss_hot,
hs 0) and 59.2 at ff_hot.
