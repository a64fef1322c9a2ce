# ota2: OTA2's gain fell to 46.5 dB at ff, 125 C and 1.08 V

**What failed.** OTA2 was the ota cell on ib2. At the crossed corners ff, 125 C, 1.08 V (bcs
passives) and ss, 125 C, 1.08 V with bcs passives, bq_loop read OTA2's DC gain at 46.5 and
48.4 dB at hs 1, and 48.5 dB at ff_hot. W then landed 4 to 5% short of the planned recursion,
so bq_quant found 9 to 11 of its 33 periods within 0.3 unit of a threshold and judged too few
of them to print a figure (the crossed-corners note).

**Cause.** The ota cell's cascode gates are a diode plus an I R drop whose leg current is one
unit of ib, sized for OTA1's 4 uA. OTA2 takes 1.75 uA, so its legs carried 0.44 uA and the
drop across RC was under half of OTA1's. M5 then sat 3 to 28 mV below its saturation voltage
at every corner with 125 C at hs 1 (an operating-point run of the cell in OTA2's ph2 network at
each of the eight corners), and its output resistance set the gain. The local CMFB resistor
sized for OTA1's margin in ph1 also left OTA2 with less gain than its margin allows, since
the gain goes as the current times R.

**Fix.** OTA2 is a cell of its own, ota2, the same circuit with two ib units in each bias leg
(MPB 2, MPBL 4), RC 134 kohm and RP 103 kohm so the leg's drops stay near OTA1's, and twice
the local CMFB resistance (9 kohm, 22 kohm at hs 0). Its output-CM loop was changed in the same
cell (ota2-output-cm-swing.md). bq_loop over the four locked and the four crossed corners
(signoff sim, 2026-12-21, build/s_bql3): OTA2's gain is 55.6 dB worst (x_ss_bcs and ss_hot,
hs 0), its phase margin 72.9 degrees worst (x_ff_wcs, hs 1) and its CM loop margin 76.4 degrees
worst (ff_hot, hs 0). bq_quant then judges 32 of its 33 periods at every locked and crossed
corner and both speeds, with no wrong count. OTA2 draws 42.0 uA at tt, hs 1 (40.5 uA before).
It is simulated from its schematic with the biquad's wire loads; only OTA1 is drawn.
