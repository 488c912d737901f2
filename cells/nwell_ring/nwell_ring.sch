v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -60 200 -30 {lab=VIN}
N 100 -60 200 -60 {lab=VIN}
N 100 0 160 0 {lab=G}
N 200 30 200 60 {lab=VPRE}
N 200 60 300 60 {lab=VPRE}
N 200 0 220 0 {lab=VPRE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=M2
L=0.5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} 100 -60 0 1 {name=p1 lab=VIN}
C {devices/ipin.sym} 100 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 300 60 0 0 {name=p3 lab=VPRE}
C {devices/iopin.sym} 100 120 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 lab=VPRE}
