v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -80 -20 -200 -20 {lab=A}
N -200 -20 -200 -30 {lab=A}
N 80 -20 200 -20 {lab=B}
N 200 -20 200 -30 {lab=B}
N -20 60 -20 100 {lab=C}
N -20 100 -120 100 {lab=C}
N -120 100 -120 120 {lab=C}
N 20 60 20 100 {lab=GND}
C {mim_array/mim_array.sym} 0 0 0 0 {name=x1}
C {devices/ammeter.sym} -200 0 0 0 {name=Va}
C {devices/gnd.sym} -200 30 0 0 {name=l1 lab=GND}
C {devices/ammeter.sym} 200 0 0 0 {name=Vb}
C {devices/gnd.sym} 200 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -120 150 0 0 {name=Vc value="dc 0 ac 1"}
C {devices/gnd.sym} -120 180 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 20 100 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l6 lab=B}
C {devices/lab_pin.sym} -120 100 0 0 {name=l7 lab=C}
C {devices/code_shown.sym} -320 240 0 0 {name=MEASURE only_toplevel=true
value="
* the bottom plate C is driven and both top plates sit at ac ground, so
* capacitance from a top plate to anything but C carries no current
.control
ac lin 1 1e6 1e6
let units_a = 8
let units_b = 8
let ca = mag(i(va)) / (2 * pi * 1e6)
let cb = mag(i(vb)) / (2 * pi * 1e6)
let ratio_error_pct = 100 * ((cb / units_b) / (ca / units_a) - 1)
let ca_pf = 1e12 * ca
let cb_pf = 1e12 * cb
echo \\"ratio_error_pct = $&ratio_error_pct\\"
echo \\"ca_pf = $&ca_pf\\"
echo \\"cb_pf = $&cb_pf\\"
.endc
"}
C {sky130_fd_pr/corner.sym} -320 60 0 0 {name=CORNER only_toplevel=true corner=tt}
