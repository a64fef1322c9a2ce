# model: the step deck's preset guard voided mismatch draws

**What failed.** Three of twenty mismatch draws at tt stopped the model bench: the first
integrator's preset read -0.2449 and -0.2400 V against -0.25 V within 2%, while the step itself
was within 0.6% of 0.5 V.

**Cause.** The preset carries OTA1's offset (about 1 mV at the input, 1.7 times that at the
output) and the bottom-plate switches' charge of that draw; the guard, taken from int1_step, was
written for the nominal circuit.

**Fix.** The preset is held within 6% and the step within 2%; only the step's size shows a
clipped output.
