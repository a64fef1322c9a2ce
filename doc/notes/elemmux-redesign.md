# elemmux: element drives of DAC1, third cut

## 1. Design

elemmux drives the seventeen elements of dac1 (the alongcal architecture, section 2, element
rule). It is a SPICE level, `spice/elemmux.spice`, built from five leaf cells drawn in xschem, and
carries 248 MOS and no resistor or capacitor, against 357 MOS in the second cut and 369 in the
first.

Each element's mux node is its vb, so the code lines carry the complement of the code. They are
the quantizer's lo outputs, which are not d once the latches have decided and 0 while ckq is low.
ckq is low through all of ph1 and in reset, so in ph1 every in-service element sits on the input
bus with no gate of its own. Element e (`elemslice`, e = 1 .. 14) connects vb<e> to one of three
sources through transmission gates:

- lo<e> while j > e (select t<e+1>, the code bit of rank e),
- lo<e-1> while j < e (select tb<e>, rank e - 1),
- the chop line cb while j = e (select cal<e>).

Elements 0 and 15 (`elemend`) have only a line and cb. cb is par outside ph1 and 1 in ph1. The
reference drive v16 is par outside ph1 and 0 in ph1 (`elemctl`). An inverter makes v from vb in
every element.

elemmux holds no state. cal<e> is element e's select as it comes from the calibration engine, and
an inverter in the element makes its complement. The thermometer t<e> = (j >= e) comes from a
chain of thirteen stages that alternate between a t node (`elemchain`) and a tb node
(`elemchainb`). Each stage is fed from the inverter of the stage above, so the ripple is
rebuffered at every stage (see elemmux-chain-ripple.md). Because cal is one-hot, t1 = sb0 and
t15 = cal15 need no stage.

## 2. Ports

The subcircuit line is `elemmux vdd vss ph1 ph2 par rst lo0 .. lo14 cal0 .. cal15 g1 g2 g2b h1b
rstb v0 .. v16 vb0 .. vb16`. The table gives the function of each port and its load as built.

| port | dir | function | load or drive |
|---|---|---|---|
| ph1 | in | phase 1 of the clocking contract | 7 gates (5.5 um) and the g1 pass gate |
| ph2 | in | phase 2 | 2 gates (1.5 um) |
| par | in | chop parity | two pass gates into 30 fF each |
| rst | in | reset | 8 gates (9.2 um) |
| lo0 .. lo14 | in | not d once decided, 0 while ckq is low | one vb node (30 fF and 1.5 um of gate) through a 0.5 um transmission gate |
| cal0 .. cal15 | in | j, one-hot, may change only at the clk_d fall | 1.4 to 2.4 um of gate; cal15 also charges t14 through a pass gate |
| v0 .. v16, vb0 .. vb16 | out | element drives, full swing | 30 fF each |
| g1 | out | ph1 and not rst | ph1 passed through a transmission gate |
| g2, g2b | out | ph2 and not rst, its complement | 50 fF each, g2 two gates after ph2 |
| h1b | out | not (ph1 or rst) | 50 fF |
| rstb | out | not rst | 20 fF |

In reset lo is 0, so the in-service drives read as the code 7fff. Every rail of dac1 sits on vcm
then, so the code has no effect.

## 3. Timing

cal must change only at the clk_d fall, which comes after ph2 falls and before ph1 rises, and must
hold from there to the next clk_d fall. A new j ripples through the chain in the rest of cluster A
and the first nanoseconds of ph1. While it ripples, a mux can join two code lines, or cb and a
code line, through two 0.5 um transmission gates in series. The longest case is j falling from 15
to 1, which joins cb to lo1 for 2.3 ns at ss_cold. A line then carries up to 300 uA (ff_hot) and
140 fC, so lo must come from a gate and never from a keeper.

lo holds the last code until ckq falls, about 1 ns after ph1 rises, and the in-service drives show
that code until then. The top plates' charge is set at the end of ph1, so these moves carry no
charge. Once the latches decide, v settles within v_settle_ns of lo. A decision can come before
ph1 falls, because ckq rises 1.5 ns or more before ph1 falls. The drives then move while ph1 is
still high, after ph1e has let the top plates go, and again carry no charge. From the ph2 fall
the drives hold their ph2 values until lo falls.

The figures below are from elemmux_dev. Its phases are ideal with 1 ns edges. ph1 rises 4.5 ns
after the clk rise and falls 3 ns after the clk fall. cal moves 3 ns after ph2 falls and settles as
ph1 starts to rise, the latest the contract allows. ckq falls 0.5 ns after ph1 starts to rise and
rises 2 ns before ph1 falls, and lo arrives 1.5 or 5 ns after ckq. a_last_ns and b_last_ns are the
last drive moves after the clk rise and after the clk fall.

| corner | drive_errors | v_settle_ns | a_last_ns | b_last_ns | g2_lag_ns | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0 | 1.26 | 6.23 | 7.24 | 0.35 | 1.80 |
| ss_hot | 0 | 1.76 | 7.43 | 7.59 | 0.50 | 1.61 |
| ss_cold | 0 | 1.81 | 7.63 | 7.64 | 0.55 | 1.57 |
| ff_hot | 0 | 1.06 | 5.98 | 7.04 | 0.25 | 2.88 |

The same bench at tt with a 20 ns maximum time step gives the same figures. No node of elemmux is
dynamic, so the long ph2 of hs 0 needs no separate check.

## 4. Devices

The device count by cell is given below.

| cell | MOS each | copies | MOS |
|---|---|---|---|
| elemslice | 10 | 14 | 140 |
| elemend | 8 | 2 | 16 |
| elemchain | 5 | 7 | 35 |
| elemchainb | 5 | 6 | 30 |
| elemctl | 27 | 1 | 27 |
| elemmux | | | 248 |

Against the second cut, the fifteen code lines (45 MOS) and the cal latches with their keepers
(64 MOS) are gone.
