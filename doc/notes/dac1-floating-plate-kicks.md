# dac1: switch charge kicked the floating plates when the drives moved between phases

**What failed.** Between the ph1 fall and the ph2 rise the top plates and dac1's rails float
while the drives v<e> move (first to the previous code, then to the new one, 5 ns later). In the
first cut (rb switches 4 um) fifteen elements changing rail at once kicked the n-half bottom plates
down by 0.2 V and topn down to 0.085 V at tt and 0.031 V at ff_hot (int1_dev, mode 0, the preset
period). A plate pushed below about -0.3 V would let the top-plate NMOS to vcmi conduct and lose
sampled charge.

**Cause.** Each half has one transmission gate to its bus rail and a single device to its rb rail:
an NMOS on rbp (vcm or vrefn), a PMOS on rbn (vcm or vrefp). When v moves, their channel charge is
not balanced by a partner of the other type, and with the top plates floating the plates' capacitance
to ground is small, so the charge shows as large voltage steps (p halves up, n halves down).

**Fix.** The rb switches went down to 2 um (NMOS 2u/0.5u, PMOS 2u/0.3u; still 1.7 and 2.3 ns on a
unit cap at ss_cold). The same case now keeps topn at or above 0.11 V in the gaps at tt and 0.08 V
at ff_hot, topp within 0.15 to 0.81 V; the lowest top-plate voltage of the run is the summing
node's own dip at the ph2 edge (0.10 V). The charge itself is conserved in all of it: the step and
the preset land where the capacitor ratios put them.
