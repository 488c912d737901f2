v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {core: 17 units a branch, tapped after 16 from VREF; R1 is three columns of five} 0 -200 0 0 0.3 0.3 {}
T {op amp: the cascodes stay in triode in regulation and keep the nfet_01v8 drains below VPRE less a threshold} 0 240 0 0 0.3 0.3 {}
T {start-up: MINJECT pushes VREF until the op amp's load carries current} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 0 0 0 {name=RA[16:0]
L=123.94
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TA,A[15:1],VREF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=QA,TA,A[15:1]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 0 0 0 {name=RB[16:0]
L=123.94
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=TB,B[15:1],VREF}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=RN,TB,B[15:1]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 0 0 0 {name=R1A[4:0]
L=123.94
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 lab=NA[4:1],RN}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 lab=QB,NA[4:1]}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=GND}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=R1B[4:0]
L=123.94
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l10 lab=NB[4:1],RN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l11 lab=QB,NB[4:1]}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 0 0 0 {name=R1C[4:0]
L=123.94
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=NC[4:1],RN}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=QB,NC[4:1]}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l16 lab=QA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=GND}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l18 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=Q8[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=QB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=GND}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l21 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MPAIRA
L=10
W=150
nf=15
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 lab=DA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 lab=TB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l24 lab=SINK}
C {devices/lab_pin.sym} 20 400 0 1 {name=l25 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MPAIRB
L=10
W=150
nf=15
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l26 lab=DB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l27 lab=TA}
C {devices/lab_pin.sym} 220 430 0 1 {name=l28 lab=SINK}
C {devices/lab_pin.sym} 220 400 0 1 {name=l29 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MCASCODEA
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l30 lab=LOAD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l31 lab=VPRE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=DA}
C {devices/lab_pin.sym} 420 400 0 1 {name=l33 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MCASCODEB
L=1
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l34 lab=OA}
C {devices/lab_pin.sym} 580 400 0 0 {name=l35 lab=VPRE}
C {devices/lab_pin.sym} 620 430 0 1 {name=l36 lab=DB}
C {devices/lab_pin.sym} 620 400 0 1 {name=l37 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MLOADA
L=20
W=160
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l38 lab=VPRE}
C {devices/lab_pin.sym} 780 400 0 0 {name=l39 lab=LOAD}
C {devices/lab_pin.sym} 820 430 0 1 {name=l40 lab=LOAD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l41 lab=VPRE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MLOADB
L=20
W=160
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l42 lab=VPRE}
C {devices/lab_pin.sym} 980 400 0 0 {name=l43 lab=LOAD}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l44 lab=OA}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l45 lab=VPRE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MOUTPUT
L=2
W=18
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l46 lab=VPRE}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 lab=OA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l48 lab=VREF}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l49 lab=VPRE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CM[4:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l50 lab=OA}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l51 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CDA[0:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l90 lab=DA}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l91 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CDB[0:0]
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l92 lab=DB}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l93 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MINJECT
L=4
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l52 lab=VPRE}
C {devices/lab_pin.sym} -20 800 0 0 {name=l53 lab=SU}
C {devices/lab_pin.sym} 20 830 0 1 {name=l54 lab=VREF}
C {devices/lab_pin.sym} 20 800 0 1 {name=l55 lab=VPRE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 800 0 0 {name=MSENSE
L=20
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l56 lab=VPRE}
C {devices/lab_pin.sym} 180 800 0 0 {name=l57 lab=LOAD}
C {devices/lab_pin.sym} 220 830 0 1 {name=l58 lab=SU}
C {devices/lab_pin.sym} 220 800 0 1 {name=l59 lab=VPRE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 800 0 0 {name=RSTART
L=677.91
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l60 lab=SU}
C {devices/lab_pin.sym} 400 830 0 1 {name=l61 lab=GND}
C {devices/lab_pin.sym} 380 800 0 0 {name=l62 lab=GND}
C {devices/iopin.sym} 0 1000 0 1 {name=p1 lab=VPRE}
C {devices/iopin.sym} 0 1040 0 1 {name=p2 lab=VREF}
C {devices/iopin.sym} 0 1080 0 1 {name=p3 lab=SINK}
C {devices/iopin.sym} 0 1120 0 1 {name=p4 lab=GND}
