# ota: the output CM loop had 54 to 57 degrees in the biquad at light load (pm_cm2)

**What failed.** pm_cm2 was 56.6 degrees at tt and 54.6 at ff_hot, hs 0, ph1 (Cf 250 fF and the
latches only); the row needs 60 at every corner and speed. Doubling the CM sense degeneration
moved it by less than a degree. After the output branches were doubled for slew (see
`ota-settling-slew.md`) it stayed at 56.5 on the bench without wire loads.

**Cause.** At hs 0 the sense tails carry a quarter of a microamp or so: 1/gm of the sense
devices is 70 to 90 kohm, so a 15 to 30 kohm degeneration does not lower the loop's gm, and the
crossover (4 to 6 MHz) scales with the current as the poles do. Two poles sat near it: node y
(the diode MY and the gates of MCP and MCN, 10u/0.5u each, about 0.1 pF on 1/gm of the diode)
and, with the doubled branches, the larger gate area on y.

**Fix.** MY, MX, MCP and MCN are two fingers of 2u/1u (a fifth of the gate area), and two
cap_cmim of about 95 fF (CFP, CFN) run from the outputs to y. They carry the output common
mode straight to y, so the loop gets a zero near its light-load crossover; the differential
signal cancels at y. pm_cm2 is now 70.3 degrees worst (ff_hot, hs 0) and pm_cm1 85.4, both on
the benches without wire loads. L 1u (not 0.5u) on the four diodes and sources is kept for
their flicker noise and for the CM balance at 1.08 V.
