# ota layout: the first input pair had half its width (LVS)

**What failed.** LVS of the first layout found M1 and M2 at W = 80u against 160u in the
schematic.

**Cause.** The input pair was drawn as eight units of four 5 um fingers, two rows of
ABBA / BAAB, which is 16 fingers a side. The schematic has ng = 32 a side (160u in 5 um
fingers, the finger width the PMOS model needs; see `ota-finger-width.md`).

**Fix.** Four rows of four-finger units, ABBA / BAAB / BAAB / ABBA, in one well on t with a
tap between rows 1 and 2 and between rows 3 and 4. The centre column stays 25.8 um wide beside
the output columns, so the cell grew by two rows (to 62.8 x 74.2 um) instead of widening.
