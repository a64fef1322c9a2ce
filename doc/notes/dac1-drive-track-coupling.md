# dac1: the outermost drive tracks coupled into the spines

**What failed.** In the first drawn dac1 the row dac1_elem read 0.283 % at tt and 0.343 % at
ff_hot on the extracted netlist, against 0.2 %. Elements 0 and 16 delivered less charge than
the others. The extraction showed v0 coupling 0.574 fF into topn against 0.150 fF for vb0, and
vb16 0.548 fF into topp against 0.165 fF for v16. Every other pair was within 0.02 fF.

**Cause.** The 34 drive tracks (v and vb of each element) cross under the array in Metal2, in a
bundle from the n row's lower plate edge to the p row's upper one. The outermost tracks (v0 at
the bottom, vb16 at the top) lay 1.4 um inside the plate edge, and the extraction gives them a
fringe to the TopMetal1 spine and stubs just past that edge along their whole length. Their
partners one track further in are shielded by them, so the pair no longer cancels: v rises
while vb falls, and the difference lands on one summing node.

**Fix.** A vss track in Metal2 runs along each edge of the bundle (y = 14.45 and 33.7 um),
tied to the dummy ring's vss strap. v0 now couples 0.165 fF into topn and vb0 0.150 fF, and
the row reads 0.018 to 0.023 % at the four corners. What remains is the two end elements'
plates, which see one vss dummy beside them instead of a neighbour on their own spine
(0.951 against 0.974 fF of plate-to-spine coupling per unit).
