# quantizer: the latch inputs moved W's common mode by 88 mV

**What failed.** With the fifteen latches' inputs directly on W (the biquad's OTA2 output, here
modelled by 5 kohm and 0.3 pF), W's common mode rose 88 mV within a nanosecond of each ck rise,
against the 10 mV the biquad can take.

**Cause.** Any latch whose inputs carry the decision current in saturation (see
quantizer-latch-input-triode.md) moves its input drains from 0 to about 0.45 V and back. The
input channels give up a third of their charge and take it back: about 5 fC per 8 um2 device, 75
fC on each side of W from fifteen latches, which carry most of W's capacitance themselves. The
charge returns within 2 ns, but W has only OTA2's output behind it.

**Fix.** A switch between W and the latch inputs (wqp, wqn), opened by ckq before the latches'
clock rises. The kick stays on wqp and wqn (it moves them by about 0.1 V, common mode, and does
not move the thresholds: trip points within 0.05 unit at tt on the ladder). The switch's own
charge moved W by 11 mV with a 2u NMOS and 2u PMOS; the NMOS, which opens last, is now 1u: 3.1 to
3.9 mV over the corners in bq_quant.
