# ota: the output common mode sat 40 to 110 mV off vcm at the corners

**What failed.** The output CM loop compares each output with vcmo in a degenerated pair; the
vcmo halves feed the diode MY, which set every output source in that version. The sense-pair
tails were a width-scaled copy of the load M3 (1.3u against 4u). The outputs sat at 0.49 V (tt),
0.65 V and 0.68 V (ff_hot).

**Cause.** The loop balances only where the tails' current through MY, mirrored, equals M5's
current. Narrow-width threshold shifts and the different VDS of the tails made that ratio 10 to
30% off across corners; the loop can take out such an error only with a CM offset of tens of
millivolts. A cascode on MY (to match the VSD of the output sources) went into triode at ss_hot
and ff_hot and made it worse; so did a 10 um single-finger diode against 5 um fingers.

**Fix.** Every current the balance compares is one 1 um finger of the kind M5 is made of (the
sense tails MT1/MT2, and MTF, which feeds the diode MYF of the fixed sources through a cascode at
M5's VDS); the PMOS ratios (MFP:MYF, MCP:MY) are ratios of equal 5 um fingers; the output
sources keep about 0.2 V (RP 145 kohm), so they mirror their diodes within 3%. The output CM is
within 22 mV of vcm for OTA1 and 36 mV for OTA2 at every corner and speed.
