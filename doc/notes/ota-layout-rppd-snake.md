# ota layout: snake resistors with one end open, and a snake drawn twice (LVS)

**What failed.** RC and RP were chains of 24 and 20 bars (see `ota-layout-instance-count.md`).
Drawn as the rppd generator's snakes instead, a test snake extracted as one resistor with both
ends on one net and a negative width. In the OTA, LVS then found 36 nets against 34. RP had
grown to 694 um, and two resistors of the local CMFB read 4.93 um and 21.39 um.

**Cause.** Two faults of the kit's snake geometry in Magic. The head at the snake's last
finger stops 0.13 um short of the resistor body, so that end touches nothing. And a second
gencell with the parameters of an earlier snake reuses its cell and places it as an array of
nx copies. RDP, RDN and RDR2 each came out as two snakes, laid over RP and the bars beside
them.

**Fix.** The layout script paints GatPoly across the 0.13 um gap at the last head, and deletes
each snake's cell once it is flattened, so every snake is generated anew. Finger lengths are
set by the extracted length: 24 x 16.52 um reads 407.9 um (RC, 408 um), 20 x 16.52 um reads
339.9 um (RP, 340 um), 2 x 14.07 um reads 29.02 um (RDR1, RDP, RDN, RDR2, 29 um).
