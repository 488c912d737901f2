v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {H2 is sunk by the bias block's hold copy} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MREPLICA
L=0.5
W=200
nf=20
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=H}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=H}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MSHIFT
L=1
W=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=H}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=H2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=H2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MCLAMP
L=1
W=160
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VGATE}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=H2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=GND}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VGATE}
C {devices/iopin.sym} 0 200 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=VGATE}
C {devices/iopin.sym} 0 280 0 1 {name=p3 lab=H2}
C {devices/iopin.sym} 0 320 0 1 {name=p4 lab=GND}
