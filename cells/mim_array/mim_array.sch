v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -60 100 -30 {lab=A}
N 20 -60 100 -60 {lab=A}
N 300 -60 300 -30 {lab=B}
N 300 -60 380 -60 {lab=B}
N 100 30 100 60 {lab=C}
N 300 30 300 60 {lab=C}
N 100 60 300 60 {lab=C}
N 20 60 100 60 {lab=C}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CA
model=cap_mim_m3_1
W=30
L=30
MF=8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CB
model=cap_mim_m3_1
W=30
L=30
MF=8
spiceprefix=X
}
C {devices/iopin.sym} 20 -60 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 380 -60 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 20 60 0 1 {name=p3 lab=C}
C {devices/iopin.sym} 20 140 0 1 {name=p4 lab=VSS}
