v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -30 200 -60 {lab=T1}
N 200 30 200 60 {lab=T0}
N 180 0 160 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 0 0 0 {name=RA1
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 300 -30 300 -60 {lab=T2}
N 300 30 300 60 {lab=T1}
N 280 0 260 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 0 0 0 {name=RA2
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -30 400 -60 {lab=T3}
N 400 30 400 60 {lab=T2}
N 380 0 360 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 0 0 0 {name=RA3
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 500 -30 500 -60 {lab=T4}
N 500 30 500 60 {lab=T3}
N 480 0 460 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 0 0 0 {name=RA4
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 600 -30 600 -60 {lab=T5}
N 600 30 600 60 {lab=T4}
N 580 0 560 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 0 0 0 {name=RB1
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 700 -30 700 -60 {lab=T6}
N 700 30 700 60 {lab=T5}
N 680 0 660 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 700 0 0 0 {name=RB2
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 800 -30 800 -60 {lab=T7}
N 800 30 800 60 {lab=T6}
N 780 0 760 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 800 0 0 0 {name=RB3
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 900 -30 900 -60 {lab=T8}
N 900 30 900 60 {lab=T7}
N 880 0 860 0 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 900 0 0 0 {name=RB4
L=25.7
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/iopin.sym} 0 -160 0 1 {name=p1 lab=T0}
C {devices/iopin.sym} 0 -130 0 1 {name=p2 lab=T1}
C {devices/iopin.sym} 0 -100 0 1 {name=p3 lab=T2}
C {devices/iopin.sym} 0 -70 0 1 {name=p4 lab=T3}
C {devices/iopin.sym} 0 -40 0 1 {name=p5 lab=T4}
C {devices/iopin.sym} 0 -10 0 1 {name=p6 lab=T5}
C {devices/iopin.sym} 0 20 0 1 {name=p7 lab=T6}
C {devices/iopin.sym} 0 50 0 1 {name=p8 lab=T7}
C {devices/iopin.sym} 0 80 0 1 {name=p9 lab=T8}
C {devices/iopin.sym} 0 120 0 1 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l1 lab=T1}
C {devices/lab_pin.sym} 200 60 0 1 {name=l2 lab=T0}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l4 lab=T2}
C {devices/lab_pin.sym} 300 60 0 1 {name=l5 lab=T1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l7 lab=T3}
C {devices/lab_pin.sym} 400 60 0 1 {name=l8 lab=T2}
C {devices/lab_pin.sym} 360 0 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l10 lab=T4}
C {devices/lab_pin.sym} 500 60 0 1 {name=l11 lab=T3}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l13 lab=T5}
C {devices/lab_pin.sym} 600 60 0 1 {name=l14 lab=T4}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l16 lab=T6}
C {devices/lab_pin.sym} 700 60 0 1 {name=l17 lab=T5}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l19 lab=T7}
C {devices/lab_pin.sym} 800 60 0 1 {name=l20 lab=T6}
C {devices/lab_pin.sym} 760 0 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l22 lab=T8}
C {devices/lab_pin.sym} 900 60 0 1 {name=l23 lab=T7}
C {devices/lab_pin.sym} 860 0 0 0 {name=l24 lab=VSS}
