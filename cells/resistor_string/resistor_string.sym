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
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 120 0 140 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=T0 dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T1 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T2 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T3 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T4 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=T5 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=T6 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=T7 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=T8 dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -55 -145 0 0 0.25 0.25 {}
T {@name} 65 -140 0 0 0.2 0.2 {}
T {T0} -55 -106 0 0 0.2 0.2 {}
T {T1} -55 -86 0 0 0.2 0.2 {}
T {T2} -55 -66 0 0 0.2 0.2 {}
T {T3} -55 -46 0 0 0.2 0.2 {}
T {T4} -55 -26 0 0 0.2 0.2 {}
T {T5} -55 -6 0 0 0.2 0.2 {}
T {T6} -55 14 0 0 0.2 0.2 {}
T {T7} -55 34 0 0 0.2 0.2 {}
T {T8} -55 54 0 0 0.2 0.2 {}
T {VSS} -10 102 0 0 0.2 0.2 {}
