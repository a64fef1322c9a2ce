# Crossed corners: the quantizer path fails at three of eight

**What was run.** Each block's shortest bench at four corners that the specification's ranges
allow but the locked corners do not hold, outside CI (`make crossed`, configuration
`signoff/crossed.toml`), with the first integrator's cells extracted from their layouts. The
whole-core benches were not run there.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| x_ff_hot_lv | ff | 1.08 V | 125 C | bcs |
| x_ss_bcs | ss | 1.08 V | 125 C | bcs |
| x_ff_wcs | ff | 1.32 V | 125 C | wcs |

Worst of the four corners and both speeds, from the runs of 2026-12-20 (build/crossed,
build/crossed2 and build/crossed3):

| row | limit | worst | where | state |
|---|---|---|---|---|
| ota1_gain | at least 50 dB | 56.39 dB | x_ss_bcs hs 0 | met |
| int1_settle_hs | at most 160 ns | 99.6 ns | x_ss_cold_hv | met |
| int1_settle_ls | at most 640 ns | 360.7 ns | x_ss_cold_hv | met |
| pm_ota1 | at least 60 deg | 65.8 deg | x_ff_wcs hs 1 | met |
| pm_ota2 | at least 60 deg | 82.9 deg | x_ss_cold_hv hs 1 | met |
| pm_cm1 | at least 60 deg | 77.1 deg | x_ss_cold_hv hs 0 | met |
| pm_cm2 | at least 60 deg | 70.8 deg | x_ff_wcs hs 0 | met |
| bias_start | 0.95 to 1.05 | 1.0001 | x_ss_cold_hv hs 0 | met |
| clk_contract | 0 | 0 | every corner | met |
| bq_quant_ones | 0 | 1 wrong count; no figure at two corners | x_ss_cold_hv, x_ff_hot_lv, x_ss_bcs, all hs 1 | missed |
| bq_quant_cm | at most 10 mV | 4.2 mV where judged | x_ff_hot_lv hs 0 | no figure at two corners |

**What failed.** bq_quant at hs 1 in three corners.
- x_ss_cold_hv: at W = +14.62 units the quantizer read 14 ones where 15 are right: the top latch
  (threshold +14 units) missed by 0.62 unit, 8.2 mV. At -14.68 units the bottom latch was right.
  This is the quantizer's systematic offset at the ladder's ends, the same budget that the
  pending row `quantizer-offset` holds.
- x_ff_hot_lv and x_ss_bcs: OTA2's DC gain falls to 46.5 and 48.4 dB (bq_loop's gain_db2), so W
  lands short of the planned recursion and 11 and 9 of the 33 periods fall within 0.3 unit of a
  threshold, where the bench does not judge them; with 24 or fewer periods judged it prints 1e6
  for both figures.

**Fix.** None yet. Both belong to the biquad and quantizer: OTA2's gain at a fast, hot, low
supply corner, and the top latch's offset. The cases stand on the pending list
(`crossed-corners`) and stay in `make crossed`; the locked corners are unchanged.
