# ota layout: EXTBlock grown from GatPoly missed the rppd bodies (LVS)

**What failed.** With EXTBlock added to the GDS over the rppd bars, LVS still reported the
resistors as "no EXTBlock" and found no rppd.

**Cause.** Magic writes only the two contact heads of a `bar 0` rppd on GatPoly (5/0); the
body between them is on PolyRes (128/0) alone. EXTBlock grown from the GatPoly that touches
PolyRes covered the heads and left the body bare, and the kit's rule (Rppd.d) wants the whole
poly enclosed by 0.18 um.

**Fix.** `layout/extblock.py` grows the union of PolyRes and the touching GatPoly by 0.18 um
and merges gaps under 0.31 um. The generator's Metal2 head pads (0.36 x 0.37 um) are also below
Metal2's minimum area (M2.d, 0.144 um2); the layout script paints a larger pad over every head.
