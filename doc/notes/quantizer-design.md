# quantizer: third cut

## 1. Design

The quantizer is a SPICE level, `spice/quantizer.spice`, built from three leaf cells drawn in
xschem: `latch` (fifteen instances), `ladder` and `dac2` (one level of DAC2, 28 instances). It
holds no par latch; par_q comes from clkgen.

**Latch.** A double-pair comparator that decides (inp - inn) > (refp - refn). The four input
devices (4u/2u) sit on vss with their drains on x and y, so their channels are formed in both
clock states. The clock switches the cross-coupled pair onto x and y through two NMOS switches.
While ck is low the outputs ox and oy are precharged to vdd, and the cross NMOS precharge their
sources zx and zy, each with a 100 fF cmim, to vdd - Vt; x and y sit at 0. At the ck rise zx and
zy share their charge into x and y, which jump to about 0.45 V, and the inputs discharge them in
saturation; the cross PMOS join once the outputs have dipped. The held state draws no current.
Each output drives one inverter with a threshold near 0.35 V (hi, lo) and a second one (hib,
lob). The latch has 20 MOS and 2 cmim.

**Sampling switch.** W reaches the latches through a transmission gate that opens on the ckq
rise, before the latch clock ck (two inverters after ckq) rises. Each decision moves the latch
inputs by about 0.1 V for a nanosecond; that charge stays on wqp and wqn and never reaches OTA2
(quantizer-w-common-mode.md).

**Ladder.** 120 R of 697 ohm between vrefn and vrefp (9.5 uA): 30 tap-gap units of 8u x 21.2u
and three long resistors of 45, 22 and 23 R, with vrefp, vrefn, vcm and vcmi decoupled by 5.8 pF
each. Each comparator tap leaves through 100 kohm, so it floats with the latch inputs during a
decision (quantizer-threshold-hot.md); the odd taps, which DAC2 uses, are bare. 47 rppd and 4
cmim.

**DAC2.** Level p puts tap(2p - 15) on dacp and tap(15 - 2p) on dacn while hi<p-1> and lo<p> are
both 1: two series NMOS (4u/0.3u) gated by hi<p-1> and lo<p>, two series PMOS gated by
hib<p-1> and lob<p>. Levels 0 and 15 have one condition (lo0, hi14) and one switch pair, drawn
in the level. No level conducts while the latches reset, so dacp and dacn then float on their
load.

## 2. Ports

The subcircuit line is `quantizer vdd vss wp wn vrefp vrefn ckq vcm vcmi d0 .. d14 lo0 .. lo14
dacp dacn`.

| port | dir | function |
|---|---|---|
| wp, wn | in | W, 13.33 mV differential a unit, common mode near vcm; 1.3 pF of latch inputs behind 18 kohm or less while ckq is low, only the switch drains while it is high |
| vrefp, vrefn | in | references, 9.5 uA into the ladder |
| ckq | in | latch clock: reset while low, decide at the rise; about 20 fF |
| vcm, vcmi | out | ladder taps at 60 R and 23 R, decoupled |
| d<k> | out | hi of latch k: 1 when W > 2k - 14, 0 while ckq is low |
| lo<k> | out | lo of latch k: 1 when W < 2k - 14, 0 while ckq is low (for elemmux) |
| dacp, dacn | out | tap(y), tap(-y), y = 2 popcount(d) - 15; float while ckq is low |

## 3. Timing

The table gives the times from the ckq rise (vdd/2) with a 1 ns ckq edge.

| event | time |
|---|---|
| sampling switch open | within 0.2 ns (PMOS on ckq, NMOS on its inverse) |
| latch clock ck, 10% to 90% | 0.29 to 0.65 ns |
| d at vdd/2, 1 mV input, 5 fF | 2.0 ns tt, 2.6 ns ss_cold, 3.4 ns ss_hot, 2.0 ns ff_hot |
| lo at vdd/2, 1 mV input, 30 fF | 2.6 ns tt, 3.2 ns ss_cold, 4.2 ns ss_hot, 2.4 ns ff_hot |
| DAC2 within 1% of a full-scale step on 0.5 pF, from the ph2 rise | 56 to 67 ns |
| DAC2 within 0.1% of it | 133 to 147 ns |
| latches back in reset after the ckq fall | 2 ns |

## 4. Devices

The table counts the devices of the level as built.

| part | MOS | rppd | cmim |
|---|---|---|---|
| fifteen latches | 300 | 0 | 30 |
| latch clock and sampling switch | 8 | 0 | 0 |
| DAC2: 28 dac2 cells and four switch pairs | 120 | 0 | 0 |
| ladder | 0 | 47 | 4 |
| total | 428 | 47 | 34 |

## 5. Results

The table gives quant_dev and bq_quant at each corner. Trip points come from a ramp of 0.2 unit a
period, so an error within 0.1 unit reads as within 0.1.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| worst trip point error, units | < 0.1 | < 0.1 | < 0.1 | < 0.1 |
| codes not thermometer / not monotonic | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bq_quant ones_err, hs 1 / hs 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bq_quant w_cm_move_mv, hs 1 / hs 0 | 3.1 / 3.6 | 3.8 / 4.4 | 3.9 / 4.4 | 3.6 / 3.8 |
| DAC2 level error at the end of ph2, mV | 0.56 | 0.71 | 1.01 | 0.63 |
| quantizer supply at hs 1, uA | 13.8 | 11.4 | 13.4 | 21.3 |
| ladder current, uA | 9.56 | 8.77 | 8.51 | 10.40 |

With the kit's mismatch (quant_dev, tt, four samples) the trip points spread by 6.2 mV rms
within a die; the latch alone, on ideal inputs and references, spreads by 4.0 mV rms.

## 6. Open items

- Offset: 6.2 mV rms in the quantizer against the 5 mV of the alongcal architecture, section 4.
  The extra against the latch alone is not explained yet. With the comparator resistors shorted,
  two paired draws gave 6.1 mV instead of 6.6 mV.
- Solver: one mismatch draw stopped at a ckq rise (quantizer-latch-stall.md).
- Supply: 13.8 uA at tt against 6.4 uA budgeted for sixteen latches. Most of it is the zx, zy
  charge (about 160 fC a decision) that puts the inputs in saturation.
- DAC2 settles to 0.1% in 133 to 147 ns of the 190 ns of ph2; the tail is the decoupled vcmi and
  vcm recovering through the ladder (75 and 120 ns), not the switches.
- While ckq is low, dacp and dacn float, and the channel charge of the level that turns off moves
  them by up to 0.2 V; they return within the 12 ns before ph2.
- A W common mode 50 mV above vcm moves the thresholds at +-14 by about 0.4 unit; below vcm it
  does not move them.
