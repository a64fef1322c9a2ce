# ota: the cascode biases did not follow the corners, nor the speed pin

**What failed.** (1) A long narrow NMOS diode (0.15u/4u) for the NMOS cascode gate gave 0.60 V at
tt but 0.74 V at ss_hot: the cascodes went into triode, the output CM fell to 0.35 V and the
gain to 33 dB. (2) The replacement, a diode plus an rppd drop I R per cascode, took I from ib:
at hs 0 the drop was a quarter, the output sources and M5 left saturation, and the hs 0 gain fell
to 48 dB at ff_hot (the row needs 50).

**Cause.** A diode in strong inversion tracks mobility and threshold, not the weak- and
moderate-inversion saturation voltages of the cascoded devices; and a bias drawn from ib scales
with hs while those saturation voltages barely do.

**Fix.** Each cascode gate is a diode near the cascode's current density plus an rppd drop
(RC 140 kohm, RP 145 kohm): I R is PTAT, as the saturation voltages are. The leg current is held
near 1 uA at both speeds by two more mirror units that a PMOS switch (on at hs 0) adds. The
least VDS margin over the saturation voltage is now 5 mV (M5 at ff_hot, hs 1) to 0.1 V.
