v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 270 100 270 {}
L 4 -100 -10 -100 270 {}
L 4 100 -10 100 270 {}
T {@symname} -60 280 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=clk dir=in}
L 7 -120 50 -100 50 {}
T {clk} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=rstn dir=in}
L 7 -120 70 -100 70 {}
T {rstn} -95 64 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ph1 dir=out}
L 7 100 10 120 10 {}
T {ph1} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ph1e dir=out}
L 7 100 30 120 30 {}
T {ph1e} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ph2 dir=out}
L 7 100 50 120 50 {}
T {ph2} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=par dir=out}
L 7 100 70 120 70 {}
T {par} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=parb dir=out}
L 7 100 90 120 90 {}
T {parb} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=ph1p0 dir=out}
L 7 100 110 120 110 {}
T {ph1p0} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=ph1p1 dir=out}
L 7 100 130 120 130 {}
T {ph1p1} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=ph2p0 dir=out}
L 7 100 150 120 150 {}
T {ph2p0} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=ph2p1 dir=out}
L 7 100 170 120 170 {}
T {ph2p1} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=rst dir=out}
L 7 100 190 120 190 {}
T {rst} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=clk_d dir=out}
L 7 100 210 120 210 {}
T {clk_d} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=ckq dir=out}
L 7 100 230 120 230 {}
T {ckq} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=par_q dir=out}
L 7 100 250 120 250 {}
T {par_q} 95 244 0 1 0.2 0.2 {}
