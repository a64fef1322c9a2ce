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
