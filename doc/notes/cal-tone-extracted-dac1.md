# cal_tone: its element lookup did not match the extracted DAC1

**What failed.** cal_tone found element j's unit caps by their schematic instance names
(`XCP5`, `XCN5`). Since dac1 is simulated from its extracted layout, its caps are named `X81`,
`X85` and so on (read in the run's netlist), which the lookup does not match, so the bench
would stop with "cannot find element 5's two unit caps" before its core run. Its model side
also measured bare cap_cmim instances, not the cell.

**Cause.** Extraction keeps nets, not instance names.

**Fix.** The added 5% is placed between the contract's inner nodes of the element
(`xint1.xdac.bp5` to `topp`, `bn5` to `topn`), which both netlists keep. The model side is the
model bench's own die (element charges through the dac1 cell, Cf1, the biquad's caps, the
OTAs, the step and the latches of the run) in the model's own loop.
