* quantizer: the 16-level quantizer of alongcal (implementation contract, Levels; architecture,
* sections 1 to 3). The reference ladder and fifteen double-pair latches; a sixteenth latch holds par
* beside the code (design review R2), so each code travels with its own par.
*
* W is differential on wp/wn at common mode vcm, 13.33 mV per normalized unit. Latch k (k = 0 .. 14)
* decides W > t_k, t_k = 2k - 14 units: refp = tap(t_k), refn = tap(-t_k), tap(0) = vcm, and
* tap(t) - tap(-t) = t x 13.33 mV. d is thermometer: y = 2 popcount(d) - 15.
* ck is the latch clock: the latches reset while it is low, decide at its rising edge and hold d and
* par_q (through their SR stage) until the next rising edge. The ladder's taps, vcm and vcmi are
* exported for the biquad (DAC2) and the first integrator.
*
.subckt quantizer vdd vss wp wn vrefp vrefn ck par parb vcm vcmi
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 par_q

* reference ladder: 120 rppd units, 9.5 uA from the references, all four references decoupled
xlad vrefp vrefn vss vcm vcmi
+ tm15 tm14 tm13 tm12 tm11 tm10 tm9 tm8 tm7 tm6 tm5 tm4 tm3 tm2 tm1
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 ladder

*      vdd vss inp inn refp  refn  ck q   qb                threshold
xl0    vdd vss wp  wn  tm14  tp14 ck d0  db0         latch  $ W > -14
xl1    vdd vss wp  wn  tm12  tp12 ck d1  db1         latch  $ W > -12
xl2    vdd vss wp  wn  tm10  tp10 ck d2  db2         latch  $ W > -10
xl3    vdd vss wp  wn  tm8   tp8  ck d3  db3         latch  $ W > -8
xl4    vdd vss wp  wn  tm6   tp6  ck d4  db4         latch  $ W > -6
xl5    vdd vss wp  wn  tm4   tp4  ck d5  db5         latch  $ W > -4
xl6    vdd vss wp  wn  tm2   tp2  ck d6  db6         latch  $ W > -2
xl7    vdd vss wp  wn  vcm   vcm  ck d7  db7         latch  $ W > +0
xl8    vdd vss wp  wn  tp2   tm2  ck d8  db8         latch  $ W > +2
xl9    vdd vss wp  wn  tp4   tm4  ck d9  db9         latch  $ W > +4
xl10   vdd vss wp  wn  tp6   tm6  ck d10 db10        latch  $ W > +6
xl11   vdd vss wp  wn  tp8   tm8  ck d11 db11        latch  $ W > +8
xl12   vdd vss wp  wn  tp10  tm10 ck d12 db12        latch  $ W > +10
xl13   vdd vss wp  wn  tp12  tm12 ck d13 db13        latch  $ W > +12
xl14   vdd vss wp  wn  tp14  tm14 ck d14 db14        latch  $ W > +14
* par: decides par - parb > 0 against equal references; par_q = par of the same decision
xlpar  vdd vss par parb vcm  vcm   ck par_q par_qb latch
.ends quantizer
