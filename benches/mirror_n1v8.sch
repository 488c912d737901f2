v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -120 0 -120 20 {lab=IN}
N -120 20 -80 20 {lab=IN}
N 80 20 160 20 {lab=OUT}
N 160 -60 160 -40 {lab=HOLD}
N 160 -60 300 -60 {lab=HOLD}
N 300 -60 300 -30 {lab=HOLD}
C {devices/vsource.sym} -200 -90 0 0 {name=V1 value=\{vdd\}}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -200 -60 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -120 -90 0 0 {name=I1 value=20u}
C {devices/lab_pin.sym} -120 -120 0 1 {name=l3 lab=VDD}
C {devices/ammeter.sym} -120 -30 0 0 {name=Vref}
C {mirror_n1v8/mirror_n1v8.sym} 0 20 0 0 {name=x1}
C {devices/gnd.sym} 0 80 0 0 {name=l4 lab=GND}
C {devices/ammeter.sym} 160 -10 0 0 {name=Vout}
C {devices/vcvs.sym} 300 0 0 0 {name=E1 value=1}
C {devices/lab_pin.sym} -120 20 0 0 {name=l8 lab=IN}
C {devices/lab_pin.sym} 160 20 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l10 lab=HOLD}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l5 lab=IN}
C {devices/gnd.sym} 260 20 0 0 {name=l6 lab=GND}
C {devices/gnd.sym} 300 30 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} -320 200 0 0 {name=MEASURE only_toplevel=true
value="
* default for a run by hand; each corner sets its own vdd after this line
.param vdd=3.3
.control
op
let ratio_error_pct = 100 * (i(vout) / (2 * i(vref)) - 1)
echo \\"ratio_error_pct = $&ratio_error_pct\\"
.endc
"}
C {sky130_fd_pr/corner.sym} -320 60 0 0 {name=CORNER only_toplevel=true corner=tt}
