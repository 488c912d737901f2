v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {VREF over RBIAS: MSHIFT and MFOLLOW carry one density, so X sits at VREF; MSTART lifts D0 from zero and is off in operation} 0 -160 0 0 0.3 0.3 {}
T {pmos mirror from VIN, 0.25 uA a 2/4 unit; MPREF, MPTAIL, MPRETURN and MPDETECT share one row and draw each unit as two 1.5/6 fingers; MPSHIFT and MPCLAMP are split alike} 0 240 0 0 0.3 0.3 {}
T {nmos mirror, 0.125 uA a finger} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSHIFT
L=2
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=D0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MFOLLOW
L=2
W=40
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=D0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MSTART
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l56 lab=VIN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l57 lab=VPRE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l58 lab=D0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l59 lab=GND}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=RBIAS[1:0]
L=83.19
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=X,RB1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l10 lab=RB1,GND}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPREF
L=6
W=12
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l12 lab=VIN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=PB}
C {devices/lab_pin.sym} 20 400 0 1 {name=l15 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MPSHIFT
L=6
W=3
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 220 430 0 1 {name=l18 lab=D0}
C {devices/lab_pin.sym} 220 400 0 1 {name=l19 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MPTAIL
L=6
W=33
nf=22
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l23 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MPCLAMP
L=6
W=3
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 620 430 0 1 {name=l26 lab=NK}
C {devices/lab_pin.sym} 620 400 0 1 {name=l27 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MPRETURN
L=6
W=12
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l28 lab=VIN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 820 430 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l31 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MPDETECT
L=6
W=6
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l32 lab=VIN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l34 lab=DETECT}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l35 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MPULLREF
L=2
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l36 lab=VIN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l37 lab=PBU}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l38 lab=PBU}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l39 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNREF
L=2
W=40
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l40 lab=NB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l41 lab=NB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l42 lab=GND}
C {devices/lab_pin.sym} 20 800 0 1 {name=l43 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MNTAIL
L=2
W=80
nf=16
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l44 lab=SINK}
C {devices/lab_pin.sym} 180 800 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l46 lab=GND}
C {devices/lab_pin.sym} 220 800 0 1 {name=l47 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MNHOLD
L=2
W=10
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l48 lab=H2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 420 830 0 1 {name=l50 lab=GND}
C {devices/lab_pin.sym} 420 800 0 1 {name=l51 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MNPULL
L=2
W=80
nf=16
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l52 lab=PBU}
C {devices/lab_pin.sym} 580 800 0 0 {name=l53 lab=NB}
C {devices/lab_pin.sym} 620 830 0 1 {name=l54 lab=GND}
C {devices/lab_pin.sym} 620 800 0 1 {name=l55 lab=GND}
C {devices/iopin.sym} 0 1000 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 1040 0 1 {name=p2 lab=VREF}
C {devices/iopin.sym} 0 1080 0 1 {name=p3 lab=TAIL}
C {devices/iopin.sym} 0 1120 0 1 {name=p4 lab=NK}
C {devices/iopin.sym} 0 1160 0 1 {name=p5 lab=DETECT}
C {devices/iopin.sym} 0 1200 0 1 {name=p6 lab=SINK}
C {devices/iopin.sym} 0 1240 0 1 {name=p7 lab=H2}
C {devices/iopin.sym} 0 1280 0 1 {name=p8 lab=PBU}
C {devices/iopin.sym} 0 1320 0 1 {name=p9 lab=GND}
C {devices/iopin.sym} 0 1360 0 1 {name=p10 lab=VPRE}
