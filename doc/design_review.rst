alongcal: cases from the second review of the plan
===================================================

The second review read the alongcal architecture and the specification; nothing was
simulated there. Each case below was checked here with the shortest run that shows it, and is
entered because it held for the plan. The project's review table (``doc/review.md``) names
the test or pending row that carries each one on.

1. The overload flag rises on valid inputs
------------------------------------------

The plan's engine (the alongcal architecture, section 5) raises ``ovl`` when ``|y| = 15`` on 4
of 8 codes, discards every dump during which it rose, and suggests that the system pulse
``rstn`` on it. At a valid DC input of 0.92 FS the mean code is 13.8, so at least 40% of the
odd codes are 15 and some windows of 8 hold four of them.

Run: the model's ideal loop (``model/alongcal_model.py``), DC inputs ramped in over 2,000
periods, 16,000 periods read after the ramp. Windows of 8 codes with four or more at
``|y| = 15``: none at 0.5 and 0.8 FS, 699 at 0.85 FS, 10,553 at 0.92 FS, 13,973 at 0.93 FS.
The longest unbroken run of ``|y| = 15`` was 1 at 0.8 FS, 2 at 0.85 and 0.9 FS, 4 at 0.92 FS
and 5 at 0.93 FS. The case holds: with the plan's rule calibration would never finish for
inputs above about 0.85 FS, and a system that pulses reset on ``ovl`` would keep resetting a
healthy converter.

Rule for the engine (not built yet; on the pending list): ``ovl`` rises only on an unbroken
run of ``|y| = 15`` longer than any seen with stable inputs up to 0.93 FS. The ideal loop
shows at most 5; the engine takes a run of more than 8, to be confirmed on the full model with
its non-idealities before the engine is frozen. The locked state of design review R3 (``±15``
alternating) is an unbroken run and is still caught.

2. The engine's sampling clock did not leave the core
-----------------------------------------------------

The plan has the engine sample ``d`` and ``par_q`` on the rising edge of ``clk_d`` but gave
the core no such port, and the engine only a ``clk`` port that would naturally be wired to the
external clock, whose rising edge here starts ph1, one half period before the ph1 fall at
which ``d`` and ``par_q`` change. An engine clocked by ``clk_d`` would also change ``cal_sel``
in ph2, which the plan's element rule forbade. The case holds for the plan.

Fixed in the core: ``clk_d`` is a top port of ``alongcal`` (clkgen makes it, ph2 delayed;
the implementation contract ``doc/design.md``, Clocking); ``cal_sel`` may change in ph2 and
elemmux holds it from the ph1 fall until the next ph1, so no drive changes mid-phase. Not
built yet (pending): the engine itself, clocked by ``clk_d``, and a simulation of the engine
with the core's timing.
