# quantizer: the latch remembered its last decision

**What failed.** A latch on ideal inputs near its threshold decided the opposite of its last
decision within +-2.5 mV (StrongARM with its SR set devices on the regenerating outputs), or held
its last decision until the input had crossed by 1.5 to 3.7 mV (later versions with set devices
on the outputs, or behind buffers but 0.6 um wide).

**Cause.** The regenerating nodes carried a load whose capacitance depended on the stored state:
a set device's gate sits on (or, through a buffer's Miller capacitance, just behind) the latch
output, and whether its drain is at vdd or at 0 changes its channel charge as the output moves.
Every node of the latch core itself was equal before each decision (checked to 1e-10 V), so the
memory came only through these loads.

**Fix.** The outputs drive two equal inverters (0.3 um NMOS, 0.2 um PMOS), whose state is the same
at every decision; the SR stage hangs behind them with 0.3 um set devices and a weak keeper. With
the final latch, a latch preset by +-20 mV still follows a 1 mV input of the other sign (tt and
ss_cold): the memory is under +-1 mV, 0.07 unit.
