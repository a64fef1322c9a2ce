# ota: OTA1 settled in 158 ns at ss_cold, slew-limited (int1_settle_hs)

**What failed.** int1_step gave 157.8 ns at ss_cold, hs 1 (limit 160) with no wire load, and
164 ns with 50 fF on each OTA output and summing node; the layout needs the schematic to settle
in 135 ns at every corner.

**Cause.** The ph2 step first kicks the output the wrong way by about 0.4 V differential (the
DAC charge on the summing node, through Cf1), then the output slews for about 75 ns at
5 V/us per side: the output sources are fixed at 9.5 uA a side (M5 half of M3), and only the
NMOS side can pull more. The linear tail (tau about 13 ns) took the remaining 70 ns.

**Fix.** The output branches are a 1:1 copy of the loads (M5 = M3, eight 1u/2u fingers;
MFP 60u/2u, MQP 80u/0.5u, M5C 16u/1u, the replica and sense tails doubled with them), so the
slew doubles. The doubled gm5 alone cut the ph1 phase margin to 40 degrees at ff_hot, hs 0, so
R falls from 6.8 to 4.5 kohm and the hs 0 resistor from 4R to R + 6.5 kohm (2.4 R): at hs 0 the
pair is deeper in weak inversion than at hs 1, so 4R gave more Gm, not the same Gm, against a
pole four times lower. The input pair went to 160u/1u for noise, which also raised gm1. With
50 fF on each output and summing node int1_step now gives 108.5 ns worst (ss_hot; ss_cold
105.3) at hs 1 and 472 ns at hs 0. OTA1 takes 94 uA at tt, hs 1 (was 68), OTA2 40 uA (was 30).
