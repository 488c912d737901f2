v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {soft start: RSS and CSS filter VREF into the error amplifier} 0 -160 0 0 0.3 0.3 {}
T {pull-down: MDETECTB is twice MDETECTA, so DOWN rises only once VFB is about 2 % above VREFS} 600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RSS[7:0]
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=SS[7:1],VREF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VREFS,SS[7:1]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CSS[7:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=VREFS}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MDETECTA
L=2
W=5
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 lab=DETECT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=VREFS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 lab=DOWN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 lab=DETECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MDETECTB
L=2
W=10
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=DETECT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=VFB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=MB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l13 lab=DETECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MDLOADA
L=4
W=5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l14 lab=DOWN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=MB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l16 lab=GND}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l17 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MDLOADB
L=4
W=5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l18 lab=MB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=MB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l20 lab=GND}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l21 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPULLDOWN
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l22 lab=VOUT}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 lab=DOWN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l24 lab=GND}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l25 lab=GND}
T {MDLOADDUMMY: the end dummies of the load row, whose inner strips are MB's drains} 1000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MDLOADDUMMY
L=4
W=5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l26 lab=MB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l28 lab=GND}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l29 lab=GND}
C {devices/iopin.sym} 0 200 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=VREFS}
C {devices/iopin.sym} 0 280 0 1 {name=p3 lab=VFB}
C {devices/iopin.sym} 0 320 0 1 {name=p4 lab=VOUT}
C {devices/iopin.sym} 0 360 0 1 {name=p5 lab=DETECT}
C {devices/iopin.sym} 0 400 0 1 {name=p6 lab=GND}
