# clkgen: the divider toggled twice in some periods

**What failed.** clk_dev showed par changing at the ph2 rise as well as at the ph2 fall in some
periods (par 1 in ph1 and 0 in ph2 of the same period, the alternation shifted by one period
after it), at tt and ff_hot. It came and went with the simulator's maximum time step (present
at 20 ns, absent at 0.2 ns) and with small changes elsewhere in the cell.

**Cause.** Both flops were transmission-gate master-slave flops whose master and slave were
clocked by ph2 and its inverse one inverter apart. At the ph2 rise the master opens through its
PMOS (on the earlier inverse clock) while the slave is still open through its PMOS (on the later
one): a race through both latches, which a large time step, solving the whole edge cascade in one
step, let through. The held nodes also carried only a few fF, so a flip there moved less charge
than ngspice's step control looks at (chgtol 1e-14 C).

**Fix.** The slaves are opened by their own window, fsl = (not fck) and (ph2 delayed by the
5 ns RC): they open one gate after the masters close at the ph2 fall and shut about 5 ns later,
about 170 ns before the masters reopen. Each held node carries 20 fF (an NMOS gate, 1.5 um x
1 um). par now changes 1.9 ns after the ph2 fall and 3.8 ns before the ph1 rise at tt (1.3 / 3.3
ns at ff_hot); clk_dev passes at all four corners with 2 ns and with 20 ns maximum steps.
A first try, slaves opened by NOR(ph2 core, fck), made it worse and was dropped.
