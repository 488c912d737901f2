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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VPRE dir=inout}
T {VPRE} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SINK dir=inout}
T {SINK} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GND dir=inout}
T {GND} -75 14 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VREF dir=inout}
T {VREF} 75 -66 0 1 0.2 0.2 {}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} 60 -105 0 0 0.2 0.2 {}
