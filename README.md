# alongcal

alongcal is a hard IP block for audio-band data acquisition: a second-order, 16-level (4-bit)
switched-capacitor delta-sigma modulator in IHP SG13G2 on the 1.2 V MOS devices, which measures
the mismatch of its own feedback DAC while it converts and cancels it in the digital domain
(the technique of "A second-order multi-bit ΣΔ modulator with on-line calibration and digital
correction of the digital-to-analog converter mismatches", Analog Integrated Circuits and
Signal Processing, 2010). It works from 1.08 to 1.32 V and -40 to 125 C, full scale 1.6 V
peak-to-peak differential, at 2.56 MHz with a 20 kHz band (pin `hs` = 1) or 640 kHz with a
5 kHz band at a quarter of the bias current (`hs` = 0).

Every block of the modulator is on transistors, the first integrator's OTA, feedback DAC and
feedback capacitor are drawn in Magic and simulated from their extracted layouts, the Python
model gives SNDR and SFDR at every corner over 20 mismatch seeds, and the SystemVerilog
calibration engine passes its bench and closes timing through the kit's stock OpenROAD flow.
The whole modulator runs its loop on transistors, but its long runs stop at random in the
machine's ngspice, so the whole-core rows stand on the pending list with a 'tool:' reason and a
64-period run stands in at typical. SNDR misses its 78 dB by up to 1.7 dB, set by OTA1's sampled
thermal noise. The datasheet is `doc/datasheet.md`; what is not met or not built is in
`signoff/pending`.

## Block diagram

```
            +--------+  busp/busn  +-----------------------+  I1  +------------------+  W  +----------------------+
 inp,inn -->| bootsw |------------>| dac1 (17 x 2 Cu)      |----->| biquad           |---->| W sampling switch    |--> d[14:0]
            +--------+             | int1: ota + cf1       |      | ota2, C1, C2I/Y, |     | 15 latches (hi, lo)  |
 vrefp,vrefn --------------------->| elemmux <- lo, cal    |      | CfA/B            |<----| DAC2, ladder (taps)  |
                                   +-----------------------+      +------------------+ dac +----------------------+
 clk, rstn --> clkgen: ph1 ph1e ph2 par ph1p0/1 ph2p0/1 rst ckq clk_d par_q          ^ vcm, vcmi, taps  |
 hs -------> bias: ib1 (OTA1), ib2 (OTA2), x4 legs                                   +------------------+

 d[14:0], par_q, clk_d --> calibration engine (rtl/): demodulation at fs/2, table, correction --> y_corr, cal_sel --> cal0..cal15
```

Top ports of the analog core: `vdd vss inp inn vrefp vrefn clk hs rstn cal0..cal15 d0..d14 par_q
clk_d`; the engine's ports are in the datasheet. The implementation contract (cell ports,
clocking, element rule, wire loads, model, engine) is `doc/design.md`.

## Results

From the CI run of 2026-12-20, 16:46 UTC (`.ci/run` in a fresh clone with an empty HOME,
`signoff run signoff/alongcal.toml` after the drawn cells' own configurations). The first
integrator's ota, dac1 and cf1 are simulated from their extracted layouts, every other cell from
its schematic with the wire-load estimates of the implementation contract. "Worst" is the worst
of the four corners (tt; ss_hot, 1.08 V, 125 C; ss_cold, 1.08 V, -40 C; ff_hot, 1.32 V, 125 C),
both speeds, and for the model 20 mismatch seeds each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain, both speeds, extracted | at least 50 | 56.52 | dB | ss_hot hs=0 | 56.52 | 64.74 | met |
| First integrator settling, high speed, extracted | at most 160 | 116.5 | ns | ss_hot hs=1 | 71.7 | 116.5 | met |
| First integrator settling, low speed, extracted | at most 640 | 499.2 | ns | ss_cold hs=0 | 186.3 | 499.2 | met |
| OTA1 phase margin, both phases | at least 60 | 65.31 | deg | ss_cold hs=1 | 65.31 | 76.11 | met |
| OTA2 phase margin, both phases | at least 60 | 83.23 | deg | ss_cold hs=1 | 83.23 | 86.39 | met |
| OTA1 output common-mode loop phase margin | at least 60 | 77.80 | deg | tt hs=0 | 77.80 | 80.30 | met |
| OTA2 output common-mode loop phase margin | at least 60 | 71.30 | deg | ff_hot hs=0 | 71.30 | 74.28 | met |
| Bias start-up ratio | 0.95 to 1.05 | 1.0001 | ratio | ss_cold hs=0 | 1 | 1.0001 | met |
| SNDR, 20 kHz band, calibrated (model) | at least 78 | 76.39 | dB | ff_hot seed 12 | 76.39 | 80.80 | missed, pending |
| SFDR, 20 kHz band, calibrated (model) | at least 84 | 88.46 | dB | ff_hot seed 12 | 88.46 | 97.91 | met |
| SFDR, 20 kHz band, uncalibrated (model) | printed | | dB | | 72.95 | 90.95 | printed |
| Calibration engine against the model, every output (Icarus) | 0 | 0 | count | | | | met |
| Calibration engine, unknown outputs after reset | 0 | 0 | count | | | | met |
| Calibration engine, routing violations | 0 | 0 | count | | | | met |
| Calibration engine, setup slack, slow corner, 5% derate | at least 0 | 9.246 | ns | | | | met |
| Calibration engine, hold slack, fast corner, 5% derate | at least 0 | 0.126 | ns | | | | met |
| Whole modulator, 200 cycles: DC error | at most 1 | | %FS | | | | not measured: the runs stop in ngspice or run out of time |
| Power at typical, high speed | at most 0.3 | | mW | | | | not measured, as above |
| Power at typical, low speed | at most 0.15 | | mW | | | | not measured, as above |
| fs/2 estimate of a 5% element against the model | at most 0.5 | | %unit | | | | not measured, as above |
| Biquad driving the real quantizer: ones against the ideal (project row) | 0 | 0 | count | every corner | 0 | 0 | met |
| Biquad driving the real quantizer: W common-mode move (project row) | at most 10 | 3.82 | mV | ss_hot hs=0 | 2.82 | 3.82 | met |
| clkgen against its contract (project row) | 0 | 0 | count | every corner | 0 | 0 | met |
| DAC1 element charge before calibration, 20 seeds, tt (project row) | at most 1 | 0.271 | % | seed 11 | 0.106 | 0.271 | met |
| OTA1 input offset, 20 seeds, tt (project row) | at most 5 | 3.30 | mV | hs=0 seed 20 | | | met |
| Recovery from 0.9 FS to 0.5 FS (project row) | at least 1 | | flag | | | | not measured, as above |

The stretch rows of the same run: SNDR in the 5 kHz band 76.10 to 80.50 dB against 81 (missed),
SFDR after calibration in the 20 kHz band 88.46 to 97.91 dB against 90 (2 of 80 samples under),
in the 5 kHz band 91.79 to 97.22 dB against 90 (met). Every drawn cell's configuration ended
SIGNOFF PASS in the same CI run (ota_gain, dac1_elem, cf1_ratio with its layout fault).

The whole modulator's loop works on transistors. Five of the six 64-period stand-in runs
(mod_dc_short, tt) reached their end in that CI run, each with the exact mean code:

| case | mean code | against | error | power |
|---|---|---|---|---|
| hs 1, xin -0.5 | -7.500 | -7.5 | 0.00 %FS | 0.2046 mW |
| hs 1, xin 0 | 0.000 | 0 | 0.00 %FS | 0.2030 mW |
| hs 1, xin +0.5 | +7.500 | +7.5 | 0.00 %FS | 0.2008 mW |
| hs 0, xin -0.5 | -7.500 | -7.5 | 0.00 %FS | 0.0626 mW |
| hs 0, xin 0 | 0.000 | 0 | 0.00 %FS | 0.0623 mW |

The sixth (hs 0, xin +0.5) stopped in ngspice at 13.3 us. The 221-period mod_dc runs, cal_tone
and recovery stopped in ngspice or were cut at their 10 minutes (5 since); at about 12.6 s a period with
eight runs at once (`rusage` of the hs 1, xin +0.5 stand-in: 68 periods, 12,656 accepted and
1,952 rejected timepoints, 68,987 Newton iterations, 860 s) a full mod_dc run would need 46
minutes, so those rows stand pending (`doc/notes/whole-core-solver.md`). The whole core has
1,104 MOS, 73 rppd and 140 cap_cmim on its schematics (`tools/devcount.py alongcal`).

Run times in the same CI run (wall time of one run from its folder's files; signoff runs eight
at a time):

| bench | runs | longest | median |
|---|---|---|---|
| ota1_ac | 8 | under 1 s | under 1 s |
| int1_loop | 8 | 6 s | 5 s |
| bq_loop | 8 | 9 s | 7 s |
| bias_ramp | 8 | 23 s | 22 s |
| int1_step | 8 | 60 s | 49 s |
| kit | 4 | under 1 s | under 1 s |
| clk_dev | 4 | 194 s | 161 s |
| bq_quant | 8 | 265 s | 241 s |
| ota1_dc | 40 | under 1 s | under 1 s |
| dac1_charge | 20 | 74 s | 34 s |
| model | 80 | 191 s | 53 s |
| engine_tb | 1 | 72 s | 72 s |
| mod_dc_short | 6 | 926 s | 881 s |
| mod_dc, cal_tone, recovery | 29 | cut at 10 minutes (5 since) | |

The engine's flow ran beside the tests before the sign-off run and took about 6 minutes on all
cores. The spec check took 3,709 s. Four of the five planted faults (no_startup, par_delay,
half_cf1, demod_sign) failed their rows, as they must. The fifth, dac1_element_large, was then
aimed at the model's sfdr row, which signoff reran one sample at a time: its first 31 of 80
samples all failed (sfdr 44 dB at tt, seed 1), and the run was stopped at 18:18 UTC because it
would have taken the CI run past two hours. The fault now fails the row dac1_mismatch (signoff's fault
run in a fresh clone of the final tree: 20 of 20 samples at 18.7 to 19.0 %, against 1 %), and
the whole-core runs are cut at 5 minutes; that final tree has not had a complete CI run.

## Use

The project needs `signoff`, the sign-off tool of these machines (on PATH), with ngspice,
xschem, Magic, netgen, Icarus, the stock OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2
kit under `$PDK_ROOT`. signoff's last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

    make          # netlist the cells and run the whole modulator at typical (mod_dc_short)
    make flow     # the calibration engine through the kit's stock OpenROAD flow (minutes); make test runs it
    make test     # the tests, the drawn cells' sign-off and the whole sign-off run (what CI runs)

Outside CI: `make crossed` runs each block's shortest bench at the crossed corners,
`make mismatch` the latches' offsets over 20 seeds, `make compare-drawings` matches the redrawn cells against their netlists as signed off, and
`make pictures` redraws the layout pictures.

The calibration engine has no LVS of its own: the stock flow's `make lvs` fails as installed, so
the routed block is judged by the router's DRC count, the flow's timing at both corners, and
engine_tb (the routed netlist also passes it, `make engine-gates`).

`make` needs nothing beyond this README; `make test` is what `.ci/run` calls after installing
the Python packages of `requirements.txt`. One case of one bench runs with, for example,

    signoff sim signoff/alongcal.toml mod_dc --corner ss_hot --at hs=1 --at xin=0.5

## Layout of the tree

| path | what |
|---|---|
| `cells/` | leaf cells, xschem schematics and symbols (netlisted by `make cells` into `build/cells/`) |
| `cells/gen/` | generators of the two leaf cells not yet drawn (bootsw, dac1; `make check-schematics` checks them) |
| `cells/signed/` | netlists of the redrawn cells as signed off (`make compare-drawings` matches each drawing against its own) |
| `layout/` | Magic Tcl scripts of the drawn cells (ota, dac1, cf1), the EXTBlock step for ota's rppd, ota's extraction with merged fingers, the layout pictures |
| `spice/` | the levels above the leaf cells in hand-written SPICE: elemmux, int1, biquad, quantizer, alongcal |
| `benches/` | ngspice decks of the rows and their post scripts; `benches/inc/` the whole-core fixture; `benches/dev/` design benches (clk_dev also carries the row clk_contract) |
| `model/` | the Python model: block simulations per die, the loop equations, the engine's arithmetic (`engine.py`), decimation |
| `rtl/` | the calibration engine in SystemVerilog |
| `tb/` | the engine's self-checking Icarus testbench (its cases in `tests/cases/engine/`, written by `tests/cases/make_engine_cases.py`) |
| `flow/` | the engine's set-up for the kit's stock OpenROAD flow (`make flow` runs it into `build/flow/`) |
| `tests/` | tests of the bench scripts and the model on the inputs in `tests/cases/` (written by `tests/cases/make_cases.py`); planted faults in `tests/faults/` |
| `tools/` | `devcount.py` counts the devices under a subcircuit; `datasheet.py` writes the datasheet's table from a run |
| `signoff/` | the sign-off configurations (the modulator, each drawn cell, the crossed corners), the locked limits' copy, the pending list |
| `doc/` | the datasheet, the implementation contract, the design review table, design notes, layout pictures |
