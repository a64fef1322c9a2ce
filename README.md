# alongcal

alongcal is a hard IP block for audio-band data acquisition: a second-order, 16-level (4-bit)
switched-capacitor delta-sigma modulator in IHP SG13G2 on the 1.2 V MOS devices, which measures
the mismatch of its own feedback DAC while it converts and cancels it in the digital domain
(the technique of "A second-order multi-bit ΣΔ modulator with on-line calibration and digital
correction of the digital-to-analog converter mismatches", Analog Integrated Circuits and
Signal Processing, 2010). It works from 1.08 to 1.32 V and -40 to 125 C, full scale 1.6 V
peak-to-peak differential, at 2.56 MHz with a 20 kHz band (pin `hs` = 1) or 640 kHz with a
5 kHz band at a quarter of the bias current (`hs` = 0).

This first cut has every block of the modulator on transistors: its blocks meet their rows at
every corner, while the whole modulator does not yet run the 216 periods its own rows need
(see Results). The drawn first integrator, the full Python model, the calibration engine and
the datasheet are not built yet (`signoff/pending` lists them, and every unmet row).

## Block diagram

```
            +--------+   busp/busn   +----------------------+  I1   +-----------------+  W   +-------------+
 inp,inn -->| bootsw |-------------->| dac1 (17 x 2 Cu)     |------>| biquad          |----->| quantizer   |--> d[14:0]
            +--------+               | int1: ota + cf1      |       | ota, C1, C2I/Y, |      | 15 latches  |--> par_q
 vrefp,vrefn ----------------------->| elemmux <- d, cal_sel|       | CfA/B, dac2     |      | + par latch |
                                     +----------------------+       +-----------------+      | ladder      |
 clk, rstn --> clkgen: ph1 ph1e ph2 par ph1p0/1 ph2p0/1 rst clk_d        ^ taps               +-------------+
 hs -------> bias: ib1 (OTA1), ib2 (OTA2), x4 legs                        +-- vcm, vcmi, tm15..tp15 --+
```

Top ports: `vdd vss inp inn vrefp vrefn clk hs rstn cal0..cal15 d0..d14 par_q clk_d`. The
implementation contract (cell ports, clocking, element rule) is `doc/design.md`.

## Results

From the CI run of 2026-12-20, 00:16 UTC (`.ci/run` in a fresh clone with an empty HOME, `signoff run
signoff/alongcal.toml`, verdict SIGNOFF OPEN; every row on the schematic netlists, no layout
yet). "Worst" is the worst corner and speed of the four corners (tt; ss_hot, 1.08 V, 125 C;
ss_cold, 1.08 V, -40 C; ff_hot, 1.32 V, 125 C):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First-integrator OTA DC gain, loaded, extracted, both speeds | at least 50 | 56.58 | dB | ff_hot hs=1 | 56.58 | 69.466 | met on the schematic |
| First integrator settles to 0.05% of the step about its own final value after a full-scale DAC step, high speed | at most 160 | 157.75 | ns | ss_cold hs=1 | 93.884 | 157.75 | met on the schematic |
| First integrator settles to 0.05% of the step about its own final value after a full-scale DAC step, low speed | at most 640 | 349.4 | ns | ss_cold hs=0 | 130.55 | 349.4 | met on the schematic |
| Whole modulator on transistors, 200 cycles: \|mean output - DC input\| as a share of the 0.8 V differential full-scale peak | at most 1 |  | %FS |  |  |  | not measured |
| Element under calibration 5% larger: \|transistor fs/2 estimate - model estimate\| as a share of a unit element | at most 0.5 |  | %unit |  |  |  | not measured |
| SNDR at -3 dBFS in the 20 kHz band after calibration, model, worst corner over 20 mismatch seeds | at least 78 |  | dB |  |  |  | not measured |
| SFDR at -3 dBFS in the 20 kHz band after calibration, model, worst corner over 20 mismatch seeds | at least 84 |  | dB |  |  |  | not measured |
| SFDR before calibration, 20 kHz band, printed beside the calibrated figure (no limit) | no limit |  | dB |  |  |  | not measured (stretch) |
| Power on transistors at typical, 1.2 V, 27 C, high speed (supply and references) | at most 0.3 |  | mW |  |  |  | not measured |
| Power on transistors at typical, 1.2 V, 27 C, low speed (supply and references) | at most 0.15 |  | mW |  |  |  | not measured |
| Phase margin of the first-integrator OTA in its loaded loop, both phases, both speeds | at least 60 | 63.728 | deg | ff_hot hs=0 | 63.728 | 74.75 | met on the schematic |
| Phase margin of the biquad OTA in its loaded loop, both phases, both speeds | at least 60 | 75.411 | deg | ff_hot hs=0 | 75.411 | 81.958 | met on the schematic |
| Bias current after 1 us and 1 ms supply ramps over a copy forced on: the generator starts, and its start-up leg lets go | at least 0.95, at most 1.05 | 1.0001 | ratio | ss_cold hs=0 | 1 | 1.0001 | met on the schematic |
| SNDR at -3 dBFS in the 5 kHz band after calibration, model, worst corner over 20 mismatch seeds | at least 81 |  | dB |  |  |  | not measured (stretch) |
| SFDR after calibration, 20 kHz band, model, worst corner over 20 mismatch seeds | at least 90 |  | dB |  |  |  | not measured (stretch) |
| SFDR after calibration, 5 kHz band, model, worst corner over 20 mismatch seeds | at least 90 |  | dB |  |  |  | not measured (stretch) |
| SFDR before calibration, 5 kHz band (no limit) | no limit |  | dB |  |  |  | not measured (stretch) |
| Reset released into a 0.9 FS DC input with the clock running, then 0.5 FS: the loop returns to 0.5 FS (design review R3) | at least 1 |  | flag |  |  |  | not measured |
| A 0.5 um x 10 um rppd at the corner: shows which resistor models were loaded | no limit | 5.2181 | kohm | tt | 4.791 | 5.8274 | measured (stretch) |
| One 8.2 um x 8.2 um cap_cmim unit at the corner: shows which capacitor models were loaded | no limit | 102.17 | fF | tt | 92.12 | 112.3 | measured (stretch) |
| A 1u/0.13u NMOS at 0.6 V gate and drain: shows which MOS models and temperature were loaded | no limit | 18.369 | uA | tt | 5.42 | 45.164 | measured (stretch) |

The whole modulator's rows are not measured: every whole-core run stopped in ngspice with
"timestep too small" before its 216 periods (at hs 1 mostly just after the first clock edge),
so mod_dc, power, cal_tone and recovery stand on the pending list with that reason
(`doc/notes/whole-core-solver.md`). The model rows wait for the model. The three kit rows show
which models each corner loaded. The planted faults (`tests/faults/`) both failed their rows,
as they must.

The whole core: 1,410 MOS, 145 rppd and 105 cap_cmim (`tools/devcount.py alongcal`). Its
cost, from a design run of this session outside CI (ss_hot, hs 1, xin 0, deck as mod_dc's):
23.5 periods in 4.5 minutes, about 5.2 periods a minute, before the same stop; mod_dc's 216
periods would take about 40 minutes, over the 30 minutes the run budget allows a run.

Run times in the same CI run (wall time of one run; signoff runs them 8 at a time):

| bench | runs | longest | median |
|---|---|---|---|
| ota1_ac | 8 | 1 s | under 1 s |
| int1_loop | 8 | 2 s | 2 s |
| bq_loop | 8 | 4 s | 3 s |
| bias_ramp | 8 | 16 s | 13 s |
| int1_step | 8 | 68 s | 56 s |
| kit | 4 | under 1 s | under 1 s |
| mod_dc | 24 | 583 s (stopped) | 77 s (stopped) |
| cal_tone | 4 | 106 s (stopped) | 34 s (stopped) |
| recovery | 1 | 24 s (stopped) | 24 s (stopped) |

The whole CI run took about 21 minutes on 8 cores: the spec check 1,119 s, the faults 55 s.

## Use

The project needs `signoff`, the sign-off tool of these machines (on PATH), with ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. signoff's last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending`.

    make          # netlist the cells and run the whole modulator at the typical corner (mod_dc)
    make test     # the model's tests and the whole sign-off run at every corner (what CI runs)

`make` needs nothing beyond this README; `make test` is what `.ci/run` calls after installing
the Python packages of `requirements.txt`.

## Layout of the tree

| path | what |
|---|---|
| `cells/` | leaf cells, xschem schematics and symbols (netlisted by `make cells` into `build/cells/`) |
| `spice/` | the levels above them in hand-written SPICE: int1, biquad, quantizer, alongcal |
| `benches/` | ngspice decks of the specification's rows and their post scripts; `benches/dev/` design benches |
| `cells/gen/` | the generators of the leaf schematics (`make schematics`; `make check-schematics` checks the committed ones) |
| `model/` | the Python model (its seed: the loop equations) and its tests |
| `tests/faults/` | planted faults (deliberate test bugs) that signoff applies to a copy |
| `tools/devcount.py` | counts the devices under a subcircuit |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `doc/` | the implementation contract, the review table, design notes |
