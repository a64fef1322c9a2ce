* cf1 as signed off in the CI run of 2026-12-20, 10:47 UTC: xschem's netlist of the schematic
* that cells/gen/ wrote then. The drawn schematic must match it (make compare-drawings).
.subckt cf1 vdd vss a b rst vr
*.PININFO vdd:B vss:B a:B b:B rst:I vr:I
XMR a rst vr vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC0 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC1 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC2 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC3 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC4 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC5 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC6 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC7 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC8 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC9 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC10 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC11 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC12 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC13 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC14 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC15 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC16 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC17 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC18 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC19 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC20 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC21 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC22 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
XC23 a b cap_cmim w=8.2e-6 l=8.2e-6 m=1
.ends
