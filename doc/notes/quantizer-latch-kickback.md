# quantizer: latch kickback on the ladder taps bent the outer thresholds

**What failed.** Three latch designs in turn, each on the bare ladder string (7.5 kohm Thevenin at
tap 14, about 0.1 pF on a tap, no decoupling):
1. Double-pair StrongARM, strong clocked tail, inputs 2 um x 2 um. At tt the outer thresholds were
   off by more than one unit (latch 14 fired at W = 13; latch 0 had not fired at W = -13).
2. The triode-input (Lewis-Gray) form of the double-pair comparator. Its thresholds were within
   0.25 unit at the nominal corner, but with the kit's mismatch on, the offsets of 32 latches were
   spread over more than +-100 mV, with inputs of 4 um x 1 um and also with four times larger
   cross-coupled devices.
3. StrongARM with a weak tail (offsets 4 to 5 mV rms on ideal references). On the ladder its
   outer thresholds were pulled in by about half (latch 14 fired near W = 7.5).

**Cause.** (1, 3) Each decision builds the input devices' channels: about 25 fC from a 4 um2
device at 0.69 V with a strong tail, a few fC and the tail's swing through the gate capacitance
with a weak one. The bare taps dropped by tens to hundreds of mV (tp14 from 0.694 V to 0.41 V in
design 1) while the decision was being made, and the high and low taps of one latch drop by
different amounts. Decoupling of 1 pF a tap directly on the string changed nothing measurable.
(2) In triode the input conductances barely move the drain nodes, so the cross pair's own
mismatch, referred to the input, is multiplied by a large factor: no kick, but no accuracy.

**Fix.** Two parts.
- The ladder exports its even taps (the comparator thresholds) through 100 kohm onto a 6 pF
  PMOS gate capacitor each; the odd taps (DAC2's levels) stay on the bare string. A decision's
  charge now comes from 6 pF, the DC value is the string's, and DAC2's 100 fC steps do not reach
  the capacitors. On the way: 8 pF NMOS capacitors (inversion) leaked 6 nA at tt and 50 nA at
  ff_hot each and shifted vcm by 1.7 mV; the PMOS ones (well and diffusions on vss, depletion)
  leak 0.01 / 0.1 nA. With 12 kohm instead of 100 kohm, the charge stored on the capacitors
  flowed back into the DAC2 taps and DAC2 was off by 0.5 to 1% 100 ns after a step.
- The latches decide inside ph1 (ckq rises 9 to 14 ns after ph1, falls with ph1), where the
  biquad holds W(n) in its closed loop, instead of in the ph1-ph2 gap where W floats. The latch
  is a StrongARM with a 0.6 um x 1 um tail and 6 um x 1 um inputs.
Result at tt (quant_dev): every trip point within 0.3 unit of its threshold (the ramp's step is
0.3 unit); DAC2 0.17% from its final value 100 ns after a full-scale step.
