alongcal design review table
============================

Each finding of the alongcal design review (the plan's R1 to R13), of the second review of the
plan (cases 1 and 2, below the table) and of the review of the first cut (its findings F1 to F11
and the repairs 1.1 to 1.12 that answer them) has a row. "Covered" stands only where a test that runs in CI checks it; "pending" names the row of
``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - The correction's sign doubled the mismatch.
     - High
     - T[j] = -acc/(5 2^len) estimates e_j - e_ref.
     - Model test ``test_plus_five_percent_element_reads_plus_0050``; bench-script test
       ``test_fs2_estimate_sign_and_size``; engine tests ``test_plus_five_percent_element_reads_plus_0050``
       and ``test_flipped_demodulation_sign_fails`` in ``tests/test_engine.py``; row
       ``engine_bench`` (the RTL against ``model/engine.py`` on five streams) and fault
       ``demod_sign`` that must fail it (covered).
   * - R2
     - par could pair with the wrong code.
     - High
     - par_q is taken on the latches' clock beside the codes.
     - Row ``clk_contract`` (par_q is the par of its own period, every corner) and fault
       ``par_delay`` that must fail it (covered).
   * - R3
     - Reset or overload could lock the loop at +-15.
     - High
     - Reset clears every feedback capacitor and neutralises drives, clocks and latches.
     - mod_dc's stuck check (tested by ``test_mod_dc_fails_a_locked_stream``); row
       ``recovery`` (pending ``alongcal:spec:recovery``).
   * - R4
     - Each rotation stepped the input gain.
     - Medium
     - Gain factor in the engine; the model samples on the in-service set.
     - The gain factor bit for bit in row ``engine_bench`` and in
       ``test_gain_is_one_fifteenth_of_the_deviation`` (covered). The model applies both; a run
       without the gain factor (tt, seed 1, hs 1) read 77.8 dB against 78.6 dB, but the bench
       does not print that comparison (pending ``model``).
   * - R5
     - Dumps in reset or overload were stored.
     - Medium
     - Discard rules in the engine.
     - Row ``engine_bench``: its cases ``overload`` (60 periods at 1.1 FS, and an element at
       +15% whose dumps are all discarded) and ``reset_mid`` (reset inside a dump) (covered).
   * - R6
     - The CMFB resistor did not scale with hs.
     - High
     - The ota switches its rppd resistor by hs (R at hs 1, about 2.4 R at hs 0, set by the
       measured Gm and pole; doc/notes/ota-settling-slew.md).
     - Rows ``ota1_gain`` and ``int1_settle_ls`` at hs 0 (covered).
   * - R7
     - Phase margin was budgeted in ph2 only.
     - High
     - ph1 sets the non-dominant pole.
     - Rows ``pm_ota1``, ``pm_ota2`` judge the worse of ph1 and ph2 (covered).
   * - R8
     - int1_step could clip and pass.
     - Medium
     - Preset, then a 0.5 V step; the figure fails off 2%.
     - Fault ``half_cf1`` (schematic and layout) must fail ``int1_settle_hs`` (covered).
   * - R9
     - Full scale was ambiguous for mod_dc.
     - Medium
     - xin of the 0.8 V differential peak; a stuck stream fails.
     - ``test_mod_dc_error_against_half_scale`` (covered); the row is pending
       ``alongcal:spec:mod_dc``.
   * - R10
     - The noise budget was optimistic.
     - Medium
     - ota1_ac prints OTA1's noise from .noise, an estimate; the model takes its sampled
       thermal noise per die from the same kind of deck.
     - The model bench's rows: ``sndr`` 76.3 to 80.9 dB over 80 samples, missed (pending
       ``alongcal:spec:sndr`` and ``ota1-noise``).
   * - R11
     - The run budget did not fit.
     - High
     - Fewer devices, edge clusters, breakpoints, looser chgtol and abstol.
     - The README's run-time table; pending ``whole-core-runtime``.
   * - R12
     - bias_start could pass with a dead generator.
     - High
     - Ratio against a copy forced on; 0 while the start-up leg conducts.
     - Fault ``no_startup`` must fail ``bias_start`` (covered).
   * - R13
     - The unit was labelled FS/15.
     - Low
     - A unit is Vref/15.
     - The implementation contract and the model (covered by reading).
   * - Case 1
     - ovl rose on valid inputs.
     - Medium
     - ovl only on a run of more than 8 codes at +-15.
     - Row ``engine_bench`` compares ovl on every code, with no ovl in the sine and DC cases
       (covered).
   * - Case 2
     - clk_d did not leave the core.
     - Medium
     - clk_d is a top port; the engine moves cal_sel at the clk_d fall.
     - Top level (covered by reading); cal_sel from flops on the clk_d fall, compared after
       every fall in row ``engine_bench``, and its 20 ns budget after the fall in row
       ``engine_setup`` (covered).
   * - 1.1, F1
     - The whole core never ran through.
     - High
     - par_q from a flop-like latch, no decision in reset, precharged latches, static reset
       latches in clkgen, edge clusters with breakpoints.
     - The loop runs (doc/notes/whole-core-solver.md, six recorded attempts) but still stops
       at random; pending ``alongcal:spec:mod_dc`` ('tool:'), stand-in row ``mod_dc_short``.
   * - 1.2, F2, F8
     - The whole core cost 11 to 39 s a period.
     - High
     - 1,104 MOS; chgtol and abstol loosened.
     - About 6 s a period; pending ``whole-core-runtime``.
   * - 1.3, F3
     - Latch kickback collapsed W.
     - High
     - A sampling switch between W and the latches; inputs always on vss.
     - Rows ``bq_quant_ones`` and ``bq_quant_cm`` at both speeds, every corner (covered).
   * - 1.4, F4
     - A stopped run printed a passing power.
     - High
     - Figures only from a run that reached its end.
     - ``test_short_run_fails``, ``test_garbled_file_fails``, ``test_missing_file_fails``
       (covered).
   * - 1.5, F5
     - Benches loaded blocks with ideal parts.
     - Medium
     - 50 fF wire loads in the levels and the OTA benches; ota, dac1 and cf1 drawn and
       simulated extracted; ota1_ac and int1_loop load OTA1 with the drawn cf1 and 17 kit units.
     - Rows ``ota1_gain``, ``int1_settle_hs``, ``int1_settle_ls``, ``pm_ota1`` on the extracted
       first-integrator cells (covered). The biquad's ph1 load in int1_loop is still an ideal
       0.5 pF.
   * - 1.6, F6
     - Settling margin was thin.
     - High
     - OTA slew doubled, R retuned.
     - Row ``int1_settle_hs`` with wire loads (covered).
   * - 1.7, F6
     - Noise margin was thin.
     - High
     - Wider input pair.
     - Pending ``ota1-noise``.
   * - 1.8
     - The scripts had no tests.
     - Medium
     - Tests under ``tests/`` with cases in ``tests/cases/``; the model's tests run ``run``.
     - ``make test`` (covered).
   * - 1.9
     - CI named the lock.
     - Low
     - signoff run compares the lock.
     - ``.ci/run`` (covered).
   * - 1.10
     - The review table was elsewhere.
     - Low
     - This table.
     - (covered by reading)
   * - 1.11
     - Documents did not name their runs.
     - Low
     - Figures name their runs.
     - README and notes (covered by reading).
   * - F7
     - The leaf schematics were written by a program.
     - Medium
     - Redraw each leaf cell as a drawing, slices as cells of their own.
     - clkgen, elemmux's slices, latch, ladder, dac2, ota, passgate and inv are drawn; bias,
       bootsw, cf1, dac1 and tgate are not (pending ``drawings``).
   * - F10
     - The discard bound threw away the +5% test element.
     - Medium
     - Bound at 10% of a unit.
     - Row ``engine_bench``, case ``plus_five`` (the +5% element measured and kept), and the
       model's self-check (+0.0499 units) (covered).
   * - F11
     - A layout fault that no check sees.
     - Medium
     - A Cf1 unit left unconnected in the layout.
     - Fault ``cf1_open_unit`` must fail row ``cf1_ratio`` of the drawn cf1's configuration
       (covered); fault ``half_cf1`` now halves the drawn Cf1 too.
   * - 1.12, F9
     - No bench showed the CM loops stable.
     - High
     - CM loop opened at the ota's node y; the CM loop compensated.
     - Rows ``pm_cm1`` and ``pm_cm2`` (covered).

Second review of the plan
-------------------------

The second review read the alongcal architecture and the specification; nothing was simulated
there. Each case was checked here with the shortest run that shows it.

**Case 1. The overload flag rises on valid inputs.** The plan's engine raises ``ovl`` when
``|y| = 15`` on 4 of 8 codes. Run: the model's ideal loop (``model/alongcal_model.py``), DC inputs
ramped in over 2,000 periods, 16,000 periods read after the ramp. Windows of 8 codes with four or
more at ``|y| = 15``: none at 0.5 and 0.8 FS, 699 at 0.85 FS, 10,553 at 0.92 FS, 13,973 at
0.93 FS. The longest unbroken run of ``|y| = 15`` was 5 at 0.93 FS. The engine takes a run of
more than 8.

**Case 2. The engine's sampling clock did not leave the core.** ``clk_d`` is a top port of
``alongcal``. The engine samples ``d`` and ``par_q`` on its rising edge and changes ``cal_sel``
only on its falling edge, in the gap before ph1, so elemmux holds no copy of j and no drive
changes mid-phase (the implementation contract, section 4).
