v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 220 0 280 0 {lab=IN}
N 280 0 340 0 {lab=IN}
N 280 0 280 60 {lab=IN}
N 180 60 280 60 {lab=IN}
N 100 60 180 60 {lab=IN}
N 180 30 180 60 {lab=IN}
N 380 30 380 60 {lab=OUT}
N 380 60 460 60 {lab=OUT}
N 180 -60 180 -30 {lab=VDD}
N 380 -60 380 -30 {lab=VDD}
N 180 -60 380 -60 {lab=VDD}
N 100 -60 180 -60 {lab=VDD}
N 160 0 180 0 {lab=VDD}
N 380 0 400 0 {lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 1 {name=MA
L=4
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=MB
L=4
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/ipin.sym} 100 60 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 460 60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 100 -60 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 100 140 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 lab=VDD}
