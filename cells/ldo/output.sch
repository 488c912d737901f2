v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {55 segments from VSENSE, VFB after 27 from GND} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPASS
L=0.5
W=800
nf=80
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 0 0 0 {name=RS[54:0]
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=VSENSE,S[54:28],VFB,S[26:1]}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 lab=S[54:28],VFB,S[26:1],GND}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=GND}
C {devices/iopin.sym} 0 200 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=VGATE}
C {devices/iopin.sym} 0 280 0 1 {name=p3 lab=VOUT}
C {devices/iopin.sym} 0 320 0 1 {name=p4 lab=VSENSE}
C {devices/iopin.sym} 0 360 0 1 {name=p5 lab=VFB}
C {devices/iopin.sym} 0 400 0 1 {name=p6 lab=GND}
