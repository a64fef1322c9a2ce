# ota: OTA1's sampled thermal noise is above the 84 dB budget (open)

**What failed.** The noise row of the alongcal architecture, section 4, asks for 84 dB from
noise alone: 25 uV rms in band at the input, 15 uV of it kT/C, so about 20 uV for OTA1. The
second cut brought the in-band flicker (ota1_ac, 10 Hz to 20 kHz, tt, hs 1) from 21.9 to
15.4 uV, but the thermal noise that ph2 samples did not fall.

**Cause.** Sampled in ph2, the output noise is 2 gamma nf' kT / (beta C_L) with
nf' = (1 + gm3/gm1) R gm5 + gm5/(gamma gm1) + 1/(gm1 R) + (gmp + gmc)/Gm for Gm = gm1 R gm5:
input pair and loads, R, M5 and the output sources each add about as much as the pair. A
.noise of ota1_ac's ph2 network with the loop closed through Cf1 (1 kHz to 3 GHz, tt, hs 1)
gives 220 uV rms differential at the output, against 209 uV for the first cut. Divided by
Cs/Cf1 (0.625) and by the square root of the oversampling ratio (8) that is about 44 uV in
band at the input, more than the 32 uV of the hand estimate. From the operating points nf' is
3.1 now (2.6 before), with a floor near 1.9 for this topology, so sizing OTA1 alone cannot meet
the budget.

**Fix.** Not yet. The lever is kT / (beta C_L), that is larger Cs and Cf1. The figure should
be checked again on the drawn integrator with its real ph2 load.
