*------------------------------------------------------------------------------
* elemmux.spice    DAC1 element drives: code, chop and reference
*------------------------------------------------------------------------------
.subckt elemmux vdd vss ph1 ph2 par rst
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 lo14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ g1 g2 g2b h1b rstb
+ v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16
+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16

*------------------------------------------------------------------------------
* phase gates, chop line, reference element
*------------------------------------------------------------------------------
xctl  vdd vss ph1 ph2 par rst cb v16 vb16 g1 g2 g2b h1b rstb  elemctl

*------------------------------------------------------------------------------
* thermometer of j: t<e> = (j >= e), tb<e> its complement
*------------------------------------------------------------------------------
* t1 = sb0 and t15 = cal15 need no stage, because cal is one-hot. cal moves
* only at the clk_d fall, so a new j ripples through in the gap and early ph1.
*     vdd vss s      sb    in     node  out
xc14  vdd vss cal14  sb14  cal15  t14   tb14  elemchain
xc13  vdd vss cal13  sb13  tb14   tb13  t13   elemchainb
xc12  vdd vss cal12  sb12  t13    t12   tb12  elemchain
xc11  vdd vss cal11  sb11  tb12   tb11  t11   elemchainb
xc10  vdd vss cal10  sb10  t11    t10   tb10  elemchain
xc9   vdd vss cal9   sb9   tb10   tb9   t9    elemchainb
xc8   vdd vss cal8   sb8   t9     t8    tb8   elemchain
xc7   vdd vss cal7   sb7   tb8    tb7   t7    elemchainb
xc6   vdd vss cal6   sb6   t7     t6    tb6   elemchain
xc5   vdd vss cal5   sb5   tb6    tb5   t5    elemchainb
xc4   vdd vss cal4   sb4   t5     t4    tb4   elemchain
xc3   vdd vss cal3   sb3   tb4    tb3   t3    elemchainb
xc2   vdd vss cal2   sb2   t3     t2    tb2   elemchain

*------------------------------------------------------------------------------
* elements: a-line lo<e> while j > e, b-line lo<e-1> while j < e, cb at j
*------------------------------------------------------------------------------
* The mux nodes carry vb. lo is 0 while ckq is low, all of ph1, which puts
* every in-service element on the input bus with no gate of its own.
*     vdd vss s      sb    l     cb v    vb
xe0   vdd vss cal0   sb0   lo0   cb v0   vb0   elemend
xe15  vdd vss cal15  sb15  lo14  cb v15  vb15  elemend
*     vdd vss s      sb    ta     tab   t     tb     la    lb    cb v    vb
xe1   vdd vss cal1   sb1   t2     tb2   sb0   cal0   lo1   lo0   cb v1   vb1   elemslice
xe2   vdd vss cal2   sb2   t3     tb3   t2    tb2    lo2   lo1   cb v2   vb2   elemslice
xe3   vdd vss cal3   sb3   t4     tb4   t3    tb3    lo3   lo2   cb v3   vb3   elemslice
xe4   vdd vss cal4   sb4   t5     tb5   t4    tb4    lo4   lo3   cb v4   vb4   elemslice
xe5   vdd vss cal5   sb5   t6     tb6   t5    tb5    lo5   lo4   cb v5   vb5   elemslice
xe6   vdd vss cal6   sb6   t7     tb7   t6    tb6    lo6   lo5   cb v6   vb6   elemslice
xe7   vdd vss cal7   sb7   t8     tb8   t7    tb7    lo7   lo6   cb v7   vb7   elemslice
xe8   vdd vss cal8   sb8   t9     tb9   t8    tb8    lo8   lo7   cb v8   vb8   elemslice
xe9   vdd vss cal9   sb9   t10    tb10  t9    tb9    lo9   lo8   cb v9   vb9   elemslice
xe10  vdd vss cal10  sb10  t11    tb11  t10   tb10   lo10  lo9   cb v10  vb10  elemslice
xe11  vdd vss cal11  sb11  t12    tb12  t11   tb11   lo11  lo10  cb v11  vb11  elemslice
xe12  vdd vss cal12  sb12  t13    tb13  t12   tb12   lo12  lo11  cb v12  vb12  elemslice
xe13  vdd vss cal13  sb13  t14    tb14  t13   tb13   lo13  lo12  cb v13  vb13  elemslice
xe14  vdd vss cal14  sb14  cal15  sb15  t14   tb14   lo14  lo13  cb v14  vb14  elemslice
.ends elemmux
