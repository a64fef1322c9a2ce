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

RESULTS_TABLE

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
