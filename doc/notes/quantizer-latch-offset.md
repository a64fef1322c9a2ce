# quantizer: latch offsets beyond half a threshold step over 20 seeds

**What failed.** latch_trip at tt with the kit's mismatch, seeds 1 to 20: 8 of the 20 dies hold a
latch more than 13.3 mV from its threshold (half of the 26.7 mV step, row latch_offset), 9 latches
of 300 in all. Seed 16 has one beyond the search's reach of 19.7 mV and prints a failing figure;
seed 18 has one at 18.4 mV. The rms over the 300 latches is 6.1 mV against the 5 mV of the
alongcal architecture, section 4.

**Cause.** The same bench, seed 1, with the kit's mismatch left on one group of devices at a time
(mm_ok 0 on all others; the draws then differ from the full run's, so only the sizes compare):

| devices with mismatch | rms offset, mV |
|---|---|
| all | 5.6 |
| clock switches between the cross NMOS sources and x, y (4u/0.5u) | 5.9 |
| input devices (4u/2u) | 2.5 |
| cross-coupled NMOS and PMOS | 1.7 |
| precharge PMOS (1u/0.13u) | 1.3 |
| ladder (rppd and cmim) | under 0.6, the search's resolution |

The clock switches turn on during the ck edge while the inputs already discharge x and y, so
their threshold mismatch sets which side's switch-node charge arrives first. The third cut already
saw the latch alone spread more with a slower ck edge (3.1 mV rms at 0.1 ns, 6.2 mV at 1 ns,
quantizer-latch-stall.md); on the quantizer's own ck buffer this term is larger than the input
pair's.

**Fix.** Not found yet. The ck buffer twice as wide (spice/quantizer.spice: xckbn 2u, xckbp 4u,
xckn 8u, xckp 16u, the same devices) helps on every seed tried, and bq_quant still reads 0 wrong
periods with a W common-mode move of 3.5 / 3.1 mV (hs 0 / hs 1) at tt:

| seed | worst, mV, as built | with the 2x buffer | rms, mV, as built | with the 2x buffer |
|---|---|---|---|---|
| 1 | 13.4 | 10.6 | 5.6 | 4.4 |
| 3 | 15.3 | 9.4 | 6.5 | 4.6 |
| 10 | 15.3 | 10.6 | 7.6 | 5.7 |
| 11 | 14.1 | 9.4 | 7.5 | 5.7 |
| 16 | over 19.7 | 14.4 | (search saturated) | 5.7 |

The runs with the buffer searched to 0.6 mV. Seed 16 still misses 13.3 mV, so the buffer alone does not meet the row. A buffer four times as
wide, or clock switches twice as wide with a wider buffer, gave no more on seed 1 (4.3 to 4.7 mV
rms). Larger input, cross and precharge devices together (8u/2u, 6u/0.5u, 2u/0.26u, with the 2x
buffer) made seed 1 worse, 11.9 mV rms, so device area alone is not the lever; the switch
timing against the input discharge is the next thing to study.
