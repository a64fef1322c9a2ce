# alongcal: the project's review table

One row per finding of the design review of the plan (the alongcal design review, R1 to R13)
and per case of the second review (`doc/design_review.rst`), naming the test or run that
covers it here, or the pending row that holds it until the part it needs is built. "Covered"
means the named test runs in CI; "pending" means it does not run yet and stands in
`signoff/pending`.

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 correction sign | T[j] = -acc/(5·2^len) estimates e_j - e_ref; correction y + sum d_i T_i | the model seed's test `test_plus_five_percent_element_reads_plus_0050` (a +5% element reads +0.050, sign included); cal_tone prints both estimates with their signs and checks that par_q alternates | partly covered; the RTL bench against the model and the planted sign-flip patch wait for the engine (pending `engine`) |
| R2 par with its code | a sixteenth latch holds par beside the codes; the engine samples both on one named edge | the quantizer's par latch (par_q); cal_tone demodulates with the core's own par_q | the par latch is built and cal_tone reads par_q, but the whole core does not yet run its 320 periods (pending `alongcal:spec:cal_tone`); the planted one-period par_q delay: pending `fault-par-delay` |
| R3 reset and overload lock | reset clears Cf1, CfA/B, C1, C2 and neutralises drives, clocks and latches; mod_dc fails a stuck stream; a recovery run | mod_dc's stuck check and its printed peak \|I1\| and fs/2 amplitude; the project's row `recovery` (reset released into 0.9 FS, then 0.5 FS) | the benches and the reset scheme are built; mod_dc and recovery do not yet run through on the whole core (pending `alongcal:spec:mod_dc`, `alongcal:spec:recovery`); the reset itself is checked block by block by int1_step (from reset) and the biquad's design bench; the overload flag is the engine's (pending `engine`) |
| R4 gain step on rotation | the engine's gain factor 1 + (T[j] - mean T)/15; the model samples the input on the in-service set | the model seed samples the input on the in-service set (`alongcal_model.run`) | pending `model`, `engine`: the run with a rotation inside the FFT window comes with the full model |
| R5 dumps in reset or overload | discard the first dump, dumps with ovl, \|T\| over 2%; done after 16 valid dumps | — | pending `engine` (the RTL bench with an overload burst and a reset mid-dump) |
| R6 CMFB resistor and hs | ota switches its rppd resistor R / 4R by hs; OTA2 >= 40 dB | ota1_gain and int1_settle_ls at hs 0; bq_loop prints OTA2's DC gain | covered; STF(-1) from the simulated biquad comes with the model (pending `model`) |
| R7 phase margin in both phases | ph1 sets the non-dominant pole | int1_loop and bq_loop print pm_deg for ph1 and for ph2 and judge the worse | covered |
| R8 int1_step could clip | preset to -0.25 V, then a 0.5 V full-scale DAC step; fail when the step is off by over 2% | int1_step's own guard (prints 1e6) | covered, with the planted patch `tests/faults/half_cf1.patch` (fault `half_cf1`, which must fail int1_settle_hs) |
| R9 full scale for mod_dc | xin of the 0.8 V peak; a stuck stream fails | mod_dc (xin as a fraction of 0.8 V differential; stuck check) | built; not yet measured (pending `alongcal:spec:mod_dc`) |
| R10 noise budget | the model prints its noise terms from .noise at each corner | — | pending `model` |
| R11 run budget | measure the whole modulator's cost; cal_tone 64 + 256 cycles with a Hann window; one model run for both speeds | the README's table of run times per bench from the CI run; the whole core's cost measured (devices, periods a minute at ss_hot, `doc/notes/whole-core-solver.md`); cal_tone as specified | measured: the whole core does not yet fit the budget (pending `alongcal:spec:mod_dc`); the model run pending `model` |
| R12 bias_start with a dead generator | ratio against a copy forced on; 0 when the start-up leg still conducts; hs 1, 0, 1 | bias_ramp | covered, with the planted patch `tests/faults/no_startup.patch` (fault `no_startup`, which must fail bias_start) |
| R13 unit label | a unit is Vref/15 | the implementation contract (`doc/design.md`) and the model use Vref/15 at the input and Vref/60 inside | covered |
| second review 1: ovl on valid inputs | ovl only on an unbroken run of \|y\| = 15 longer than any seen up to 0.93 FS | the model run in `doc/design_review.rst` (at most 5 in the ideal loop) | pending `engine` (the rule is written into the engine's description) |
| second review 2: clk_d leaves the core | clk_d a core port and the engine's clock; cal_sel may change in ph2 | `alongcal` top ports (clk_d); elemmux holds cal_sel from the ph1 fall | fixed in the core; the engine with the core's timing is pending `engine` |
