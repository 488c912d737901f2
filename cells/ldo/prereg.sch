v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R3 and M1 drive M2's gate; M2 sits in the isolated p-well of nwell_ring, body on source} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R3
L=135.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
L=10
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=VG}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=GND}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2
L=0.5
W=100
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=VG}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=VPRE}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VPRE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RT
L=308.05
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l12 lab=VPRE}
C {devices/lab_pin.sym} 600 30 0 1 {name=l13 lab=VS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=RB
L=234.31
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 lab=VS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l16 lab=GND}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CP[5:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l18 lab=VG}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l19 lab=GND}
C {devices/iopin.sym} 0 200 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=VPRE}
C {devices/iopin.sym} 0 280 0 1 {name=p3 lab=GND}
