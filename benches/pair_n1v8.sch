v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -600 -100 0 0 {name=Vcm value=0.7}
C {devices/lab_pin.sym} -600 -130 0 0 {name=l1 lab=INN}
C {devices/gnd.sym} -600 -70 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -500 -100 0 0 {name=Vid value=0}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l4 lab=INN}
C {devices/vsource.sym} -400 -100 0 0 {name=Vhold value=1}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l5 lab=HOLD}
C {devices/gnd.sym} -400 -70 0 0 {name=l6 lab=GND}
C {devices/ammeter.sym} -300 -100 0 0 {name=Vdp}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l7 lab=HOLD}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l8 lab=DP}
C {devices/ammeter.sym} -200 -100 0 0 {name=Vdn}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l9 lab=HOLD}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l10 lab=DN}
C {devices/isource.sym} -100 -100 0 0 {name=Itail value=2u}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l11 lab=TAIL}
C {devices/gnd.sym} -100 -70 0 0 {name=l12 lab=GND}
C {pair_n1v8/pair_n1v8.sym} 0 200 0 0 {name=x1}
C {devices/lab_pin.sym} -80 180 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} -80 220 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 80 180 0 1 {name=l15 lab=DP}
C {devices/lab_pin.sym} 80 220 0 1 {name=l16 lab=DN}
C {devices/lab_pin.sym} -20 270 0 0 {name=l17 lab=TAIL}
C {devices/gnd.sym} 20 270 0 0 {name=l18 lab=GND}
C {devices/code_shown.sym} -600 400 0 0 {name=MEASURE only_toplevel=true
value="
* default for a run by hand; each corner sets its own vdd after this line
.param vdd=3.3
.control
dc vid -0.02 0.02 0.0001
let balance = i(vdp) - i(vdn)
meas dc vos when balance=0
let offset_mv = 1000 * vos
echo \\"offset_mv = $&offset_mv\\"
.endc
"}
C {sky130_fd_pr/corner.sym} -600 250 0 0 {name=CORNER only_toplevel=true corner=tt}
