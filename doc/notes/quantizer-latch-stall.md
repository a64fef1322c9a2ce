# quantizer: ngspice stalled on a latch regenerating near balance

**What failed.** In mismatch runs of sixteen latches on a 1 mV staircase, ngspice stopped with
"Timestep too small" in some draws (seeds 1, 3 and 4 at one time or another), each time 1.5 to
2 ns after the clock edge, on a latch whose input sat within a fraction of a mV of its offset
(both outputs near 0.9 V, x and y near 0.5 V). Nominal runs never stopped.

**Cause.** A latch with a weak tail (0.3 um x 2 um) dwells for nanoseconds near its balance
point, and ngspice's Newton iteration failed there. Widening the buffer devices from 0.15 to
0.2 um (first thought to be the cause) and adding 10 fF to the buffer outputs only moved the
failure to other draws and nodes; ngspice's cshunt option (1e-16 F) did not help either.

**Fix.** A stronger tail, 0.6 um x 1 um: the latch leaves balance several times faster. The four
draws that had stalled ran through, and so did every later mismatch run. The whole modulator
meets near-balance decisions often, so any stall there should be reported against this note.

## Third cut

**What failed.** One mismatch draw of the third-cut quantizer (quant_dev, tt, seed 3, ladder
with its comparator resistors shorted for a test) stopped with "Timestep too small" at the ckq
rise of a period far from any threshold (W = -11.3 units), and again, with 10 fF added on each
latch output, at another ckq rise. The node named was vrp_l; the last accepted point was 0.3 ns
into the ckq edge, before any latch had started. The same draw with the comparator resistors in
place, and every nominal run at the four corners, ran through.

**Cause.** At the ck rise all fifteen latches connect zx, zy to x, y at once (30 charge shares
within about 0.1 ns, 0.35 ns after the ckq edge) while the sampling switch opens; the Newton
iteration that spans this event ran away, as in the whole-core runs (whole-core ngspice note).
A slower ck (a 1u/2u last inverter, edge about 1 ns) let the same draw run through, but it spread
the latch offsets to 19 to 21 mV rms: the switches then turn on while x is still low, and their
mismatch decides. Offset falls with a faster edge (3.1 mV rms at 0.1 ns, 4.0 mV at 0.5 ns,
6.2 mV at 1 ns on the latch alone).

**Fix.** None yet: the latch clock stays fast (0.36 ns, 10 to 90%). Any stall should be reported
against this note with its seed and time.

## latch_trip, nominal

**What failed.** The first latch_trip run at tt with no mismatch stopped with "Timestep too small"
at 8.41 us, the ckq rise of period 21 (latch 4 under test, W 0.75 unit from its threshold; every
other latch at least one unit from its own). The node named was vrp_l. With reltol 1e-3 and the
breakpoints below, the same run stopped at 5.29 us, again at a ckq rise.

**Cause.** As in the third cut: one step spanned the ck rise, where the fifteen latches share
their switch-node charge at once, and the Newton attempt that followed ran away.

**Fix.** Two sources in the bench that drive nothing put breakpoints at 0.2, 0.35, 0.5, 0.7, 0.9,
1.2, 1.9 and 2.7 ns after the ckq rise starts, and the deck keeps the configuration's reltol of
1e-4.
The nominal run and every mismatch sample reached their end.
