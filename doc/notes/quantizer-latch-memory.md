# quantizer: the latch remembered its last decision

**What failed.** A latch with ideal inputs near its threshold decided the opposite of its last
decision (StrongARM, SR set devices on the regenerating nodes: every decision toggled within
+-2.5 mV), or held its last decision until the input crossed by 1.5 to 3.7 mV (the triode-input
latch with its SR set devices on its outputs, or with buffers and 0.6 um set devices).

**Cause.** The node that regenerates carried a load whose capacitance depended on the stored
state. A set device's gate sits on (or, through a buffer's Miller capacitance, behind) the
latch output; whether its drain is at vdd or at 0 changes its channel charge as the output
moves, so the two outputs of the latch see different loads in the first nanosecond of a
decision, by an amount set by the previous decision. Every node of the latch itself was equal
before each decision (checked to 1e-10 V), so the memory came only through these loads.

**Fix.** The outputs drive two equal, small inverters whose state is the same at every
decision; the SR stage hangs behind them, with small set devices (0.3 um PMOS) and a weak
keeper. The memory fell to about +-0.5 to 1 mV (0.04 to 0.07 unit), near the simulator's own
resolution for a regenerating latch at reltol 1e-4.
