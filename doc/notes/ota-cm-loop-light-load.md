# ota: the output CM loop oscillated with no load on the outputs (int1_step)

**What failed.** int1_step printed 1e6: after the reset, in ph1, both summing nodes and both
outputs swung together between 0.1 V and 1.2 V (int1 alone, no biquad on OTA1's outputs). A
bench with the ota and Cf1 alone, a 10 ns common-mode kick and 0, 0.1 or 0.5 pF per output
showed a lasting common-mode oscillation at 0 and 0.1 pF at tt and ff_hot, both speeds.

**Cause.** In that version the CM loop drove every output source (40u/2u each) from the diode
MY: about 0.5 pF at y, a pole near 12 MHz. With the summing node floating on Cf1, the output
common mode sees almost no capacitance, and the loop's crossover (about G_cm / C_out) rose far
above that pole.

**Fix.** Three quarters of each output source (MFP/MFN, on yf) are set by a replica of M5 (MTF
into MYF) outside the loop; the loop drives only a small source (MCP/MCN, 10u/0.5u) from a small
diode MY, so the pole at y sits above the crossover even with no load. The same kick test now
settles at every corner and both speeds for 0, 0.1 and 0.5 pF; int1_step passes at all four
corners.
