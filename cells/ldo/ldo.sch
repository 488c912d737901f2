v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ldo/prereg.sym} 0 0 0 0 {name=xprereg}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -100 0 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l3 lab=VPRE}
C {ldo/bandgap.sym} 400 0 0 0 {name=xbandgap}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l4 lab=VPRE}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l5 lab=SINK}
C {devices/lab_pin.sym} 300 20 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l7 lab=VREF}
C {ldo/bias.sym} 800 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l9 lab=VPRE}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l10 lab=VREF}
C {devices/lab_pin.sym} 700 0 0 0 {name=l99 lab=GND}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l12 lab=NK}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l13 lab=DETECT}
C {devices/lab_pin.sym} 900 0 0 1 {name=l14 lab=SINK}
C {devices/lab_pin.sym} 900 40 0 1 {name=l15 lab=H2}
C {devices/lab_pin.sym} 900 80 0 1 {name=l16 lab=PBU}
C {ldo/error_amp.sym} 1200 0 0 0 {name=xerror_amp}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l18 lab=VREFS}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l19 lab=VFB}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l21 lab=NK}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l22 lab=PBU}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 1300 -140 0 1 {name=l24 lab=VGATE}
C {ldo/hold.sym} 1600 0 0 0 {name=xhold}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l26 lab=H2}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l28 lab=VGATE}
C {ldo/output.sym} 2000 0 0 0 {name=xoutput}
C {devices/lab_pin.sym} 1900 -80 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l30 lab=VGATE}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l31 lab=VFB}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l32 lab=GND}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l33 lab=VOUT}
C {devices/lab_pin.sym} 2100 -40 0 1 {name=l34 lab=VSENSE}
C {ldo/softstart.sym} 2400 0 0 0 {name=xsoftstart}
C {devices/lab_pin.sym} 2300 -80 0 0 {name=l35 lab=VREF}
C {devices/lab_pin.sym} 2300 -40 0 0 {name=l36 lab=VFB}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l37 lab=DETECT}
C {devices/lab_pin.sym} 2300 40 0 0 {name=l38 lab=GND}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=l39 lab=VREFS}
C {devices/lab_pin.sym} 2500 -40 0 1 {name=l40 lab=VOUT}
C {devices/iopin.sym} 0 300 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 340 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} 0 380 0 1 {name=p3 lab=VSENSE}
C {devices/iopin.sym} 0 420 0 1 {name=p4 lab=GND}
