# cf1: the first layout left 23 of the 24 top plates unconnected

**What failed.** LVS found one cap_cmim on `a` and 23 top plates on nets of their own, and the
kit's DRC deck reported 24 MIM.e and 26 TM1.b errors at the straps.

**Cause.** The kit's cap_cmim generator puts the corner of its Metal5 plate, 0.6 um outside the
MIM, on the box, not the corner of the MIM. Every unit therefore sat 0.6 um up and to the right
of the grid that the straps were drawn on, so the straps ended 0.6 um short of the next unit's
TopMetal1 and inside the 0.6 um that MIM.e keeps clear.

**Fix.** Each unit is placed with its box 0.6 um down and to the left of its MIM corner. LVS
matches (25 devices, 6 ports) and the deck finds no violation.
