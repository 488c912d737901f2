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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VIN dir=inout}
T {VIN} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VPRE dir=inout}
T {VPRE} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=inout}
T {VREF} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GND dir=inout}
T {GND} -75 -6 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=TAIL dir=inout}
T {TAIL} 75 -126 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=NK dir=inout}
T {NK} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DETECT dir=inout}
T {DETECT} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=SINK dir=inout}
T {SINK} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=H2 dir=inout}
T {H2} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=PBU dir=inout}
T {PBU} 75 74 0 1 0.2 0.2 {}
T {@symname} -60 -165 0 0 0.25 0.25 {}
T {@name} 60 -165 0 0 0.2 0.2 {}
