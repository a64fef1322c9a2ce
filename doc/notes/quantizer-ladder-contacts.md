# quantizer: the long ladder resistors moved the tap span by 1.7% at ss_hot

**What failed.** With the outer strings as single rppd of 45, 22 and 23 R and the tap gaps as
1u x 2.44u units, DAC2's full-scale output was 0.1966 V instead of 0.2000 V at ss_hot (1.7%),
and every threshold was compressed by the same ratio.

**Cause.** A rppd's contact resistance (35 ohm um a contact) does not scale with its length and
has a different temperature coefficient (-950 ppm/K against +170 ppm/K for the body) and no
corner spread. It was 10% of a 1u unit and 0.2% of a long resistor, so the ratio of the tap span
to the whole string moved with the corner's sheet resistance and with temperature.

**Fix.** Tap-gap units of 8u x 21.2u (contacts 1.3% of R); the long resistors stay 1u wide. The
span is within 0.11% at every corner (ladder alone, DC).
