# Crossed corners: every block row met after OTA2 was resized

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

**What failed first.** The first `make crossed` (2026-12-20) met every row but bq_quant at hs 1
in three corners. At x_ss_cold_hv the quantizer read 14 ones at W = +14.62 units, where 15 are
right (the top latch 8.2 mV off). At x_ff_hot_lv and x_ss_bcs OTA2's DC gain fell to 46.5 and
48.4 dB, W landed 4 to 5% short of the planned recursion, and with 9 and 11 of the 33 periods
within 0.3 unit of a threshold the bench judged too few of them to print a figure.

**Cause and fix.** Both came from OTA2, then the ota cell drawn for OTA1 on a third of its
current: its cascode bias legs were too weak to keep M5 in saturation at 125 C
(ota2-cascode-bias.md), and its output-CM loop let W's common mode fall 40 mV at full swing when
cold, which the double-pair latches read as a threshold shift (ota2-output-cm-swing.md). OTA2
is now the cell ota2, sized for its own current.

**Result.** `make crossed` of 2026-12-21 (build/crossed.log), worst of the four corners and both
speeds:

| row | limit | worst | where | state |
|---|---|---|---|---|
| ota1_gain | at least 50 dB | 56.39 dB | x_ss_bcs hs 0 | met |
| int1_settle_hs | at most 160 ns | 99.6 ns | x_ss_cold_hv | met |
| int1_settle_ls | at most 640 ns | 360.7 ns | x_ss_cold_hv | met |
| pm_ota1 | at least 60 deg | 65.8 deg | x_ff_wcs hs 1 | met |
| pm_ota2 | at least 60 deg | 72.9 deg | x_ff_wcs hs 1 | met |
| pm_cm1 | at least 60 deg | 77.5 deg | x_ss_cold_hv hs 0 | met |
| pm_cm2 | at least 60 deg | 76.6 deg | x_ff_hot_lv hs 0 | met |
| bias_start | 0.95 to 1.05 | 1.0001 | x_ss_cold_hv hs 0 | met |
| clk_contract | 0 | 0 | every corner | met |
| bq_quant_ones | 0 | 0, 32 of 33 periods judged | every corner and speed | met |
| bq_quant_cm | at most 10 mV | 4.45 mV | x_ff_hot_lv hs 0 | met |

W's common mode in bq_quant now stays between 0.581 and 0.623 V over the eight corners (four
locked, four crossed) and both speeds, and W lands within 0.65 unit of the planned recursion
(0.45 at tt; signoff sim of bq_quant at the eight corners, 2026-12-21).
The crossed corners stay in `make crossed`; the locked corners are unchanged.
