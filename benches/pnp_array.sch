v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {drawn array} -120 -160 0 0 0.3 0.3 {}
T {kit devices, not wired in the layout} 300 -160 0 0 0.3 0.3 {}
N -160 -20 -80 -20 {lab=E1}
N -160 -60 -160 -20 {lab=E1}
N -240 20 -80 20 {lab=E8}
N -240 -60 -240 20 {lab=E8}
N 80 0 120 0 {lab=GND}
N 0 60 0 80 {lab=GND}
C {pnp_array/pnp_array.sym} 0 0 0 0 {name=x1}
C {devices/isource.sym} -160 -90 0 0 {name=I1 value=\{ibranch\}}
C {devices/gnd.sym} -160 -120 2 0 {name=l1 lab=GND}
C {devices/isource.sym} -240 -90 0 0 {name=I2 value=\{ibranch\}}
C {devices/gnd.sym} -240 -120 2 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -160 -20 0 0 {name=l3 lab=E1}
C {devices/lab_pin.sym} -240 20 0 0 {name=l4 lab=E8}
C {devices/gnd.sym} 120 0 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 0 80 0 0 {name=l6 lab=GND}
C {devices/isource.sym} 300 -90 0 0 {name=I3 value=\{ibranch\}}
C {devices/gnd.sym} 300 -120 2 0 {name=l7 lab=GND}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l8 lab=K1}
C {sky130_fd_pr/pnp_05v5.sym} 380 0 0 0 {name=QK1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l9 lab=K1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 400 30 0 1 {name=l11 lab=GND}
C {devices/isource.sym} 500 -90 0 0 {name=I4 value=\{ibranch\}}
C {devices/gnd.sym} 500 -120 2 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l13 lab=K8}
C {sky130_fd_pr/pnp_05v5.sym} 580 0 0 0 {name=QK2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l14 lab=K8}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 600 30 0 1 {name=l16 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 700 0 0 0 {name=QK3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=K8}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=GND}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 820 0 0 0 {name=QK4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l20 lab=K8}
C {devices/lab_pin.sym} 800 0 0 0 {name=l21 lab=GND}
C {devices/lab_pin.sym} 840 30 0 1 {name=l22 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 940 0 0 0 {name=QK5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l23 lab=K8}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=GND}
C {devices/lab_pin.sym} 960 30 0 1 {name=l25 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 580 140 0 0 {name=QK6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 110 0 1 {name=l26 lab=K8}
C {devices/lab_pin.sym} 560 140 0 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 600 170 0 1 {name=l28 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 700 140 0 0 {name=QK7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 110 0 1 {name=l29 lab=K8}
C {devices/lab_pin.sym} 680 140 0 0 {name=l30 lab=GND}
C {devices/lab_pin.sym} 720 170 0 1 {name=l31 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 820 140 0 0 {name=QK8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 110 0 1 {name=l32 lab=K8}
C {devices/lab_pin.sym} 800 140 0 0 {name=l33 lab=GND}
C {devices/lab_pin.sym} 840 170 0 1 {name=l34 lab=GND}
C {sky130_fd_pr/pnp_05v5.sym} 940 140 0 0 {name=QK9
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 110 0 1 {name=l35 lab=K8}
C {devices/lab_pin.sym} 920 140 0 0 {name=l36 lab=GND}
C {devices/lab_pin.sym} 960 170 0 1 {name=l37 lab=GND}
C {devices/code_shown.sym} -320 260 0 0 {name=MEASURE only_toplevel=true
value="
* both emitter nets carry the core's branch current, so the eight run at an eighth of the density
.param ibranch=0.75u
* kT/q at the temperature of the run, from the constants k and q
Bvt vt GND V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
.control
op
let dvbe_array = v(e1) - v(e8)
let dvbe_kit = v(k1) - v(k8)
let dvbe_error_pct = 100 * (dvbe_array / dvbe_kit - 1)
let dvbe_ideal_error_pct = 100 * (dvbe_array / (v(vt) * ln(8)) - 1)
echo \\"dvbe_error_pct = $&dvbe_error_pct\\"
echo \\"dvbe_ideal_error_pct = $&dvbe_ideal_error_pct\\"
.endc
"}
C {sky130_fd_pr/corner.sym} -320 100 0 0 {name=CORNER only_toplevel=true corner=tt}
