v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {unit} -20 -90 0 0 0.3 0.3 {}
T {eight units, one device} 180 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=E1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=E8}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 340 0 0 0 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l7 lab=E8}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 360 30 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 480 0 0 0 {name=Q4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l10 lab=E8}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 500 30 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 620 0 0 0 {name=Q5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l13 lab=E8}
C {devices/lab_pin.sym} 600 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 640 30 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 140 0 0 {name=Q6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 220 110 0 1 {name=l16 lab=E8}
C {devices/lab_pin.sym} 180 140 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 220 170 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 340 140 0 0 {name=Q7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 110 0 1 {name=l19 lab=E8}
C {devices/lab_pin.sym} 320 140 0 0 {name=l20 lab=B}
C {devices/lab_pin.sym} 360 170 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 480 140 0 0 {name=Q8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 110 0 1 {name=l22 lab=E8}
C {devices/lab_pin.sym} 460 140 0 0 {name=l23 lab=B}
C {devices/lab_pin.sym} 500 170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 620 140 0 0 {name=Q9
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 110 0 1 {name=l25 lab=E8}
C {devices/lab_pin.sym} 600 140 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 640 170 0 1 {name=l27 lab=VSS}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=E8}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
