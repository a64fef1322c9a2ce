* bias as signed off in the CI run of 2026-12-20, 10:47 UTC: xschem's netlist of the schematic
* that cells/gen/ wrote then. The drawn schematic must match it (make compare-drawings).
.subckt bias vdd vss hs ib1 ib2
*.PININFO vdd:B vss:B hs:I ib1:O ib2:O
XMN1 ng ng vss vss sg13_lv_nmos w=1u l=4u ng=1 m=6
XMN2 np ng sr vss sg13_lv_nmos w=1u l=4u ng=1 m=48
XRS sr vss vss rppd w=0.5u l=223.5u m=1 b=0
XMP1 ng np vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMP2 np np vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMS1 st ng vss vss sg13_lv_nmos w=1u l=4u ng=1 m=6
XMS2 st vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 m=1
XMS3 np st s3 vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
XMS4 s3 st vss vss sg13_lv_nmos w=0.15u l=3u ng=1 m=1
XMO1 ib1 ng vss vss sg13_lv_nmos w=1u l=4u ng=1 m=7
XMO1S ib1 ng sw vss sg13_lv_nmos w=1u l=4u ng=1 m=21
XMO2 ib2 ng vss vss sg13_lv_nmos w=1u l=4u ng=1 m=3
XMO2S ib2 ng sw vss sg13_lv_nmos w=1u l=4u ng=1 m=9
XMSW sw hs vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
