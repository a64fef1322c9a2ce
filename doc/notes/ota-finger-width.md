# ota: a 40 um single-finger PMOS left the output sources at 1/8 of their current

**What failed.** In the first cut with output cascodes, the output sources MPP/MPN (40u/1u, one
finger) were meant to carry four times the CM-loop diode MY (10u/1u). At tt they carried 0.5 uA
against 3.8 uA in MY; the outputs sat at 0 V and the gain was negative.

**Cause.** The kit's 1.2 V PMOS model changes with finger width: at L = 1u the threshold is
0.35 V up to 10 um a finger, 0.37 V at 20 um and 0.50 V at 40 um (0.54 V at L = 0.5u). The NMOS
threshold falls with finger width the other way (0.25 V at 1 um, 0.18 V at 40 um). A mirror
whose halves have different finger widths is not a ratio of widths.

**Fix.** Every wide device is drawn in fingers of at most 5 um (ng), and every mirror that must
hold a ratio (M3:M5, M5:MT1, MYF:MFP, MY:MCP) is a ratio of equal fingers.
