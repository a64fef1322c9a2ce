# alongcal: second-order 16-level delta-sigma modulator with background DAC calibration

## 1. Description

alongcal is a switched-capacitor delta-sigma modulator for audio-band data acquisition in IHP
SG13G2, built on the 1.2 V MOS devices only. The loop is second order with a 16-level (4-bit)
quantizer and a first-integrator feedback DAC of 17 unit elements, 16 of which are in service at
any time. While the modulator converts, the element under calibration is chopped against the
reference element at fs/2, where the noise transfer function has its notch. The calibration
engine demodulates that tone from the output codes, stores each element's error in a table and
corrects every code, so the DAC's element mismatch leaves the output spectrum without
interrupting the conversion.

The modulator runs at 2.56 MHz for a 20 kHz band (`hs` high) or at 640 kHz for a 5 kHz band with
a quarter of the bias current (`hs` low). Full scale is 1.6 V peak-to-peak differential against
references of 1.0 V and 0.2 V.

```
            +--------+             +-----------------------+  I1  +------------------+  W  +----------------------+
 inp,inn -->| bootsw |------------>| dac1 (17 x 2 Cu)      |----->| biquad           |---->| W sampling switch    |--> d[14:0]
            +--------+             | int1: ota + cf1       |      | ota2, C1, C2I/Y, |     | 15 latches           |
 vrefp,vrefn --------------------->| elemmux <- codes, cal |      | CfA/B            |<----| DAC2, ladder         |
                                   +-----------------------+      +------------------+     +----------------------+
 clk, rstn --> clkgen (phases, reset, clk_d, par_q)          hs --> bias (ib1, ib2)
```

## 2. Pins

The analog core has the following pins. The calibration engine (`rtl/`) is a separate block
clocked by `clk_d`; its own pins are listed in section 6.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | differential input, common mode 0.6 V, 0.8 V peak differential full scale |
| vrefp, vrefn | analog in | references, 1.0 V and 0.2 V |
| clk | digital in | modulator clock, 50 % duty |
| hs | digital in | high: 2.56 MHz, 20 kHz band; low: 640 kHz, 5 kHz band, quarter bias |
| rstn | digital in | reset, active low; the core leaves reset at the first ph1 after its rise |
| cal0 .. cal15 | digital in | one-hot element under calibration, from the engine |
| d0 .. d14 | digital out | thermometer code of the 15 comparators |
| par_q | digital out | chopping phase of the period that made the code |
| clk_d | digital out | code clock for the engine; codes and par_q are valid at its rising edge |

## 3. Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Clock, hs high | | 2.56 | | MHz |
| Clock, hs low | | 0.64 | | MHz |
| Input common mode | | 0.6 | | V |
| vrefp, vrefn | | 1.0, 0.2 | | V |

The corners signed off are typical (1.2 V, 27 C), ss at 1.08 V and 125 C or -40 C with the
passives' worst case, and ff at 1.32 V and 125 C with the passives' best case.

## 4. Electrical characteristics

The table is written by `tools/datasheet.py` from the values of the named sign-off run. The
source column says whether a figure comes from the Python model, from the schematic netlists or
from the first integrator extracted from its layout.

<!-- electrical table: written by tools/datasheet.py -->
| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| SNDR | hs 1, -3 dBFS, 20 kHz band, calibrated | 76.271 | 78.676 | 80.945 | at least 78 | dB | model |
| SFDR | hs 1, -3 dBFS, 20 kHz band, calibrated | 87.165 | 94.329 | 96.979 | at least 84 | dB | model |
| SFDR, uncalibrated | hs 1, -3 dBFS, 20 kHz band | 72.979 | 81.552 | 90.418 | printed | dB | model |
| SNDR | hs 0, -3 dBFS, 5 kHz band, calibrated | 76.001 | 78.418 | 80.597 | at least 81 | dB | model |
| SFDR | hs 0, -3 dBFS, 5 kHz band, calibrated | 91.832 | 94.34 | 97.228 | at least 90 | dB | model |
| SFDR, uncalibrated | hs 0, -3 dBFS, 5 kHz band | 72.846 | 81.312 | 91.763 | printed | dB | model |
| DC error, 200 codes | DC input -0.5, 0, +0.5 FS, both speeds | not measured | not measured | not measured | at most 1 | %FS | transistors, ota, dac1 and cf1 extracted |
| DC error, 48 codes | as above, typical only | not measured | not measured | not measured | at most 1 | %FS | transistors, ota, dac1 and cf1 extracted |
| Power | hs 1, typical, supply and references | not measured | not measured | not measured | at most 0.3 | mW | transistors, ota, dac1 and cf1 extracted |
| Power | hs 0, typical, supply and references | not measured | not measured | not measured | at most 0.15 | mW | transistors, ota, dac1 and cf1 extracted |
| Power, 48 periods | both speeds, typical | not measured | not measured | not measured | printed | mW | transistors, ota, dac1 and cf1 extracted |
| fs/2 estimate against the model | hs 1, element under calibration 5 % large | not measured | not measured | not measured | at most 0.5 | %unit | transistors, ota, dac1 and cf1 extracted |
| OTA1 DC gain | both speeds, Cf1 and DAC1 load | 56.517 | 61.833 | 64.742 | at least 50 | dB | transistors, ota, dac1 and cf1 extracted |
| First integrator settling to 0.05 % | hs 1, full-scale DAC step | 71.711 | 83.232 | 116.46 | at most 160 | ns | transistors, ota, dac1 and cf1 extracted |
| First integrator settling to 0.05 % | hs 0, full-scale DAC step | 186.35 | 283.53 | 499.21 | at most 640 | ns | transistors, ota, dac1 and cf1 extracted |
| OTA1 phase margin | both speeds, ph1 and ph2 | 65.308 | 70.399 | 76.112 | at least 60 | deg | transistors, ota, dac1 and cf1 extracted |
| OTA2 phase margin | both speeds, ph1 and ph2 | 73.45 | 77.211 | 82.013 | at least 60 | deg | transistors, ota, dac1 and cf1 extracted |
| OTA1 output common-mode loop phase margin | both speeds, ph1 and ph2 | 77.801 | 78.477 | 80.302 | at least 60 | deg | transistors, ota, dac1 and cf1 extracted |
| OTA2 output common-mode loop phase margin | both speeds, ph1 and ph2 | 76.354 | 82.268 | 89.601 | at least 60 | deg | transistors, ota, dac1 and cf1 extracted |
| Bias start-up ratio | 1 us and 1 ms supply ramps | 1 | 1 | 1.0001 | 0.95 to 1.05 | ratio | transistors, ota, dac1 and cf1 extracted |

Figures from the CI run of 2026-12-21, 06:55 UTC; min and max over every corner, speed and input the row names, typ the mean at tt. A figure marked not measured stands on the pending list with its reason.
<!-- end of electrical table -->

## 5. Calibration

Each element in turn is the element under calibration j for 2^len clock periods, while the
reference element takes its place in the opposite chopping phase. The engine accumulates
acc = sum of (par_q ? -y : +y) over the dump and stores T[j] = -acc / (5 x 2^len), the element's
error against the reference in units, with its sign. Every code is corrected by the table entries
of the elements in service and by the gain factor 1 + (T[j] - mean T)/15 of the in-service set.
The first dump after reset is discarded, as is a dump during which the overload flag rose or
whose |T| exceeds 0.1 unit; the previous T[j] is kept. `done` rises after 16 valid dumps, and
codes pass uncorrected until then, so the time to done is 17 x 2^len periods at the least
(len 13: 54 ms at 2.56 MHz).

## 6. Timing

Period n starts at the rising edge of `clk`; ph1 (sampling and DAC1 feedback) follows clk high,
ph2 (integration) follows clk low, with non-overlapping gaps. The comparators decide at the start
of ph2's cluster and hold their decision through ph2; `clk_d` rises after the decision, so the
engine samples the codes and `par_q` on its rising edge. The engine moves its one-hot `cal`
output only after the falling edge of `clk_d`, in the gap before ph1, and the core holds it from
the next ph1 fall. The edge order and delays at each corner are in the implementation contract,
section 4.

The calibration engine's pins are listed in the following table. A code sampled at clk_d rise n
appears on y_raw and y_corr after rise n + 2.

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | the core's clk_d |
| rst_n | in | 1 | reset, active low, released inside at the second clk_d rise |
| d | in | 15 | thermometer code |
| par_q | in | 1 | chopping phase of the code's period |
| len | in | 5 | dump length 2^len periods, 4 to 16 |
| cal_sel | out | 16 | one-hot element under calibration, to cal0 .. cal15 |
| y_corr | out | 22, signed | corrected code, units x 2^16 |
| y_raw | out | 5, signed | uncorrected code |
| tbl_addr, tbl_data | out | 4, 18 | the correction table, one entry a period |
| done | out | 1 | sixteen valid dumps taken |
| ovl | out | 1 | a run of more than 8 codes at full scale |

After the stock OpenROAD flow the engine has no routing violation, 9.246 ns of setup slack at the
slow corner and 0.126 ns of hold slack at the fast corner with a 5 % derate (the CI run named in
section 4); a design run of the same flow gave 9,577 cells and 0.122 mm2.

## 7. Power

Power is drawn from the supply and both references. At typical, the 64-period whole-core runs
that reached their end in the CI run named in section 4 read 0.206 mW at hs high (one run) and
0.063 to 0.064 mW at hs low (two runs), against limits of 0.3 and 0.15 mW; the 221-period runs
of the power rows did not reach their end (section 4).

## 8. Layout of the first integrator

The first integrator's OTA, feedback DAC and feedback capacitor are drawn. The DAC's 34 units
sit in a point-symmetric two-row array inside a ring of dummy units, each element's two units on
one centroid, with equal bottom-plate wires. The OTA's input pair is common centroid in its own
well, its loads and mirrors interdigitated, its output branches mirrored about the centre line.

![ota](layout_ota.png)

![dac1](layout_dac1.png)

![cf1](layout_cf1.png)

The pictures are drawn from the layouts by `layout/png.py` (`make pictures`).
