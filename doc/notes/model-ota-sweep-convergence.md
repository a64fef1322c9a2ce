# model: the OTA sweep's first point did not converge on one die

**What failed.** In the CI run of 2026-12-21 (04:41 UTC) the model stopped at ss_cold, sample
14: ngspice could not find the first point of the OTAs' transfer sweep (`dc vt -0.9 0.9`);
gmin stepping, source stepping and the transient fallback all failed. sndr and sfdr then had
no value for that sample, which fails the spec check.

**Cause.** The deck held both OTAs under their servos and, beside them, OTA1's two noise copies
with bias cells of their own. An `op` of the same circuit converged (by gmin stepping), but the
DC sweep's own operating point did not, even when the sweep started at vt = 0, and the first
step of a transient from that `op` failed as well; ngspice named nodes of the noise copies'
bias cells. The die was new in that run: with ota2 in the deck the same seed gives other draws
(OTA1's noise copy read another output common mode, 0.564 V against 0.576 V with ota in
ota2's place). With ota in that place, or with either of ota2's two changes undone, the sweep
converged, so no one device is at fault.

**Fix.** The sweep has a deck of its own with only the bias cell and the two OTAs under their
servos (model_ota_hs1, _hs0), and the noise copies have theirs (model_ota_noise_hs1, _hs0). The
sweep of that die then converges in 3 s. The model at ss_cold, samples 1 to 16, and at all four
corners over 20 samples (signoff sim, 2026-12-21) gave a value for every sample.
