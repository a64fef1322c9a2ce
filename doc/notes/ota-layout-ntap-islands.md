# ota layout: side well taps reached vdd only through the well (LVS)

**What failed.** LVS refused MT's second and third pieces: their sources reached vdd only
through the well or substrate.

**Cause.** The vertical ntap strips at the cell's sides carry the vdd of the output columns
(MFP, MFN and the tail pieces), and the top ntap carries that of the bias row. The strips met
only in the n-well, which the kit's LVS does not count as a connection.

**Fix.** Metal1 joins each side strip to the top strip at the upper corners.
