# ota layout: the extracted cell had 239 MOS and 56 rppd against 35 and 10

**What failed.** The extracted netlist that the modulator simulates held 239 MOS and 56 rppd
instances for one OTA (1,080 capacitors, 137 nets), against 35 MOS and 10 rppd in the
schematic. Each instance is evaluated at every Newton step of the modulator's transients.

**Cause.** Magic extracts each gate finger as its own MOS instance, and each rppd bar as its
own resistor, and the sign-off extraction merges neither. RC, RP and the four 29 um CM sense
resistors were chains of bars joined in Metal1 (52 bars for six resistors). The generator's
nf does not change the MOS count, because one generated `w 5 nf 4` device alone extracts as
four instances, and the first cut was already drawn in generated multi-finger units.

**Fix.** Every resistor is one piece of poly: RC, RP and the CM sense resistors are the
generator's snakes (`ota-layout-rppd-snake.md`), RA1, RA2, RB1 and RB2 single bars. The
extraction now holds 10 rppd, 442 capacitors and 45 nets.

**Fix, fingers.** The MOS count follows the schematic's fingers: its ng and m add up to 235
(M1 and M2 32 each, MT 38, MQP and MQN 16 each, MFP and MFN 12 each), and the NMOS rows add four
dummies. The netlist that the modulator simulates is Magic's own extraction with parallel
devices merged (`ext2spice merge aggressive`, layout/pex.tcl): 36 MOS with their multipliers,
10 rppd and 515 capacitors, matched to the schematic by the sign-off's LVS.
