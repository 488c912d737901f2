v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 -100 0 0 {name=Vin value=\{vdd\}}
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
C {devices/isource.sym} 500 -70 0 0 {name=Iload value=10m}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l11 lab=VOUT}
C {devices/gnd.sym} 500 -40 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/corner.sym} -400 250 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} -400 400 0 0 {name=MEASURE only_toplevel=true
value="
* default for a run by hand; each corner sets its own vdd after this line
.param vdd=3.3
* the operating point starts from benches/ldo_nodeset.spice, which signoff/ldo.toml includes
.option itl1=500
.control
set numdgt=7
alter vin dc = 3.3
op
let vout_nominal = v(vout)
let target = 0.98 * vout_nominal
echo \\"vout_nominal_v = $&vout_nominal\\"
* bisection of the input between 2.3 V, where the output must lie below the target, and 3.3 V;
* eleven halvings leave 0.5 mV, and each step starts from the kit's operating point again
set target = \\"$&target\\"
set high = 3.3
set low = 2.3
repeat 11
  let middle = ($high + $low) / 2
  set middle = \\"$&middle\\"
  alter vin dc = $middle
  op
  if v(vout) ge $target
    set high = \\"$middle\\"
  else
    set low = \\"$middle\\"
  end
end
alter vin dc = 2.3
op
let floor_v = v(vout)
if floor_v ge $target
  echo \\"Error: the output at 2.3 V input is above the target, so the bisection has no lower bound\\"
end
let dropout_mv = 1000 * ($high - $target)
echo \\"dropout_mv = $&dropout_mv\\"
.endc
"}
