# quantizer: hi and lo rose together during a decision

**What failed.** With plain inverters (NMOS 0.3u, PMOS 0.5u) after the regenerating outputs,
hi and lo of the same latch both rose during a decision: to 0.3 V for 1 mV at tt, to 1.15 V
with larger devices. Both would select their DAC2 level and their elemmux line for a nanosecond.

**Cause.** In this latch both outputs fall together from vdd before they split; at small inputs
they rest near 0.47 V, under the inverters' threshold of about 0.55 V.

**Fix.** The first inverters have a low threshold, about 0.35 V (NMOS 1.2u/0.13u, PMOS
0.6u/0.5u), sized for the elemmux mux node on lo: hi and lo move by less than 0.1 V while the
outputs dip together, at every corner.
