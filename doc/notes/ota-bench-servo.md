# ota benches: the DC loop of the first AC bench latched both outputs at vdd

**What failed.** The first design bench closed the loop at DC by feeding each output, shifted
down by vcm - vcmi, back to the opposite input through a 1 MH inductor. The operating point came
out with both outputs at vdd, the tail off and the gain at -110 dB.

**Cause.** That path fed the output common mode back to the input common mode with positive
sign: outputs up, inputs up, PMOS pair off, M5 off, outputs further up.

**Fix.** The DC path feeds back only the differential output and holds the summing-node common
mode at vcmi (B sources behind the inductors); ota1_ac, int1_loop and bq_loop all use it, and
each checks the output common mode before it prints its figure.
