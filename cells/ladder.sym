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
L 4 -100 650 100 650 {}
L 4 -100 -10 -100 650 {}
L 4 100 -10 100 650 {}
T {@symname} -60 660 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vrefp dir=inout}
L 7 -120 10 -100 10 {}
T {vrefp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vrefn dir=inout}
L 7 -120 30 -100 30 {}
T {vrefn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
L 7 -120 50 -100 50 {}
T {vss} -95 44 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vcm dir=out}
L 7 100 10 120 10 {}
T {vcm} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vcmi dir=out}
L 7 100 30 120 30 {}
T {vcmi} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=tm15 dir=out}
L 7 100 50 120 50 {}
T {tm15} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=tm14 dir=out}
L 7 100 70 120 70 {}
T {tm14} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=tm13 dir=out}
L 7 100 90 120 90 {}
T {tm13} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=tm12 dir=out}
L 7 100 110 120 110 {}
T {tm12} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=tm11 dir=out}
L 7 100 130 120 130 {}
T {tm11} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=tm10 dir=out}
L 7 100 150 120 150 {}
T {tm10} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=tm9 dir=out}
L 7 100 170 120 170 {}
T {tm9} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=tm8 dir=out}
L 7 100 190 120 190 {}
T {tm8} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=tm7 dir=out}
L 7 100 210 120 210 {}
T {tm7} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=tm6 dir=out}
L 7 100 230 120 230 {}
T {tm6} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=tm5 dir=out}
L 7 100 250 120 250 {}
T {tm5} 95 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=tm4 dir=out}
L 7 100 270 120 270 {}
T {tm4} 95 264 0 1 0.2 0.2 {}
B 5 117.5 287.5 122.5 292.5 {name=tm3 dir=out}
L 7 100 290 120 290 {}
T {tm3} 95 284 0 1 0.2 0.2 {}
B 5 117.5 307.5 122.5 312.5 {name=tm2 dir=out}
L 7 100 310 120 310 {}
T {tm2} 95 304 0 1 0.2 0.2 {}
B 5 117.5 327.5 122.5 332.5 {name=tm1 dir=out}
L 7 100 330 120 330 {}
T {tm1} 95 324 0 1 0.2 0.2 {}
B 5 117.5 347.5 122.5 352.5 {name=tp1 dir=out}
L 7 100 350 120 350 {}
T {tp1} 95 344 0 1 0.2 0.2 {}
B 5 117.5 367.5 122.5 372.5 {name=tp2 dir=out}
L 7 100 370 120 370 {}
T {tp2} 95 364 0 1 0.2 0.2 {}
B 5 117.5 387.5 122.5 392.5 {name=tp3 dir=out}
L 7 100 390 120 390 {}
T {tp3} 95 384 0 1 0.2 0.2 {}
B 5 117.5 407.5 122.5 412.5 {name=tp4 dir=out}
L 7 100 410 120 410 {}
T {tp4} 95 404 0 1 0.2 0.2 {}
B 5 117.5 427.5 122.5 432.5 {name=tp5 dir=out}
L 7 100 430 120 430 {}
T {tp5} 95 424 0 1 0.2 0.2 {}
B 5 117.5 447.5 122.5 452.5 {name=tp6 dir=out}
L 7 100 450 120 450 {}
T {tp6} 95 444 0 1 0.2 0.2 {}
B 5 117.5 467.5 122.5 472.5 {name=tp7 dir=out}
L 7 100 470 120 470 {}
T {tp7} 95 464 0 1 0.2 0.2 {}
B 5 117.5 487.5 122.5 492.5 {name=tp8 dir=out}
L 7 100 490 120 490 {}
T {tp8} 95 484 0 1 0.2 0.2 {}
B 5 117.5 507.5 122.5 512.5 {name=tp9 dir=out}
L 7 100 510 120 510 {}
T {tp9} 95 504 0 1 0.2 0.2 {}
B 5 117.5 527.5 122.5 532.5 {name=tp10 dir=out}
L 7 100 530 120 530 {}
T {tp10} 95 524 0 1 0.2 0.2 {}
B 5 117.5 547.5 122.5 552.5 {name=tp11 dir=out}
L 7 100 550 120 550 {}
T {tp11} 95 544 0 1 0.2 0.2 {}
B 5 117.5 567.5 122.5 572.5 {name=tp12 dir=out}
L 7 100 570 120 570 {}
T {tp12} 95 564 0 1 0.2 0.2 {}
B 5 117.5 587.5 122.5 592.5 {name=tp13 dir=out}
L 7 100 590 120 590 {}
T {tp13} 95 584 0 1 0.2 0.2 {}
B 5 117.5 607.5 122.5 612.5 {name=tp14 dir=out}
L 7 100 610 120 610 {}
T {tp14} 95 604 0 1 0.2 0.2 {}
B 5 117.5 627.5 122.5 632.5 {name=tp15 dir=out}
L 7 100 630 120 630 {}
T {tp15} 95 624 0 1 0.2 0.2 {}
