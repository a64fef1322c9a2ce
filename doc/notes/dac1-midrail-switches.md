# dac1: mid-rail switches at minimum length did not conduct at ss_cold

**What failed.** The first sizing of the bottom-plate switches used L = 0.13 um. A transmission
gate of 2 um a side at L 0.13 um measured 70 kohm at 0.55 V and 34 kohm at 0.6 V at ss_cold
(1.08 V, -40 C), against 2.4 kohm at tt; a lone NMOS at 0.6 V measured 0.93 Mohm. The input bus
(0.2 to 1.0 V) and vcm (0.6 V) sit exactly there.

**Cause.** The kit's lv devices have a higher threshold at the shortest length; at 1.08 V and
-40 C neither device of the gate is far above threshold at mid-rail. At L 0.3 um the same gate
measured 13 kohm worst (0.6 V) and at L 0.5 um 10.5 kohm.

**Fix.** Every mid-rail switch in dac1 and cf1 is at L 0.3 um (NMOS on rbp at L 0.5 um): the
input-bus gates (4 um a side) are 6.5 kohm worst at ss_cold, 0.65 ns on a unit cap; the vcm rail
switches and the single-device rb switches settle in 1 to 3 ns. Logic and the reference, top-plate
and bootstrapped switches, which see full gate drive, stay at 0.13 um. Measured with int1_dev
(switch survey, since replaced by the bench's present modes).
