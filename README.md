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
            +--------+             | int1: ota + cf1       |      | ota, C1, C2I/Y,  |     | 15 latches (hi, lo)  |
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

From the CI run of 2026-12-20, 10:47 UTC (`.ci/run` in a fresh clone with an empty HOME,
`signoff run signoff/alongcal.toml`, verdict SIGNOFF OPEN; every row on the schematic netlists
with their wire-load estimates, no layout yet). "Worst" is the worst corner and speed of the four
corners (tt; ss_hot, 1.08 V, 125 C; ss_cold, 1.08 V, -40 C; ff_hot, 1.32 V, 125 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First-integrator OTA DC gain, both speeds | at least 50 | 56.52 | dB | ss_hot hs=0 | 56.52 | 64.74 | met |
| First integrator settles to 0.05%, high speed | at most 160 | 108.5 | ns | ss_hot hs=1 | 66.87 | 108.5 | met |
| First integrator settles to 0.05%, low speed | at most 640 | 471.6 | ns | ss_cold hs=0 | 174.8 | 471.6 | met |
| Phase margin of OTA1 in its loaded loop, both phases | at least 60 | 68.59 | deg | ss_cold hs=1 | 68.59 | 78.79 | met |
| Phase margin of OTA2 in its loaded loop, both phases | at least 60 | 83.81 | deg | ff_hot hs=1 | 83.81 | 87.03 | met |
| Phase margin of OTA1's output common-mode loop | at least 60 | 87.58 | deg | ff_hot hs=0 | 87.58 | 92.57 | met |
| Phase margin of OTA2's output common-mode loop | at least 60 | 76.92 | deg | ff_hot hs=0 | 76.92 | 89.92 | met |
| Bias start-up ratio after 1 us and 1 ms ramps | 0.95 to 1.05 | 1.0001 | ratio | ss_cold hs=0 | 1 | 1.0001 | met |
| clkgen against its contract, both speeds (project row) | at most 0 | 0 | count | every corner | 0 | 0 | met |
| Biquad driving the real quantizer: ones against the ideal count (project row) | at most 0 | 0 | count | every corner, both speeds | 0 | 0 | met |
| Biquad driving the real quantizer: W common-mode move (project row) | at most 10 | 4.36 | mV | ss_cold hs=0 | 3.07 | 4.36 | met |
| Whole modulator, 200 cycles: DC error | at most 1 | | %FS | | | | not measured: every run stopped in ngspice |
| Power at typical, high speed | at most 0.3 | | mW | | | | not measured: every run stopped in ngspice |
| Power at typical, low speed | at most 0.15 | | mW | | | | not measured: every run stopped in ngspice |
| fs/2 estimate of a 5% element, transistors against the model | at most 0.5 | | %unit | | | | not measured: every run stopped in ngspice |
| Recovery from 0.9 FS to 0.5 FS (project row) | at least 1 | | flag | | | | not measured: the run stopped in ngspice |
| SNDR, SFDR from the model; the engine's five rows | | | | | | | not built |

The whole modulator's loop works on transistors, and its runs stop in the machine's ngspice at a
fixed edge for each corner and input (the same 'timestep too small' at the same time in mod_dc
and mod_dc_short), between 4.5 and 175 periods into the run (`doc/notes/whole-core-solver.md`).
mod_dc, the power rows, cal_tone and recovery stand on the pending list with a 'tool:' reason.
Three of the six 64-period stand-in runs (mod_dc_short, tt) reached their end in that CI run:

| case | mean code | against | error | power |
|---|---|---|---|---|
| hs 1, xin -0.5 | -7.542 | -7.5 | 0.28 %FS | 0.1996 mW |
| hs 1, xin +0.5 | +7.458 | +7.5 | 0.28 %FS | 0.1979 mW |
| hs 0, xin -0.5 | -7.542 | -7.5 | 0.28 %FS | 0.0614 mW |

(0.28 %FS is the smallest error that 48 odd codes can show about 7.5.) One full mod_dc run, at
ss_hot, hs 1, xin 0.5, reached its end in a design run outside CI: 0.067 %FS, 0.189 mW.

The whole core has 1,104 MOS, 73 rppd and 140 cap_cmim (`tools/devcount.py alongcal`). In that CI
run a tt, hs 1 stand-in cost 8.8 s a period with eight runs at once (`rusage`: 69 periods, 12,389
accepted and 1,701 rejected timepoints, 67,479 Newton iterations, 606 s).

Run times in the same CI run (wall time of one run; signoff runs eight at a time):

| bench | runs | longest | median |
|---|---|---|---|
| ota1_ac | 8 | 1 s | 1 s |
| int1_loop | 8 | 4 s | 4 s |
| bq_loop | 8 | 8 s | 5 s |
| bias_ramp | 8 | 19 s | 16 s |
| int1_step | 8 | 50 s | 42 s |
| kit | 4 | under 1 s | under 1 s |
| clk_dev | 4 | 129 s | 122 s |
| bq_quant | 8 | 199 s | 187 s |
| mod_dc | 24 | 1,684 s (stopped) | 411 s (stopped) |
| mod_dc_short | 6 | 616 s | 418 s |
| cal_tone | 4 | 1,035 s (stopped) | 508 s (stopped) |
| recovery | 1 | 830 s (stopped) | 830 s (stopped) |

The spec check took 3,422 s and the three planted faults (no_startup, half_cf1, par_delay) 266 s;
each failed its row, as it must. The whole CI run took 62 minutes on 8 cores.

## Use

The project needs `signoff`, the sign-off tool of these machines (on PATH), with ngspice,
xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT`. signoff's last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

    make          # netlist the cells and run the whole modulator at typical (mod_dc_short)
    make flow     # the calibration engine through the kit's stock OpenROAD flow (minutes); make test runs it
    make test     # the tests, the drawn cells' sign-off and the whole sign-off run (what CI runs)

Outside CI: `make crossed` runs each block's shortest bench at the crossed corners,
`make compare-drawings` matches the redrawn cells against their netlists as signed off, and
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
