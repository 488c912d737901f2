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
* every op starts from benches/ldo_nodeset.spice, which signoff/ldo.toml includes; nodeset_temp and
* nodeset_load pick its nodes at the run's temperature and load, and the input is set through vdd so
* that the nodes which follow it move with it. reltol=1e-4 holds an op to about 10 uV, where the
* default leaves up to 1 mV.
.option itl1=500 reltol=1e-4
.control
set numdgt=7
* a failed op must void the run, not end on a short transient
optran 1 1 1 0 1 0
* a false solution of the kit's res_xhigh_po puts a string node far outside the rails; such an op is
* tried again with node damping, and voids the run if it stays there. The check reads only the nets
* that the top cell labels, which an extracted netlist keeps under a layout fault too
alias rails let sane = (v(vout) gt -0.5) and (v(vout) lt v(vin) + 0.5) and (v(x1.vfb) gt -0.5) and (v(x1.vfb) lt v(vin) + 0.5) and (v(x1.vgate) gt -0.5) and (v(x1.vgate) lt v(vin) + 0.5) and (v(x1.vref) gt -0.5) and (v(x1.vref) lt v(vin) + 0.5) and (v(x1.vpre) gt -0.5) and (v(x1.vpre) lt v(vin) + 0.5)
alterparam nodeset_temp = $temp
alterparam nodeset_load = 10m
alterparam vdd = 3.3
reset
op
rails
if sane = 0
  option nodedamping=1
  op
  option nodedamping=0
  rails
end
if sane = 0
  echo \\"Error: the operating point has a node outside the rails\\"
end
let vout_nominal = v(vout)
let target = 0.98 * vout_nominal
echo \\"vout_nominal_v = $&vout_nominal\\"
* bisection of the input between 2.3 V, where the output must lie below the target, and 3.3 V;
* eleven halvings leave 0.5 mV, and each step starts from the nodeset again
set target = \\"$&target\\"
set high = 3.3
set low = 2.3
repeat 11
  let middle = ($high + $low) / 2
  set middle = \\"$&middle\\"
  alterparam vdd = $middle
  reset
  op
  rails
  if sane = 0
    option nodedamping=1
    op
    option nodedamping=0
    rails
  end
  if sane = 0
    echo \\"Error: the operating point has a node outside the rails\\"
  end
  if v(vout) ge $target
    set high = \\"$middle\\"
  else
    set low = \\"$middle\\"
  end
end
alterparam vdd = 2.3
reset
op
rails
if sane = 0
  option nodedamping=1
  op
  option nodedamping=0
  rails
end
if sane = 0
  echo \\"Error: the operating point has a node outside the rails\\"
end
let floor_v = v(vout)
if floor_v ge $target
  echo \\"Error: the output at 2.3 V input is above the target, so the bisection has no lower bound\\"
end
let dropout_mv = 1000 * ($high - $target)
echo \\"dropout_mv = $&dropout_mv\\"
.endc
"}
