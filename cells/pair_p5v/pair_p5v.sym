v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 -20 60 -20 {}
L 4 80 20 60 20 {}
L 4 -20 70 -20 50 {}
L 4 0 -70 0 -50 {}
L 4 20 70 20 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DN dir=out}
B 5 -22.5 67.5 -17.5 72.5 {name=TAIL dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VSS dir=inout}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {INP} -55 -26 0 0 0.2 0.2 {}
T {INN} -55 14 0 0 0.2 0.2 {}
T {DP} 55 -26 0 1 0.2 0.2 {}
T {DN} 55 14 0 1 0.2 0.2 {}
T {TAIL} -30 32 0 0 0.15 0.15 {}
T {VDD} -10 -46 0 0 0.15 0.15 {}
T {VSS} 10 32 0 0 0.15 0.15 {}
