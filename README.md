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
The whole modulator runs its loop on transistors, but its long runs stop in the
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

From the CI run of 2026-12-21, 06:55 UTC (`.ci/run` in a fresh clone with an empty HOME,
`signoff run signoff/alongcal.toml` after the drawn cells' own configurations). The first
integrator's ota, dac1 and cf1 are simulated from their extracted layouts, every other cell (OTA2,
the cell ota2, among them) from its schematic with the wire-load estimates of the implementation
contract. "Worst" is the worst of the four corners (tt; ss_hot, 1.08 V, 125 C; ss_cold, 1.08 V,
-40 C; ff_hot, 1.32 V, 125 C), both speeds, and for the model 20 mismatch seeds each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 DC gain, both speeds, extracted | at least 50 | 56.52 | dB | ss_hot hs=0 | 56.52 | 64.74 | met |
| First integrator settling, high speed, extracted | at most 160 | 116.5 | ns | ss_hot hs=1 | 71.7 | 116.5 | met |
| First integrator settling, low speed, extracted | at most 640 | 499.2 | ns | ss_cold hs=0 | 186.3 | 499.2 | met |
| OTA1 phase margin, both phases | at least 60 | 65.31 | deg | ss_cold hs=1 | 65.31 | 76.11 | met |
| OTA2 phase margin, both phases | at least 60 | 73.45 | deg | ff_hot hs=1 | 73.45 | 82.01 | met |
| OTA1 output common-mode loop phase margin | at least 60 | 77.80 | deg | tt hs=0 | 77.80 | 80.30 | met |
| OTA2 output common-mode loop phase margin | at least 60 | 76.35 | deg | ff_hot hs=0 | 76.35 | 89.60 | met |
| Bias start-up ratio | 0.95 to 1.05 | 1.0001 | ratio | ss_cold hs=0 | 1 | 1.0001 | met |
| SNDR, 20 kHz band, calibrated (model) | at least 78 | 76.27 | dB | ff_hot seed 16 | 76.27 | 80.95 | missed, pending |
| SFDR, 20 kHz band, calibrated (model) | at least 84 | 87.17 | dB | ff_hot seed 16 | 87.17 | 96.98 | met |
| SFDR, 20 kHz band, uncalibrated (model) | printed | | dB | | 72.98 | 90.42 | printed |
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
| Biquad driving the real quantizer: W common-mode move (project row) | at most 10 | 4.19 | mV | ss_cold hs=0 | 3.11 | 4.19 | met |
| clkgen against its contract (project row) | 0 | 0 | count | every corner | 0 | 0 | met |
| DAC1 element charge before calibration, 20 seeds, tt (project row) | at most 1 | 0.271 | % | seed 11 | 0.106 | 0.271 | met |
| OTA1 input offset, 20 seeds, tt (project row) | at most 5 | 3.30 | mV | hs=0 seed 20 | | | met |
| Recovery from 0.9 FS to 0.5 FS (project row) | at least 1 | | flag | | | | not measured, as above |

The stretch rows of the same run: SNDR in the 5 kHz band 76.00 to 80.60 dB against 81 (missed),
SFDR after calibration in the 20 kHz band 87.17 to 96.98 dB against 90 (4 of 80 samples under),
in the 5 kHz band 91.83 to 97.23 dB against 90 (met). Every drawn cell's configuration ended
SIGNOFF PASS in the same CI run (ota_gain, dac1_elem, cf1_ratio with its layout fault).

The whole modulator's loop works on transistors. Three of the six 64-period stand-in runs
(mod_dc_short, tt) reached their end in that CI run:

| case | mean code | against | error | power |
|---|---|---|---|---|
| hs 1, xin -0.5 | -7.500 | -7.5 | 0.00 %FS | 0.2064 mW |
| hs 0, xin -0.5 | -7.458 | -7.5 | 0.28 %FS | 0.0637 mW |
| hs 0, xin 0 | 0.000 | 0 | 0.00 %FS | 0.0633 mW |

The other three stopped in ngspice with 'timestep too small' (hs 1, xin 0 at 9.2 us; hs 1,
xin +0.5 at 11.7 us; hs 0, xin +0.5 at 103.9 us). Which runs stop changes from build to build
of the same circuit, because Magic writes the extracted ota's elements in another order each
time: in the CI run of 2026-12-21, 04:41 UTC, hs 1 xin +0.5, hs 0 xin 0 and hs 0 xin +0.5
reached their end (0.28, 0.00 and 0.28 %FS) and hs 1 xin 0 stopped at 4.3 us. The 221-period mod_dc runs, cal_tone and recovery stopped in ngspice or were cut at
their 5 minutes; at about 17 s a period with eight runs at once (`rusage` of the hs 1, xin -0.5
stand-in: 68 periods, 12,939 accepted and 1,926 rejected timepoints, 70,643 Newton iterations,
1,171 s) a full mod_dc run would need about an hour, so those rows stand pending
(`doc/notes/whole-core-solver.md`). The whole core has 1,104 MOS, 73 rppd and 140 cap_cmim on
its schematics (`tools/devcount.py alongcal`).

Run times in the same CI run (wall time of one run from its folder's files; signoff runs eight
at a time):

| bench | runs | longest | median |
|---|---|---|---|
| ota1_ac | 8 | 2 s | 1 s |
| int1_loop | 8 | 8 s | 6 s |
| bq_loop | 8 | 12 s | 9 s |
| bias_ramp | 8 | 27 s | 26 s |
| int1_step | 8 | 100 s | 81 s |
| kit | 4 | under 1 s | under 1 s |
| clk_dev | 4 | 223 s | 213 s |
| bq_quant | 8 | 369 s | 328 s |
| ota1_dc | 40 | 1 s | 1 s |
| dac1_charge | 20 | 109 s | 53 s |
| model | 80 | 101 s | 89 s |
| engine_tb | 1 | 94 s | 94 s |
| mod_dc_short | 6 | 1,255 s | 1,149 s |
| mod_dc, cal_tone, recovery | 29 | stopped in ngspice or cut at 5 minutes | |

The engine's flow ran beside the tests before the sign-off run. The spec check took 3,423 s
and ended OPEN, 19 of 25 items passed, every failing row on the pending list. All five planted
faults (no_startup, par_delay, half_cf1, demod_sign, dac1_element_large) failed their rows
(1,344 s), the verdict was SIGNOFF OPEN, and `.ci/run` took 92 minutes in all.

## Use

The project needs `signoff`, the sign-off tool of these machines (on PATH), with ngspice,
xschem, Magic, netgen, Icarus, the stock OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2
kit under `$PDK_ROOT`. signoff's last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

    make          # netlist the cells and run the whole modulator at typical (mod_dc_short)
    make flow     # the calibration engine through the kit's stock OpenROAD flow (minutes); make test runs it
    make test     # the tests, the drawn cells' sign-off and the whole sign-off run (what CI runs)

Outside CI: `make crossed` runs each block's shortest bench at the crossed corners (every row
met there in its run of 2026-12-21, `doc/notes/crossed-corners.md`),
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
