# cf1: the dummy MIM ring as one shape failed Magic's rules

**What failed.** Drawn as one ring-shaped MIM, the dummy ring gave 8 "MiM cap must be
rectangular" errors in Magic. The first ties of the ring's top plate to the Metal5 sheet then
gave "MiM cap contact to TopVia1 spacing < 1.17um" (6) and "Metal6 overlap of via5 < 0.32" (4).

**Cause.** Magic extracts a MIM device only from a rectangle. Its rules also keep a TopVia1 at
least 1.17 um from a MIM contact (MIM.c + MIM.d + M5.b); the first ties put it 0.8 um away with
0.1 um of TopMetal1 around it.

**Fix.** The ring is four rectangular strips, 2.4 um wide at the array's 1.8 um spacing, joined
at the corners by TopMetal1 over MIM contacts at the strip ends, and tied once to the sheet with
its TopVia1 1.2 um clear of the MIM contact and 0.35 um inside the TopMetal1. Both plates of
every strip are on `b`, so LVS drops the strips as shorted dummies.
