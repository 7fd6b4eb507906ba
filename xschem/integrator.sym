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
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
L 7 -120 10 -100 10 {}
T {INP} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INP dir=in}
L 7 -120 30 -100 30 {}
T {INN} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=INN dir=in}
L 7 -120 50 -100 50 {}
T {IO1} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IO1 dir=in}
L 7 -120 70 -100 70 {}
T {IO2} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=IO2 dir=in}
L 7 -120 90 -100 90 {}
T {IPRE} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=IPRE dir=in}
L 7 -120 110 -100 110 {}
T {REL} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=REL dir=in}
L 7 -120 130 -100 130 {}
T {RNG} -95 124 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=RNG dir=in}
L 7 -120 150 -100 150 {}
T {EN} -95 144 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=EN dir=in}
L 7 100 10 120 10 {}
T {OUT_NEXT} 95 4 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=OUT_NEXT dir=out}
L 7 100 30 120 30 {}
T {OUT_FB} 95 24 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=OUT_FB dir=out}
L 7 100 50 120 50 {}
T {OUT_DET} 95 44 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=OUT_DET dir=out}
L 7 100 70 120 70 {}
T {OUT_PIN} 95 64 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=OUT_PIN dir=out}
L 7 100 90 120 90 {}
T {VDD} 95 84 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 7 100 110 120 110 {}
T {VSS} 95 104 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
T {@symname} -50 175 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
