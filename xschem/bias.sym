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
L 4 -100 410 100 410 {}
L 4 -100 -10 -100 410 {}
L 4 100 -10 100 410 {}
L 7 -120 10 -100 10 {}
T {IREF} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=IREF dir=in}
L 7 -120 30 -100 30 {}
T {IO2} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=IO2 dir=in}
L 7 -120 50 -100 50 {}
T {EN} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=EN dir=in}
L 7 -120 70 -100 70 {}
T {RANGE} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=RANGE dir=in}
L 7 -120 90 -100 90 {}
T {TRIM0} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM0 dir=in}
L 7 -120 110 -100 110 {}
T {TRIM1} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=TRIM1 dir=in}
L 7 -120 130 -100 130 {}
T {TRIM2} -95 124 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=TRIM2 dir=in}
L 7 -120 150 -100 150 {}
T {TRIM3} -95 144 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=TRIM3 dir=in}
L 7 -120 170 -100 170 {}
T {TRIM4} -95 164 0 0 0.15 0.15 {}
B 5 -122.5 167.5 -117.5 172.5 {name=TRIM4 dir=in}
L 7 100 10 120 10 {}
T {IB_INN1} 95 4 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=IB_INN1 dir=out}
L 7 100 30 120 30 {}
T {IB_INN2} 95 24 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=IB_INN2 dir=out}
L 7 100 50 120 50 {}
T {IB_INV} 95 44 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=IB_INV dir=out}
L 7 100 70 120 70 {}
T {IB_FB1} 95 64 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=IB_FB1 dir=out}
L 7 100 90 120 90 {}
T {IB_FB2} 95 84 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=IB_FB2 dir=out}
L 7 100 110 120 110 {}
T {IB_SQ1} 95 104 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=IB_SQ1 dir=out}
L 7 100 130 120 130 {}
T {IB_SQ2} 95 124 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=IB_SQ2 dir=out}
L 7 100 150 120 150 {}
T {IREF_DET} 95 144 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=IREF_DET dir=out}
L 7 100 170 120 170 {}
T {IO1_1} 95 164 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=IO1_1 dir=out}
L 7 100 190 120 190 {}
T {IO1_2} 95 184 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=IO1_2 dir=out}
L 7 100 210 120 210 {}
T {IO2_1} 95 204 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=IO2_1 dir=out}
L 7 100 230 120 230 {}
T {IO2_2} 95 224 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=IO2_2 dir=out}
L 7 100 250 120 250 {}
T {IO2_DET} 95 244 0 1 0.15 0.15 {}
B 5 117.5 247.5 122.5 252.5 {name=IO2_DET dir=out}
L 7 100 270 120 270 {}
T {IPRE1} 95 264 0 1 0.15 0.15 {}
B 5 117.5 267.5 122.5 272.5 {name=IPRE1 dir=out}
L 7 100 290 120 290 {}
T {IPRE2} 95 284 0 1 0.15 0.15 {}
B 5 117.5 287.5 122.5 292.5 {name=IPRE2 dir=out}
L 7 100 310 120 310 {}
T {REL} 95 304 0 1 0.15 0.15 {}
B 5 117.5 307.5 122.5 312.5 {name=REL dir=out}
L 7 100 330 120 330 {}
T {RNG} 95 324 0 1 0.15 0.15 {}
B 5 117.5 327.5 122.5 332.5 {name=RNG dir=out}
L 7 100 350 120 350 {}
T {ENI} 95 344 0 1 0.15 0.15 {}
B 5 117.5 347.5 122.5 352.5 {name=ENI dir=out}
L 7 100 370 120 370 {}
T {VDD} 95 364 0 1 0.15 0.15 {}
B 5 117.5 367.5 122.5 372.5 {name=VDD dir=inout}
L 7 100 390 120 390 {}
T {VSS} 95 384 0 1 0.15 0.15 {}
B 5 117.5 387.5 122.5 392.5 {name=VSS dir=inout}
T {@symname} -50 415 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
