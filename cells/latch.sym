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
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
T {@symname} -60 160 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=inp dir=in}
L 7 -120 50 -100 50 {}
T {inp} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=inn dir=in}
L 7 -120 70 -100 70 {}
T {inn} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=refp dir=in}
L 7 -120 90 -100 90 {}
T {refp} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=refn dir=in}
L 7 -120 110 -100 110 {}
T {refn} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=ck dir=in}
L 7 -120 130 -100 130 {}
T {ck} -95 124 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=hi dir=out}
L 7 100 10 120 10 {}
T {hi} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=lo dir=out}
L 7 100 30 120 30 {}
T {lo} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=hib dir=out}
L 7 100 50 120 50 {}
T {hib} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=lob dir=out}
L 7 100 70 120 70 {}
T {lob} 95 64 0 1 0.2 0.2 {}
