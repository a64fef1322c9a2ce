* tgate as signed off in the CI run of 2026-12-20, 10:47 UTC: xschem's netlist of the schematic
* that cells/gen/ wrote then. The drawn schematic must match it (make compare-drawings).
.subckt tgate vdd vss a b en
*.PININFO vdd:B vss:B a:B b:B en:I
XM1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM3 a en b vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XM4 a enb b vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
.ends
