v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first stage} 0 -160 0 0 0.3 0.3 {}
T {driver and pull-up} 800 -160 0 0 0.3 0.3 {}
T {first-stage clamp, fed by the bias block at NK} 0 240 0 0 0.3 0.3 {}
T {Rz and Cc from VGATE to N1} 800 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPAIRA
L=4
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VREFS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=MIRROR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPAIRB
L=4
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VFB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=N1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MLOADA
L=10
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=MIRROR}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=MIRROR}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=GND}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MLOADB
L=10
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=GND}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MDRIVER
L=1
W=14
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VGATE}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=GND}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPULLUP
L=2
W=10
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VIN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=PBU}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VGATE}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MCLAMPREF
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=NK}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=NK}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MCLAMPREPLICA
L=1
W=7
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l29 lab=NR}
C {devices/lab_pin.sym} 180 400 0 0 {name=l30 lab=NR}
C {devices/lab_pin.sym} 220 430 0 1 {name=l31 lab=GND}
C {devices/lab_pin.sym} 220 400 0 1 {name=l32 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MCLAMP
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=NK}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=N1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 400 0 0 {name=RZ
L=983.47
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l37 lab=VGATE}
C {devices/lab_pin.sym} 800 430 0 1 {name=l38 lab=NZ}
C {devices/lab_pin.sym} 780 400 0 0 {name=l39 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CC[8:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l40 lab=N1}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l41 lab=NZ}
C {devices/iopin.sym} 0 600 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 640 0 1 {name=p2 lab=VREFS}
C {devices/iopin.sym} 0 680 0 1 {name=p3 lab=VFB}
C {devices/iopin.sym} 0 720 0 1 {name=p4 lab=VGATE}
C {devices/iopin.sym} 0 760 0 1 {name=p5 lab=TAIL}
C {devices/iopin.sym} 0 800 0 1 {name=p6 lab=NK}
C {devices/iopin.sym} 0 840 0 1 {name=p7 lab=PBU}
C {devices/iopin.sym} 0 880 0 1 {name=p8 lab=GND}
