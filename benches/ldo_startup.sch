v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 -100 0 0 {name=Vin value="pwl(0 0 100u \{vdd\})"}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 lab=VIN}
C {devices/gnd.sym} -400 -70 0 0 {name=l2 lab=GND}
C {ldo/ldo.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 lab=VIN}
C {devices/gnd.sym} -100 0 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l5 lab=VOUT}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 lab=VOUT}
C {devices/capa.sym} 300 -70 0 0 {name=Cout value=1u}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l8 lab=ESR}
C {devices/res.sym} 300 10 0 0 {name=Resr value=10m}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l9 lab=ESR}
C {devices/gnd.sym} 300 40 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 500 -70 0 0 {name=Iload value="0"}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l11 lab=VOUT}
C {devices/gnd.sym} 500 -40 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/corner.sym} -400 250 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -400 400 0 0 {name=MEASURE only_toplevel=true
value="
* default for a run by hand; each corner sets its own vdd after this line
.param vdd=3.3
.option itl1=500 reltol=1e-4
.control
set numdgt=7
* the run starts from the operating point at 0 V input, where every node is at 0 V; uic would start
* from the nodeset that signoff includes
* the start-up branch current is read by python3 -m ustile.startup_branch on the schematic alone,
* since extraction renames the devices and this deck reads none by name
save v(vout) v(vin) v(x1.vref) v(x1.vpre) v(x1.vgate)
set wr_singlescale
set wr_vecnames
tran 0.5u 1.1m
wrdata startup_no_load.data v(vin) v(vout) v(x1.vref) v(x1.vpre)
let last = length(time) - 1
let vout_end = v(vout)[last]
echo \\"vout = $&vout_end\\"
alter iload dc = 10m
tran 0.5u 1.1m
wrdata startup_10ma.data v(vin) v(vout) v(x1.vref) v(x1.vpre)
let last = length(time) - 1
let vout_end = v(vout)[last]
echo \\"vout = $&vout_end\\"
.endc
"}
