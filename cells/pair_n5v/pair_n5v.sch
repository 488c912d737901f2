v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 160 0 180 0 {lab=INP}
N 220 -30 220 -60 {lab=DP}
N 220 30 220 60 {lab=TAIL}
N 220 0 240 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MA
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 360 0 380 0 {lab=INN}
N 420 -30 420 -60 {lab=DN}
N 420 30 420 60 {lab=TAIL}
N 420 0 440 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 560 0 580 0 {lab=VSS}
N 620 -30 620 -60 {lab=DP}
N 620 30 620 60 {lab=VSS}
N 620 0 640 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MDA
L=4
W=20
nf=2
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
N 760 0 780 0 {lab=VSS}
N 820 -30 820 -60 {lab=DN}
N 820 30 820 60 {lab=VSS}
N 820 0 840 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MDB
L=4
W=20
nf=2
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
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -80 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -40 0 0 {name=p3 lab=DP}
C {devices/opin.sym} 40 0 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 0 40 0 1 {name=p5 lab=TAIL}
C {devices/iopin.sym} 0 80 0 1 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l2 lab=DP}
C {devices/lab_pin.sym} 220 60 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 360 0 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l6 lab=DN}
C {devices/lab_pin.sym} 420 60 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l10 lab=DP}
C {devices/lab_pin.sym} 620 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l14 lab=DN}
C {devices/lab_pin.sym} 820 60 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 840 0 0 1 {name=l16 lab=VSS}
