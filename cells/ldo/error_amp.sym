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
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VIN dir=inout}
T {VIN} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VREFS dir=inout}
T {VREFS} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VFB dir=inout}
T {VFB} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TAIL dir=inout}
T {TAIL} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NK dir=inout}
T {NK} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PBU dir=inout}
T {PBU} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=GND dir=inout}
T {GND} -75 94 0 0 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VGATE dir=inout}
T {VGATE} 75 -146 0 1 0.2 0.2 {}
T {@symname} -60 -185 0 0 0.25 0.25 {}
T {@name} 60 -185 0 0 0.2 0.2 {}
